drc off
snap internal
cellname rename (UNNAMED) trim_bank
load trim_bank

# HELPERS
# Coordinates are in um. The kit's cells are placed by the lower-left corner of their fixed box. While
# flip is set, every y is mirrored about the switch row's centre line, which draws the b side.

set flip 0
set axis 0.0
proc fy {y} {
    global flip axis
    if {$flip} { return [expr {2.0 * $axis - $y}] }
    return $y
}

proc um {value} { return [format "%.3fum" $value] }

proc rect {layer x1 y1 x2 y2} {
    set y1 [fy $y1]
    set y2 [fy $y2]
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

proc place {ll_x ll_y height cell name args} {
    global flip
    set y [fy $ll_y]
    if {$flip} { set y [expr {$y - $height}] }
    box [um $ll_x] [um $y] [um $ll_x] [um $y]
    eval [list magic::gencell sky130::$cell $name] $args
}

proc pin {name layer x y} {
    set y [fy $y]
    box [um [expr {$x - 0.1}]] [um [expr {$y - 0.1}]] [um [expr {$x + 0.1}]] [um [expr {$y + 0.1}]]
    label $name c $layer
    port make
}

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
    place [expr {$cx - $outer - 0.57}] [expr {$cy - $w / 2.0 - 0.785}] 0 sky130_fd_pr__nfet_01v8 $name \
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

# Vertical res_high_po segment of length l whose upper terminal sits at y_top. Returns the lower
# terminal's y.
proc segment {name x y_top l} {
    place [expr {$x - 0.74}] [expr {$y_top - $l - 3.645}] [expr {$l + 5.29}] sky130_fd_pr__res_high_po_0p35 $name \
        w 0.35 l $l nx 1 guard 1
    return [expr {$y_top - $l - 2.0}]
}

# FLOORPLAN
# The tank_p half (a side) takes rows 1 to 4 below the switch row and the tank_n half (b side) is its
# mirror image above it, so every a-unit has its b-unit straight above it and each bit's devices sit
# between the two. Row 4 is next to the switch row.
set pitch_x 9.8
set pitch_y 3.9
# MIM units: 2.37 um wide and 2.19 um high, bit 0's 2.48 um wide (its node carries the most wiring for
# its weight). Features right of a unit's top plate move with its width beyond 2.19 um.
set unit_w 2.37
set unit_w0 2.48
set dw [expr {$unit_w - 2.19}]
set x0 50.0
set y0 60.0
set bits {5 4 3 2 1 0}
set switch_w {1.5 2.5 3.8 4 4 4}
set pull_l 2
set long 36.68
set head_length {0 36.68 1 36.68 2 36.68 3 36.68 4 17.87 5 8.47}

# Bit of every unit of a half, rows 1 to 4 and columns 1 to 16 (d: dummy). Each row is symmetric
# about the array's centre except for bit 0 and the dummy.
set half_rows {
    1 {5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5}
    2 {5 5 5 5 5 5 5 5 5 5 5 5 5 5 5 5}
    3 {4 4 4 4 3 3 2 1 1 2 3 3 4 4 4 4}
    4 {4 4 4 4 3 3 2 0 d 2 3 3 4 4 4 4}
}
foreach {r values} $half_rows {
    for {set c 1} {$c <= 16} {incr c} { set net($r,$c) [lindex $values [expr {$c - 1}]] }
}

proc unit_x {c} {
    global x0 pitch_x
    return [expr {$x0 + $c * $pitch_x}]
}
proc row_y {r} {
    global y0 pitch_y
    return [expr {$y0 + $r * $pitch_y}]
}
proc gap_y {r} { return [expr {[row_y $r] + 3.05}] }
proc tongue_x {c} { return [expr {[unit_x $c] + 1.295}] }
proc tank_x {c} { global dw; return [expr {[unit_x $c] + 4.7 + $dw}] }
proc channel_x {c} { return [expr {[unit_x $c] - 3.3}] }
proc head_x {c} { return [expr {[unit_x $c] - 1.5}] }

# Levels above row 4, in the switch row's lower half. Metal3 keeps 1.34 um from the row's capm.
set edge [expr {[row_y 4] + 2.59}]
set level_l1 [gap_y 4]
set level_j(2) [expr {$edge + 1.6}]
set level_j(3) [expr {$edge + 3.2}]
set level_j4 [expr {$edge + 4.4}]
set y_a [expr {$edge + 6.0}]
set centre_y [expr {$y_a + 3.29}]
set y_b [expr {$y_a + 6.58}]
set axis $centre_y

set tank_y [expr {$y0 - 1.6}]
set vss_y [expr {$y0 - 3.2}]
set vbias_y [expr {$y0 - 5.0}]

# DEVICE BLOCKS
# Each bit's block is a stack of a-side pull-down, switch and b-side pull-down, one block a bit in a
# row across the array. The bias resistor of each side hangs from the block's edge, so it lands on
# the switch node within a few micrometres.
proc half_width {bit} { return [expr {(1 << $bit) * 1.145 + 0.7}] }
set resistor_x(0) [head_x 8]
set resistor_x(1) [head_x 9]
set resistor_x(2) [head_x 6]
set resistor_x(3) [head_x 11]
foreach bit {0 1 2 3} { set block_x($bit) [expr {$resistor_x($bit) + 1.45 + [half_width $bit]}] }
# Bit 4's block follows bit 3's, far enough out for its resistor to clear the ring column.
set block_x(4) [expr {max($block_x(3) + [half_width 3] + 1.0 + [half_width 4], [unit_x 17] + 5.1 + $dw - 1.45 - [half_width 4])}]
set block_x(5) [expr {$resistor_x(2) - 1.45 - [half_width 5]}]
set resistor_x(4) [expr {$block_x(4) + [half_width 4] + 1.45}]
set resistor_x(5) [expr {$block_x(5) - [half_width 5] - 1.45}]

# Where each bit's a-node reaches its block's a line
set feed_x(0) [tongue_x 8]
set feed_x(1) [channel_x 9]
set feed_x(2) [channel_x 7]
set feed_x(3) [channel_x 12]
set feed_x(4) [expr {$block_x(4) - 4.58}]
set feed_x(5) [list [channel_x 1] [channel_x 2]]

set ballast_width 14.0
set ballast_height 17.0

set vbias_x(left) [expr {$resistor_x(5) - 2.0}]
set vbias_x(right) [expr {$resistor_x(4) + 2.0}]
set vss_x(left) [expr {$resistor_x(5) - 3.6}]
set vss_x(right) [expr {$resistor_x(4) + 3.6}]

foreach bit $bits {
    set nf [expr {1 << $bit}]
    set cx $block_x($bit)
    set sw [lindex $switch_w $bit]
    set cy_a [expr {$y_a - 1.06}]
    set cy_b [expr {$y_b + 1.06}]
    lassign [nfet pull_a$bit $cx $cy_a 0.42 $pull_l $nf $y_a [expr {$y_a - 2.12}]] a_first a_last a_gate
    lassign [nfet switch$bit $cx $centre_y $sw 0.15 $nf $y_b $y_a] s_first s_last s_gate
    lassign [nfet pull_b$bit $cx $cy_b 0.42 $pull_l $nf [expr {$y_b + 2.12}] $y_b] b_first b_last b_gate

    # a and b lines, vss rails with their taps onto the vss lines
    hline metal2 [expr {min($a_first, $s_first) - 0.1}] [expr {max($a_last, $s_last) + 0.1}] $y_a 0.3
    hline metal2 [expr {min($b_first, $s_first) - 0.1}] [expr {max($b_last, $s_last) + 0.1}] $y_b 0.3
    foreach y [list [expr {$y_a - 2.12}] [expr {$y_b + 2.12}]] {
        hline metal2 [expr {$a_first - 0.1}] [expr {$a_last + 0.1}] $y 0.3
        via1 [expr {$a_first + 1.145}] $y
        via1 [expr {$a_last - 1.145}] $y
    }

    # gates
    vline metal3 $a_gate [expr {$cy_a - 0.65}] [expr {$cy_b - 0.25}] 0.4
    hline metal3 [expr {$a_gate - 0.2}] [expr {$s_gate + 0.2}] [expr {$centre_y - 0.45}] 0.4
    set trim_pin($bit) [list $a_gate $centre_y]
    if {$bit == 5} { set tie_x [expr {$a_first + 1.145}] }
}

# vss lines under and over the blocks, out to the vss columns at both ends
foreach y [list [expr {$y_a - 2.12}] [expr {$y_b + 2.12}]] {
    hline metal1 $vss_x(left) $vss_x(right) $y 0.3
    via1 $vss_x(left) $y
    via1 $vss_x(right) $y
}

# SUBSTRATE TIE
# The bit-5 a-side pull-down's lower guard ring to the vss line under it: the only substrate tie.
set tie_y [expr {$y_a - 1.06 - 0.995}]
square viali $tie_x $tie_y 0.17
rect metal1 [expr {$tie_x - 0.15}] [expr {$tie_y - 0.115}] [expr {$tie_x + 0.15}] [expr {$tie_y + 0.115}]

# ONE SIDE
# Array half, its routing up to the a line, tank, bias resistors and their chains. Drawn for the a
# side, then mirrored for the b side.
proc draw_side {side} {
    global net long head_length y_a edge level_l1 level_j level_j4 tank_y vss_y vbias_y
    global block_x resistor_x feed_x vbias_x vss_x ballast_width ballast_height unit_w unit_w0 dw
    set tank [expr {$side eq "a" ? "tank_p" : "tank_n"}]

    # MIM ARRAY
    # Top plate (capm, metal4) is the switch node and bottom plate (metal3) the tank node. Every unit
    # has a metal4 tongue into the gap above it, clear of the capacitor contact. Dummies join it to
    # their bottom-plate tab: the ring sits on vss, the inner dummy on its tank.
    for {set c 0} {$c <= 17} {incr c} {
        set ux [unit_x $c]
        for {set r 0} {$r <= 4} {incr r} {
            set uy [row_y $r]
            set ring [expr {$r == 0 || $c == 0 || $c == 17}]
            set value [expr {$ring ? "d" : $net($r,$c)}]
            set w [expr {$value eq "0" ? $unit_w0 : $unit_w}]
            set du [expr {$w - 2.19}]
            place $ux $uy 2.59 sky130_fd_pr__cap_mim_m3_1 c${side}_${r}_${c} w $w l 2.19 nx 1 ny 1
            rect metal4 [expr {$ux + 0.595}] [expr {$uy + 2.19}] [expr {$ux + 1.995}] [expr {$uy + 3.25}]
            if {$value eq "d"} {
                rect metal4 [expr {$ux + 1.9}] [expr {$uy + 2.6}] [expr {$ux + 4.03 + $du}] [expr {$uy + 3.0}]
                rect metal4 [expr {$ux + 3.55 + $du}] [expr {$uy + 2.46}] [expr {$ux + 4.03 + $du}] [expr {$uy + 3.0}]
            }
            if {!$ring} {
                set tx [tank_x $c]
                # as high as the via's pad, so bit 0's wider plate leaves no notch beside the pad
                rect metal3 [expr {$ux + 3.95 + $du}] [expr {$uy + 1.045}] [expr {$tx + 0.25}] [expr {$uy + 1.545}]
                via2 $tx [expr {$uy + 1.295}]
            }
        }
    }

    # RING
    # Metal4 along the gap above row 0 and over the tabs of columns 0 and 17; the corner units reach
    # the vss bus.
    hline metal4 [expr {[unit_x 0] + 1.9}] [expr {[unit_x 17] + 4.03 + $dw}] [expr {[row_y 0] + 2.8}] 0.4
    foreach c {0 17} {
        set ux [unit_x $c]
        rect metal4 [expr {$ux + 3.55 + $dw}] [expr {[row_y 0] + 2.46}] [expr {$ux + 4.03 + $dw}] [expr {[row_y 4] + 3.0}]
        set tx [tank_x $c]
        set uy [row_y 0]
        rect metal3 [expr {$ux + 3.95 + $dw}] [expr {$uy + 1.095}] [expr {$tx + 0.25}] [expr {$uy + 1.495}]
        via2 $tx [expr {$uy + 1.295}]
        vline metal2 $tx $vss_y [expr {$uy + 1.295}] 0.3
        via2 $tx $vss_y
    }

    # TANK
    # One metal2 track a column down to the tank bus under the ring
    for {set c 1} {$c <= 16} {incr c} {
        set tx [tank_x $c]
        vline metal2 $tx $tank_y [expr {[row_y 4] + 1.295}] 0.3
        via2 $tx $tank_y
    }
    hline metal3 [expr {[tank_x 1] - 0.25}] [expr {[tank_x 16] + 0.25}] $tank_y 0.5
    hline metal3 $vss_x(left) $vss_x(right) $vss_y 0.5
    via2 $vss_x(left) $vss_y
    via2 $vss_x(right) $vss_y
    pin $tank metal3 [tank_x 1] $tank_y

    # BIT 5
    # Rows 1 and 2: a bar in the gap above each row, two metal5 tracks in the channels left of
    # columns 1 and 2 up to the block.
    foreach r {1 2} {
        hline metal4 [expr {[channel_x 1] - 0.7}] [tongue_x 16] [gap_y $r] 0.4
        foreach c {1 2} { via4 [channel_x $c] [gap_y $r] }
    }
    foreach x $feed_x(5) {
        vline metal5 $x [expr {[gap_y 1] - 0.8}] [expr {$y_a + 0.8}] 1.6
        via4 $x $y_a
        via3 $x $y_a
        via2 $x $y_a
    }

    # ROWS 3 AND 4
    # Row 3's segments have a bar in the gap above them and a metal4 riser in a channel past row 4.
    # Row 4's units rise straight from their tongues. Bits 2 and 3 are joined in metal3 over row 4.
    foreach {c1 c2} {1 4 5 6 8 9 11 12 13 16} { hline metal4 [tongue_x $c1] [tongue_x $c2] [gap_y 3] 0.4 }
    hline metal4 [channel_x 7] [tongue_x 7] [gap_y 3] 0.4
    hline metal4 [tongue_x 10] [channel_x 11] [gap_y 3] 0.4
    foreach {c1 c2} {1 4 5 6 11 12 13 16} { hline metal4 [tongue_x $c1] [tongue_x $c2] $level_l1 0.4 }
    foreach {x bit} [list [channel_x 6] 3 [channel_x 11] 2] {
        vline metal4 $x [expr {[gap_y 3] - 0.2}] [expr {$level_j($bit) + 0.25}] 0.4
        via3 $x $level_j($bit)
    }
    foreach c {7 10} {
        vline metal4 [tongue_x $c] [expr {$level_l1 - 0.2}] [expr {$level_j(2) + 0.25}] 0.4
        via3 [tongue_x $c] $level_j(2)
    }
    foreach {bit c1 c2} {2 7 11 3 6 12} {
        hline metal3 [expr {[channel_x $c1] - 0.25}] [expr {[channel_x $c2] + 0.25}] $level_j($bit) 0.3
    }

    # feeds up to the a line: bits 0 and 4 from row 4, bits 1 to 3 from row 3
    foreach bit {0 1 2 3 4} {
        set x $feed_x($bit)
        set start [expr {$bit == 0 || $bit == 4 ? $level_l1 : [gap_y 3]}]
        vline metal4 $x [expr {$start - 0.2}] $y_a 0.4
        if {$bit == 2 || $bit == 3} { via3 $x $level_j($bit) }
        via3 $x $y_a
        via2 $x $y_a
    }

    # bit 4: the two outer segments of rows 3 and 4 joined in metal5 above the metal3 joins
    foreach c {3 14} {
        vline metal4 [channel_x $c] [expr {[gap_y 3] - 0.2}] $level_j4 0.4
        via4 [channel_x $c] $level_j4
    }
    hline metal5 [channel_x 3] [channel_x 14] $level_j4 1.6

    # BIAS RESISTORS
    # The first segment of every chain hangs from its block's a line: in a channel of the array for
    # bits 0 to 3, beside the array for bits 4 and 5. The rest of each chain stands below the array.
    set tail_y [dict create]
    foreach bit {0 1 2 3 4 5} {
        set x $resistor_x($bit)
        set l [dict get $head_length $bit]
        set bottom [segment r${side}${bit}_0 $x [expr {$y_a - 0.3}] $l]
        dict set tail_y $bit $bottom
        via1 $x $y_a
        set xs [concat $x $feed_x($bit) $block_x($bit)]
        hline metal2 [expr {[tcl::mathfunc::min {*}$xs] - 0.13}] [expr {[tcl::mathfunc::max {*}$xs] + 0.13}] $y_a 0.3
    }
    # Bit 5's node is the most compact a unit, so it carries a metal3 plate over a vss plate at the
    # band's end. It brings bit 5 to the others' wiring a unit, which keeps the binary weighting.
    set plate_right [expr {$vss_x(left) - 0.5}]
    set plate_left [expr {$plate_right - $ballast_width}]
    rect metal2 [expr {$plate_left - 0.5}] [expr {$y_a + 3.0 - $ballast_height - 0.5}] $vss_x(left) [expr {$y_a + 3.29}]
    rect metal3 $plate_left [expr {$y_a + 2.5 - $ballast_height}] $plate_right [expr {$y_a + 2.5}]
    via2 $resistor_x(5) $y_a
    hline metal3 $plate_right $resistor_x(5) $y_a 0.4

    foreach bit {4 5} side_name {right left} {
        set x $resistor_x($bit)
        set y [dict get $tail_y $bit]
        via1 $x $y
        hline metal2 $x $vbias_x($side_name) $y 0.3
        via2 $vbias_x($side_name) $y
        via3 $vbias_x($side_name) $y
    }

    # Chains below the array, each segment in a 2 um slot: bit 0 goes left from its first segment and
    # bit 1 right.
    set field_top [expr {[dict get $tail_y 0] - 4.2}]
    set field_bottom [expr {$field_top - $long - 2.0}]
    set line_top [expr {$field_top + 0.8}]
    set line_bottom [expr {$field_bottom - 0.8}]
    set xs {}
    foreach {bit count step} {0 7 -2.0 1 3 2.0 2 1 0.0} {
        set start $resistor_x($bit)
        vline metal1 $start $field_top [dict get $tail_y $bit] 0.26
        for {set j 1} {$j <= $count} {incr j} {
            set x [expr {$start + ($j - 1) * $step}]
            segment r${side}${bit}_$j $x $field_top $long
            lappend xs $x
            if {$j > 1} {
                set joint [expr {$j % 2 == 0 ? $field_bottom : $field_top}]
                hline metal1 $previous $x $joint 0.3
            }
            set previous $x
        }
        via1 $previous $line_bottom
        vline metal1 $previous $line_bottom $field_bottom 0.26
    }
    set x $resistor_x(3)
    vline metal1 $x $line_top [dict get $tail_y 3] 0.26
    via1 $x $line_top
    lappend xs $x

    # vbias lines over and under the chains, up to the vbias bus under the tank bus
    set left [expr {[tcl::mathfunc::min {*}$xs] - 1.2}]
    set right [expr {[tcl::mathfunc::max {*}$xs] + 1.2}]
    hline metal2 $left $right $line_top 0.3
    hline metal2 $left $right $line_bottom 0.3
    vline metal2 $left [expr {$line_bottom - 0.15}] $vbias_y 0.3
    vline metal2 $right [expr {$line_bottom - 0.15}] [expr {$line_top + 0.15}] 0.3
    via2 $left $vbias_y
    hline metal3 $vbias_x(left) $vbias_x(right) $vbias_y 0.4
    via3 $vbias_x(left) $vbias_y
    via3 $vbias_x(right) $vbias_y
    return [list $left $field_top $field_bottom $line_bottom]
}

lassign [draw_side a] field_left field_top field_bottom line_bottom
set flip 1
draw_side b
set flip 0

# vbias and vss columns at both ends, from the a side's buses to the b side's
foreach name {left right} {
    vline metal4 $vbias_x($name) [expr {$vbias_y - 0.25}] [expr {2.0 * $axis - $vbias_y + 0.25}] 0.4
    vline metal2 $vss_x($name) [expr {$vss_y - 0.25}] [expr {2.0 * $axis - $vss_y + 0.25}] 0.3
}

# BLEED
# Three segments from the a side's vbias line under the chains to the vss bus
set previous {}
for {set j 0} {$j < 3} {incr j} {
    set x [expr {[head_x 9] + 6.0 + 2.0 * $j}]
    segment bleed_$j $x $field_top $long
    if {$j == 0} {
        via1 $x $line_bottom
        vline metal1 $x $line_bottom $field_bottom 0.26
    } else {
        set joint [expr {$j % 2 == 1 ? $field_top : $field_bottom}]
        hline metal1 $previous $x $joint 0.3
    }
    set previous $x
}
vline metal1 $previous $field_top $vss_y 0.26
via1 $previous $vss_y
via2 $previous $vss_y

# BIAS DEVICE
# Diode-connected from vdd beside the a side's chains, its source is the vbias rail.
set bias_x [expr {$field_left - 4.0}]
set bias_y [expr {$field_top - 12.0}]
set bias_top [expr {$bias_y + 2.5 + 0.85}]
set bias_bottom [expr {$bias_y - 2.5 - 0.85}]
lassign [nfet bias $bias_x $bias_y 5 0.5 4 $bias_top $bias_bottom] m_first m_last m_gate
hline metal2 [expr {$m_gate - 0.2}] [expr {$m_last + 0.1}] $bias_top 0.3
hline metal2 [expr {$m_first + 0.6}] [expr {$field_left + 0.15}] $bias_bottom 0.3
vline metal2 $m_gate [expr {$bias_y - 0.45}] $bias_top 0.2

# PORTS
pin vdd metal2 [expr {$m_gate + 0.5}] $bias_top
pin vss metal3 [unit_x 9] $vss_y
foreach bit $bits {
    pin trim$bit metal3 {*}$trim_pin($bit)
}
box [um $field_left] [um $field_top] [um $field_left] [um $field_top]
label vbias c metal2

save trim_bank
gds write trim_bank.gds
quit -noprompt
