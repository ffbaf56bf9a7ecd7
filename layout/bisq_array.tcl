# BISQ negative-gm array

namespace eval bisq_array {
    # Coordinates are internal units of 5 nm. Unit cells sit on a 3.2 um pitch,
    # which is the pair well width plus the 1.27 um n-well spacing.
    variable pitch 640
    variable units 63
    variable row_x 2720
    variable row_y 200
    variable pair_y 3940
    variable rail {780 900}
    variable well {276 2644}
    # The vdd strap stops 1.8 um short of the ls_n strap, so that ls_n sees no more
    # load than ls_p, and runs on past the inverters to be fed from both ends.
    variable supply {2985 3265}
    variable track_y0 120
    variable track_pitch 126
}

proc bisq_array::rect {layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    paint $layer
}

proc bisq_array::via1 {x y {w 52} {h 52}} {
    box values [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
    sky130::via1_draw
}

proc bisq_array::via2 {x y {w 56} {h 56}} {
    box values [expr {$x - $w/2}] [expr {$y - $h/2}] [expr {$x + $w/2}] [expr {$y + $h/2}]
    sky130::via2_draw
}

proc bisq_array::stack {x y} {
    via1 $x $y
    via2 $x $y
}

# Draw a tap strip on a contact box 0.17 um across, growing li, diffusion and met1 along it
proc bisq_array::tap {kind x1 y1 x2 y2} {
    if {$kind eq "n"} {
        set contact nsc
        set diffusion nsd
    } else {
        set contact psc
        set diffusion psd
    }
    if {$x2 - $x1 > $y2 - $y1} {
        lassign {1 0} ax ay
    } else {
        lassign {0 1} ax ay
    }
    rect $contact $x1 $y1 $x2 $y2
    rect mcon $x1 $y1 $x2 $y2
    rect li [expr {$x1 - 16*$ax}] [expr {$y1 - 16*$ay}] [expr {$x2 + 16*$ax}] [expr {$y2 + 16*$ay}]
    rect $diffusion [expr {$x1 - 24*$ax}] [expr {$y1 - 24*$ay}] [expr {$x2 + 24*$ax}] [expr {$y2 + 24*$ay}]
    rect m1 [expr {$x1 - 12*$ax - 6*$ay}] [expr {$y1 - 12*$ay - 6*$ax}] \
        [expr {$x2 + 12*$ax + 6*$ay}] [expr {$y2 + 12*$ay + 6*$ax}]
}

# Place a kit device with its own origin at (x, y)
proc bisq_array::device {name type x y args} {
    box values 0 0 0 0
    magic::gencell sky130::$type $name {*}$args guard 0
    set def [instance list celldef $name]
    select cell $name
    delete
    getcell $def child 0 0 parent $x $y
    identify $name
    select clear
}

proc bisq_array::fresh {cell} {
    cellname create $cell
    load $cell
}

# Give each strap's span about the pair centre, point-symmetric like the pair itself.
# Each ls strap runs beside the tank strap of its own phase (ls_p beside tank_p),
# because coupling from the opposite tank adds phase lag to the gate drive.
proc bisq_array::strap {net} {
    variable pair_y
    set offset [dict get {tank_p 40 tank_n -140 ls_p 214 ls_n -314} $net]
    return [list [expr {$pair_y + $offset}] [expr {$pair_y + $offset + 100}]]
}

# Give each tank strap a met4 band that also covers the gate strap of its own
# phase and stops short of the vdd strap. The top cell lands its feeds on these.
proc bisq_array::band {net} {
    variable row_x
    variable row_y
    variable pitch
    variable units
    lassign [strap $net] y1 y2
    set side [dict get {tank_p 1 tank_n -1} $net]
    set middle [expr {$row_y + ($y1 + $y2) / 2}]
    set inner [expr {$middle - $side * 40}]
    set outer [expr {$middle + $side * 360}]
    set last [expr {$row_x + $pitch * ($units + 1)}]
    return [list 580 [expr {min($inner, $outer)}] [expr {$last + 320}] [expr {max($inner, $outer)}]]
}

proc bisq_array::track {index} {
    variable track_y0
    variable track_pitch
    return [expr {$track_y0 + $track_pitch * $index}]
}

# Draw the pair and its tail tap, centred on x = 0
proc bisq_array::pair {} {
    variable pair_y
    device pair sky130_fd_pr__pfet_01v8_lvt 0 $pair_y w 2 l 0.35 nf 2
    rect nwell -193 [expr {$pair_y - 410}] 193 [expr {$pair_y - 300}]
    tap n -133 [expr {$pair_y - 364}] 133 [expr {$pair_y - 330}]
}

# Draw the tail device with its drain over x = 0 and its source strip down into the vdd rail
proc bisq_array::tail {} {
    variable rail
    device tail sky130_fd_pr__pfet_01v8_lvt 79 1780 w 8 l 0.5 nf 1 topc 1 botc 0
    rect m1 135 [expr {[lindex $rail 1] - 20}] 181 944
}

proc bisq_array::unit {} {
    variable pair_y
    variable rail
    variable supply
    fresh bisq_array_unit
    pair
    tail

    # Tie drains and gates to the straps
    foreach y [list [expr {$pair_y + 241}] [expr {$pair_y - 287}]] {
        rect m1 -146 $y -33 [expr {$y + 46}]
        rect m1 33 $y 146 [expr {$y + 46}]
    }
    stack -128 [expr {$pair_y + 90}]
    stack 128 [expr {$pair_y - 90}]
    stack -110 [expr {$pair_y - 264}]
    stack 110 [expr {$pair_y + 264}]

    # Join the pair source, the well tap and the tail drain. The column runs on over
    # the ls_p strap, so that it crosses both gate straps alike.
    rect m2 -28 2350 28 [expr {$pair_y + 334}]
    via1 0 [expr {$pair_y - 176}]
    via1 0 [expr {$pair_y - 347}]
    via1 0 2480

    # Feed the tail source from the supply strap
    set y [expr {([lindex $supply 0] + [lindex $supply 1]) / 2}]
    rect m2 130 2464 186 [expr {$y + 38}]
    via1 158 2500
    via2 158 $y

    # Wire the switches onto tail_gate: M5 and M4 from vbq, M6 from vdd
    device m5 sky130_fd_pr__nfet_01v8 64 170 w 0.42 l 0.15 nf 1 topc 1 botc 0
    device m4 sky130_fd_pr__pfet_01v8 64 416 w 0.42 l 0.15 nf 1 topc 1 botc 0
    device m6 sky130_fd_pr__pfet_01v8 64 664 w 0.42 l 0.15 nf 1 topc 0 botc 1
    foreach y {139 380 700} {
        rect m1 -150 [expr {$y - 23}] 43 [expr {$y + 23}]
        via1 -128 $y
    }
    foreach y {139 380} {
        rect m1 85 [expr {$y - 23}] 278 [expr {$y + 23}]
        via1 256 $y
    }
    rect m1 85 742 131 [expr {[lindex $rail 0] + 20}]

    # Route the gates: q to M5 and M6, q_b to M4, tail_gate to the tail
    rect m1 35 213 150 259
    via1 128 236
    rect m1 35 571 150 617
    via1 128 594
    rect m1 -278 463 93 509
    via1 -256 486
    rect m1 -150 2585 125 2631
    via1 -128 2608

    # Run the columns that meet the bus
    rect m2 -284 208 -228 914
    rect m2 -156 103 -100 2644
    rect m2 100 200 156 1670
    rect m2 228 82 284 416
    via2 256 [track 0]
}

# Draw a dummy pair and tail with every terminal on vdd
proc bisq_array::dummy {} {
    variable pair_y
    variable rail
    fresh bisq_array_dummy
    pair
    tail
    rect m1 -151 [expr {$pair_y - 370}] 151 [expr {$pair_y + 287}]
    rect m1 -23 [lindex $rail 0] 181 2631
    rect m2 -28 804 28 [expr {$pair_y - 311}]
    via1 0 840
    via1 0 [expr {$pair_y - 347}]
}

# Draw the inverter for one code bit, q on the right column and q_b on the left
proc bisq_array::inverter {} {
    variable rail
    fresh bisq_array_inverter
    device m8 sky130_fd_pr__nfet_01v8 64 170 w 0.42 l 0.15 nf 1 topc 1 botc 0
    device m7 sky130_fd_pr__pfet_01v8 64 620 w 0.84 l 0.15 nf 1 topc 0 botc 1
    rect m1 85 10 131 97
    rect m1 85 740 131 [expr {[lindex $rail 0] + 20}]
    foreach y {139 656} {
        rect m1 -278 [expr {$y - 23}] 43 [expr {$y + 23}]
        via1 -256 $y
    }
    rect m1 35 213 150 259
    via1 128 236
    rect m1 35 485 150 531
    via1 128 508
    rect m2 -284 103 -228 914
    rect m2 100 -200 156 1670
}

# Weight each row position by the ruler sequence about the centre, so every
# weight is mirrored about unit 31 and spread evenly along the row
proc bisq_array::weight {position} {
    set distance [expr {abs($position - 31)}]
    if {$distance == 0} {
        return 0
    }
    set zeros 0
    while {$distance % 2 == 0} {
        set distance [expr {$distance / 2}]
        incr zeros
    }
    return [expr {5 - $zeros}]
}

proc bisq_array::place {cell x y {orientation 0}} {
    box values $x $y $x $y
    getcell $cell $orientation child 0 0 parent $x $y
}

proc bisq_array::pin {name layer x1 y1 x2 y2} {
    box values $x1 $y1 $x2 $y2
    label $name s $layer
    port make
}

proc bisq_array::top {} {
    variable pitch
    variable units
    variable row_x
    variable row_y
    variable pair_y
    variable rail
    variable well
    variable supply
    fresh bisq_array

    # Place the row: dummies at slots 0 and 64, inverters after the east dummy.
    # The east half is mirrored, so M1 and M2 of every weight above 1 share a centroid.
    set last [expr {$row_x + $pitch * ($units + 1)}]
    place bisq_array_dummy $row_x $row_y
    place bisq_array_dummy $last $row_y h
    for {set position 0} {$position < $units} {incr position} {
        set x [expr {$row_x + $pitch * ($position + 1)}]
        set k [weight $position]
        if {$position > $units / 2} {
            place bisq_array_unit $x $row_y h
            set side -1
        } else {
            place bisq_array_unit $x $row_y
            set side 1
        }
        lappend vias(qb$k) [expr {$x - 256 * $side}]
        lappend vias(q$k) [expr {$x + 128 * $side}]
        lappend vias(vbq) [expr {$x + 256 * $side}]
        if {$k > 0} {
            lappend vias(tg$k) [expr {$x - 128 * $side}]
            lappend vias(tail$k) $x
        }
    }
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {$last + $pitch * ($k + 1)}]
        place bisq_array_inverter $x $row_y
        lappend vias(qb$k) [expr {$x - 256}]
        lappend vias(q$k) [expr {$x + 128}]
    }
    set west 41
    set east [expr {$last + $pitch * 6 + 420}]

    # Draw the bus, one met3 track for each net of each weight
    for {set k 0} {$k < 6} {incr k} {
        foreach {net index} [list qb [expr {1 + $k}] q [expr {7 + $k}] tg [expr {12 + $k}] tail [expr {17 + $k}]] {
            if {![info exists vias($net$k)]} continue
            set xs [lsort -integer $vias($net$k)]
            set y [expr {$row_y + [track $index]}]
            rect m3 [expr {[lindex $xs 0] - 40}] [expr {$y - 33}] [expr {[lindex $xs end] + 40}] [expr {$y + 33}]
            foreach x $xs {
                via2 $x $y
            }
        }
    }

    # Draw the straps across the whole row, dummies included
    foreach net {tank_p tank_n ls_p ls_n} {
        lassign [strap $net] y1 y2
        rect m3 580 [expr {$row_y + $y1}] [expr {$last + 320}] [expr {$row_y + $y2}]
    }
    rect m3 120 [expr {$row_y + [lindex $supply 0]}] [expr {$east + 30}] [expr {$row_y + [lindex $supply 1]}]

    # Double the tank straps on met4, tied down along their whole length
    foreach net {tank_p tank_n} {
        lassign [band $net] x1 y1 x2 y2
        lassign [strap $net] low high
        set middle [expr {$row_y + ($low + $high) / 2}]
        rect m4 $x1 $y1 $x2 $y2
        rect via3 [expr {$x1 + 20}] [expr {$middle - 32}] [expr {$x2 - 20}] [expr {$middle + 32}]
    }

    # Draw the vdd well and its rail
    set x1 [expr {$row_x - 420}]
    rect nwell $x1 [expr {$row_y + [lindex $well 0]}] [expr {$east - 100}] [expr {$row_y + [lindex $well 1]}]
    set y [expr {$row_y + ([lindex $rail 0] + [lindex $rail 1]) / 2}]
    tap n [expr {$x1 + 100}] [expr {$y - 17}] [expr {$east - 200}] [expr {$y + 17}]
    rect m1 [expr {$x1 + 80}] [expr {$row_y + [lindex $rail 0]}] [expr {$east - 180}] [expr {$row_y + [lindex $rail 1]}]

    # Draw the guard ring on vss
    set south $row_y
    set north [expr {$row_y + $pair_y + 360}]
    foreach y [list $south $north] {
        tap p [expr {$west - 17}] [expr {$y - 17}] [expr {$east + 17}] [expr {$y + 17}]
        rect m1 [expr {$west - 30}] [expr {$y - 30}] [expr {$east + 30}] [expr {$y + 30}]
    }
    foreach x [list $west $east] {
        tap p [expr {$x - 17}] [expr {$south - 17}] [expr {$x + 17}] [expr {$north + 17}]
        rect m1 [expr {$x - 30}] [expr {$south - 30}] [expr {$x + 30}] [expr {$north + 30}]
    }

    # Drop vdd on met3 at the west end, wide because it carries every tail current
    rect m3 120 0 520 [expr {$row_y + [lindex $supply 1]}]
    dict set pins vdd [list metal3 120 0 520 200]

    # Drop the other west pins on met2. The gate lines sit between the tank lines, each
    # beside the tank line of its own phase, and every stub stops at its own strap.
    set stubs {}
    foreach net {tank_p ls_p ls_n tank_n} {
        lassign [strap $net] y1 y2
        lappend stubs $net [expr {$row_y + $y2}] [expr {$row_y + ($y1 + $y2) / 2}] via2
    }
    set y [expr {$row_y + [track 0]}]
    lappend stubs vbq [expr {$y + 33}] $y via2 vss [expr {$south + 30}] $south via1
    set x 600
    foreach {net y2 yvia via} $stubs {
        rect m2 $x 0 [expr {$x + 200}] $y2
        if {$via eq "via1"} {
            via1 [expr {$x + 100}] $yvia 160 52
        } else {
            via2 [expr {$x + 100}] $yvia 160 56
        }
        dict set pins $net [list metal2 $x 0 [expr {$x + 200}] 200]
        incr x 280
    }
    set y [expr {$row_y + [track 0]}]
    set x [lindex [dict get $pins vbq] 1]
    rect m3 $x [expr {$y - 33}] [expr {[tcl::mathfunc::max {*}$vias(vbq)] + 40}] [expr {$y + 33}]

    # Widen each q column into a 1 um pin at the south edge
    for {set k 0} {$k < 6} {incr k} {
        set x [expr {$last + $pitch * ($k + 1) + 128}]
        rect m2 [expr {$x - 100}] 0 [expr {$x + 100}] 200
        dict set pins q$k [list metal2 [expr {$x - 100}] 0 [expr {$x + 100}] 200]
    }

    # Label the ports in the schematic's order
    foreach net {tank_p tank_n ls_p ls_n vbq q0 q1 q2 q3 q4 q5 vdd vss} {
        pin $net {*}[dict get $pins $net]
    }
}

proc bisq_array::draw {} {
    set snap [snap]
    set units [units]
    units internal
    snap internal

    # Clear an earlier drawing, top cell first, so that a second run starts empty
    foreach cell {bisq_array bisq_array_unit bisq_array_dummy bisq_array_inverter} {
        if {[cellname list exists $cell] ne "0"} {
            cellname delete $cell
        }
    }
    unit
    dummy
    inverter
    top
    set cells {bisq_array bisq_array_unit bisq_array_dummy bisq_array_inverter}
    foreach cell [lrange $cells 1 end] {
        lappend cells {*}[cellname list children $cell]
    }
    writeall force {*}[lsort -unique $cells]
    snap $snap
    units {*}$units
}

bisq_array::draw
