# mixer layout with its trim DAC, from the kit's device generators, written to build/gds/mixer.gds

# sizes, equal to circuits/mixer.spice and circuits/trim_dac.spice
set sink {w 4 l 0.5 m 100}
set pair {w 5 l 0.25 m 56}
set quad {w 5 l 0.15 m 8}
set degeneration {w 4 l 7.85 count 4}
set gate_bias_length 20
set sink_bias_length 20
set coupling_side 22.0
set sink_filter_side 20.0
set dac_unit {w 1 l 4.5}
set dac_switch {w 0.42 l 0.15}
set dac_gate_length 40
set dac_filter_side 22.0
set output_gds build/gds/mixer.gds

# arrangement
set sink_rows 4
set pair_unit_fingers 4
set dac_row_fingers 8
# DAC rows bottom to top: one bit a row, and the row that holds bits 2, 1 and 0
set dac_row_bits {5 4 5 3 mixed 5 4 5}
set dac_mixed_strips {0 1 2 2}

# ---------------------------------------------------------------- drawing helpers

proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

proc centred {layer x y w h} {
    rect $layer [expr {$x - $w / 2.0}] [expr {$y - $h / 2.0}] [expr {$x + $w / 2.0}] [expr {$y + $h / 2.0}]
}

# Via stack from one metal to another, every cut at least w by h, with 0.06 um of metal
# around each cut. bottom_pad 0 leaves the lowest metal to the caller (a gate bar or strip).
proc stack {x y w h from to {bottom_pad 1}} {
    set metals {metal1 metal2 metal3 metal4}
    set cuts {via1 via2 via3}
    set smallest {0.26 0.28 0.32}
    set first [lsearch $metals $from]
    set last [lsearch $metals $to]
    for {set level $first} {$level < $last} {incr level} {
        set size [lindex $smallest $level]
        set cw [expr {max($w, $size)}]
        set ch [expr {max($h, $size)}]
        if {$level > $first || $bottom_pad} {
            pad [lindex $metals $level] $x $y $cw $ch
        }
        centred [lindex $cuts $level] $x $y $cw $ch
        pad [lindex $metals [expr {$level + 1}]] $x $y $cw $ch
    }
}

# Metal3 and metal4 pads are at least 0.5 um square for their minimum area.
proc pad {metal x y w h} {
    set least [expr {$metal in {metal3 metal4} ? 0.5 : 0.0}]
    centred $metal $x $y [expr {max($w + 0.12, $least)}] [expr {max($h + 0.12, $least)}]
}

# via1 on a 0.23 um source or drain strip, metal1 0.03 um past the cut lengthwise (via.5a)
proc strip_via {x y h} {
    centred metal1 $x $y 0.26 [expr {$h + 0.06}]
    centred via1 $x $y 0.26 $h
}

# substrate tie on a guard ring: mcon with its metal1 pad
proc ring_tie {x y} {
    centred mcon $x $y 0.17 0.17
    centred metal1 $x $y 0.32 0.32
}

# metal3 over a metal2 bus, joined by one via2 row along its whole length
proc strap {x1 x2 y h} {
    rect via2 $x1 [expr {$y - $h / 2.0}] $x2 [expr {$y + $h / 2.0}]
    rect metal3 [expr {$x1 - 0.06}] [expr {$y - $h / 2.0 - 0.06}] [expr {$x2 + 0.06}] [expr {$y + $h / 2.0 + 0.06}]
}

proc device {name params {check 1}} {
    set merged [dict merge [sky130::${name}_defaults] $params]
    if {$check} { set merged [sky130::${name}_check $merged] }
    return [magic::gencell_makecell sky130::$name {*}$merged]
}

proc place {cell instance x y {orientation 0}} {
    box values 0 0 0 0
    if {$orientation == 0} {
        getcell $cell child 0 0 parent [u $x] [u $y]
    } else {
        getcell $cell $orientation child 0 0 parent [u $x] [u $y]
    }
    identify $instance
}

proc port_label {name layer x y {index 0}} {
    centred $layer $x $y 0.3 0.3
    box values [u [expr {$x - 0.1}]] [u [expr {$y - 0.1}]] [u [expr {$x + 0.1}]] [u [expr {$y + 0.1}]]
    label $name c $layer
    if {$index > 0} { port make $index }
}

# ---------------------------------------------------------------- device geometry

# Finger pitch of the nfet generator: 0.29 um between gates, 0.48 um at least where
# the gate contacts alternate top and bottom.
proc finger_pitch {length} { return [expr {max($length + 0.29, 0.48)}] }

proc strip_x {fingers length k} { return [expr {($k - $fingers / 2.0) * [finger_pitch $length]}] }

proc gate_x {fingers length i} { return [expr {($i - ($fingers - 1) / 2.0) * [finger_pitch $length]}] }

# guard ring centre line, from the device's centre
proc ring_x {fingers length} { return [expr {$fingers * [finger_pitch $length] / 2.0 + 0.57}] }

proc ring_y {width} { return [expr {$width / 2.0 + 0.785}] }

proc pad_y {width} { return [expr {$width / 2.0 + 0.275}] }

# Short gates get one contact a finger, even fingers at the bottom and odd at the top.
proc alternating {length} { return [expr {$length < 0.5}] }

proc pad_width {length} { return [expr {[alternating $length] ? 0.29 : $length - 0.04}] }

# gate bar over one row of contacts, 0.26 um high so that a via1 can land on it
proc gate_bar {x y fingers length width side first last {left {}} {right {}}} {
    set half [expr {[pad_width $length] / 2.0}]
    set x1 [expr {$x + [gate_x $fingers $length $first] - $half}]
    set x2 [expr {$x + [gate_x $fingers $length $last] + $half}]
    if {$left ne {}} { set x1 $left }
    if {$right ne {}} { set x2 $right }
    set yc [expr {$y + $side * ([pad_y $width] + 0.015)}]
    rect metal1 $x1 [expr {$yc - 0.13}] $x2 [expr {$yc + 0.13}]
    return $yc
}

