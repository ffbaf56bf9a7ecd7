# BISQ level shifters

namespace eval bisq_shifter {
    # Offset from the mirror axis to the cell origin
    variable x0 58.0
    variable y0 10.5
    # Select the side being drawn, -1 for p (left) and 1 for n
    variable side -1
    variable cells {}
}

proc bisq_shifter::um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]um
}

proc bisq_shifter::area {x1 y1 x2 y2} {
    variable x0
    variable y0
    box [um [expr {min($x1, $x2) + $x0}]] [um [expr {$y1 + $y0}]] \
        [um [expr {max($x1, $x2) + $x0}]] [um [expr {$y2 + $y0}]]
}

proc bisq_shifter::rect {layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    paint $layer
}

# Draw a contact with the kit's own helper
proc bisq_shifter::cut {kind x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    sky130::${kind}_draw
}

# Mirror rectangles and contacts onto the current side
proc bisq_shifter::mrect {layer u1 y1 u2 y2} {
    variable side
    rect $layer [expr {$side * $u1}] $y1 [expr {$side * $u2}] $y2
}

proc bisq_shifter::mcut {kind u1 y1 u2 y2} {
    variable side
    cut $kind [expr {$side * $u1}] $y1 [expr {$side * $u2}] $y2
}

# Tie a ring side up to metal2
proc bisq_shifter::tap {x1 y1 x2 y2} {
    set xa [expr {min($x1, $x2)}]
    set xb [expr {max($x1, $x2)}]
    cut mcon $xa $y1 $xb $y2
    if {$xb - $xa > $y2 - $y1} {
        rect metal1 [expr {$xa - 0.1}] [expr {$y1 - 0.11}] [expr {$xb + 0.1}] [expr {$y2 + 0.11}]
        cut via1 $xa [expr {($y1 + $y2) / 2 - 0.13}] $xb [expr {($y1 + $y2) / 2 + 0.13}]
    } else {
        rect metal1 [expr {$xa - 0.115}] [expr {$y1 - 0.1}] [expr {$xb + 0.115}] [expr {$y2 + 0.1}]
        cut via1 [expr {($xa + $xb) / 2 - 0.13}] $y1 [expr {($xa + $xb) / 2 + 0.13}] $y2
    }
}

