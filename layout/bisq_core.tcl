# BISQ core layout

set bisq_core_dir [file dirname [file normalize [info script]]]
foreach block {bisq_input bisq_shifter bisq_array bisq_capbank} {
    source [file join $bisq_core_dir $block.tcl]
}

namespace eval bisq_core {
    # The array runs the core's width. The shifters sit under its west end, where the
    # array takes its gate lines, so that those lines stay short, and the input pair
    # sits beside them. The bank is placed above the array with its axis over the
    # array's middle unit, so that each tank half feeds its band alike.
    variable front_y 10
    variable shifter_x 14
    variable gap 10
    variable array_x 10
    variable bank_x 65.5
    variable pitch 2.0

    # Tank feed fingers, as offsets from the array's middle unit in um
    variable finger_offsets {5 24 43 62 81 100}
    variable finger_width 5.0

    # Coil ports on metal5, this far above the bank's south edge, between the fixed
    # MIMs and the strap under the unit array
    variable port_rise 22.0

    # Metal4 columns that feed the shifters' tanks, and risers from the shifters' MIMs
    variable column_width 2.0
    variable riser_width 3.0

    # Supply trunks in um, outside every block
    variable vss_trunk {2 5}
    variable vdd_trunk {254 257}

    # Block pins drawn on met3, which leave their block through a via
    variable met3_pins {
        bisq_input {in_p in_n vgi}
        bisq_shifter {ls_p ls_n vss}
        bisq_array {vdd}
        bisq_capbank {f0 f1 f2 f3}
    }
}

proc bisq_core::um {value} {
    return [format %.3f [expr {round($value * 200.0) / 200.0}]]um
}