# res_high_po: body centred on the origin, pads from 0.085 to 2.13 um past the body end
proc resistor_pad_y {length} { return [expr {($length - 0.16) / 2.0 + 1.0775}] }

proc resistor_ring_y {length} { return [expr {($length - 0.16) / 2.0 + 2.725}] }

# ---------------------------------------------------------------- cells

units internal
drc off
cellname create mixer
load mixer
box values 0 0 0 0

dict with sink {
    set sink_fingers [expr {2 * $m / $sink_rows + 2}]
    set cell(sink) [device sky130_fd_pr__nfet_01v8 [list w $w l $l nf $sink_fingers guard 1]]
}
dict with pair {
    set pair_units [expr {$m / $pair_unit_fingers}]
    set cell(pair) [device sky130_fd_pr__nfet_01v8 [list w $w l $l nf $pair_unit_fingers guard 1]]
}
dict with quad {
    set quad_fingers [expr {2 * $m}]
    set cell(quad) [device sky130_fd_pr__nfet_01v8 [list w $w l $l nf $quad_fingers guard 1]]
}
# The kit draws res_high_po only at its five standard widths, so the 4 um degeneration
# segments come from the widest generator with its check left out.
dict with degeneration {
    set cell(degeneration) [device sky130_fd_pr__res_high_po_5p73 [list w $w l $l nx $count guard 1] 0]
}
set cell(gate_bias) [device sky130_fd_pr__res_high_po_0p35 [list l $gate_bias_length nx 1 guard 1]]
set cell(sink_bias) [device sky130_fd_pr__res_high_po_0p35 [list l $sink_bias_length nx 1 guard 1]]
set cell(dac_bias) [device sky130_fd_pr__res_high_po_0p35 [list l $dac_gate_length nx 1 guard 1]]
# MIMs skip cap_check, which clamps the sides without an error
set cell(coupling) [device sky130_fd_pr__cap_mim_m3_1 [list w $coupling_side l $coupling_side] 0]
set cell(sink_filter) [device sky130_fd_pr__cap_mim_m3_1 [list w $sink_filter_side l $sink_filter_side] 0]
set cell(dac_filter) [device sky130_fd_pr__cap_mim_m3_1 [list w $dac_filter_side l $dac_filter_side] 0]
dict with dac_unit {
    set cell(dac_row) [device sky130_fd_pr__nfet_01v8 [list w $w l $l nf $dac_row_fingers guard 1]]
    set cell(dac_mixed) [device sky130_fd_pr__nfet_01v8 [list w $w l $l nf [expr {$dac_row_fingers - 1}] guard 1]]
}
dict with dac_switch {
    set cell(switch) [device sky130_fd_pr__nfet_01v8 [list w $w l $l nf 2 guard 1]]
}
load mixer
box values 0 0 0 0

# ---------------------------------------------------------------- floorplan

set sink_w [dict get $sink w]
set sink_l [dict get $sink l]
set pair_w [dict get $pair w]
set pair_l [dict get $pair l]
set quad_w [dict get $quad w]
set quad_l [dict get $quad l]
set degeneration_l [dict get $degeneration l]

set sink_pitch [expr {2 * [ring_y $sink_w]}]
set pair_pitch [expr {2 * [ring_y $pair_w]}]
set unit_pitch [expr {2 * [ring_x $pair_unit_fingers $pair_l]}]
set sink_ring [ring_x $sink_fingers $sink_l]
set pair_half [expr {($pair_units + 2) * $unit_pitch / 2.0}]
set degeneration_ring [resistor_ring_y $degeneration_l]

set sink_y0 0.0
set degeneration_y [expr {$sink_y0 + ($sink_rows - 1) * $sink_pitch + [ring_y $sink_w] + 1.0 + $degeneration_ring}]
set pair_y0 [expr {$degeneration_y + $degeneration_ring + 1.0 + [ring_y $pair_w]}]
set pair_y1 [expr {$pair_y0 + $pair_pitch}]
set pair_top [expr {$pair_y1 + [ring_y $pair_w]}]

# The couplers sit level with the gap between the quad rows, clear of the pair array.
# Their bottom plates keep 1.2 um from the metal3 shield along the array's top edge
# (capm.2b), hence the 2 um gap.
set quad_gap [expr {2 * [ring_y $quad_w] + 1.2}]
set quad_mid [expr {$pair_top + 2.0 + ($coupling_side / 2.0 + 0.93)}]
set quad_b [expr {$quad_mid - $quad_gap / 2.0}]
set quad_a [expr {$quad_mid + $quad_gap / 2.0}]
set top_edge [expr {$quad_mid + $coupling_side / 2.0 + 0.93 + 1.5}]
set rail_y -6.5

# trunk positions
set com_x 3.9
set com_width 3.4
set quad_tap_x 3.65
set quad_tap 2.78
set if_x 0.975
set if_width 1.65
set src_x 12.0
set src_width 3.0
set src_low_width 8.0
set src_low_x [expr {$src_x + ($src_low_width - $src_width) / 2.0}]
set gate_join_x [expr {[ring_x $quad_fingers $quad_l] + 0.5}]
set bb_x [expr {$pair_half + 0.8}]
set sink_gate_x [expr {-($sink_ring + 1.4)}]
set qbias_y [expr {$pair_top + 1.8}]
set nmix_y -4.2

# ---------------------------------------------------------------- sink array

