# BISQ core layout

set bisq_core_dir [file dirname [file normalize [info script]]]
foreach block {bisq_input bisq_shifter bisq_array bisq_capbank} {
    source [file join $bisq_core_dir $block.tcl]
}

namespace eval bisq_core {
    # Block origins in um. The array runs the core's width, the input pair and the
    # shifters sit below it and the bank above it.
    variable input_at {25 10}
    variable shifter_at {125 10}
    variable array_at {10 59}
    variable bank_at {79 92}

    # Supply trunks in um, outside every block
    variable vss_trunk {2 5}
    variable vdd_trunk {254 257}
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

proc bisq_core::pin {name layer x1 y1 x2 y2} {
    rect $layer $x1 $y1 $x2 $y2
    box [um $x1] [um $y1] [um $x2] [um $y2]
    label $name c $layer
    port make
}

# Read a block's pin rectangle in um, because the bank's pins move with its fixed size
proc bisq_core::pin_of {cell name} {
    load $cell
    findlabel $name
    return [lmap value [box values] {expr {$value / 200.0}}]
}

proc bisq_core::place {cell at} {
    box 0 0 0 0
    getcell $cell child 0 0 parent [um [lindex $at 0]] [um [lindex $at 1]]
    identify ${cell}_0
}

proc bisq_core::draw {} {
    variable input_at
    variable shifter_at
    variable array_at
    variable bank_at
    variable vss_trunk
    variable vdd_trunk

    foreach name {tank_p tank_n vdd vss f0 f1 f2 f3} {
        dict set bank_pins $name [pin_of bisq_capbank $name]
    }

    catch {cellname delete bisq_core}
    cellname create bisq_core
    load bisq_core
    snap internal
    puts "bisq_core: placing blocks"
    place bisq_input $input_at
    place bisq_shifter $shifter_at
    place bisq_array $array_at
    place bisq_capbank $bank_at

    lassign $input_at xi yi
    lassign $shifter_at xs ys
    lassign $array_at xa ya

    # Bottom channel: vss, vdd and vbp under the input pair and the shifters
    puts "bisq_core: bottom channel"
    set vss_y 1.4
    set vdd_y 3.4
    set vbp_y 5.4
    bus [lindex $vss_trunk 0] [expr {$xs + 53.6}] $vss_y
    bus [expr {$xi + 52.4}] [lindex $vdd_trunk 1] $vdd_y
    bus [expr {$xi + 36.4}] [expr {$xs + 59.6}] $vbp_y
    drop [expr {$xi + 64.4}] [expr {$xi + 65.6}] $yi $vss_y
    drop [expr {$xi + 52.4}] [expr {$xi + 53.6}] $yi $vdd_y
    drop [expr {$xi + 36.4}] [expr {$xi + 37.6}] $yi $vbp_y
    reach [expr {$xs + 52.4}] [expr {$xs + 53.6}] $ys $vss_y
    drop [expr {$xs + 46.4}] [expr {$xs + 47.6}] $ys $vdd_y
    drop [expr {$xs + 58.4}] [expr {$xs + 59.6}] $ys $vbp_y

    # Middle channel: tank, shifter outputs and supplies between the front row and the array
    puts "bisq_core: middle channel"
    set vss_y [expr {$ya - 12.6}]
    set tank_p_y [expr {$ya - 10.6}]
    set tank_n_y [expr {$ya - 8.6}]
    set ls_p_y [expr {$ya - 6.6}]
    set ls_n_y [expr {$ya - 4.6}]
    set vdd_y [expr {$ya - 2.6}]
    set front_top_input [expr {$yi + 30.0}]
    set front_top_shifter [expr {$ys + 34.0}]

    # Run both lines of each pair over the same span, so that they load it alike
    set tank_x1 [expr {$xa + 3.0}]
    set tank_x2 [expr {$xs + 64.1}]
    bus $tank_x1 $tank_x2 $tank_p_y
    bus $tank_x1 $tank_x2 $tank_n_y
    bus [expr {$xa + 5.8}] [expr {$xs + 91.36}] $ls_p_y
    bus [expr {$xa + 5.8}] [expr {$xs + 91.36}] $ls_n_y
    bus [lindex $vss_trunk 0] [expr {$xa + 11.0}] $vss_y
    bus [expr {$xa + 0.6}] [lindex $vdd_trunk 1] $vdd_y

    drop [expr {$xa + 3.0}] [expr {$xa + 4.0}] $ya $tank_p_y
    drop [expr {$xa + 4.4}] [expr {$xa + 5.4}] $ya $tank_n_y
    drop [expr {$xa + 5.8}] [expr {$xa + 6.8}] $ya $ls_p_y
    drop [expr {$xa + 7.2}] [expr {$xa + 8.2}] $ya $ls_n_y
    drop [expr {$xa + 10.0}] [expr {$xa + 11.0}] $ya $vss_y
    reach [expr {$xa + 1.1}] [expr {$xa + 2.1}] $ya $vdd_y

    drop [expr {$xi + 9.2}] [expr {$xi + 10.4}] $front_top_input $tank_p_y
    drop [expr {$xi + 79.6}] [expr {$xi + 80.8}] $front_top_input $tank_n_y
    drop [expr {$xs + 41.9}] [expr {$xs + 43.1}] $front_top_shifter $tank_p_y
    drop [expr {$xs + 62.9}] [expr {$xs + 64.1}] $front_top_shifter $tank_n_y
    reach [expr {$xs + 14.64}] [expr {$xs + 15.84}] $front_top_shifter $ls_p_y
    reach [expr {$xs + 90.16}] [expr {$xs + 91.36}] $front_top_shifter $ls_n_y

    # Top channel: tank lines and supplies between the array and the bank
    puts "bisq_core: top channel"
    lassign $bank_at xb yb
    set array_top [expr {$ya + 23.15}]
    set tank_p_y [expr {$yb - 8.0}]
    set tank_n_y [expr {$yb - 6.0}]
    set vss_top_y [expr {$yb - 4.0}]
    set vdd_top_y [expr {$yb - 2.0}]
    set bank_east [expr {$xb + [lindex [dict get $bank_pins tank_n] 2]}]
    bus $tank_x1 $bank_east $tank_p_y
    bus $tank_x1 $bank_east $tank_n_y
    bus [lindex $vss_trunk 0] [expr {$xb + [lindex [dict get $bank_pins vss] 2]}] $vss_top_y
    bus [expr {$xb + [lindex [dict get $bank_pins vdd] 0]}] [lindex $vdd_trunk 1] $vdd_top_y
    drop [expr {$xa + 3.0}] [expr {$xa + 4.0}] $array_top $tank_p_y
    drop [expr {$xa + 4.4}] [expr {$xa + 5.4}] $array_top $tank_n_y
    foreach name {tank_p tank_n vdd vss} y_bus [list $tank_p_y $tank_n_y $vdd_top_y $vss_top_y] {
        lassign [dict get $bank_pins $name] x1 - x2
        if {$name in {tank_p tank_n}} {
            reach [expr {$xb + $x1}] [expr {$xb + $x2}] $yb $y_bus
        } else {
            drop [expr {$xb + $x1}] [expr {$xb + $x2}] $yb $y_bus
        }
    }

    # Supply trunks
    set top [expr {$vdd_top_y + 0.4}]
    rect metal3 [lindex $vss_trunk 0] 1.0 [lindex $vss_trunk 1] [expr {$vss_top_y + 0.4}]
    rect metal3 [lindex $vdd_trunk 0] 3.0 [lindex $vdd_trunk 1] $top

    # Core ports, labelled over the block pins they name
    puts "bisq_core: ports"
    pin vdd metal3 [lindex $vdd_trunk 0] [expr {$top - 2.0}] [lindex $vdd_trunk 1] $top
    pin vss metal3 [lindex $vss_trunk 0] [expr {$vss_top_y - 1.6}] [lindex $vss_trunk 1] [expr {$vss_top_y + 0.4}]
    pin in_p metal3 [expr {$xi + 1.4}] $yi [expr {$xi + 2.6}] [expr {$yi + 1.0}]
    pin in_n metal3 [expr {$xi + 87.4}] $yi [expr {$xi + 88.6}] [expr {$yi + 1.0}]
    pin tank_p metal3 $tank_x1 [expr {$tank_p_y - 0.4}] [expr {$tank_x1 + 1.0}] [expr {$tank_p_y + 0.4}]
    pin tank_n metal3 $tank_x1 [expr {$tank_n_y - 0.4}] [expr {$tank_x1 + 1.0}] [expr {$tank_n_y + 0.4}]
    pin ls_p metal3 [expr {$xs + 14.84}] [expr {$ls_p_y - 0.4}] [expr {$xs + 15.84}] [expr {$ls_p_y + 0.4}]
    pin ls_n metal3 [expr {$xs + 90.36}] [expr {$ls_n_y - 0.4}] [expr {$xs + 91.36}] [expr {$ls_n_y + 0.4}]
    pin vbp metal3 [expr {$xi + 36.4}] [expr {$vbp_y - 0.4}] [expr {$xi + 37.4}] [expr {$vbp_y + 0.4}]
    pin vbq metal2 [expr {$xa + 8.6}] $ya [expr {$xa + 9.6}] [expr {$ya + 1.0}]
    pin vgi metal3 [expr {$xi + 44.4}] $yi [expr {$xi + 45.6}] [expr {$yi + 1.0}]
    pin vgc metal2 [expr {$xs + 64.4}] $ys [expr {$xs + 65.6}] [expr {$ys + 1.0}]
    foreach bit {5 4 3 2 1 0} {
        set x [expr {$xa + 221.74 + 3.2 * $bit}]
        pin q$bit metal2 $x $ya [expr {$x + 1.0}] [expr {$ya + 1.0}]
    }
    foreach bit {3 2 1 0} {
        lassign [dict get $bank_pins f$bit] x1 y1 x2 y2
        pin f$bit metal3 [expr {$xb + $x1}] [expr {$yb + $y1}] [expr {$xb + $x2}] [expr {$yb + $y2}]
    }

    writeall force
    gds write bisq_core
    puts "bisq_core: saved"
}

bisq_core::draw
quit -noprompt
