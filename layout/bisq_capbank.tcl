# BISQ capacitor bank

# MIM sizes in um. The fixed pair's size comes from make's FIXED_MIM, which
# also sets C1 and C2 in the bank's netlist.
if {![info exists ::env(FIXED_MIM)]} {
    error "bisq_capbank: FIXED_MIM is not set; draw the core with make layout"
}
set bank_fixed_size $::env(FIXED_MIM)
set bank_unit_size 7.3

namespace eval capbank {
    variable cell bisq_capbank
    variable made [dict create]
}

# Paint a rectangle given in um
proc capbank::rect {layer x1 y1 x2 y2} {
    box [format %.3fum $x1] [format %.3fum $y1] [format %.3fum $x2] [format %.3fum $y2]
    paint $layer
}

# Paint a via tile with both metals grown 50 nm around it
proc capbank::via {cut x1 y1 x2 y2} {
    set metals [dict create via1 {m1 m2} via2 {m2 m3} via3 {m3 m4}]
    foreach metal [dict get $metals $cut] {
        rect $metal [expr {$x1 - 0.05}] [expr {$y1 - 0.05}] [expr {$x2 + 0.05}] [expr {$y2 + 0.05}]
    }
    rect $cut $x1 $y1 $x2 $y2
}

# Drop a via stack from metal3 to metal1 centred on (x, y)
proc capbank::stack {x y} {
    via via2 [expr {$x - 0.14}] [expr {$y - 0.14}] [expr {$x + 0.14}] [expr {$y + 0.14}]
    via via1 [expr {$x - 0.13}] [expr {$y - 0.13}] [expr {$x + 0.13}] [expr {$y + 0.13}]
}