# Each row is one fingered device. Drains alternate between the two sinks and swap
# order on the inner rows, so both sinks share one centroid. The end fingers are
# dummies with every terminal on vss.
set sink_bus {src_p 1.2 vss 0.0 src_n -1.2}
set drains [expr {($sink_fingers - 2) / 2}]
for {set row 0} {$row < $sink_rows} {incr row} {
    set y [expr {$sink_y0 + $row * $sink_pitch}]
    place $cell(sink) xs_row$row 0 $y
    set outer [expr {$row == 0 || $row == $sink_rows - 1}]
    for {set k 0} {$k <= $sink_fingers} {incr k} {
        set x [strip_x $sink_fingers $sink_l $k]
        if {$k >= 2 && $k <= $sink_fingers - 2 && $k % 2 == 0} {
            set j [expr {($k - 2) / 2}]
            set net [expr {(($j % 2 == 0) == $outer) ? "src_p" : "src_n"}]
        } else {
            set net vss
        }
        strip_via $x [expr {$y + [dict get $sink_bus $net]}] 0.69
    }
    foreach net {src_p vss src_n} {
        set yb [expr {$y + [dict get $sink_bus $net]}]
        rect metal2 [expr {-$sink_ring}] [expr {$yb - 0.4}] $sink_ring [expr {$yb + 0.4}]
        if {$net ne "vss"} {
            strap [expr {-$sink_ring + 0.2}] [expr {$sink_ring - 0.2}] $yb 0.68
        }
    }

    # dummies tied to the ring
    foreach {finger side} [list 0 -1 [expr {$sink_fingers - 1}] 1] {
        set x [gate_x $sink_fingers $sink_l $finger]
        set half [expr {[finger_pitch $sink_l] / 2.0 + 0.115}]
        set reach [expr {[pad_y $sink_w] + 0.115}]
        rect metal1 [expr {$x - $half}] [expr {$y - $sink_w / 2.0}] [expr {$x + $half}] [expr {$y + $sink_w / 2.0}]
        rect metal1 [expr {$x - [pad_width $sink_l] / 2.0}] [expr {$y - $reach}] \
            [expr {$x + [pad_width $sink_l] / 2.0}] [expr {$y + $reach}]
        rect metal1 [expr {$x + $side * $half}] [expr {$y - 0.16}] [expr {$side * $sink_ring}] [expr {$y + 0.16}]
        ring_tie [expr {$side * $sink_ring}] $y
    }

    # gate bars, the top one out to the sink_gate trunk in metal3
    set last [expr {$sink_fingers - 2}]
    gate_bar 0 $y $sink_fingers $sink_l $sink_w -1 1 $last
    set yg [gate_bar 0 $y $sink_fingers $sink_l $sink_w 1 1 $last]
    set xg [gate_x $sink_fingers $sink_l 1]
    stack $xg $yg 0.26 0.26 metal1 metal3 0
    rect metal3 $sink_gate_x [expr {$yg - 0.2}] $xg [expr {$yg + 0.2}]
    lappend sink_gate_levels $yg
}

# sink trunks
for {set row 0} {$row < $sink_rows} {incr row} {
    set y [expr {$sink_y0 + $row * $sink_pitch}]
    stack 0.0 $y 2.6 0.72 metal2 metal4
    foreach net {src_p src_n} x [list -$src_low_x $src_low_x] {
        stack $x [expr {$y + [dict get $sink_bus $net]}] [expr {$src_low_width - 0.12}] 0.72 metal3 metal4
    }
}
rect metal4 -1.5 [expr {$rail_y - 1.0}] 1.5 [expr {$sink_y0 + ($sink_rows - 1) * $sink_pitch + 0.4}]
stack 0 $rail_y 2.6 1.4 metal3 metal4

# ---------------------------------------------------------------- degeneration

place $cell(degeneration) xrd 0 $degeneration_y
dict with degeneration {
    set pitch [expr {$w + 0.48}]
    set span [expr {($count - 1) * $pitch / 2.0 + $w / 2.0 - 0.02}]
}
set pad [resistor_pad_y $degeneration_l]

# Each resistor end goes up to metal3 through its own via arrays, and a 3 um metal3
# strap takes the ends to the source trunk through a via3 array. The straps are metal3
# rather than metal4 and reach over the resistor bodies rather than outwards, to keep
# the src_p strap away from the ends of the common-node trunks.
set end_height 1.8
set strap_height 3.0
foreach {net side} {src_p 1 src_n -1} {
    set yc [expr {$degeneration_y + $side * $pad}]
    set xe [expr {($net eq "src_p" ? -1 : 1) * $src_low_x}]
    rect metal1 -$span [expr {$yc - 0.9}] $span [expr {$yc + 0.9}]
    dict with degeneration {
        for {set i 0} {$i < $count} {incr i} {
            stack [expr {($i - ($count - 1) / 2.0) * $pitch}] $yc [expr {$w - 0.2}] $end_height metal1 metal3 0
        }
    }
    set outer [expr {$yc + $side * ($end_height + 0.12) / 2.0}]
    set ys [expr {$outer - $side * $strap_height / 2.0}]
    set half_trunk [expr {$src_low_width / 2.0}]
    rect metal3 [expr {min(-$span, $xe - $half_trunk)}] [expr {$ys - $strap_height / 2.0}] \
        [expr {max($span, $xe + $half_trunk)}] [expr {$ys + $strap_height / 2.0}]
    centred via3 $xe $ys [expr {$src_low_width - 0.12}] [expr {$strap_height - 0.12}]
}

# ---------------------------------------------------------------- pair array

