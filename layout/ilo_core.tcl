set injector_units 140
set injector_rows 4

drc off
snap internal
cellname rename (UNNAMED) ilo_core
load ilo_core

# All coordinates below are in internal units of 5 nm.
proc um {value} { return [expr {int(round($value * 200))}] }

proc rect {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc via1_at {x y} {
    rect metal1 [expr {$x - 26}] [expr {$y - 32}] [expr {$x + 26}] [expr {$y + 32}]
    rect via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}]
}

# The kit's deck wants 0.085 um of metal2 on two adjacent sides of a via2 cut, so the pad grows
# upwards only, which keeps it clear of the next strap below on the same trunk.
proc via2_at {x y} {
    rect metal2 [expr {$x - 40}] [expr {$y - 32}] [expr {$x + 40}] [expr {$y + 40}]
    rect via2 [expr {$x - 28}] [expr {$y - 28}] [expr {$x + 28}] [expr {$y + 28}]
}

# TRUNKS
# Every net has a metal3 trunk on each side of the axis. The right side is the mirror image of the
# left with the two halves' nets exchanged (tank_p with tank_n, cascode_p with cascode_n), so both
# tank nodes see the same neighbours.
set nets {vdd vss tank_p tank_n source tail en ntail pulse cascode_p cascode_n inject ninj}
proc twin {net} { return [string map {_p _n _n _p} $net] }
set trunk_x [dict create]
set index 0
foreach net $nets {
    set x [um [expr {47.0 + $index}]]
    dict set trunk_x left $net [expr {-$x}]
    dict set trunk_x right [twin $net] $x
    incr index
}

# Metal2 strap at height y from the span x1..x2 out to the net's trunk on one side or both
proc strap {net side x1 x2 y} {
    global trunk_x
    set left [expr {$x1 - 26}]
    set right [expr {$x2 + 26}]
    if {$side ne "right"} {
        set tx [dict get $trunk_x left $net]
        set left [expr {$tx - 32}]
        via2_at $tx $y
    }
    if {$side ne "left"} {
        set tx [dict get $trunk_x right $net]
        set right [expr {$tx + 32}]
        via2_at $tx $y
    }
    rect metal2 $left [expr {$y - 32}] $right [expr {$y + 32}]
}

# Guard ring tie to vss at one corner of the ring
proc ring_tie {side x y} {
    rect mcon [expr {$x - 17}] [expr {$y - 17}] [expr {$x + 17}] [expr {$y + 17}]
    via1_at $x $y
    strap vss $side $x $x $y
}

# DEVICE
# The generator draws the device about its own origin with its lower-left corner at the box,
# so the instance is moved afterwards to put its centre at (x, y). Rows (m) are stacked in y.
# Even stripes are net a, odd stripes net b. Gate contact rows are joined on metal1 and
# leave on metal2 towards the trunks on the device's side of the axis (both sides on the axis).
proc device {name model w l nf m x y gate net_a net_b} {
    box 0 0 0 0
    magic::gencell sky130::$model $name w $w l $l nf $nf m $m guard 1
    select cell $name
    lassign [box values] x1 y1 x2 y2
    move e [expr {$x - ($x1 + $x2) / 2}]
    move n [expr {$y - ($y1 + $y2) / 2}]
    select clear

    # Stripe pitch, row pitch, gate contact rows and ring offsets as the kit's generator draws them
    if {$x < 0} { set side left } elseif {$x > 0} { set side right } else { set side both }
    set thick [expr {$model eq "sky130_fd_pr__nfet_g5v0d10v5"}]
    if {$l < 0.26} { set pitch 96 } else { set pitch [expr {[um $l] + 58}] }
    set hw [expr {[um $w] / 2}]
    set row_pitch [expr {2 * ($hw + 88) + 42}]
    set first [expr {$x - $nf * $pitch / 2}]
    set last [expr {$x + $nf * $pitch / 2}]
    set bottom [expr {$y - ($m - 1) * $row_pitch / 2}]
    set top [expr {$y + ($m - 1) * $row_pitch / 2}]

    # SOURCE AND DRAIN STRIPES
    for {set row 0} {$row < $m} {incr row} {
        set yr [expr {$bottom + $row * $row_pitch}]
        set ya [expr {$yr + $hw / 2}]
        set yb [expr {$yr - $hw / 2}]
        for {set k 0} {$k <= $nf} {incr k} {
            if {$k % 2 == 0} { via1_at [expr {$first + $k * $pitch}] $ya } else { via1_at [expr {$first + $k * $pitch}] $yb }
        }
        strap $net_a $side $first $last $ya
        strap $net_b $side $first $last $yb
    }

    # GATE ROWS
    set bars [list [expr {$bottom - $hw - 78}] [expr {$bottom - $hw - 32}]]
    for {set row 1} {$row < $m} {incr row} {
        set yr [expr {$bottom + $row * $row_pitch}]
        lappend bars [expr {$yr - $row_pitch + $hw + 32}] [expr {$yr - $hw - 32}]
    }
    lappend bars [expr {$top + $hw + 32}] [expr {$top + $hw + 78}]
    foreach {low high} $bars {
        rect metal1 [expr {$first - 106}] $low [expr {$last + 106}] $high
        set yg [expr {($low + $high) / 2}]
        if {$side ne "right"} {
            via1_at [expr {$first - 80}] $yg
            strap $gate left [expr {$first - 80}] [expr {$first - 80}] $yg
        }
        if {$side ne "left"} {
            via1_at [expr {$last + 80}] $yg
            strap $gate right [expr {$last + 80}] [expr {$last + 80}] $yg
        }
    }

    # GUARD RING ON VSS
    set ring_x [expr {$nf * $pitch / 2 + ($thick ? 134 : 114)}]
    set ring_y [expr {($m - 1) * $row_pitch / 2 + $hw + ($thick ? 193 : 157)}]
    foreach dy [list $ring_y [expr {-$ring_y}]] {
        if {$side ne "right"} { ring_tie left [expr {$x - $ring_x}] [expr {$y + $dy}] }
        if {$side ne "left"} { ring_tie right [expr {$x + $ring_x}] [expr {$y + $dy}] }
    }
}

