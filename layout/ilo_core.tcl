set injector_units 140

drc off
snap internal
cellname rename (UNNAMED) ilo_core
load ilo_core

# GENERATOR GEOMETRY
# Finger pitch, half stripe height and gate pad row of each kit device as the generator draws it,
# in internal units of 5 nm, from the device centre.
proc geometry {model w l} {
    set half [expr {int(round($w * 100))}]
    if {$model eq "sky130_fd_pr__nfet_g5v0d10v5"} {
        set pitch [expr {int(round($l * 200)) + 58}]
    } elseif {$l < 0.26} {
        set pitch [expr {int(round($l * 200)) + 66}]
    } else {
        set pitch [expr {int(round($l * 200)) + 58}]
    }
    return [list $pitch $half [expr {$half + 32}] [expr {$half + 78}]]
}

proc paint_box {layer x1 y1 x2 y2} {
    box $x1 $y1 $x2 $y2
    paint $layer
}

proc via1_at {x y} { paint_box via1 [expr {$x - 26}] [expr {$y - 26}] [expr {$x + 26}] [expr {$y + 26}] }
proc via2_at {x y} { paint_box via2 [expr {$x - 32}] [expr {$y - 32}] [expr {$x + 32}] [expr {$y + 32}] }

# DEVICES AND THEIR STRAPS
# Every device is centred at (x, y) in um. Stripes alternate between net a (the outer ones) and net b,
# each strapped on metal2 and carried to its trunk. Gate pads are joined on metal1 and carried on metal2.
set trunks [dict create]
set side left
proc trunk {net} { global trunks side; return [dict get $trunks $side $net] }

proc device {name model w l nf x y gate net_a net_b} {
    global side
    if {$x > 0} { set side right } else { set side left }
    box ${x}um ${y}um ${x}um ${y}um
    magic::gencell sky130::$model $name w $w l $l nf $nf m 1 guard 1
    select cell $name
    set bbox [box values]
    set width [expr {[lindex $bbox 2] - [lindex $bbox 0]}]
    set height [expr {[lindex $bbox 3] - [lindex $bbox 1]}]
    set cx [expr {int(round($x * 200))}]
    set cy [expr {int(round($y * 200))}]
    set dx [expr {$cx - ([lindex $bbox 0] + [lindex $bbox 2]) / 2}]
    set dy [expr {$cy - ([lindex $bbox 1] + [lindex $bbox 3]) / 2}]
    if {$dx > 0} { move e $dx } elseif {$dx < 0} { move w [expr {-$dx}] }
    if {$dy > 0} { move n $dy } elseif {$dy < 0} { move s [expr {-$dy}] }
    select clear
    lassign [geometry $model $w $l] pitch half pad_low pad_high
    set first [expr {$cx - $nf * $pitch / 2}]
    set last [expr {$cx + $nf * $pitch / 2}]
    set ya [expr {$cy + $half / 2}]
    set yb [expr {$cy - $half / 2}]

    for {set k 0} {$k <= $nf} {incr k} {
        set sx [expr {$first + $k * $pitch}]
        if {$k % 2 == 0} { via1_at $sx $ya } else { via1_at $sx $yb }
    }
    strap $net_a $first $last $ya
    strap $net_b [expr {$first + $pitch}] [expr {$last - $pitch}] $yb

    paint_box metal1 [expr {$first + 33}] [expr {$cy + $pad_low}] [expr {$last - 33}] [expr {$cy + $pad_high}]
    paint_box metal1 [expr {$first + 33}] [expr {$cy - $pad_high}] [expr {$last - 33}] [expr {$cy - $pad_low}]
    set gx [expr {$first - 23 - 40 - 23}]
    paint_box metal1 [expr {$gx - 23}] [expr {$cy - $pad_high}] [expr {$first + 33}] [expr {$cy - $pad_low}]
    paint_box metal1 [expr {$gx - 23}] [expr {$cy + $pad_low}] [expr {$first + 33}] [expr {$cy + $pad_high}]
    paint_box metal1 [expr {$gx - 23}] [expr {$cy - $pad_high}] [expr {$gx + 23}] [expr {$cy + $pad_high}]
    set gy [expr {$cy + ($pad_low + $pad_high) / 2}]
    via1_at $gx $gy
    strap $gate $gx $gx $gy

    # Guard ring tied to vss on its lower side
    set ty [expr {$cy - $height / 2 + 53}]
    paint_box mcon [expr {$cx - 17}] [expr {$ty - 17}] [expr {$cx + 17}] [expr {$ty + 17}]
    paint_box metal1 [expr {$cx - 29}] [expr {$ty - 23}] [expr {$cx + 29}] [expr {$ty + 23}]
    via1_at $cx $ty
    strap vss $cx $cx $ty
}