# Units of the two halves alternate in a checkerboard over two rows, and a dummy unit
# closes each row. Gate lines run in metal3 over the contact rows, bb_p over the top
# contacts and bb_n over the bottom ones. Both rows carry their buses in the same order,
# so the array maps onto itself when turned over about its centre line with p and n
# exchanged. That holds for the couplings only while the array's edges are screened
# from the couplers, qbias and the degeneration, which the shields below do.
set pair_bus {src_p -1.85 com_p -0.625 com_n 0.625 src_n 1.85}
set gate_reach [expr {[ring_x $pair_unit_fingers $pair_l] - 0.16}]
set total_units [expr {$pair_units + 2}]
foreach row {0 1} y [list $pair_y0 $pair_y1] {
    for {set unit 0} {$unit < $total_units} {incr unit} {
        set x [expr {($unit - ($total_units - 1) / 2.0) * $unit_pitch}]
        place $cell(pair) xb_r${row}u$unit $x $y
        if {$unit == 0 || $unit == $total_units - 1} {
            set edge [expr {[strip_x $pair_unit_fingers $pair_l $pair_unit_fingers] + 0.115}]
            set reach [expr {[pad_y $pair_w] + 0.115}]
            rect metal1 [expr {$x - $edge}] [expr {$y - $reach}] [expr {$x + $edge}] [expr {$y + $reach}]
            set side [expr {$unit == 0 ? -1 : 1}]
            set ring [expr {$x + $side * [ring_x $pair_unit_fingers $pair_l]}]
            rect metal1 [expr {$x + $side * $edge}] [expr {$y - 0.16}] $ring [expr {$y + 0.16}]
            ring_tie $ring $y
            continue
        }
        set half [expr {($unit + $row) % 2 == 1 ? "p" : "n"}]
        # Source strips take three via1 cuts. The common-node strips keep two, so that
        # their pads stay as far from the gate bars as before.
        for {set k 0} {$k <= $pair_unit_fingers} {incr k} {
            set net [expr {$k % 2 == 0 ? "src_$half" : "com_$half"}]
            set height [expr {$k % 2 == 0 ? 0.92 : 0.69}]
            strip_via [expr {$x + [strip_x $pair_unit_fingers $pair_l $k]}] [expr {$y + [dict get $pair_bus $net]}] $height
        }
        set right [expr {$x + $gate_reach}]
        # The top bar starts over finger 0 as the bottom one does, so that bb_p's line and
        # bb_n's see the same metal below them.
        set left [expr {$x + [gate_x $pair_unit_fingers $pair_l 0] - [pad_width $pair_l] / 2.0}]
        set top [gate_bar $x $y $pair_unit_fingers $pair_l $pair_w 1 1 [expr {$pair_unit_fingers - 1}] $left $right]
        set bottom [gate_bar $x $y $pair_unit_fingers $pair_l $pair_w -1 0 [expr {$pair_unit_fingers - 2}] {} $right]
        rect metal1 [expr {$right - 0.14}] $bottom $right $top
        set yg [expr {$half eq "p" ? $top : $bottom}]
        stack [expr {$x + 0.4}] $yg 0.26 0.26 metal1 metal3 0
        lappend pair_gate($half,$row) [expr {$x + 0.4}] $yg
    }
    dict for {net offset} $pair_bus {
        set yb [expr {$y + $offset}]
        set x1 [expr {-$pair_half}]
        set x2 $pair_half
        rect metal2 $x1 [expr {$yb - 0.475}] $x2 [expr {$yb + 0.475}]
    }
}

# Gate lines, joined at the array's ends. Each runs over the whole array, so that the
# lines of the two halves are mirror images.
foreach half {p n} side {-1 1} {
    set levels {}
    foreach row {0 1} {
        set yg [lindex $pair_gate($half,$row) 1]
        rect metal3 [expr {$side * $bb_x}] [expr {$yg - 0.2}] [expr {-$side * $pair_half}] [expr {$yg + 0.2}]
        lappend levels $yg
    }
    rect metal3 [expr {$side * $bb_x - 0.2}] [expr {[tcl::mathfunc::min {*}$levels] - 0.2}] \
        [expr {$side * $bb_x + 0.2}] [expr {[tcl::mathfunc::max {*}$levels] + 0.2}]
    set bb_level($half) [expr {([lindex $levels 0] + [lindex $levels 1]) / 2.0}]
}

# vss shields in metal2 and metal3 along the top and bottom edges, tied to the rings
set shield_inner [expr {[pad_y $pair_w] + 0.015 + 0.55}]
set shield_outer [expr {$shield_inner + 0.6}]
set shield_reach [expr {$bb_x + 0.5}]
foreach y [list $pair_y1 $pair_y0] side {1 -1} {
    set ys [expr {$y + $side * ($shield_inner + $shield_outer) / 2.0}]
    rect metal2 -$shield_reach [expr {$ys - 0.3}] $shield_reach [expr {$ys + 0.3}]
    strap [expr {-$shield_reach + 0.06}] [expr {$shield_reach - 0.06}] $ys 0.48
    set yr [expr {$y + $side * [ring_y $pair_w]}]
    for {set unit 0} {$unit < $total_units} {incr unit} {
        set x [expr {($unit - ($total_units - 1) / 2.0) * $unit_pitch}]
        ring_tie $x $yr
        rect metal1 [expr {$x - 0.16}] [expr {min($yr, $ys) - 0.16}] [expr {$x + 0.16}] [expr {max($yr, $ys) + 0.16}]
        stack $x $ys 0.26 0.26 metal1 metal2
    }
}

# source and common-node trunks
# Metal3 straps along these buses would add about 15 fF to each common node, so the taps
# run along the buses in metal4 instead, as far as the neighbouring trunks allow. The
# source taps sit 0.04 um towards the row centre to keep 0.3 um from the gate contact pads.
set com_outer [expr {$src_x - $src_width / 2.0 - 0.4}]
set com_inner [expr {$com_x - $com_width / 2.0 - 0.4}]
set com_tap [expr {$com_outer + $com_inner - 0.12}]
set com_tap_x [expr {($com_outer - $com_inner) / 2.0}]
set src_tap [expr {2 * ($src_x - $com_x - $com_width / 2.0 - 0.4) - 0.12}]
foreach row {0 1} y [list $pair_y0 $pair_y1] {
    foreach {net x w} [list src_p -$src_x $src_tap src_n $src_x $src_tap com_p -$com_tap_x $com_tap com_n $com_tap_x $com_tap] {
        set offset [dict get $pair_bus $net]
        if {[string match src_* $net]} { set offset [expr {$offset - ($offset > 0 ? 0.04 : -0.04)}] }
        stack $x [expr {$y + $offset}] $w 0.72 metal2 metal4
    }
}