# FIXED CAPACITORS, MIRRORED
device cap_p sky130_fd_pr__nfet_g5v0d10v5 4.86 0.5 39 4 [um -22] 0 tank_p vss vss
device cap_n sky130_fd_pr__nfet_g5v0d10v5 4.86 0.5 39 4 [um 22] 0 tank_n vss vss

# TAIL
device tail_mirror sky130_fd_pr__nfet_01v8 6 1 67 1 0 [um 20] ntail vss tail
device tail_switch sky130_fd_pr__nfet_01v8 5 0.15 8 1 0 [um 29.6] en tail source

# CROSS-COUPLED PAIR
device pair_p sky130_fd_pr__nfet_01v8_lvt 3 0.15 8 1 [um -5] [um 37.7] tank_n source tank_p
device pair_n sky130_fd_pr__nfet_01v8_lvt 3 0.15 8 1 [um 5] [um 37.7] tank_p source tank_n

# INJECTOR AND ITS DUMMY, MIRRORED
device cascode_p sky130_fd_pr__nfet_01v8_lvt 5 0.15 4 1 [um -5] [um 45.8] vdd cascode_p tank_p
device cascode_n sky130_fd_pr__nfet_01v8_lvt 5 0.15 4 1 [um 5] [um 45.8] vdd cascode_n tank_n
device switch_p sky130_fd_pr__nfet_01v8_lvt 5 0.15 4 1 [um -5] [um 54.9] pulse inject cascode_p
device switch_n sky130_fd_pr__nfet_01v8_lvt 5 0.15 4 1 [um 5] [um 54.9] vss vss cascode_n

# INJECTOR SOURCE
# The units are drawn as rows of equal fingers, so the row count must divide the unit count.
if {$injector_units % $injector_rows != 0} {
    error "injector_units $injector_units is not a multiple of injector_rows $injector_rows"
}
device source sky130_fd_pr__nfet_01v8 1 0.5 [expr {$injector_units / $injector_rows}] $injector_rows 0 [um 65.2] ninj vss inject

# TRUNKS ON METAL3, JOINED ABOVE THE DEVICES
# Each net's two trunks are joined by a metal2 bar across the top. A second vss bar sits above
# tank_n so that both tank bars have a quiet neighbour on their outer side.
set bars {vdd vss tank_p tank_n vss source tail en ntail pulse cascode_p cascode_n inject ninj}
set top [dict create]
set index 0
foreach net $bars {
    set join [um [expr {72.0 + 0.8 * $index}]]
    strap $net both 0 0 $join
    dict set top $net $join
    incr index
}

set ports {vdd vss tank_p tank_n pulse en ntail ninj}
set bottom [um -16]
foreach net $nets {
    foreach side {left right} {
        set tx [dict get $trunk_x $side $net]
        rect metal3 [expr {$tx - 40}] $bottom [expr {$tx + 40}] [expr {[dict get $top $net] + 40}]
    }
    set port [lsearch $ports $net]
    if {$port >= 0} {
        set tx [dict get $trunk_x left $net]
        box [expr {$tx - 40}] $bottom [expr {$tx + 40}] [expr {$bottom + 80}]
        label $net s metal3
        port make [expr {$port + 1}]
    }
}

save ilo_core
gds write ilo_core.gds
quit -noprompt
