# BISQ input pair

namespace eval bisq_input {
    # Offset from the pair centre to the cell origin
    variable x0 45.0
    variable y0 24.5
    variable cells {}

    # Drain and tail tracks on metal2, as y spans about the pair centre
    variable tracks {tank_n {1.2 2.4} tank_p {-0.6 0.6} tail {-2.4 -1.2}}

    # Metal3 taps on the drain tracks, as x offsets from the pair centre, where the core
    # lands its tank feeds. Each side's taps are mirrored about the centre, and the two
    # sides interleave, so that a metal5 and a metal4 feed never share a column.
    variable taps {tank_p {-22 -6 6 22} tank_n {-26 -10 10 26}}
    variable tap_width 3.0
}

proc bisq_input::um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]um
}

proc bisq_input::area {x1 y1 x2 y2} {
    variable x0
    variable y0
    box [um [expr {$x1 + $x0}]] [um [expr {$y1 + $y0}]] \
        [um [expr {$x2 + $x0}]] [um [expr {$y2 + $y0}]]
}

proc bisq_input::rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Draw a contact with the kit's own helper
proc bisq_input::cut {kind x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    sky130::${kind}_draw
}

# Stack vias from metal1 to metal3
proc bisq_input::stack {x y} {
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    cut via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
}

# Tie a ring side up to metal2
proc bisq_input::tap {x1 y1 x2 y2} {
    cut mcon $x1 $y1 $x2 $y2
    if {$x2 - $x1 > $y2 - $y1} {
        rect metal1 [expr {$x1 - 0.1}] [expr {$y1 - 0.11}] [expr {$x2 + 0.1}] [expr {$y2 + 0.11}]
        cut via1 $x1 [expr {($y1 + $y2) / 2 - 0.13}] $x2 [expr {($y1 + $y2) / 2 + 0.13}]
    } else {
        rect metal1 [expr {$x1 - 0.115}] [expr {$y1 - 0.1}] [expr {$x2 + 0.115}] [expr {$y2 + 0.1}]
        cut via1 [expr {($x1 + $x2) / 2 - 0.13}] $y1 [expr {($x1 + $x2) / 2 + 0.13}] $y2
    }
}

# Place a generated device by its origin
proc bisq_input::device {name type x y args} {
    variable x0
    variable y0
    variable cells
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell child 0 0 parent [um [expr {$x + $x0}]] [um [expr {$y + $y0}]]
    identify $name
    lappend cells $cell
}