# Below the array the source trunks widen outwards. The wide part stops 0.3 um short of
# the bottom shield, because bb_n's lower line lies just past the shield and would see it.
foreach side {-1 1} {
    set x [expr {$side * $src_x}]
    rect metal4 [expr {$x - $src_width / 2.0}] [expr {$sink_y0 - 1.6}] [expr {$x + $src_width / 2.0}] [expr {$pair_y1 + $shield_outer}]
    set x [expr {$side * $src_low_x}]
    rect metal4 [expr {$x - $src_low_width / 2.0}] [expr {$sink_y0 - 1.6}] [expr {$x + $src_low_width / 2.0}] [expr {$pair_y0 - $shield_outer - 0.3}]
}

# ---------------------------------------------------------------- quad

# Two rows of one fingered device each, row B being row A turned through 180 degrees
# with com_p and com_n exchanged, and gate_p and gate_n. The even fingers (bottom
# contacts) are gate_p in both rows. Row A ends on com_p strips and row B on com_n
# ones, so the larger end diffusions fall one to each common source and one to each
# quad device. Every coupling that com_p and gate_p see in the quad, com_n and gate_n
# see at the turned place. The devices' centroids sit half a finger pitch off the
# centre, the gate_p pair to one side, and that offset cancels between the two
# common sources.
set quad_strips(a) {com_p if_p com_n if_n}
set quad_strips(b) {com_n if_n com_p if_p}
set quad_bus(a) {com_p -1.85 if_p -0.625 if_n 0.625 com_n 1.85}
set quad_bus(b) {com_p -1.85 if_n -0.625 if_p 0.625 com_n 1.85}
set quad_edge [expr {[strip_x $quad_fingers $quad_l $quad_fingers] + 0.2}]
foreach row {a b} y [list $quad_a $quad_b] {
    place $cell(quad) xq_$row 0 $y
    # three via1 cuts on the IF strips, two on the common-node ones as in the pair array
    for {set k 0} {$k <= $quad_fingers} {incr k} {
        set net [lindex $quad_strips($row) [expr {$k % 4}]]
        set height [expr {[string match if_* $net] ? 0.92 : 0.69}]
        strip_via [strip_x $quad_fingers $quad_l $k] [expr {$y + [dict get $quad_bus($row) $net]}] $height
    }
    dict for {net offset} $quad_bus($row) {
        set yb [expr {$y + $offset}]
        set x1 -$quad_edge
        set x2 $quad_edge
        if {$net eq "com_p"} { set x1 [expr {-$com_x - 1.3}] }
        if {$net eq "com_n"} { set x2 [expr {$com_x + 1.3}] }
        rect metal2 $x1 [expr {$yb - 0.475}] $x2 [expr {$yb + 0.475}]
        if {[string match com_* $net]} {
            strap [expr {$x1 + 0.2}] [expr {$x2 - 0.2}] $yb 0.72
        }
    }
    # Metal3 keeps 1.2 um from the couplers' bottom plates here (capm.2b), so the
    # common-node taps lean inwards, 0.4 um from the IF trunks (met4.5b).
    foreach {net x w layer} [list com_p -$quad_tap_x $quad_tap metal3 com_n $quad_tap_x $quad_tap metal3 \
            if_p -$if_x [expr {$if_width - 0.12}] metal2 if_n $if_x [expr {$if_width - 0.12}] metal2] {
        stack $x [expr {$y + [dict get $quad_bus($row) $net]}] $w 0.72 $layer metal4
    }

    # gate bars: bottom contacts are the even fingers, top ones the odd
    foreach side {-1 1} first {0 1} {
        set net [expr {$side < 0 ? "gate_p" : "gate_n"}]
        set last [expr {$quad_fingers - 2 + $first}]
        if {$net eq "gate_p"} {
            set yb [gate_bar 0 $y $quad_fingers $quad_l $quad_w $side $first $last [expr {-$gate_join_x - 0.2}] {}]
        } else {
            set yb [gate_bar 0 $y $quad_fingers $quad_l $quad_w $side $first $last {} [expr {$gate_join_x + 0.2}]]
        }
        lappend gate_levels($net) $yb
    }
}
foreach net {gate_p gate_n} side {-1 1} {
    set x [expr {$side * $gate_join_x}]
    rect metal1 [expr {$x - 0.2}] [tcl::mathfunc::min {*}$gate_levels($net)] \
        [expr {$x + 0.2}] [tcl::mathfunc::max {*}$gate_levels($net)]
    stack $x $quad_mid 0.4 0.4 metal1 metal3
}

# The trunks reach as far past row A as past row B, so that the turned quad sees
# them alike.
set quad_reach [expr {[ring_y $quad_w] + 0.9}]

# Common-node trunks from the pair array to the quad. They reach past the array's
# bottom shield as the source trunks reach past its top one.
foreach x [list -$com_x $com_x] {
    rect metal4 [expr {$x - $com_width / 2.0}] [expr {$pair_y0 - $shield_outer}] [expr {$x + $com_width / 2.0}] [expr {$quad_a + $quad_reach}]
}

# IF trunks on the axis, 0.3 um apart, out to the top edge
foreach x [list -$if_x $if_x] {
    rect metal4 [expr {$x - $if_width / 2.0}] [expr {$quad_b - $quad_reach}] [expr {$x + $if_width / 2.0}] $top_edge
}

