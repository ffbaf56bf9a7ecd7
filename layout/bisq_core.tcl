# BISQ core layout

set bisq_core_dir [file dirname [file normalize [info script]]]
foreach block {bisq_input bisq_shifter bisq_array bisq_capbank} {
    source [file join $bisq_core_dir $block.tcl]
}

namespace eval bisq_core {
    # The array runs the core's width. The shifters sit under its west end, where the
    # array takes its gate lines, so that those lines stay short, and the input pair
    # sits beside them. The bank is placed above the array.
    variable front_y 10
    variable shifter_x 14
    variable gap 10
    variable array_x 10
    variable bank_x 79
    variable pitch 2.0

    # Supply trunks in um, outside every block
    variable vss_trunk {2 5}
    variable vdd_trunk {254 257}

    # Block pins drawn on met3, which leave their block through a via
    variable met3_pins {
        bisq_input {in_p in_n vgi}
        bisq_shifter {ls_p ls_n vss}
        bisq_array {vdd}
        bisq_capbank {tank_p tank_n f0 f1 f2 f3}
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

    # Middle channel: tank lines, then vss, then the shifter outputs and vdd under the array.
    # vss keeps the gate lines off the tank lines, and each pair runs over one span.
    puts "bisq_core: middle channel"
    set tank_p_y [expr {$front_top + 2.2}]
    set tank_n_y [expr {$tank_p_y + $pitch}]
    set vss_y [expr {$tank_p_y + 2 * $pitch}]
    set ls_p_y [expr {$tank_p_y + 3 * $pitch}]
    set ls_n_y [expr {$tank_p_y + 4 * $pitch}]
    set vdd_y [expr {$tank_p_y + 5 * $pitch}]
    set tank_x1 [lindex [at bisq_array tank_p] 0]
    set tank_x2 [lindex [at bisq_input tank_n] 2]
    set ls_x1 [lindex [at bisq_array ls_p] 0]
    set ls_x2 [lindex [at bisq_shifter ls_n] 2]
    bus $tank_x1 $tank_x2 $tank_p_y
    bus $tank_x1 $tank_x2 $tank_n_y
    bus $ls_x1 $ls_x2 $ls_p_y
    bus $ls_x1 $ls_x2 $ls_n_y
    bus [lindex $vss_trunk 0] [lindex [at bisq_array vss] 2] $vss_y
    bus [lindex [at bisq_array vdd] 0] [lindex $vdd_trunk 1] $vdd_y
    foreach cell {bisq_array bisq_shifter bisq_input} {
        connect $cell tank_p $tank_p_y
        connect $cell tank_n $tank_n_y
    }
    foreach cell {bisq_array bisq_shifter} {
        connect $cell ls_p $ls_p_y
        connect $cell ls_n $ls_n_y
    }
    connect bisq_array vss $vss_y
    connect bisq_array vdd $vdd_y

    # Top channel: tank lines and supplies between the array and the bank.
    # The array's tank straps reach its north edge above its south pins.
    puts "bisq_core: top channel"
    set array_top [expr {$array_y + $array_h}]
    set tank_p_top [expr {$array_top + 1.5}]
    set tank_n_top [expr {$tank_p_top + $pitch}]
    set vss_top [expr {$tank_p_top + 2 * $pitch}]
    set vdd_top [expr {$tank_p_top + 3 * $pitch}]
    set bank_east [lindex [at bisq_capbank tank_n] 2]
    bus $tank_x1 $bank_east $tank_p_top
    bus $tank_x1 $bank_east $tank_n_top
    bus [lindex $vss_trunk 0] [lindex [at bisq_capbank vss] 2] $vss_top
    bus [lindex [at bisq_capbank vdd] 0] [lindex $vdd_trunk 1] $vdd_top
    foreach name {tank_p tank_n} y_bus [list $tank_p_top $tank_n_top] {
        lassign [at bisq_array $name] x1 - x2
        drop $x1 $x2 $array_top $y_bus
        connect bisq_capbank $name $y_bus
    }
    connect bisq_capbank vss $vss_top
    connect bisq_capbank vdd $vdd_top

    # Supply trunks
    rect metal3 [lindex $vss_trunk 0] [expr {$low_vss_y - 0.4}] [lindex $vss_trunk 1] [expr {$vss_top + 0.4}]
    rect metal3 [lindex $vdd_trunk 0] [expr {$low_vdd_y - 0.4}] [lindex $vdd_trunk 1] [expr {$vdd_top + 0.4}]

    # Core ports, in the order of the core's subcircuit
    puts "bisq_core: ports"
    pin vdd metal3 [lindex $vdd_trunk 0] [expr {$vdd_top - 1.6}] [lindex $vdd_trunk 1] [expr {$vdd_top + 0.4}]
    pin vss metal3 [lindex $vss_trunk 0] [expr {$vss_top - 1.6}] [lindex $vss_trunk 1] [expr {$vss_top + 0.4}]
    port_on in_p bisq_input in_p
    port_on in_n bisq_input in_n
    pin tank_p metal3 $tank_x1 [expr {$tank_p_y - 0.4}] [expr {$tank_x1 + 1.0}] [expr {$tank_p_y + 0.4}]
    pin tank_n metal3 $tank_x1 [expr {$tank_n_y - 0.4}] [expr {$tank_x1 + 1.0}] [expr {$tank_n_y + 0.4}]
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