proc bisq_input::pin {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

proc bisq_input::draw {} {
    variable cells
    variable tracks
    variable taps
    variable tap_width
    set cells {}
    catch {cellname delete bisq_input}
    cellname create bisq_input
    load bisq_input
    puts "bisq_input: input pair"

    # Place the pair row, ABBA units and end dummies.
    # Without top gate contacts the generator lifts the row by 0.18 um, so it
    # is placed 0.18 um low to centre the diffusion on y = 0.
    device pair pfet_01v8_lvt 0 -0.18 w 5 l 0.35 nf 102 guard 1 topc 0
    set pitch 0.64
    set order "[string repeat ABBA 12]AB"

    # Run drain and tail tracks
    array set track $tracks
    rect metal2 -32.94 1.2 35.8 2.4
    rect metal2 -35.8 -0.6 32.94 0.6
    rect metal2 -37.2 -2.4 37.2 -1.2

    # Drop vias on every strip
    for {set strip 0} {$strip <= 102} {incr strip} {
        set x [expr {($strip - 51) * $pitch}]
        if {$strip % 2 == 1 || $strip == 0 || $strip == 102} {
            set net tail
        } elseif {[string index $order [expr {$strip / 2 - 1}]] eq "A"} {
            set net tank_n
        } else {
            set net tank_p
        }
        lassign $track($net) low high
        cut via1 [expr {$x - 0.13}] [expr {$low + 0.05}] [expr {$x + 0.13}] [expr {$high - 0.05}]
    }

    # Tap the drain tracks for the core's tank feeds
    dict for {net offsets} $taps {
        lassign $track($net) low high
        foreach x $offsets {
            set half [expr {$tap_width / 2.0}]
            rect metal3 [expr {$x - $half}] $low [expr {$x + $half}] $high
            cut via2 [expr {$x - $half + 0.15}] [expr {$low + 0.15}] [expr {$x + $half - 0.15}] [expr {$high - 0.15}]
        }
    }

    # Short the dummy gates to the tail
    foreach {strip finger} {0 1 102 102} {
        set xs [expr {($strip - 51) * $pitch}]
        set xf [expr {($finger - 51.5) * $pitch}]
        rect metal1 [expr {$xs - 0.115}] -2.935 [expr {$xs + 0.115}] -2.4
        rect metal1 [expr {min($xs - 0.115, $xf - 0.155)}] -2.935 \
            [expr {max($xs + 0.115, $xf + 0.155)}] -2.705
    }

    # Bring unit gates to their buses
    array set first {A 1e9 B 1e9}
    array set last {A -1e9 B -1e9}
    for {set unit 1} {$unit <= 50} {incr unit} {
        set x [expr {(2 * $unit - 51) * $pitch}]
        set kind [string index $order [expr {$unit - 1}]]
        set y [expr {$kind eq "A" ? -5.1 : -6.7}]
        rect metal1 [expr {$x - 0.475}] -2.935 [expr {$x + 0.475}] -2.705
        rect metal1 [expr {$x - 0.2}] [expr {$y - 0.25}] [expr {$x + 0.2}] -2.705
        stack $x $y
        set first($kind) [expr {min($first($kind), $x)}]
        set last($kind) [expr {max($last($kind), $x)}]
    }
    rect metal3 -43.6 -5.6 [expr {$last(A) + 0.3}] -4.6
    rect metal3 [expr {$first(B) - 0.3}] -7.2 43.6 -6.2

    # Tie the pair well to the tail
    foreach x {-33.21 33.21} {
        tap [expr {$x - 0.085}] -2.3 [expr {$x + 0.085}] -1.3
    }

    # Ring the pair well with substrate taps
    area -34.0 -4.1 34.0 4.1
    sky130::subconn_guard_draw
    foreach side {-1 1} {
        set inner [expr {$side * 34.0}]
        set outer [expr {$side * 44.885}]
        cut mcon [expr {$inner - 0.085}] -0.5 [expr {$inner + 0.085}] 0.5
        cut mcon [expr {$outer - 0.085}] -0.5 [expr {$outer + 0.085}] 0.5
        rect metal1 [expr {min($inner, $outer) - 0.115}] -0.3 [expr {max($inner, $outer) + 0.115}] 0.3
    }

    # Route drains north and the tail south
    rect metal2 -35.8 -0.6 -34.6 5.5
    rect metal2 34.6 1.2 35.8 5.5
    rect metal2 -37.2 -14.5 -36.0 -1.2
    rect metal2 36.0 -14.5 37.2 -1.2

    # Place the tail source
    puts "bisq_input: tail source"
    set yt -15.0
    device tail_source pfet_01v8_lvt 0 $yt w 12 l 0.5 nf 40 guard 1

    # Run tail and vdd tracks
    set pitch 0.79
    rect metal2 -37.2 [expr {$yt + 0.5}] 37.2 [expr {$yt + 5.7}]
    rect metal2 -16.1 [expr {$yt - 5.7}] 16.1 [expr {$yt - 0.5}]
    for {set strip 0} {$strip <= 40} {incr strip} {
        set x [expr {($strip - 20) * $pitch}]
        if {$strip % 2 == 0} {
            set low [expr {$yt - 5.65}]
        } else {
            set low [expr {$yt + 0.55}]
        }
        cut via1 [expr {$x - 0.13}] $low [expr {$x + 0.13}] [expr {$low + 5.1}]
    }

    # Route vbp and vdd south
    set bar [expr {$yt - 6.435}]
    rect metal1 -15.635 $bar 15.635 [expr {$bar + 0.23}]
    rect metal1 -8.2 [expr {$bar - 0.265}] -7.8 [expr {$bar + 0.23}]
    cut via1 -8.13 [expr {$bar - 0.165}] -7.87 [expr {$bar + 0.095}]
    rect metal2 -8.6 -24.5 -7.4 [expr {$bar + 0.145}]
    rect metal2 7.4 -24.5 8.6 [expr {$yt - 0.5}]
    tap 7.6 [expr {$yt - 6.915}] 8.4 [expr {$yt - 6.745}]

    # Place the gate bias resistors
    puts "bisq_input: bias resistors"
    foreach side {-1 1} name {bias_p bias_n} {
        set x [expr {$side * 40.0}]
        device $name res_high_po_0p35 $x -17.0 l 9 guard 0
        stack $x -11.5
        stack $x -22.5
        rect metal3 [expr {min($x, $side * 42.4)}] -11.75 [expr {max($x, $side * 42.4)}] -11.25
    }

    # Route in_p, in_n and vgi south
    rect metal3 -43.6 -24.5 -42.4 -4.6
    rect metal3 42.4 -24.5 43.6 -6.2
    rect metal3 -40.2 -23.0 40.2 -22.0
    rect metal3 -0.6 -24.5 0.6 -22.0

    # Ring the block with vss taps.
    # The ring sits 0.21 um inside the north and south edges, so its p+
    # implant ends on them.
    area -44.885 -24.29 44.885 5.29
    sky130::subconn_guard_draw
    tap 19.6 -24.375 20.4 -24.205
    rect metal2 19.4 -24.5 20.6 -23.5

    # Label ports in schematic order
    pin in_p metal3 -43.6 -24.5 -42.4 -23.5
    pin in_n metal3 42.4 -24.5 43.6 -23.5
    pin tank_p metal2 -35.8 4.5 -34.6 5.5
    pin tank_n metal2 34.6 4.5 35.8 5.5
    pin vbp metal2 -8.6 -24.5 -7.4 -23.5
    pin vgi metal3 -0.6 -24.5 0.6 -23.5
    pin vdd metal2 7.4 -24.5 8.6 -23.5
    pin vss metal2 19.4 -24.5 20.6 -23.5

    select clear
    writeall force bisq_input {*}[lsort -unique $cells]
    puts "bisq_input: saved"
}

bisq_input::draw