# vss shields in metal3 between the gate bars and the IF trunks, tied to the rings below
set shield_half 2.3
set ring_gap [expr {$quad_gap - 2 * [ring_y $quad_w]}]
set shield_low [expr {$quad_b + $quad_w / 2.0 + 0.2}]
set shield_high [expr {$quad_a - $quad_w / 2.0 - 0.2}]
rect metal3 -$shield_half $shield_low $shield_half $shield_high
set outer_low [expr {$quad_w / 2.0 + 0.2}]
set outer_high [expr {[ring_y $quad_w] + 0.4}]
rect metal3 -$shield_half [expr {$quad_a + $outer_low}] $shield_half [expr {$quad_a + $outer_high}]
rect metal3 -$shield_half [expr {$quad_b - $outer_high}] $shield_half [expr {$quad_b - $outer_low}]
foreach y [list [expr {$quad_b - [ring_y $quad_w]}] [expr {$quad_b + [ring_y $quad_w]}] \
        [expr {$quad_a - [ring_y $quad_w]}] [expr {$quad_a + [ring_y $quad_w]}]] {
    foreach x {-1.6 1.6} {
        ring_tie $x $y
        stack $x $y 0.26 0.26 metal1 metal3 0
    }
}

# ---------------------------------------------------------------- LO couplers and gate bias

# The gate_p coupler is turned over, so each coupler's bottom-plate strap faces away
# from the quad and the two gate routes are mirror images.
set plate_half [expr {$coupling_side / 2.0 + 0.93}]
set coupler_x [expr {$gate_join_x + 1.5 + $plate_half}]
set bias_x [expr {$coupler_x + $plate_half + 1.3}]
set bias_pad [resistor_pad_y $gate_bias_length]
foreach net {gate_p gate_n} side {-1 1} lo {lo_p lo_n} name {xccp xccn} bias {xrgp xrgn} {
    set x [expr {$side * $coupler_x}]
    place $cell(coupling) $name $x $quad_mid [expr {$side < 0 ? 180 : 0}]
    rect metal3 [expr {$side * $gate_join_x}] [expr {$quad_mid - 0.3}] [expr {$x - $side * ($plate_half - 1.0)}] [expr {$quad_mid + 0.3}]

    # top plate out to the top edge
    set capm_x [expr {$x - $side * 0.73}]
    rect metal4 [expr {$capm_x - 2.0}] [expr {$quad_mid + $coupling_side / 2.0 - 1.0}] [expr {$capm_x + 2.0}] $top_edge

    set xr [expr {$side * $bias_x}]
    place $cell(gate_bias) $bias $xr $quad_mid
    set top [expr {$quad_mid + $bias_pad + 0.3}]
    stack $xr $top 0.26 0.6 metal1 metal3
    rect metal3 $xr [expr {$top - 0.3}] [expr {$x + $side * ($plate_half - 1.0)}] [expr {$top + 0.3}]
    set bottom [expr {$quad_mid - $bias_pad}]
    stack $xr $bottom 0.26 0.6 metal1 metal2
    rect metal2 [expr {$xr - 0.3}] $qbias_y [expr {$xr + 0.3}] $bottom
}
rect metal2 [expr {-$bias_x - 0.3}] [expr {$qbias_y - 0.3}] [expr {$bias_x + 0.3}] [expr {$qbias_y + 0.3}]

# ---------------------------------------------------------------- sink bias filter

set sink_middle [expr {$sink_y0 + ($sink_rows - 1) * $sink_pitch / 2.0}]
set filter_half [expr {$sink_filter_side / 2.0 + 0.93}]
set filter_x [expr {$sink_gate_x - 2.5 - $filter_half}]
place $cell(sink_filter) xcnb $filter_x $sink_middle 180
set sink_gate_top [expr {$sink_middle + $filter_half + 1.0}]
rect metal3 [expr {$sink_gate_x - 0.2}] [expr {[lindex $sink_gate_levels 0] - 0.2}] \
    [expr {$sink_gate_x + 0.2}] [expr {$sink_gate_top + 0.3}]
stack $sink_gate_x $sink_middle 0.4 1.0 metal3 metal4
rect metal4 [expr {$filter_x + 0.73 + $sink_filter_side / 2.0 - 2.0}] [expr {$sink_middle - 1.0}] \
    $sink_gate_x [expr {$sink_middle + 1.0}]
rect metal3 [expr {$filter_x - 3.0}] [expr {$rail_y + 1.0}] [expr {$filter_x + 3.0}] [expr {$sink_middle - $filter_half + 1.0}]

set sink_bias_x [expr {$filter_x - $filter_half - 1.5}]
place $cell(sink_bias) xrnb $sink_bias_x $sink_middle
set pad [resistor_pad_y $sink_bias_length]
stack $sink_bias_x $sink_gate_top 0.26 0.6 metal1 metal2
rect metal2 $sink_bias_x [expr {$sink_gate_top - 0.3}] $sink_gate_x [expr {$sink_gate_top + 0.3}]
stack $sink_gate_x $sink_gate_top 0.4 0.4 metal2 metal3
set bottom [expr {$sink_middle - $pad}]
stack $sink_bias_x $bottom 0.26 0.6 metal1 metal2
rect metal2 [expr {$sink_bias_x - 0.3}] [expr {$nmix_y - 0.3}] [expr {$sink_bias_x + 0.3}] $bottom
set left_edge [expr {$sink_bias_x - 2.0}]

# ---------------------------------------------------------------- trim DAC

# Switches sit in a column beside the pair array, next to the common-node buses they
# steer into. The switches of two bits share their drain, one switch cell a pair.
# The DAC lines keep 2 um from the bb_n trunk. Nearer, com_p alone couples to that trunk
# or to vss, which costs several dB of LO leakage.
set out_p_x [expr {$bb_x + 2.4}]
set out_n_x [expr {$out_p_x + 0.8}]
set switch_x [expr {$out_n_x + 1.8}]
set bit_x0 [expr {$switch_x + 2.1}]
set bit_pitch 0.8
set switch_pitch 3.4
set switch_y0 [expr {$pair_y0 - 2.5 * $switch_pitch}]