proc bisq_core::rect {layer x1 y1 x2 y2} {
    box [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

# Join met2 and met3 on a 0.8 um square
proc bisq_core::via2 {x1 x2 y} {
    set x [expr {($x1 + $x2) / 2.0}]
    rect metal2 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    rect metal3 [expr {$x - 0.4}] [expr {$y - 0.4}] [expr {$x + 0.4}] [expr {$y + 0.4}]
    box [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
    sky130::via2_draw
}

# Run a met3 bus 0.8 um tall along y
proc bisq_core::bus {x1 x2 y} {
    rect metal3 $x1 [expr {$y - 0.4}] $x2 [expr {$y + 0.4}]
}

# Drop a met2 stub from a pin edge to its bus
proc bisq_core::drop {x1 x2 y_pin y_bus {overlap 1.0}} {
    set x [expr {($x1 + $x2) / 2.0}]
    if {$y_pin > $y_bus} {
        rect metal2 [expr {$x - 0.4}] [expr {$y_bus - 0.4}] [expr {$x + 0.4}] [expr {$y_pin + $overlap}]
    } else {
        rect metal2 [expr {$x - 0.4}] [expr {$y_pin - $overlap}] [expr {$x + 0.4}] [expr {$y_bus + 0.4}]
    }
    via2 $x1 $x2 $y_bus
}

# Leave a met3 pin through a via just outside its block, then drop on met2
proc bisq_core::reach {x1 x2 y_edge y_bus} {
    set x [expr {($x1 + $x2) / 2.0}]
    if {$y_bus < $y_edge} {
        set y_via [expr {$y_edge - 0.8}]
        rect metal3 [expr {$x - 0.4}] [expr {$y_via - 0.4}] [expr {$x + 0.4}] [expr {$y_edge + 0.5}]
    } else {
        set y_via [expr {$y_edge + 0.8}]
        rect metal3 [expr {$x - 0.4}] [expr {$y_edge - 0.5}] [expr {$x + 0.4}] [expr {$y_via + 0.4}]
    }
    via2 $x1 $x2 $y_via
    drop $x1 $x2 $y_via $y_bus 0.4
}

# Metal4 tank band of the array in core coordinates
proc bisq_core::band {net} {
    variable origin
    lassign [dict get $origin bisq_array] x0 y0
    lassign [bisq_array::band $net] x1 y1 x2 y2
    return [list [expr {$x0 + $x1 / 200.0}] [expr {$y0 + $y1 / 200.0}] \
        [expr {$x0 + $x2 / 200.0}] [expr {$y0 + $y2 / 200.0}]]
}

proc bisq_core::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}


# Read a block's size and pin rectangles in um from the drawn block
proc bisq_core::read_block {cell names} {
    variable blocks
    load $cell
    select top cell
    dict set blocks $cell size [lrange [lmap value [box values] {expr {$value / 200.0}}] 2 3]
    foreach name $names {
        findlabel $name
        dict set blocks $cell $name [lmap value [box values] {expr {$value / 200.0}}]
    }
}

# Pin rectangle of a placed block in core coordinates
proc bisq_core::at {cell name} {
    variable blocks
    variable origin
    lassign [dict get $origin $cell] x0 y0
    lassign [dict get $blocks $cell $name] x1 y1 x2 y2
    return [list [expr {$x0 + $x1}] [expr {$y0 + $y1}] [expr {$x0 + $x2}] [expr {$y0 + $y2}]]
}

# Take a block pin to a bus, from whichever edge it stands on
proc bisq_core::connect {cell name y_bus} {
    variable met3_pins
    lassign [at $cell $name] x1 y1 x2 y2
    set edge [expr {$y_bus < $y1 ? $y1 : $y2}]
    if {$name in [dict get $met3_pins $cell]} {
        reach $x1 $x2 $edge $y_bus
    } else {
        drop $x1 $x2 $edge $y_bus
    }
}

# Label a core port over a block pin
proc bisq_core::port_on {port cell name} {
    variable met3_pins
    set layer [expr {$name in [dict get $met3_pins $cell] ? "metal3" : "metal2"}]
    pin $port $layer {*}[at $cell $name]
}

proc bisq_core::draw {} {
    variable front_y
    variable shifter_x
    variable gap
    variable array_x
    variable bank_x
    variable pitch
    variable port_rise
    variable finger_offsets
    variable finger_width
    variable column_width
    variable riser_width
    variable vss_trunk
    variable vdd_trunk
    variable blocks
    variable origin

    # Read the blocks
    set blocks {}
    read_block bisq_input {tank_p tank_n in_p in_n vbp vgi vdd vss}
    read_block bisq_shifter {tank_p tank_n ls_p ls_n vbp vgc vdd vss}
    read_block bisq_array {tank_p tank_n ls_p ls_n vbq vdd vss q0 q1 q2 q3 q4 q5}
    read_block bisq_capbank {tank_p tank_n vdd vss f0 f1 f2 f3}

    # Place the front row, then the array over six bus tracks, then the bank over four
    lassign [dict get $blocks bisq_shifter size] shifter_w shifter_h
    lassign [dict get $blocks bisq_input size] input_w input_h
    lassign [dict get $blocks bisq_array size] array_w array_h
    set input_x [expr {$shifter_x + $shifter_w + $gap}]
    set front_top [expr {$front_y + max($shifter_h, $input_h)}]
    set array_y [expr {$front_top + 5.0 + 5 * $pitch}]
    set bank_y [expr {$array_y + $array_h + 4.3 + 3 * $pitch}]
    set origin [dict create \
        bisq_shifter [list $shifter_x $front_y] bisq_input [list $input_x $front_y] \
        bisq_array [list $array_x $array_y] bisq_capbank [list $bank_x $bank_y]]

    catch {cellname delete bisq_core}
    cellname create bisq_core
    load bisq_core
    snap internal
    puts "bisq_core: placing blocks"
    dict for {cell at} $origin {
        box 0 0 0 0
        getcell $cell child 0 0 parent [um [lindex $at 0]] [um [lindex $at 1]]
        identify ${cell}_0
    }

    # Bottom channel: vss, vdd and vbp under the front row
    puts "bisq_core: bottom channel"
    set vbp_y [expr {$front_y - 2.2}]
    set low_vdd_y [expr {$vbp_y - $pitch}]
    set low_vss_y [expr {$vbp_y - 2 * $pitch}]
    bus [lindex $vss_trunk 0] [lindex [at bisq_input vss] 2] $low_vss_y
    bus [lindex [at bisq_shifter vdd] 0] [lindex $vdd_trunk 1] $low_vdd_y
    bus [lindex [at bisq_shifter vbp] 0] [lindex [at bisq_input vbp] 2] $vbp_y
    foreach cell {bisq_shifter bisq_input} {
        connect $cell vss $low_vss_y
        connect $cell vdd $low_vdd_y
        connect $cell vbp $vbp_y
    }

    # Middle channel: the tracks are mirrored about its axis, each gate line beside the
    # tank line of its own phase, so ls_p and ls_n carry the same load. vss runs as far
    # east as vdd, so that both tank lines see the same neighbours.
    puts "bisq_core: middle channel"
    set vss_y [expr {$front_top + 2.2}]
    set tank_p_y [expr {$vss_y + $pitch}]
    set ls_p_y [expr {$vss_y + 2 * $pitch}]
    set ls_n_y [expr {$vss_y + 3 * $pitch}]
    set tank_n_y [expr {$vss_y + 4 * $pitch}]
    set vdd_y [expr {$vss_y + 5 * $pitch}]
    set tank_x1 [lindex [at bisq_array tank_p] 0]
    set tank_x2 [lindex [at bisq_input tank_n] 2]
    set ls_x1 $tank_x1
    set ls_x2 [lindex [at bisq_shifter ls_n] 2]
    bus $tank_x1 $tank_x2 $tank_p_y
    bus $tank_x1 $tank_x2 $tank_n_y
    bus $ls_x1 $ls_x2 $ls_p_y
    bus $ls_x1 $ls_x2 $ls_n_y
    bus [lindex $vss_trunk 0] [expr {[lindex $vdd_trunk 0] - 1.0}] $vss_y
    bus [lindex [at bisq_array vdd] 0] [lindex $vdd_trunk 1] $vdd_y
    foreach cell {bisq_array bisq_shifter bisq_input} {
        connect $cell tank_p $tank_p_y
        connect $cell tank_n $tank_n_y
    }
    connect bisq_shifter ls_p $ls_p_y
    connect bisq_shifter ls_n $ls_n_y
    connect bisq_array vss $vss_y
    connect bisq_array vdd $vdd_y

    # Shifter lines: a metal4 riser from each coupling MIM's top plate to its line, the line
    # doubled on metal4 between the shifter's tank columns, and a wide drop with four cuts
    # into the array's pin. The MIM's pin and its single vias put about 10 ohm, and the
    # line and drop 11 to 15 ohm, between each MIM and the array's strap.
    set columns {}
    foreach net {tank_p tank_n} {
        lassign [at bisq_shifter $net] x1 - x2 -
        lappend columns [expr {($x1 + $x2) / 2.0}]
    }
    lassign [at bisq_shifter ls_n] x1 - x2 -
    set ls_n_riser [expr {($x1 + $x2) / 2.0}]
    foreach net {ls_p ls_n} y [list $ls_p_y $ls_n_y] {
        lassign [at bisq_shifter $net] x1 - x2 pin_top
        set x [expr {($x1 + $x2) / 2.0}]
        rect metal4 [expr {$x - $riser_width / 2.0}] [expr {$pin_top - 5.0}] \
            [expr {$x + $riser_width / 2.0}] [expr {$y + 0.4}]

        # ls_p's doubling stops short of ls_n's riser, which crosses it
        set starts [list $ls_x1]
        set ends {}
        foreach column [lsort -real $columns] {
            lappend ends [expr {$column - $column_width / 2.0 - 0.3}]
            lappend starts [expr {$column + $column_width / 2.0 + 0.3}]
        }
        lappend ends [expr {$ls_n_riser + ($net eq "ls_p" ? -1 : 1) * ($riser_width / 2.0 + 0.3)}]
        foreach start $starts end $ends {
            rect metal4 $start [expr {$y - 0.4}] $end [expr {$y + 0.4}]
            rect via3 [expr {$start + 0.2}] [expr {$y - 0.3}] [expr {$end - 0.2}] [expr {$y + 0.3}]
        }

        lassign [at bisq_array $net] x1 y1 x2 -
        rect metal2 $x1 [expr {$y - 0.4}] $x2 [expr {$y1 + 1.0}]
        box [um [expr {$x1 + 0.1}]] [um [expr {$y - 0.35}]] [um [expr {$x2 - 0.1}]] [um [expr {$y + 0.35}]]
        sky130::via2_draw
    }

    # Top channel: the bank's supplies
    puts "bisq_core: top channel"
    set array_top [expr {$array_y + $array_h}]
    set vss_top [expr {$array_top + 1.5 + 2 * $pitch}]
    set vdd_top [expr {$vss_top + $pitch}]
    bus [lindex $vss_trunk 0] [lindex [at bisq_capbank vss] 2] $vss_top
    bus [lindex [at bisq_capbank vdd] 0] [lindex $vdd_trunk 1] $vdd_top
    connect bisq_capbank vss $vss_top
    connect bisq_capbank vdd $vdd_top

    # Tank feeds: a metal5 bus from each half of the bank along the top channel, with
    # fingers down onto the array's band of its own net, mirrored about the array's
    # middle unit. Every finger crosses both bands, so that each gate strap sees the
    # other phase as the other strap does. Fingers rather than a sheet, and buses 3 um
    # clear of the array, keep the tank lines off the gate straps.
    puts "bisq_core: tank feeds"
    set via_margin 0.12
    set middle [expr {$array_x + ($bisq_array::row_x + $bisq_array::pitch * ($bisq_array::units + 1) / 2) / 200.0}]
    set bus_bottom [expr {$array_top + 3.0}]
    set bank_pin_top [expr {$bank_y + 2.0}]
    lassign [at bisq_capbank tank_p] - - half_west -
    lassign [at bisq_capbank tank_n] half_east - - -
    set finger_bottom [expr {[lindex [band tank_n] 1] - $via_margin}]
    foreach net {tank_p tank_n} side {-1 1} {
        lassign [band $net] band_x1 band_y1 band_x2 band_y2
        if {$side < 0} {
            rect metal5 $band_x1 $bus_bottom $half_west $bank_pin_top
        } else {
            rect metal5 $half_east $bus_bottom $band_x2 $bank_pin_top
        }
        foreach offset $finger_offsets {
            set x [expr {$middle + $side * $offset}]
            rect metal5 [expr {$x - $finger_width / 2.0}] $finger_bottom \
                [expr {$x + $finger_width / 2.0}] $bus_bottom
            rect via4 [expr {$x - $finger_width / 2.0 + $via_margin}] $band_y1 \
                [expr {$x + $finger_width / 2.0 - $via_margin}] $band_y2
        }
    }

    # Shifter tank feeds: a metal4 column from each shifter's tank column up to the
    # band of its own net, because the channel bus and its single vias put about
    # 13 ohm in series with the follower gates. The tank_p column stops under the
    # tank_n band and meets the tank_p finger above it, which is extended down.
    puts "bisq_core: shifter tank feeds"
    set tank_n_low [lindex [band tank_n] 1]
    foreach net {tank_p tank_n} {
        lassign [at bisq_shifter $net] x1 - x2 pin_top
        set x [expr {($x1 + $x2) / 2.0}]
        set low [expr {$pin_top - 2.6}]
        rect via3 [expr {$x - 0.45}] [expr {$low + 0.2}] [expr {$x + 0.45}] [expr {$pin_top - 0.3}]
        if {$net eq "tank_n"} {
            rect metal4 [expr {$x - $column_width / 2.0}] $low [expr {$x + $column_width / 2.0}] \
                [expr {$tank_n_low + 1.0}]
            continue
        }
        set column_top [expr {$tank_n_low - 0.6}]
        rect metal4 [expr {$x - $column_width / 2.0}] $low [expr {$x + $column_width / 2.0}] $column_top
        set finger [expr {$middle - [lindex $finger_offsets 0]}]
        foreach offset $finger_offsets {
            if {abs($middle - $offset - $x) < abs($finger - $x)} {
                set finger [expr {$middle - $offset}]
            }
        }
        rect metal5 [expr {min($x - 1.5, $finger - $finger_width / 2.0)}] [expr {$column_top - 3.6}] \
            [expr {$finger + $finger_width / 2.0}] $finger_bottom
        rect via4 [expr {$x - 0.9}] [expr {$column_top - 3.2}] [expr {$x + 0.9}] [expr {$column_top - 0.2}]
    }

    # Input pair tank feeds: each half leaves the finger of its own net nearest the array's
    # middle, so that the two are mirror images, and runs east on a metal5 bus in the middle
    # channel, tank_p below tank_n. tank_p drops onto its taps on metal5, and tank_n on
    # metal4 under the tank_p bus. The channel lines alone put about 20 ohm, and 5 ohm more
    # on tank_n than on tank_p, between the coil ports and the pair's drains.
    puts "bisq_core: input tank feeds"
    set pair_x [expr {$input_x + $bisq_input::x0}]
    set pair_y [expr {$front_y + $bisq_input::y0}]
    set tap_half [expr {$bisq_input::tap_width / 2.0}]
    set feed_bus [list tank_p [list [expr {$vss_y - 0.8}] [expr {$vss_y + 4.2}]] \
        tank_n [list [expr {$vss_y + 5.8}] [expr {$vss_y + 10.8}]]]
    foreach net {tank_p tank_n} side {-1 1} {
        lassign [dict get $feed_bus $net] bus_low bus_high
        lassign [dict get $bisq_input::tracks $net] tap_low tap_high
        set tap_low [expr {$pair_y + $tap_low}]
        set tap_high [expr {$pair_y + $tap_high}]
        set taps [lmap offset [dict get $bisq_input::taps $net] {expr {$pair_x + $offset}}]
        set finger [expr {$middle + $side * [lindex $finger_offsets 0]}]
        rect metal5 [expr {$finger - $finger_width / 2.0}] $bus_low \
            [expr {$finger + $finger_width / 2.0}] $finger_bottom
        rect metal5 [expr {$finger - $finger_width / 2.0}] $bus_low \
            [expr {[lindex $taps end] + $tap_half + $via_margin}] $bus_high
        foreach x $taps {
            set x1 [expr {$x - $tap_half}]
            set x2 [expr {$x + $tap_half}]
            rect via3 [expr {$x1 + 0.2}] [expr {$tap_low + 0.1}] [expr {$x2 - 0.2}] [expr {$tap_high - 0.1}]
            if {$net eq "tank_p"} {
                rect metal4 $x1 $tap_low $x2 $tap_high
                rect via4 $x1 $tap_low $x2 $tap_high
                rect metal5 [expr {$x1 - $via_margin}] [expr {$tap_low - $via_margin}] \
                    [expr {$x2 + $via_margin}] $bus_low
            } else {
                rect metal4 $x1 $tap_low $x2 [expr {$bus_high - 0.6}]
                rect via4 $x1 [expr {$bus_low + 0.6}] $x2 [expr {$bus_high - 0.6}]
            }
        }
    }

    # Feed the array's vdd strap from the east trunk as well
    lassign $bisq_array::supply low high
    set strap_low [expr {$array_y + ($bisq_array::row_y + $low) / 200.0}]
    set strap_high [expr {$array_y + ($bisq_array::row_y + $high) / 200.0}]
    rect metal3 [expr {$array_x + $array_w - 1.0}] $strap_low [lindex $vdd_trunk 1] $strap_high

    # Supply trunks
    rect metal3 [lindex $vss_trunk 0] [expr {$low_vss_y - 0.4}] [lindex $vss_trunk 1] [expr {$vss_top + 0.4}]
    rect metal3 [lindex $vdd_trunk 0] [expr {$low_vdd_y - 0.4}] [lindex $vdd_trunk 1] [expr {$vdd_top + 0.4}]

    # Core ports, in the order of the core's subcircuit
    puts "bisq_core: ports"
    pin vdd metal3 [lindex $vdd_trunk 0] [expr {$vdd_top - 1.6}] [lindex $vdd_trunk 1] [expr {$vdd_top + 0.4}]
    pin vss metal3 [lindex $vss_trunk 0] [expr {$vss_top - 1.6}] [lindex $vss_trunk 1] [expr {$vss_top + 0.4}]
    port_on in_p bisq_input in_p
    port_on in_n bisq_input in_n
    foreach name {tank_p tank_n} {
        lassign [at bisq_capbank $name] x1 - x2 -
        set x [expr {($x1 + $x2) / 2.0}]
        set y [expr {$bank_y + $port_rise}]
        pin $name metal5 [expr {$x - 1.0}] [expr {$y - 1.0}] [expr {$x + 1.0}] [expr {$y + 1.0}]
    }
    pin ls_p metal3 [expr {$ls_x2 - 1.0}] [expr {$ls_p_y - 0.4}] $ls_x2 [expr {$ls_p_y + 0.4}]
    pin ls_n metal3 [expr {$ls_x2 - 1.0}] [expr {$ls_n_y - 0.4}] $ls_x2 [expr {$ls_n_y + 0.4}]
    set vbp_x [lindex [at bisq_input vbp] 2]
    pin vbp metal3 [expr {$vbp_x - 1.0}] [expr {$vbp_y - 0.4}] $vbp_x [expr {$vbp_y + 0.4}]
    port_on vbq bisq_array vbq
    port_on vgi bisq_input vgi
    port_on vgc bisq_shifter vgc
    foreach bit {5 4 3 2 1 0} {
        port_on q$bit bisq_array q$bit
    }
    foreach bit {3 2 1 0} {
        port_on f$bit bisq_capbank f$bit
    }

    writeall force
    gds write bisq_core
    puts "bisq_core: saved"
}

bisq_core::draw
quit -noprompt