# Stack vias from metal1 to metal4
proc bisq_shifter::stack {u y} {
    variable side
    set x [expr {$side * $u}]
    rect metal1 [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    cut via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
    cut via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    rect metal3 [expr {$x - 0.3}] [expr {$y - 0.3}] [expr {$x + 0.3}] [expr {$y + 0.3}]
    cut via3 [expr {$x - 0.16}] [expr {$y - 0.16}] [expr {$x + 0.16}] [expr {$y + 0.16}]
}

# Place a generated device by its origin
proc bisq_shifter::device {name type u y orient args} {
    variable x0
    variable y0
    variable side
    variable cells
    box 0 0 0 0
    magic::gencell sky130::sky130_fd_pr__$type $name {*}$args
    set cell [instance list celldef $name]
    select cell $name
    delete
    getcell $cell $orient child 0 0 parent \
        [um [expr {$side * $u + $x0}]] [um [expr {$y + $y0}]]
    identify $name
    lappend cells $cell
}

proc bisq_shifter::pin {name layer x1 y1 x2 y2} {
    area $x1 $y1 $x2 $y2
    label $name c $layer
    port make
}

# Draw one shifter on the current side
# Drop via1 strips on every source and drain of a row, odd strips from one track
# and even strips from the other
proc bisq_shifter::strips {centre fingers pitch odd_low even_low height} {
    for {set strip 0} {$strip <= $fingers} {incr strip} {
        set u [expr {$centre + ($strip - $fingers / 2) * $pitch}]
        set low [expr {$strip % 2 ? $odd_low : $even_low}]
        mcut via1 [expr {$u - 0.13}] $low [expr {$u + 0.13}] [expr {$low + $height}]
    }
}

# Draw a follower gate bar on metal1 from its inner edge outward (direction 1 up,
# -1 down), with a via1 every two fingers onto a metal2 bar
proc bisq_shifter::gate_bar {edge direction} {
    set outer [expr {$edge + $direction * 0.495}]
    mrect metal1 2.985 [expr {min($edge, $outer)}] 25.695 [expr {max($edge, $outer)}]
    set middle [expr {$edge + $direction * 0.225}]
    for {set u 3.5} {$u < 25.5} {set u [expr {$u + 1.28}]} {
        mcut via1 [expr {$u - 0.13}] [expr {$middle - 0.13}] [expr {$u + 0.13}] [expr {$middle + 0.13}]
    }
    set bar [expr {$edge + $direction * 0.545}]
    mrect metal2 2.985 [expr {min($edge, $bar)}] 25.695 [expr {max($edge, $bar)}]
}

proc bisq_shifter::half {suffix} {
    variable side
    set y1 15.2
    set y3 0.0

    # Place the source follower. Its gates are contacted at both ends, because
    # contacts at one end left about 47 ohm of poly and bar in series with the
    # tank pickup, which adds to the shifter's lag.
    device follower_$suffix pfet_01v8_lvt 14.34 $y1 0 \
        w 10 l 0.35 nf 36 guard 1

    # Run follower and vss tracks
    mrect metal2 3.16 [expr {$y1 + 0.4}] 27.6 [expr {$y1 + 4.6}]
    strips 14.34 36 0.64 [expr {$y1 + 0.45}] [expr {$y1 - 4.55}] 4.1

    # Tie the well to the follower
    tap [expr {$side * 26.345}] [expr {$y1 + 0.8}] [expr {$side * 26.515}] [expr {$y1 + 4.2}]

    # Strap both gate bars to the tank pin, and run the middle metal3 column up to
    # the top edge, where the core lands its metal4 feed
    gate_bar [expr {$y1 + 5.205}] 1
    gate_bar [expr {$y1 - 5.205}] -1
    foreach u {4.0 10.5 17.0 24.0} {
        set top [expr {$u == 10.5 ? 23.5 : $y1 + 5.75}]
        mrect metal3 [expr {$u - 0.6}] [expr {$y1 - 5.75}] [expr {$u + 0.6}] $top
        foreach y [list [expr {$y1 - 5.5}] [expr {$y1 + 5.5}]] {
            mcut via2 [expr {$u - 0.38}] [expr {$y - 0.14}] [expr {$u - 0.1}] [expr {$y + 0.14}]
            mcut via2 [expr {$u + 0.1}] [expr {$y - 0.14}] [expr {$u + 0.38}] [expr {$y + 0.14}]
        }
    }
    mrect metal2 9.9 [expr {$y1 + 5.25}] 11.1 23.5

    # Place the current source. Without top gate contacts the generator lifts
    # the row by 0.18 um, so it is placed 0.18 um low to centre the diffusion on y3.
    device source_$suffix pfet_01v8_lvt 14.45 [expr {$y3 - 0.18}] 0 \
        w 12 l 0.5 nf 30 guard 1 topc 0

    # Run follower and vdd tracks
    mrect metal2 3.09 [expr {$y3 + 0.5}] 27.6 [expr {$y3 + 5.7}]
    strips 14.45 30 0.79 [expr {$y3 + 0.55}] [expr {$y3 - 5.65}] 5.1

    # Tie the well to vdd
    tap [expr {$side * 1.945}] [expr {$y3 - 5.2}] [expr {$side * 2.115}] [expr {$y3 - 1.0}]

    # Join the follower node to the MIM
    mrect metal2 26.4 [expr {$y3 + 0.5}] 27.6 [expr {$y1 + 4.6}]
    mcut via2 26.86 6.25 27.14 8.75
    mrect metal3 26.4 6.0 27.6 9.0

    # Place the MIM, bottom contact inward
    device coupling_$suffix cap_mim_m3_1 42.03 7.5 [expr {$side < 0 ? "0" : "h"}] \
        w 27.2 l 27.2

    # Route the top plate to the pin and resistor.
    # The pin's metal3 stays 1.34 um clear of the MIM (capm.11).
    mrect metal4 42.16 20.0 43.36 23.1
    mcut via3 42.26 22.6 43.26 23.0
    mrect metal3 42.16 22.5 43.36 23.5
    mrect metal4 53.2 -8.9 54.4 -5.0

    # Place the bias resistor below the MIM
    device bias_$suffix res_high_po_0p35 42.76 -8.5 90 l 20 guard 0
    stack 53.8 -8.5
}

proc bisq_shifter::draw {} {
    variable cells
    variable side
    set cells {}
    catch {cellname delete bisq_shifter}
    cellname create bisq_shifter
    load bisq_shifter

    # Draw both sides, p on the left
    foreach side {-1 1} suffix {p n} {
        puts "bisq_shifter: $suffix side"
        half $suffix
    }
    puts "bisq_shifter: shared wiring"

    # Run vss down the axis
    rect metal2 -26.1 10.6 26.1 14.8
    cut via2 -0.4 11.0 0.4 14.4
    rect metal3 -0.6 -10.5 0.6 14.8

    # Join vdd and route it south
    rect metal2 -26.6 -5.7 26.6 -0.5
    rect metal2 -6.6 -10.5 -5.4 -0.5

    # Join the vbp gate bars
    rect metal1 -26.135 -6.435 26.135 -6.205
    rect metal1 5.8 -6.8 6.2 -6.205
    cut via1 5.87 -6.7 6.13 -6.44
    rect metal2 5.4 -10.5 6.6 -6.39

    # Join the vgc resistor ends
    rect metal1 -32.3 -8.75 32.3 -8.25
    cut via1 11.87 -8.63 12.13 -8.37
    rect metal2 11.4 -10.5 12.6 -8.32

    # Ring the block with vss taps.
    # The ring sits 0.21 um inside the north and south edges, so its p+
    # implant ends on them.
    area -57.915 -10.29 57.915 23.29
    sky130::subconn_guard_draw
    cut mcon -0.4 -10.375 0.4 -10.205
    rect metal1 -0.5 -10.485 0.5 -10.095
    cut via1 -0.4 -10.42 0.4 -10.16
    cut via2 -0.4 -10.43 0.4 -10.15

    # Label ports in schematic order
    pin tank_p metal2 -11.1 22.5 -9.9 23.5
    pin tank_n metal2 9.9 22.5 11.1 23.5
    pin ls_p metal3 -43.36 22.5 -42.16 23.5
    pin ls_n metal3 42.16 22.5 43.36 23.5
    pin vbp metal2 5.4 -10.5 6.6 -9.5
    pin vgc metal2 11.4 -10.5 12.6 -9.5
    pin vdd metal2 -6.6 -10.5 -5.4 -9.5
    pin vss metal3 -0.6 -10.5 0.6 -9.5

    select clear
    writeall force bisq_shifter {*}[lsort -unique $cells]
    puts "bisq_shifter: saved"
}

bisq_shifter::draw