# The common-node buses of the upper pair row go out to the DAC, clear of the bb_n trunk's
# end, which the lower row's would cross.
foreach {net x layer} [list com_p $out_p_x metal3 com_n $out_n_x metal4] {
    set yb [expr {$pair_y1 + [dict get $pair_bus $net]}]
    rect metal2 $pair_half [expr {$yb - 0.3}] [expr {$x + 0.3}] [expr {$yb + 0.3}]
    stack $x $yb 0.3 0.3 metal2 $layer
    rect $layer [expr {$x - 0.2}] [expr {$switch_y0 - 0.5}] [expr {$x + 0.2}] [expr {$switch_y0 + 5 * $switch_pitch + 0.5}]
}

set switch_half [finger_pitch [dict get $dac_switch l]]
set switch_pad [pad_y [dict get $dac_switch w]]
set bit_low [expr {$switch_y0 - 1.8}]
foreach {polarity pair} {p 0 n 0 p 1 n 1 p 2 n 2} index {0 1 2 3 4 5} {
    set y [expr {$switch_y0 + $index * $switch_pitch}]
    set low [expr {2 * $pair}]
    set high [expr {$low + 1}]
    place $cell(switch) x${polarity}$low$high $switch_x $y

    # drain to its common node
    set xo [expr {$polarity eq "p" ? $out_p_x : $out_n_x}]
    stack $switch_x $y 0.26 0.26 metal1 metal3 0
    centred metal1 $switch_x $y 0.26 0.36
    rect metal3 $xo [expr {$y - 0.2}] $switch_x [expr {$y + 0.2}]
    if {$polarity eq "n"} { stack $xo $y 0.32 0.32 metal3 metal4 }

    # sources to the bit trunks, the low bit above and the high bit below
    foreach bit [list $low $high] side {-1 1} {
        set xs [expr {$switch_x + $side * $switch_half}]
        strip_via $xs $y 0.26
        set ye [expr {$y - $side * 1.2}]
        rect metal2 [expr {$xs - 0.13}] [expr {min($y, $ye) - 0.16}] [expr {$xs + 0.13}] [expr {max($y, $ye) + 0.16}]
        set xb [expr {$bit_x0 + $bit * $bit_pitch}]
        rect metal2 [expr {$xs - 0.13}] [expr {$ye - 0.15}] $xb [expr {$ye + 0.15}]
        stack $xb $ye 0.32 0.32 metal2 metal4
        lappend bit_levels($bit) $ye
    }

    # gate contacts out to their labels
    foreach bit [list $low $high] side {-1 1} finger {0 1} {
        set xg [expr {$switch_x + [gate_x 2 [dict get $dac_switch l] $finger]}]
        set ye [expr {$y + $side * 1.6}]
        rect metal1 [expr {$xg - 0.145}] [expr {$y + $side * ($switch_pad - 0.115)}] [expr {$xg + 0.145}] $ye
        set trim_label(trim_${polarity}$bit) [list $xg [expr {$ye - $side * 0.2}]]
    }
}

# DAC sink rows, the drain bus of each row out to the bit trunks on the left
set unit_w [dict get $dac_unit w]
set unit_l [dict get $dac_unit l]
set dac_pitch [expr {2 * [ring_y $unit_w]}]
set dac_x [expr {$bit_x0 + 5 * $bit_pitch + 1.0 + [ring_x $dac_row_fingers $unit_l]}]
set dac_right [expr {$dac_x + [ring_x $dac_row_fingers $unit_l]}]
set dac_gate_x [expr {$dac_right + 0.4}]
set dac_vss_x [expr {$dac_gate_x + 0.8}]
set dac_y0 [expr {$nmix_y + 1.0 + [ring_y $unit_w] + 2.0}]
foreach bits $dac_row_bits row {0 1 2 3 4 5 6 7} {
    set y [expr {$dac_y0 + $row * $dac_pitch}]
    if {$bits eq "mixed"} {
        set fingers [expr {$dac_row_fingers - 1}]
        place $cell(dac_mixed) xdac_r$row $dac_x $y
        set strips $dac_mixed_strips
        set drain_parity 0
    } else {
        set fingers $dac_row_fingers
        place $cell(dac_row) xdac_r$row $dac_x $y
        set strips [lrepeat [expr {$fingers / 2}] $bits]
        set drain_parity 1
    }
    set drain_y [expr {$y + 0.25}]
    set vss_y [expr {$y - 0.25}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set x [expr {$dac_x + [strip_x $fingers $unit_l $k]}]
        strip_via $x [expr {$k % 2 == $drain_parity ? $drain_y : $vss_y}] 0.26
    }
    set first [expr {$dac_x + [strip_x $fingers $unit_l [expr {1 - $drain_parity}]] - 0.16}]
    rect metal2 $first [expr {$vss_y - 0.16}] [expr {$dac_vss_x + 0.2}] [expr {$vss_y + 0.16}]
    stack $dac_vss_x $vss_y 0.28 0.28 metal2 metal3

    # The row of the low bits has an odd finger count, so its single-finger drain at the
    # left end is bit 0. Drains leave by bit, the first run in metal2 and the others in metal3.
    set runs {}
    foreach bit $strips index [lsearch -all $strips *] {
        set x [expr {$dac_x + [strip_x $fingers $unit_l [expr {2 * $index + $drain_parity}]]}]
        if {[llength $runs] > 0 && [lindex $runs end 0] == $bit} {
            lset runs end 2 $x
        } else {
            lappend runs [list $bit $x $x]
        }
    }
    set level 0
    foreach run $runs {
        lassign $run bit x1 x2
        set xb [expr {$bit_x0 + $bit * $bit_pitch}]
        if {$level == 0} {
            rect metal2 $xb [expr {$drain_y - 0.16}] [expr {$x2 + 0.13}] [expr {$drain_y + 0.16}]
            stack $xb $drain_y 0.32 0.32 metal2 metal4
        } else {
            set ym [expr {$drain_y + ($level - 1) * 0.75}]
            rect metal2 [expr {$x1 - 0.13}] [expr {$drain_y - 0.16}] [expr {$x2 + 0.13}] [expr {$ym + 0.16}]
            stack $x1 $ym 0.28 0.28 metal2 metal3
            rect metal3 $xb [expr {$ym - 0.2}] $x1 [expr {$ym + 0.2}]
            stack $xb $ym 0.32 0.32 metal3 metal4
        }
        lappend bit_levels($bit) [expr {$level == 2 ? $drain_y + 0.75 : $drain_y}]
        incr level
    }

    # gate bar over the top contacts, out to the gate line
    set yg [gate_bar $dac_x $y $fingers $unit_l $unit_w 1 0 [expr {$fingers - 1}] {} $dac_gate_x]
    lappend dac_gate_levels $yg
}