# Place a generated device with its origin at (x, y). The generator places
# its own instance by the bounding box, so that instance is replaced by one
# placed on the origin, and each parameter set is generated once.
proc capbank::device {name type x y orient args} {
    variable made
    set key [list $type {*}$args]
    if {![dict exists $made $key]} {
        box 0um 0um 0um 0um
        magic::gencell sky130::$type $name {*}$args
        dict set made $key [instance list celldef $name]
        select cell $name
        delete
    }
    box 0um 0um 0um 0um
    if {$orient eq ""} {
        getcell [dict get $made $key] child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    } else {
        getcell [dict get $made $key] $orient child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
    identify $name
    select clear
}

# Label a pin rectangle and make it a port, numbered in the schematic's order
proc capbank::pin {name layer x1 y1 x2 y2} {
    set order {tank_p tank_n f0 f1 f2 f3 vdd vss}
    rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port make [expr {[lsearch $order $name] + 1}]
}

# Draw an inverter centred on x with its gate gap at y, the vdd rail 4 um
# above the gap and the vss rail 3 um below it
proc capbank::inverter {name x y wp wn} {
    set pc [expr {$y + 4.0 - ($wp / 2.0 + 0.655)}]
    set nc [expr {$y - 3.0 + ($wn / 2.0 + 0.63)}]
    device ${name}p sky130_fd_pr__pfet_01v8 $x $pc "" w $wp l 0.15 nf 1 guard 1 topc 0 viagt 100
    device ${name}n sky130_fd_pr__nfet_01v8 $x $nc "" w $wn l 0.15 nf 1 guard 1 botc 0 viagb 100

    # Stripe ends, offset by the one-sided gate contacts
    set ptop [expr {$pc + $wp / 2.0 + 0.18}]
    set pbot [expr {$pc - $wp / 2.0 + 0.18}]
    set ntop [expr {$nc + $wn / 2.0 - 0.155}]
    set nbot [expr {$nc - $wn / 2.0 - 0.155}]

    # Extend the sources to the rails
    rect m1 [expr {$x - 0.335}] [expr {$ptop - 0.1}] [expr {$x - 0.105}] [expr {$y + 3.95}]
    rect m1 [expr {$x - 0.335}] [expr {$y - 2.95}] [expr {$x - 0.105}] [expr {$nbot + 0.1}]

    # Link the gates and tap the input on the west of the gap
    set pgate [expr {$pc - $wp / 2.0 - 0.255}]
    set ngate [expr {$nc + $wn / 2.0 + 0.235}]
    rect m1 [expr {$x - 0.145}] [expr {$ngate - 0.23}] [expr {$x + 0.145}] [expr {$pgate + 0.23}]
    rect m1 [expr {$x - 0.95}] [expr {$y - 0.15}] $x [expr {$y + 0.15}]
    stack [expr {$x - 0.8}] $y

    # Join the drains on metal2
    via via1 [expr {$x + 0.09}] [expr {$pbot + 0.1}] [expr {$x + 0.35}] [expr {$ptop - 0.1}]
    via via1 [expr {$x + 0.09}] [expr {$nbot + 0.1}] [expr {$x + 0.35}] [expr {$ntop - 0.1}]
    rect m2 [expr {$x + 0.07}] [expr {$nbot + 0.1}] [expr {$x + 0.37}] [expr {$ptop - 0.1}]
}

proc capbank::draw {fixed unit} {
    variable cell

    # Start from an empty cell, created before it is loaded so that an old
    # copy on disk is never read
    if {[cellname list exists $cell]} {
        load $cell
        box values -10000000 -10000000 10000000 10000000
        select area
        delete
        select clear
    } else {
        cellname create $cell
        load $cell
    }

    # MIM outlines. The generator's bottom plate reaches 1.66 um past the
    # capacitor on the contact side and 0.2 um elsewhere.
    set unit_half [expr {($unit + 1.86) / 2.0}]
    set fixed_half [expr {($fixed + 1.86) / 2.0}]
    set fixed_high [expr {$fixed / 2.0 + 0.2}]
    set unit_high [expr {$unit / 2.0 + 0.2}]

    # Floorplan
    set pitch_x [expr {2 * $unit_half + 1.44}]
    set pitch_y [expr {$unit + 2.1}]
    set axis 60.5
    set channel 12.35
    set fixed_bottom 9.1
    set fixed_y [expr {$fixed_bottom + $fixed_high}]
    set row0 [expr {$fixed_y + $fixed_high + 3.5 + $unit_high}]
    set row_top [expr {$row0 + 4 * $pitch_y}]
    set res_y [expr {$row_top - 24.0}]
    set fixed_x [expr {$channel + $unit_half + $pitch_x}]

    # Bit of each unit by row and column, column 0 outermost. Every bit is
    # centred on the middle unit of its half.
    set bits {{3 2 3} {3 1 3} {2 0 2} {3 1 3} {3 2 3}}
    set strap_band {{-3.6 -1.6} {-1.2 0.8}}

    # Trunk edges west of the axis
    set trunk {0 {-11.95 -10.95} 1 {-10.55 -9.55} 2 {-9.15 -7.65} 3 {-7.25 -4.75}}

    # Plate switches, stacked up the channel from the bottom. Each has an odd
    # finger count, so that its p and n plates carry equal junction area when
    # it is off. The finger width puts a contact cut at the middle of each
    # stripe, where Magic lumps the device's terminal. Between two cuts the
    # extraction would route the whole stripe's current through the diffusion.
    set finger_w 6.6
    set fingers {0 5 1 11 2 21 3 47}
    set stack {1 0 3 2}
    set stack_gap 0.2
    set switch_y [dict create]
    set y [expr {$fixed_y + $fixed / 2.0 + 0.2}]
    foreach bit $stack {
        set half [expr {[dict get $fingers $bit] * 0.24 + 0.835}]
        dict set switch_y $bit [expr {$y + $half}]
        set y [expr {$y + 2 * $half + $stack_gap}]
    }

    # Place the unit MIM array, the tank_n half mirrored about the axis
    foreach side {-1 1} net {p n} {
        set orient [expr {$side < 0 ? "" : "h"}]
        for {set row 0} {$row < 5} {incr row} {
            set y [expr {$row0 + $row * $pitch_y}]
            for {set col 0} {$col < 3} {incr col} {
                set x [expr {$axis + $side * ($channel + $unit_half + (2 - $col) * $pitch_x)}]
                capbank::device c${net}_${row}_${col} sky130_fd_pr__cap_mim_m3_1 $x $y $orient \
                    w $unit l $unit
            }
        }
    }

    # Place the fixed MIM pair
    capbank::device c1 sky130_fd_pr__cap_mim_m3_1 [expr {$axis - $fixed_x}] $fixed_y "" w $fixed l $fixed
    capbank::device c2 sky130_fd_pr__cap_mim_m3_1 [expr {$axis + $fixed_x}] $fixed_y h w $fixed l $fixed

    # Join the tank top plates on metal4 with a strip down each column, a
    # strap under the array and a drop onto the fixed MIM
    set strap_top [expr {$row0 - $unit / 2.0 - 0.6}]
    set strap_bottom [expr {$strap_top - 2.5}]
    set strip_top [expr {$row_top + $unit / 2.0 - 0.5}]
    foreach side {-1 1} {
        for {set col 0} {$col < 3} {incr col} {
            set x [expr {$axis + $side * ($channel + $unit_half + (2 - $col) * $pitch_x)}]
            set inner [expr {$x - $side * 2.0}]
            set outer [expr {$x + $side * 3.5}]
            capbank::rect m4 [expr {min($inner, $outer)}] $strap_bottom [expr {max($inner, $outer)}] $strip_top
        }
        set near [expr {$axis + $side * ($channel + $unit_half - 2.0)}]
        set far [expr {$axis + $side * ($channel + $unit_half + 2 * $pitch_x + 3.5)}]
        capbank::rect m4 [expr {min($near, $far)}] $strap_bottom [expr {max($near, $far)}] $strap_top
        set x [expr {$axis + $side * $fixed_x}]
        set drop [expr {min(5.0, $fixed_half - 2.6)}]
        capbank::rect m4 [expr {$x - $drop}] [expr {$fixed_y - $fixed / 2.0 + 1.0}] [expr {$x + $drop}] $strap_top
    }

    # Cover each half with a metal5 plate, where the coil's port lands, and tie it
    # down to every column, the strap and the fixed MIM through via4 arrays
    set plate_gap 0.8
    set via_margin 0.12
    foreach side {-1 1} name {tank_p tank_n} {
        set near [expr {$axis + $side * ($channel + $unit_half - 2.0)}]
        set far [expr {$axis + $side * ($channel + $unit_half + 2 * $pitch_x + 3.5)}]
        set outside [expr {$axis + $side * ($fixed_x + $fixed_half)}]
        set middle [expr {$axis + $side * $plate_gap}]
        capbank::rect m5 [expr {min($near, $far)}] $strap_bottom [expr {max($near, $far)}] $strip_top
        capbank::rect m5 [expr {min($outside, $middle)}] 0 [expr {max($outside, $middle)}] $strap_bottom
        capbank::pin $name m5 [expr {min($outside, $middle)}] 0 [expr {max($outside, $middle)}] 2.0

        # Tie the strap and the column strips up in every gap between rows
        capbank::rect via4 [expr {min($near, $far) + 0.2}] [expr {$strap_bottom + 0.2}] \
            [expr {max($near, $far) - 0.2}] [expr {$strap_top - 0.2}]
        for {set col 0} {$col < 3} {incr col} {
            set x [expr {$axis + $side * ($channel + $unit_half + (2 - $col) * $pitch_x)}]
            set inner [expr {$x - $side * 1.8}]
            set outer [expr {$x + $side * 3.3}]
            for {set row 0} {$row < 4} {incr row} {
                set y [expr {$row0 + ($row + 0.5) * $pitch_y}]
                capbank::rect via4 [expr {min($inner, $outer)}] [expr {$y - 0.6}] \
                    [expr {max($inner, $outer)}] [expr {$y + 0.6}]
            }
        }

        # Tie the fixed MIM's top plate up on both sides of it
        set x [expr {$axis + $side * $fixed_x}]
        set low [expr {$fixed_y - $fixed_high}]
        set outer [expr {$x + $side * min(7.6, $fixed_half)}]
        set inner [expr {$x - $side * min(6.1, $fixed_half - 1.63)}]
        capbank::rect m4 [expr {min($outer, $inner)}] [expr {$low - 2.2}] [expr {max($outer, $inner)}] [expr {$low + 0.6}]
        capbank::rect via4 [expr {min($outer, $inner) + 0.2}] [expr {$low - 2.0}] [expr {max($outer, $inner) - 0.2}] [expr {$low - 0.6}]
    }

    # Take each fixed MIM's bottom plate across the axis to the other tank net on a
    # metal4 tab, one tab in each half of the MIMs' height, so the two tabs match
    foreach side {-1 1} {
        set edge [expr {$axis + $side * ($fixed_x - $fixed_half + 0.55)}]
        set end [expr {$axis - $side * 5.5}]
        set landing [expr {$axis - $side * ($plate_gap + $via_margin)}]
        set reach [expr {$axis - $side * 5.3}]
        set y1 [expr {$fixed_y - $side * 0.25}]
        set y2 [expr {$fixed_y - $side * ($fixed / 2.0 + 0.14)}]
        capbank::rect m4 [expr {min($edge, $end)}] [expr {min($y1, $y2)}] [expr {max($edge, $end)}] [expr {max($y1, $y2)}]
        capbank::rect via4 [expr {min($landing, $reach)}] [expr {min($y1, $y2) + 0.2}] \
            [expr {max($landing, $reach)}] [expr {max($y1, $y2) - 0.2}]
    }

    # Tap the bottom plates onto metal2 straps under each row
    foreach side {-1 1} {
        for {set row 0} {$row < 5} {incr row} {
            set y [expr {$row0 + $row * $pitch_y}]
            foreach band {0 1} {
                lassign [lindex $strap_band $band] low high
                set bit [lindex $bits $row $band]
                set x0 [expr {$axis + $side * ($channel + $unit_half + 2 * $pitch_x)}]
                set xt [expr {$axis + $side * -[lindex [dict get $trunk $bit] 1]}]
                capbank::rect m2 [expr {min($x0, $xt)}] [expr {$y + $low}] \
                    [expr {max($x0, $xt)}] [expr {$y + $high}]
                for {set col 0} {$col < 3} {incr col} {
                    if {[lindex $bits $row $col] != $bit} continue
                    set x [expr {$axis + $side * ($channel + $unit_half + (2 - $col) * $pitch_x)}]
                    set xa [expr {$x - $side * ($unit_half - 1.48)}]
                    set xb [expr {$x - $side * ($unit_half - 0.68)}]
                    capbank::via via2 [expr {min($xa, $xb)}] [expr {$y + $low + 0.15}] \
                        [expr {max($xa, $xb)}] [expr {$y + $high - 0.15}]
                }
            }
        }
    }

    # Collect the straps on metal3 trunks in the channel
    set jog_base [expr {$res_y + 25.2}]
    set trunk_top [expr {$jog_base + 3 * 0.55 + 0.45}]
    foreach side {-1 1} {
        foreach bit {0 1 2 3} {
            set low [expr {[dict get $switch_y $bit] - [dict get $fingers $bit] * 0.24 - 0.13}]
            for {set row 0} {$row < 5} {incr row} {
                foreach band {0 1} {
                    if {[lindex $bits $row $band] == $bit} {
                        set low [expr {min($low, $row0 + $row * $pitch_y + [lindex $strap_band $band 0])}]
                    }
                }
            }
            lassign [dict get $trunk $bit] a b
            set xa [expr {$axis + $side * -$a}]
            set xb [expr {$axis + $side * -$b}]
            capbank::rect m3 [expr {min($xa, $xb)}] $low [expr {max($xa, $xb)}] $trunk_top
            for {set row 0} {$row < 5} {incr row} {
                foreach band {0 1} {
                    if {[lindex $bits $row $band] != $bit} continue
                    lassign [lindex $strap_band $band] s0 s1
                    set y [expr {$row0 + $row * $pitch_y}]
                    capbank::via via2 [expr {min($xa, $xb) + 0.15}] [expr {$y + $s0 + 0.15}] \
                        [expr {max($xa, $xb) - 0.15}] [expr {$y + $s1 - 0.15}]
                }
            }
        }
    }

    # Place the plate resistors, four to a guard ring on each side
    foreach side {-1 1} net {p n} {
        capbank::device r${net} sky130_fd_pr__res_high_po_0p35 [expr {$axis + $side * 7.6}] $res_y "" \
            l 50 nx 4 guard 1 viagb 100
    }

    # Join the resistor tops to the trunks, one metal2 jog level a bit
    foreach side {-1 1} {
        foreach bit {0 1 2 3} {
            set xr [expr {$axis + $side * (7.6 + 1.245 - 0.83 * $bit)}]
            set xt [expr {$axis - $side * ([lindex [dict get $trunk $bit] 0] + [lindex [dict get $trunk $bit] 1]) / 2.0}]
            set y [expr {$jog_base + 0.55 * $bit}]
            capbank::via via1 [expr {$xr - 0.13}] [expr {$y - 0.13}] [expr {$xr + 0.13}] [expr {$y + 0.13}]
            capbank::rect m2 [expr {min($xr, $xt) - 0.13}] [expr {$y - 0.13}] \
                [expr {max($xr, $xt) + 0.13}] [expr {$y + 0.13}]
            capbank::via via2 [expr {$xt - 0.3}] [expr {$y - 0.14}] [expr {$xt + 0.3}] [expr {$y + 0.14}]
        }
    }

    # Place the plate switches turned a quarter, so that the stripes run across
    # the channel, the p stripes towards the west trunks and the n stripes east
    set spine_in [expr {$finger_w / 2.0}]
    set spine_out [expr {$finger_w / 2.0 + 1.1}]
    set stripe_end [expr {$finger_w / 2.0 - 0.15}]
    set bar_in [expr {$finger_w / 2.0 + 0.16}]
    set bar_out [expr {$finger_w / 2.0 + 0.39}]
    set column [list [expr {$axis + 4.55}] [expr {$axis + 5.05}]]
    foreach bit {0 1 2 3} {
        set nf [dict get $fingers $bit]
        set y [dict get $switch_y $bit]
        capbank::device m1$bit sky130_fd_pr__nfet_01v8 $axis $y 90 \
            w $finger_w l 0.15 nf $nf guard 1 topc 1 botc 1 viagr 100

        # Feed every stripe along its length on metal2, each into the spine on
        # its own side
        for {set i 0} {$i <= $nf} {incr i} {
            set ys [expr {$y + ($i - $nf / 2.0) * 0.48}]
            capbank::rect via1 [expr {$axis - $stripe_end + 0.05}] [expr {$ys - 0.13}] \
                [expr {$axis + $stripe_end - 0.05}] [expr {$ys + 0.13}]
            if {$i % 2 == 0} {
                capbank::rect m2 [expr {$axis - $spine_out}] [expr {$ys - 0.13}] \
                    [expr {$axis + $stripe_end}] [expr {$ys + 0.13}]
            } else {
                capbank::rect m2 [expr {$axis - $stripe_end}] [expr {$ys - 0.13}] \
                    [expr {$axis + $spine_out}] [expr {$ys + 0.13}]
            }
        }

        # Spines up to metal4, and a metal4 bus out over the trunks to the bit's own
        set low [expr {$y - $nf * 0.24 - 0.13}]
        set high [expr {$y + $nf * 0.24 + 0.13}]
        lassign [dict get $trunk $bit] outer inner
        foreach side {-1 1} {
            set a [expr {$axis + $side * $spine_in}]
            set b [expr {$axis + $side * $spine_out}]
            set x0 [expr {min($a, $b)}]
            set x1 [expr {max($a, $b)}]
            capbank::rect m2 $x0 $low $x1 $high
            capbank::rect m3 $x0 $low $x1 $high
            capbank::rect via2 [expr {$x0 + 0.1}] [expr {$low + 0.1}] [expr {$x1 - 0.1}] [expr {$high - 0.1}]
            capbank::rect via3 [expr {$x0 + 0.1}] [expr {$low + 0.1}] [expr {$x1 - 0.1}] [expr {$high - 0.1}]
            set t0 [expr {$axis - $side * $outer}]
            set t1 [expr {$axis - $side * $inner}]
            capbank::rect m4 [expr {min($t0, $a)}] $low [expr {max($t0, $a)}] $high
            capbank::rect via3 [expr {min($t0, $t1) + 0.1}] [expr {$low + 0.1}] \
                [expr {max($t0, $t1) - 0.1}] [expr {$high - 0.1}]
        }

        # Join the gate contacts, which alternate between the two ends, with a
        # bar at each end and a bracket over the top of the ring
        set first [expr {$y - ($nf - 1) * 0.24}]
        set top [expr {$y + $nf * 0.24 + 0.45}]
        capbank::rect m1 [expr {$axis - $bar_out}] [expr {$first - 0.145}] [expr {$axis - $bar_in}] [expr {$top + 0.3}]
        capbank::rect m1 [expr {$axis + $bar_in}] [expr {$first + 0.48 - 0.145}] [expr {$axis + $bar_out}] [expr {$top + 0.3}]
        capbank::rect m1 [expr {$axis - $bar_out}] $top [expr {$axis + $bar_out}] [expr {$top + 0.3}]

        # Tie the guard ring's metal1 side to the vss column
        set ring [expr {$y - $nf * 0.24 - 0.685}]
        capbank::rect m1 [expr {$axis + $finger_w / 2.0 + 0.7}] $ring [lindex $column 1] [expr {$ring + 0.23}]
    }

    # Run the vss column down to the east resistor ring
    set ring_y [expr {$res_y - 27.65}]
    set top_bit [lindex $stack end]
    set top_switch [expr {[dict get $switch_y $top_bit] - [dict get $fingers $top_bit] * 0.24}]
    capbank::rect m1 [lindex $column 0] [expr {$ring_y - 0.15}] [lindex $column 1] $top_switch
    capbank::rect m1 [lindex $column 0] [expr {$ring_y - 0.15}] [expr {$axis + 6.1}] [expr {$ring_y + 0.15}]

    # Tie the resistor rings to the vss line
    set vss_y [expr {$row0 - 20.5}]
    foreach side {-1 1} {
        set x [expr {$axis + $side * 9.6}]
        set inner [expr {$axis + $side * 8.1}]
        capbank::rect m1 [expr {min($x, $inner) - 0.3}] [expr {$ring_y - 0.15}] [expr {max($x, $inner) + 0.3}] [expr {$ring_y + 0.15}]
        capbank::via via1 [expr {$x - 0.13}] [expr {$ring_y - 0.13}] [expr {$x + 0.13}] [expr {$ring_y + 0.13}]
        capbank::rect m2 [expr {$x - 0.13}] $vss_y [expr {$x + 0.13}] $ring_y
        capbank::via via1 [expr {$x - 0.13}] [expr {$vss_y - 0.13}] [expr {$x + 0.13}] [expr {$vss_y + 0.13}]
    }

    # Drivers, one row a bit, each with its output line on a west gate contact
    # of its switch. The first-stage output tracks go in the order of the rows,
    # so that no two cross.
    set driver_y [dict create]
    set track [dict create]
    set x 12.6
    set floor -1000
    foreach bit $stack {
        set nf [dict get $fingers $bit]
        set finger 0
        set gate [expr {[dict get $switch_y $bit] - ($nf - 1) * 0.24}]
        while {$gate + 1.95 < $floor} {
            incr finger 2
            set gate [expr {$gate + 0.96}]
        }
        if {$finger >= $nf} {
            error "bisq_capbank: no west gate contact of bit $bit clears the driver below"
        }
        dict set driver_y $bit [expr {$gate + 1.95}]
        dict set track $bit $x
        set x [expr {$x + 1.0}]
        set floor [expr {$gate + 1.95 + 7.95}]
    }

    # Run the supply straps up the west side from their pins at the south edge
    set driver_top [expr {[dict get $driver_y $top_bit] + 4.4}]
    capbank::rect m2 2.0 0 3.2 $driver_top
    capbank::rect m2 3.8 0 5.0 $driver_top
    capbank::pin vdd m2 2.0 0 3.2 1.2
    capbank::pin vss m2 3.8 0 5.0 1.2
    capbank::rect m1 3.8 [expr {$vss_y - 0.5}] [expr {$axis + 9.9}] [expr {$vss_y + 0.5}]
    capbank::via via1 3.9 [expr {$vss_y - 0.4}] 4.9 [expr {$vss_y + 0.4}]

    set first 7.5
    set second 11.5
    foreach bit {0 1 2 3} {
        set y [dict get $driver_y $bit]
        capbank::inverter i${bit}a $first $y 1 0.5
        capbank::inverter i${bit}b $second $y 2 1
        capbank::rect m1 2.0 [expr {$y + 3.885}] [expr {$second + 1.0}] [expr {$y + 4.4}]
        capbank::via via1 2.1 [expr {$y + 3.95}] 3.1 [expr {$y + 4.33}]
        capbank::rect m1 3.8 [expr {$y - 3.4}] [expr {$second + 1.0}] [expr {$y - 2.885}]
        capbank::via via1 3.9 [expr {$y - 3.33}] 4.9 [expr {$y - 2.95}]

        # Bring the input from the west pin
        capbank::rect m3 0 [expr {$y - 0.25}] [expr {$first - 0.61}] [expr {$y + 0.25}]
        capbank::pin f$bit m3 0 [expr {$y - 0.6}] 1.2 [expr {$y + 0.6}]

        # Take fk_b to the second inverter, then down a metal3 track and east
        # under the resistors to both plate resistors
        set x [dict get $track $bit]
        set low [expr {$row0 - 16.0 - $bit}]
        capbank::via via2 [expr {$first + 0.08}] [expr {$y - 0.14}] [expr {$first + 0.36}] [expr {$y + 0.14}]
        capbank::rect m3 [expr {$first + 0.03}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        capbank::rect m3 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
        capbank::stack $x $low
        set east [expr {$axis + 7.6 + 1.245 - 0.83 * $bit}]
        capbank::rect m1 [expr {$x - 0.25}] [expr {$low - 0.25}] [expr {$east + 0.2}] [expr {$low + 0.25}]
        foreach side {-1 1} {
            set xr [expr {$axis + $side * (7.6 + 1.245 - 0.83 * $bit)}]
            set top [expr {$res_y - 26.0}]
            capbank::via via1 [expr {$xr - 0.13}] [expr {$top - 0.13}] [expr {$xr + 0.13}] [expr {$top + 0.13}]
            capbank::rect m2 [expr {$xr - 0.13}] $low [expr {$xr + 0.13}] $top
            capbank::via via1 [expr {$xr - 0.13}] [expr {$low - 0.13}] [expr {$xr + 0.13}] [expr {$low + 0.13}]
        }

        # Run fk_on straight east to the switch's west gate bar
        set gate_y [expr {$y - 1.95}]
        capbank::rect m1 [expr {$second + 0.105}] [expr {$gate_y - 0.145}] [expr {$axis - $bar_in}] [expr {$gate_y + 0.145}]
    }
}

capbank::draw $bank_fixed_size $bank_unit_size