proc strap {net x1 x2 y} {
    set tx [trunk $net]
    set left [expr {min($x1, $tx) - 26}]
    set right [expr {max($x2, $tx) + 26}]
    paint_box metal2 [expr {$left - 6}] [expr {$y - 26}] [expr {$right + 6}] [expr {$y + 26}]
    via2_at $tx $y
}

# TRUNKS
# Each net has a metal3 trunk on either side, mirrored, so that no strap crosses the axis.
# Devices left of the axis or on it reach the left trunks, the others the right ones.
set nets {vss vdd tank_p tank_n source tail en ntail pulse cascode_p inject ninj cascode_n}
set index 0
foreach net $nets {
    set offset [expr {int(round((50 + $index * 2.0) * 200))}]
    dict set trunks left $net [expr {-$offset}]
    dict set trunks right $net $offset
    incr index
}

# CROSS-COUPLED PAIR, TAIL
device pair_p sky130_fd_pr__nfet_01v8_lvt 3 0.15 8 -8 0 tank_n source tank_p
device pair_n sky130_fd_pr__nfet_01v8_lvt 3 0.15 8 8 0 tank_p source tank_n
device tail_switch sky130_fd_pr__nfet_01v8 5 0.15 8 0 -10 en source tail
device tail_mirror sky130_fd_pr__nfet_01v8 6 1 67 0 -22 ntail vss tail

# INJECTOR AND DUMMY, MIRRORED
device cascode_p sky130_fd_pr__nfet_01v8_lvt 5 0.15 4 -8 12 vdd cascode_p tank_p
device cascode_n sky130_fd_pr__nfet_01v8_lvt 5 0.15 4 8 12 vdd cascode_n tank_n
device switch_p sky130_fd_pr__nfet_01v8_lvt 5 0.15 4 -8 22 pulse cascode_p inject
device switch_n sky130_fd_pr__nfet_01v8_lvt 5 0.15 4 8 22 vss cascode_n vss
device source_a sky130_fd_pr__nfet_01v8 1 0.5 [expr {$injector_units / 2}] 0 30 ninj inject vss
device source_b sky130_fd_pr__nfet_01v8 1 0.5 [expr {$injector_units / 2}] 0 35 ninj inject vss

# FIXED CAPACITORS, MIRRORED
foreach row {0 1 2 3} {
    set y [expr {-32 - $row * 9}]
    device cap_p$row sky130_fd_pr__nfet_g5v0d10v5 5 0.5 48 -22 $y tank_p vss vss
    device cap_n$row sky130_fd_pr__nfet_g5v0d10v5 5 0.5 48 22 $y tank_n vss vss
}

# TRUNKS ON METAL3, JOINED ACROSS THE TOP
set index 0
foreach net $nets {
    set left [dict get $trunks left $net]
    set right [dict get $trunks right $net]
    set top [expr {int(round((42 + $index * 1.0) * 200))}]
    paint_box metal3 [expr {$left - 32}] [expr {-70 * 200}] [expr {$left + 32}] [expr {$top + 32}]
    paint_box metal3 [expr {$right - 32}] [expr {-70 * 200}] [expr {$right + 32}] [expr {$top + 32}]
    paint_box metal2 [expr {$left - 38}] [expr {$top - 32}] [expr {$right + 38}] [expr {$top + 32}]
    via2_at $left $top
    via2_at $right $top
    box [expr {$left - 32}] [expr {-70 * 200}] [expr {$left + 32}] [expr {-70 * 200 + 64}]
    label $net s metal3
    port make
    incr index
}

save ilo_core
gds write ilo_core.gds
quit -noprompt