# bit trunks
foreach bit {0 1 2 3 4 5} {
    set xb [expr {$bit_x0 + $bit * $bit_pitch}]
    rect metal4 [expr {$xb - 0.2}] [expr {[tcl::mathfunc::min {*}$bit_levels($bit)] - 0.3}] \
        [expr {$xb + 0.2}] [expr {[tcl::mathfunc::max {*}$bit_levels($bit)] + 0.3}]
}

# DAC gate filter: the capacitor above the rows, the resistor at the right edge
set dac_top [expr {$dac_y0 + 7 * $dac_pitch + [ring_y $unit_w]}]
set dac_plate_half [expr {$dac_filter_side / 2.0 + 0.93}]
set dac_cap_x [expr {$bit_x0 + 5 * $bit_pitch + 1.0 + $dac_plate_half}]
set dac_cap_y [expr {$dac_top + 1.5 + $dac_plate_half}]
place $cell(dac_filter) xcg $dac_cap_x $dac_cap_y 180
set dac_res_x [expr {$dac_vss_x + 1.6}]
set dac_pad [resistor_pad_y $dac_gate_length]
set dac_res_y [expr {$nmix_y + 1.0 + [resistor_ring_y $dac_gate_length]}]
place $cell(dac_bias) xrg $dac_res_x $dac_res_y
set gate_top [expr {$dac_res_y + $dac_pad}]
rect metal1 [expr {$dac_gate_x - 0.2}] [tcl::mathfunc::min {*}$dac_gate_levels] [expr {$dac_gate_x + 0.2}] [expr {$gate_top + 0.2}]
rect metal1 $dac_gate_x [expr {$gate_top - 0.2}] $dac_res_x [expr {$gate_top + 0.2}]
stack $dac_gate_x $gate_top 0.4 0.4 metal1 metal4
rect metal4 [expr {$dac_cap_x + $dac_filter_side / 2.0 - 2.0}] [expr {$gate_top - 0.5}] $dac_gate_x [expr {$gate_top + 0.5}]
set bottom [expr {$dac_res_y - $dac_pad}]
stack $dac_res_x $bottom 0.26 0.6 metal1 metal2
rect metal2 [expr {$dac_res_x - 0.3}] [expr {$nmix_y - 0.3}] [expr {$dac_res_x + 0.3}] $bottom
set plate_y [expr {$dac_cap_y - $dac_plate_half + 1.0}]
rect metal3 [expr {$dac_cap_x + $dac_plate_half - 1.0}] [expr {$plate_y - 0.3}] [expr {$dac_vss_x + 0.2}] [expr {$plate_y + 0.3}]
rect metal3 [expr {$dac_vss_x - 0.2}] [expr {$rail_y + 1.0}] [expr {$dac_vss_x + 0.2}] [expr {$plate_y + 0.3}]
set right_edge [expr {$dac_res_x + 2.0}]

# ---------------------------------------------------------------- rails and labels

rect metal3 $left_edge [expr {$rail_y - 1.0}] $right_edge [expr {$rail_y + 1.0}]
rect metal2 [expr {$sink_bias_x - 0.3}] [expr {$nmix_y - 0.3}] [expr {$dac_res_x + 0.3}] [expr {$nmix_y + 0.3}]

set ports [list \
    vss metal3 2.5 $rail_y \
    lo_p metal4 [expr {-$coupler_x + 0.73}] [expr {$top_edge - 0.5}] \
    lo_n metal4 [expr {$coupler_x - 0.73}] [expr {$top_edge - 0.5}] \
    bb_p metal3 -$bb_x $bb_level(p) \
    bb_n metal3 $bb_x $bb_level(n) \
    if_p metal4 -$if_x [expr {$top_edge - 0.5}] \
    if_n metal4 $if_x [expr {$top_edge - 0.5}] \
    nmix metal2 [expr {$sink_bias_x + 1.0}] $nmix_y \
    qbias metal2 [expr {-$bias_x + 1.0}] $qbias_y]
foreach polarity {p n} {
    foreach bit {0 1 2 3 4 5} {
        lappend ports trim_$polarity$bit metal1 {*}$trim_label(trim_$polarity$bit)
    }
}
set index 1
foreach {name layer x y} $ports {
    port_label $name $layer $x $y $index
    incr index
}

set sink_gate_y [expr {$sink_middle + 2.0}]
foreach {name layer x y} [list \
    com_p metal4 -$com_x [expr {$pair_y1 + 4.0}] \
    com_n metal4 $com_x [expr {$pair_y1 + 4.0}] \
    src_p metal4 -$src_x [expr {$degeneration_y}] \
    src_n metal4 $src_x [expr {$degeneration_y}] \
    gate_p metal3 [expr {-$gate_join_x - 1.0}] $quad_mid \
    gate_n metal3 [expr {$gate_join_x + 1.0}] $quad_mid \
    sink_gate metal3 $sink_gate_x $sink_gate_y \
    xdac_gate metal1 $dac_gate_x [expr {$dac_top - 1.0}]] {
    port_label $name $layer $x $y
}

file mkdir [file dirname $output_gds]
gds write $output_gds
quit -noprompt
