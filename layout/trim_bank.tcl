drc off
snap internal
cellname rename (UNNAMED) trim_bank
load trim_bank

# HELPERS
# Coordinates are in um; the kit's cells are placed by the lower-left corner of their fixed box.

proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    box [um [expr {min($x1, $x2)}]] [um [expr {min($y1, $y2)}]] [um [expr {max($x1, $x2)}]] [um [expr {max($y1, $y2)}]]
    paint $layer
}

proc square {layer x y size} {
    set half [expr {$size / 2.0}]
    rect $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc via1 {x y} {
    rect metal1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    rect metal2 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
    square via1 $x $y 0.26
}
proc via2 {x y} { square metal2 $x $y 0.5; square metal3 $x $y 0.5; square via2 $x $y 0.4 }
proc via3 {x y} { square metal3 $x $y 0.5; square metal4 $x $y 0.5; square via3 $x $y 0.4 }
proc via4 {x y} { square metal4 $x $y 1.4; square metal5 $x $y 1.6; square via4 $x $y 1.2 }

proc place {ll_x ll_y cell name args} {
    box [um $ll_x] [um $ll_y] [um $ll_x] [um $ll_y]
    eval [list magic::gencell sky130::$cell $name] $args
}

proc pin {name layer x y} {
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

# Straight lines of one layer
proc hline {layer x1 x2 y width} {
    set half [expr {$width / 2.0}]
    rect $layer $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

proc vline {layer x y1 y2 width} {
    set half [expr {$width / 2.0}]
    rect $layer [expr {$x - $half}] $y1 [expr {$x + $half}] $y2
}

# FINGERED NFET
# Places an nfet_01v8 of nf fingers centred on (cx, cy). Even source/drain strips go up to a metal2
# line at ytop, odd strips down to one at ybot; the gates are joined in metal1 on the left and
# brought to metal3 at (gx, cy - 0.45). Returns {x_first_strip x_last_strip gx}.
proc nfet {name cx cy w l nf ytop ybot} {
    if {$nf == 1} {
        set pitch [expr {$l + 0.29}]
    } else {
        set pitch [expr {max($l + 0.29, 0.48)}]
    }
    set outer [expr {$nf * $pitch / 2.0}]
    place [expr {$cx - $outer - 0.57}] [expr {$cy - $w / 2.0 - 0.785}] sky130_fd_pr__nfet_01v8 $name \
        w $w l $l nf $nf m 1 guard 1
    set x0 [expr {$cx - $outer}]
    for {set i 0} {$i <= $nf} {incr i} {
        set x [expr {$x0 + $i * $pitch}]
        via1 $x $cy
        if {$i % 2 == 0} {
            vline metal2 $x $cy $ytop 0.2
        } else {
            vline metal2 $x $ybot $cy 0.2
        }
    }

    # gate rows and their joint
    set gx [expr {$x0 - 0.6}]
    set pad_low [expr {$w / 2.0 + 0.19}]
    set pad_high [expr {$w / 2.0 + 0.36}]
    set first_finger [expr {$x0 + $pitch / 2.0 + 0.145}]
    set last_finger [expr {$x0 + ($nf - 0.5) * $pitch + 0.145}]
    rect metal1 [expr {$gx - 0.1}] [expr {$cy + $pad_low}] $last_finger [expr {$cy + $pad_high}]
    rect metal1 [expr {$gx - 0.1}] [expr {$cy - $pad_high}] $last_finger [expr {$cy - $pad_low}]
    rect metal1 [expr {$gx - 0.1}] [expr {$cy - $pad_high}] [expr {$gx + 0.1}] [expr {$cy + $pad_high}]
    via1 $gx [expr {$cy - 0.45}]
    via2 $gx [expr {$cy - 0.45}]
    return [list $x0 [expr {$x0 + $nf * $pitch}] $gx]
}

# MIM UNIT
# A 2.19 um unit; its metal3 bottom plate spans 4.05 x 2.59 um from the lower-left corner, the top
# plate contact is metal4 from 0.395 to 2.195 um, the bottom plate's metal4 tab from 3.55 to 4.03 um.
set unit_w 4.05
proc unit {name x y} {
    place $x $y sky130_fd_pr__cap_mim_m3_1 $name w 2.19 l 2.19 nx 1 ny 1
}

# FLOORPLAN
set pitch_x 9.8
set pitch_y 3.9
set x0 50.0
set y0 60.0
set columns 18
set rows 10
set centre [expr {$x0 + 9 * $pitch_x}]
set bits {5 4 3 2 1 0}
set switch_w {3 3.5 3.8 4 4 4}
set pull_l 2

# Bit of every unit in one half, rows 1 to 8 from the bottom and columns 1 to 8 from the array's
# outer side (d: dummy). Rows 4 and 5 are the point mirror of each other about the half's centre.
set half_rows {
    1 {5 5 5 5 5 5 5 5}
    2 {5 5 5 5 5 5 5 5}
    3 {4 4 4 4 4 4 4 4}
    4 {3 3 2 1 0 2 3 3}
    5 {3 3 2 d 1 2 3 3}
    6 {4 4 4 4 4 4 4 4}
    7 {5 5 5 5 5 5 5 5}
    8 {5 5 5 5 5 5 5 5}
}
foreach {r values} $half_rows {
    for {set c 1} {$c <= 8} {incr c} { set net($r,$c) [lindex $values [expr {$c - 1}]] }
}

# Switch tracks of each bit, by the channel they run in, counted like the columns: channel c lies
# between columns c and c + 1 of the half. A row segment reaches the tracks in the channels at its
# ends or under it.
set bit_channels {5 {3} 4 {8} 3 {1 7} 2 {2 6} 1 {4} 0 {5}}

proc column_unit_x {c} {
    global x0 pitch_x
    return [expr {$x0 + $c * $pitch_x}]
}
proc row_y {r} {
    global y0 pitch_y
    return [expr {$y0 + $r * $pitch_y}]
}
proc gap_y {r} { return [expr {[row_y $r] + 3.05}] }
proc tongue_x {side c} {
    if {$side eq "a"} { return [expr {[column_unit_x $c] + 1.295}] }
    return [expr {[column_unit_x [expr {17 - $c}]] + 1.295}]
}

# Tank track in the channel right of every unit. The units are not mirrored, so a switch track sits
# at the right of its channel in the tank_p half and at the left in the tank_n half, which keeps the
# two halves' tracks within 7.2 um of a mirror image. The middle channel holds a4 and b4.
proc tank_x {c} { return [expr {[column_unit_x $c] + 4.7}] }
proc switch_x {side channel} {
    if {$channel == 8} {
        return [expr {[column_unit_x 8] + ($side eq "a" ? 5.1 : 9.15)}]
    }
    if {$side eq "a"} { return [expr {[column_unit_x $channel] + 7.2}] }
    return [expr {[column_unit_x [expr {16 - $channel}]] + 5.1}]
}

# Array buses below the array, one level per bit and one for vss (level 6), 2 um apart because
# every femtofarad on a low bit's node takes from its step.
proc bus_y {level} {
    global y0
    return [expr {$y0 - 1.5 - 2.0 * $level}]
}
set bus_span [dict create]
proc span {key x} {
    global bus_span
    if {[dict exists $bus_span $key]} {
        lassign [dict get $bus_span $key] low high
        dict set bus_span $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set bus_span $key [list $x $x]
    }
}

# MIM ARRAY
# The top plate (capm, metal4) is the switch node and the bottom plate (metal3) the tank node, so
# the switch nodes carry only their tongues, bars and tracks.
set tank_low [dict create]
for {set c 0} {$c < $columns} {incr c} {
    set ux [column_unit_x $c]
    for {set r 0} {$r < $rows} {incr r} {
        set uy [row_y $r]
        unit c_${r}_${c} $ux $uy
        set ring [expr {$r == 0 || $r == 9 || $c == 0 || $c == 17}]
        set value d
        if {!$ring} {
            set value $net($r,[expr {$c <= 8 ? $c : 17 - $c}])
        }

        # Every unit has a metal4 tongue into the gap above, clear of the capacitor contact and kept
        # short of the next row. Dummies join it to their bottom-plate tab: the ring sits on vss, the
        # inner dummy on its tank.
        rect metal4 [expr {$ux + 0.595}] [expr {$uy + 2.19}] [expr {$ux + 1.995}] [expr {$uy + 3.25}]
        if {$value eq "d"} {
            rect metal4 [expr {$ux + 1.9}] [expr {$uy + 2.6}] [expr {$ux + 4.03}] [expr {$uy + 3.0}]
            rect metal4 [expr {$ux + 3.55}] [expr {$uy + 2.46}] [expr {$ux + 4.03}] [expr {$uy + 3.0}]
        }

        # bottom plates of the two halves to their tank tracks
        if {!$ring} {
            set tx [tank_x $c]
            rect metal3 [expr {$ux + $unit_w - 0.1}] [expr {$uy + 1.095}] [expr {$tx + 0.25}] [expr {$uy + 1.495}]
            via2 $tx [expr {$uy + 1.295}]
            if {![dict exists $tank_low $c]} { dict set tank_low $c [expr {$uy + 1.295}] }
        }
    }
}

# RING
# Metal4 along the gaps above rows 0 and 9 and over the tabs of columns 0 and 17. The corner units
# reach the vss bus.
foreach r {0 9} {
    hline metal4 [expr {[column_unit_x 0] + 1.9}] [expr {[column_unit_x 17] + 4.03}] [expr {[row_y $r] + 2.8}] 0.4
}
foreach c {0 17} {
    set ux [column_unit_x $c]
    rect metal4 [expr {$ux + 3.55}] [expr {[row_y 0] + 2.46}] [expr {$ux + 4.03}] [expr {[row_y 9] + 3.0}]
    set tx [tank_x $c]
    set uy [row_y 0]
    rect metal3 [expr {$ux + $unit_w - 0.1}] [expr {$uy + 1.095}] [expr {$tx + 0.25}] [expr {$uy + 1.495}]
    via2 $tx [expr {$uy + 1.295}]
    vline metal2 $tx [bus_y 6] [expr {$uy + 1.295}] 0.3
    via2 $tx [bus_y 6]
}

# SWITCH BARS
# One thin metal4 bar a row segment across its tongues, 0.3 um above the tank tabs, reaching over to
# its bit's tracks. Bars in metal5, at its 1.6 um minimum width, coupled neighbouring rows' bits.
set track_top [dict create]
foreach side {a b} {
    for {set r 1} {$r <= 8} {incr r} {
        set c 1
        while {$c <= 8} {
            set bit $net($r,$c)
            set last $c
            while {$last < 8 && $net($r,[expr {$last + 1}]) eq $bit} { incr last }
            if {$bit ne "d"} {
                set xs [list [tongue_x $side $c] [tongue_x $side $last]]
                foreach channel [dict get $bit_channels $bit] {
                    if {$channel < $c - 1 || $channel > $last} { continue }
                    set tx [switch_x $side $channel]
                    lappend xs $tx
                    via4 $tx [gap_y $r]
                    set key $side,$bit,$channel
                    if {![dict exists $track_top $key] || [dict get $track_top $key] < [gap_y $r]} {
                        dict set track_top $key [gap_y $r]
                    }
                }
                if {[llength $xs] == 2} { error "row $r columns $c to $last reach no track of bit $bit" }
                hline metal4 [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs] [gap_y $r] 0.4
            }
            set c [expr {$last + 1}]
        }
    }
}

# switch tracks in metal5 down to their buses
dict for {key top} $track_top {
    lassign [split $key ,] side bit channel
    set tx [switch_x $side $channel]
    vline metal5 $tx [bus_y $bit] [expr {$top + 0.8}] 1.6
    via4 $tx [bus_y $bit]
    via3 $tx [bus_y $bit]
    span $side,$bit $tx
}

# TANK
# One metal2 track a column up to a metal3 bus a half above the array, clear of the ring's capm
set tank_y [expr {[row_y 9] + 5.0}]
dict for {c low} $tank_low {
    set tx [tank_x $c]
    vline metal2 $tx $low $tank_y 0.3
    via2 $tx $tank_y
}
hline metal3 [expr {[tank_x 1] - 0.25}] [expr {[tank_x 8] + 0.25}] $tank_y 0.5
hline metal3 [expr {[tank_x 9] - 0.25}] [expr {[tank_x 16] + 0.25}] $tank_y 0.5
set tank_pin(p) [list [tank_x 1] $tank_y]
set tank_pin(n) [list [tank_x 16] $tank_y]

# BIAS RESISTORS
# The chains stand under the buses, a side left and b side right of the rows of bits 0 to 3. Each
# chain's first segment rises from its top straight to its bit's bus, which keeps the low bits'
# switch nodes short.
set long 36.68
# The blocks start 28 um out. Bit 3's row reaches 24 um, and at 27 um b0's riser lands on the via
# stack where b5's track drops to its bus.
set chain_start 28.0
set resistor_top [expr {[bus_y 6] - 1.5}]
set resistor_base [expr {$resistor_top - $long - 5.3}]
set resistor_floor [expr {$resistor_base - 0.4}]
proc resistor {name x length} {
    global resistor_base
    place [expr {$x - 0.74}] $resistor_base sky130_fd_pr__res_high_po_0p35 $name w 0.35 l $length nx 1 guard 1
    return [list [expr {$resistor_base + 1.645}] [expr {$resistor_base + $length + 3.645}]]
}
proc rise {x y1 y2} {
    via1 $x $y1
    via2 $x $y1
    via3 $x $y1
    vline metal4 $x $y1 $y2 0.4
    via3 $x $y2
}

set chains {}
foreach bit $bits {
    if {$bit >= 3} {
        lappend chains [list $bit 1 [dict get {3 36.68 4 17.87 5 8.47} $bit]]
    } else {
        lappend chains [list $bit [expr {1 << (3 - $bit)}] $long]
    }
}

set risers {}
foreach side {a b} direction {-1 1} {
    set slot 0
    foreach chain $chains {
        lassign $chain bit count length
        set previous {}
        for {set j 0} {$j < $count} {incr j} {
            set x [expr {$centre + $direction * ($chain_start + 2.0 * $slot)}]
            lassign [resistor r${side}${bit}_$j $x $length] bottom top
            if {$j == 0} {
                rise $x $top [bus_y $bit]
                span $side,$bit $x
                lappend risers [expr {abs($x - $centre)}]
            } else {
                set joint [expr {$j % 2 == 1 ? $bottom : $top}]
                hline metal1 $previous $x $joint 0.3
            }
            if {$j == $count - 1} {
                if {$count % 2 == 1} {
                    vline metal1 $x $resistor_floor $bottom 0.3
                } else {
                    vline metal1 $x $top $resistor_top 0.3
                }
            }
            set previous $x
            incr slot
        }
    }

    # bleed from the floor line to the vss bus, a side only
    if {$side eq "a"} {
        set previous {}
        for {set j 0} {$j < 3} {incr j} {
            set x [expr {$centre + $direction * ($chain_start + 2.0 * $slot)}]
            lassign [resistor bleed_$j $x $long] bottom top
            if {$j == 0} {
                vline metal1 $x $resistor_floor $bottom 0.3
            } else {
                set joint [expr {$j % 2 == 1 ? $top : $bottom}]
                hline metal1 $previous $x $joint 0.3
            }
            if {$j == 2} {
                rise $x $top [bus_y 6]
                lappend risers [expr {abs($x - $centre)}]
            }
            set previous $x
            incr slot
        }
    }
    set far($side) [expr {$centre + $direction * (2.0 * $slot + $chain_start - 0.8)}]
}

# vbias lines over and under the chains, joined at both ends
hline metal1 $far(a) $far(b) $resistor_top 0.3
hline metal1 $far(a) $far(b) $resistor_floor 0.3
vline metal1 $far(a) $resistor_floor $resistor_top 0.3
vline metal1 $far(b) $resistor_floor $resistor_top 0.3

# DEVICE ROWS
# One row a bit, the LSB on top: a-side pull-down, switch, b-side pull-down, gates on metal3. Bits 0
# to 3 sit between the chains, bits 4 and 5 under them. Each row's metal4 lanes to the buses pass
# just outside the rows above it and clear of the chains' risers.
proc lane_free {distance} {
    global risers lanes
    foreach taken [concat $risers $lanes] {
        if {abs($taken - $distance) < 1.0} { return 0 }
    }
    return 1
}
set lanes {}
set widest 0.0
set row_top $resistor_top
foreach bit [lreverse $bits] {
    set weight [expr {1 << $bit}]
    set sw [lindex $switch_w $bit]
    set cy [expr {$row_top - $sw / 2.0 - 0.85 - 0.5}]
    set ytop [expr {$cy + $sw / 2.0 + 0.85}]
    set ybot [expr {$cy - $sw / 2.0 - 0.85}]

    set sw_half [expr {$weight * 0.48 / 2.0 + 0.57}]
    if {$weight == 1} { set sw_half [expr {0.22 + 0.57}] }
    set pd_half [expr {$weight * ($pull_l + 0.29) / 2.0 + 0.57}]
    set pd_a_x [expr {$centre - $sw_half - 1.6 - $pd_half}]
    set pd_b_x [expr {$centre + $sw_half + 1.6 + $pd_half}]
    set widest [expr {max($widest, $sw_half + 1.6 + 2 * $pd_half + 0.5)}]

    lassign [nfet pull_a$bit $pd_a_x $cy 0.42 $pull_l $weight $ytop $ybot] a_first a_last a_gate
    lassign [nfet switch$bit $centre $cy $sw 0.15 $weight $ytop $ybot] s_first s_last s_gate
    lassign [nfet pull_b$bit $pd_b_x $cy 0.42 $pull_l $weight $ytop $ybot] b_first b_last b_gate
    if {$bit == 5} { set tie [list $pd_a_x $cy $ybot] }

    # lanes: a_k and b_k first, vss 0.8 um further out
    set distance [expr {$widest + 1.0}]
    while {![lane_free $distance] || ![lane_free [expr {$distance + 0.8}]]} {
        set distance [expr {$distance + 0.2}]
    }
    lappend lanes $distance [expr {$distance + 0.8}]
    set lane_a [expr {$centre - $distance}]
    set lane_va [expr {$lane_a - 0.8}]
    set lane_b [expr {$centre + $distance}]
    set lane_vb [expr {$lane_b + 0.8}]

    # lines: a_k over the a-side pull-down and the switch, vss under it; b_k under the switch and
    # the b-side pull-down, vss over it
    hline metal2 $lane_a [expr {$s_last - 0.1}] $ytop 0.3
    hline metal2 $lane_va [expr {$a_last - 0.1}] $ybot 0.3
    hline metal2 [expr {$s_first + 0.38}] $lane_b $ybot 0.3
    hline metal2 [expr {$b_first - 0.1}] $lane_vb $ytop 0.3
    foreach {x y level} [list $lane_a $ytop $bit $lane_va $ybot 6 $lane_b $ybot $bit $lane_vb $ytop 6] {
        via2 $x $y
        via3 $x $y
        vline metal4 $x $y [bus_y $level] 0.4
        via3 $x [bus_y $level]
        span [expr {$x < $centre ? "a" : "b"}],$level $x
    }

    # gates
    hline metal3 [expr {$a_gate - 0.23}] [expr {$b_gate + 0.23}] [expr {$cy - 0.45}] 0.4
    set trim_pin($bit) [list [expr {$a_gate}] [expr {$cy - 0.45}]]

    set row_top [expr {$ybot - 2.0}]
    if {$bit == 3} { set row_top [expr {min($row_top, $resistor_floor - 1.5)}] }
}

# SUBSTRATE TIE
# The bit-5 a-side pull-down's lower guard ring to its vss line: the only substrate connection.
lassign $tie tie_x tie_cy tie_line
set tie_y [expr {$tie_cy - 0.21 - 0.785}]
square viali $tie_x $tie_y 0.17
rect metal1 [expr {$tie_x - 0.15}] [expr {$tie_y - 0.115}] [expr {$tie_x + 0.15}] [expr {$tie_y + 0.115}]
vline metal1 $tie_x $tie_line $tie_y 0.3
via1 $tie_x $tie_line

# ARRAY BUSES
dict for {key extent} $bus_span {
    lassign [split $key ,] side level
    lassign $extent low high
    if {$level == 6} { continue }
    hline metal3 [expr {$low - 0.25}] [expr {$high + 0.25}] [bus_y $level] 0.3
}
# vss bus, out to bit 5's lanes under the ring columns
set vss_low [expr {min([column_unit_x 0] + 4.0, [lindex [dict get $bus_span a,6] 0] - 0.25)}]
set vss_high [expr {max([column_unit_x 17] + $pitch_x, [lindex [dict get $bus_span b,6] 1] + 0.25)}]
hline metal3 $vss_low $vss_high [bus_y 6] 0.5

# BIAS DEVICE
# Diode-connected from vdd beside the a-side chains, its source is the vbias rail.
set bias_x [expr {$far(a) - 4.0}]
set bias_y [expr {$resistor_base + 12.0}]
set bias_top [expr {$bias_y + 2.5 + 0.85}]
set bias_bottom [expr {$bias_y - 2.5 - 0.85}]
lassign [nfet bias $bias_x $bias_y 5 0.5 4 $bias_top $bias_bottom] m_first m_last m_gate
hline metal2 [expr {$m_gate - 0.2}] [expr {$m_last + 0.1}] $bias_top 0.3
hline metal2 [expr {$m_first + 0.6}] [expr {$far(a) + 0.13}] $bias_bottom 0.3
vline metal2 $m_gate [expr {$bias_y - 0.45}] $bias_top 0.2
via1 $far(a) $bias_bottom

# PORTS
pin vdd metal2 [expr {$m_gate + 0.5}] $bias_top
pin vss metal3 [expr {$centre}] [bus_y 6]
pin tank_p metal3 {*}$tank_pin(p)
pin tank_n metal3 {*}$tank_pin(n)
foreach bit $bits {
    pin trim$bit metal3 {*}$trim_pin($bit)
}
box [um $far(b)] [um $resistor_top] [um $far(b)] [um $resistor_top]
label vbias c metal1

save trim_bank
gds write trim_bank.gds
quit -noprompt
