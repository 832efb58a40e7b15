# qgen layout from the kit's device generators, written to build/gds/qgen.gds
#
# Devices sit in rows and every net is an m2 track in a channel between two rows. A row
# reaches the channel above it in m1 and the channel below it in m3, so the wires of two
# rows never cross on one layer.

# sizes, equal to circuits/qgen.spice
set band_sizes {
    low  {rseg 3.13 side1 12.0 side2 7.98}
    high {rseg 2.27 side1 10.16 side2 6.74}
}
set coupling_side 22.0
set bypass_side 20.0
set gate_length 10
set bias_length 20
set output_gds build/gds/qgen.gds

# channel tracks, bottom to top
# Tracks named g* are vss shields, so every phase track sees the same neighbours.
set channel_tracks {
    c0 {lo_p lo_n}
    c1 {s0 s180}
    c2 {g1 a0 g2 a180 g3 sel vcm}
    c3 {g1 b0 g2 b90 g3 b180 g4 b270 g5}
    c4 {g1 c0 g2 c90 g3 c180 g4 c270 g5 vcm}
    c5 {g1 li_p g2 lq_p g3 li_n g4 lq_n g5 sel vcm vss}
}
set matched_rows {{lo_p lo_n} {s0 s180} {a0 a180} {b0 b90 b180 b270} {c0 c90 c180 c270} {li_p lq_p li_n lq_n}}
set shared_rows {lo_p lo_n vcm vss li_p lq_p li_n lq_n}
set track_pitch 1.0
set channel_margin 3.0
set band_gap 6.0
set trunk_x {vcm 1.0 sel_lo 2.5 vss 4.0}

# ---------------------------------------------------------------- drawing helpers

proc u {x} { return [expr {int(round($x * 200.0))}] }

proc rect {layer x1 y1 x2 y2} {
    box values [u [expr {min($x1, $x2)}]] [u [expr {min($y1, $y2)}]] \
        [u [expr {max($x1, $x2)}]] [u [expr {max($y1, $y2)}]]
    paint $layer
}

# a cut with 0.4 um pads on both metals
proc via {cut x y} {
    array set layers {via1 {metal1 metal2 0.26} via2 {metal2 metal3 0.28}
        via3 {metal3 metal4 0.32} mcon {locali metal1 0.17}}
    lassign $layers($cut) lower upper size
    set half [expr {$size / 2.0}]
    if {$cut eq "mcon"} {
        rect locali [expr {$x - 0.2}] [expr {$y - 0.085}] [expr {$x + 0.2}] [expr {$y + 0.085}]
    } else {
        rect $lower [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    }
    rect $upper [expr {$x - 0.2}] [expr {$y - 0.2}] [expr {$x + 0.2}] [expr {$y + 0.2}]
    rect $cut [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

proc device {name params {check 1}} {
    set merged [dict merge [sky130::${name}_defaults] $params]
    if {$check} { set merged [sky130::${name}_check $merged] }
    return [magic::gencell_makecell sky130::$name {*}$merged]
}

proc place {cell instance x y} {
    box values 0 0 0 0
    getcell $cell child 0 0 parent [u $x] [u $y]
    identify $instance
}

# ---------------------------------------------------------------- channels and tracks

proc track_y {channel row} {
    global channel_base channel_tracks channel_margin track_pitch
    set index [lsearch -exact [dict get $channel_tracks $channel] $row]
    if {$index < 0} { error "no track $row in $channel" }
    return [expr {[dict get $channel_base $channel] + $channel_margin + $index * $track_pitch}]
}

proc channel_height {channel} {
    global channel_tracks channel_margin track_pitch
    set count [llength [dict get $channel_tracks $channel]]
    return [expr {2 * $channel_margin + ($count - 1) * $track_pitch}]
}

# Vertical wire from a device to its track: m1 lands with via1, m3 with via2.
# part names the stretch of a shared track row that a band owns.
# The wire runs on to the far side of the channel, so every track of the channel is
# crossed by every drop and no phase picks up more shield crossings than another.
proc drop {layer x y channel row {part all}} {
    global shared_rows channel_tracks
    if {$row in $shared_rows} { set part all }
    set target [track_y $channel $row]
    set rows [dict get $channel_tracks $channel]
    set far [track_y $channel [lindex $rows [expr {$target > $y ? "end" : 0}]]]
    rect $layer [expr {$x - 0.2}] $y [expr {$x + 0.2}] [expr {$far + ($far > $y ? 0.2 : -0.2)}]
    via [expr {$layer eq "metal1" ? "via1" : "via2"}] $x $target
    reach $channel $row $part $x
}

proc reach {channel row part x} {
    global track_span
    set key [list $channel $row $part]
    if {[dict exists $track_span $key]} {
        lassign [dict get $track_span $key] low high
        dict set track_span $key [list [expr {min($low, $x)}] [expr {max($high, $x)}]]
    } else {
        dict set track_span $key [list $x $x]
    }
}

# m1 pad to m3 going down, with via1 and via2 side by side on one m2 strap
proc stack_down {x y channel row {part all}} {
    via via1 $x [expr {$y + 0.5}]
    rect metal2 [expr {$x - 0.2}] [expr {$y - 0.7}] [expr {$x + 0.2}] [expr {$y + 0.7}]
    via via2 $x [expr {$y - 0.5}]
    drop metal3 $x [expr {$y - 0.5}] $channel $row $part
}

# ---------------------------------------------------------------- device geometry

# res_high_po: body centred on the origin, pads 0.025 to 2.13 um past the body end,
# guard ring centre 2.725 um past it
proc resistor_head {length} { return [expr {($length - 0.16) / 2.0}] }

proc resistor_pad_y {length} { return [expr {[resistor_head $length] + 1.0775}] }

# Resistor array with a dummy at each end. segments is a list of {bottom_row top_row}
# pairs or the word dummy, and the dummies tie both ends to the guard ring.
proc resistor_array {x y pitch length segments below above part} {
    set count [expr {[llength $segments] + 2}]
    set pad [resistor_pad_y $length]
    set ring [expr {[resistor_head $length] + 2.725}]
    for {set i 0} {$i < $count} {incr i} {
        set xi [expr {$x + ($i - ($count - 1) / 2.0) * $pitch}]
        if {$i == 0 || $i == $count - 1 || [lindex $segments [expr {$i - 1}]] eq "dummy"} {
            foreach side {1 -1} {
                rect metal1 [expr {$xi - 0.2}] [expr {$y + $side * $pad}] [expr {$xi + 0.2}] [expr {$y + $side * $ring}]
                via mcon $xi [expr {$y + $side * $ring}]
            }
            continue
        }
        lassign [lindex $segments [expr {$i - 1}]] bottom top
        drop metal1 $xi [expr {$y + $pad}] $above $top $part
        stack_down $xi [expr {$y - $pad}] $below $bottom $part
    }
}

# MIM unit centred on (x, y). The top plate always leaves downwards in m3 through a
# strap and via3 well clear of the bottom plate (capm.2b_a). The bottom plate leaves
# from its contact strip: up in m3, up in m1 through a via stack, or down in m3.
proc mim_unit {cell name side x y top_channel top_row bottom_mode bottom_channel bottom_row part} {
    set half [expr {($side + 1.86) / 2.0}]
    set centre [expr {$x - $half + 0.2 + $side / 2.0}]
    set edge [expr {$side / 2.0}]
    place $cell $name $x $y

    set via_y [expr {$y - $edge - 1.8}]
    rect metal4 [expr {$centre - 0.3}] [expr {$y - $edge + 1.0}] [expr {$centre + 0.3}] [expr {$via_y - 0.2}]
    via via3 $centre $via_y
    drop metal3 $centre $via_y $top_channel $top_row $part

    set strip [expr {$x + $half - 0.25}]
    switch $bottom_mode {
        up_m3 {
            rect metal3 [expr {$strip - 0.25}] [expr {$y + $edge}] [expr {$strip + 0.25}] [expr {$y + $edge + 0.5}]
            drop metal3 $strip [expr {$y + $edge + 0.5}] $bottom_channel $bottom_row $part
        }
        up_m1 {
            rect metal3 [expr {$strip - 0.25}] [expr {$y + $edge}] [expr {$strip + 0.25}] [expr {$y + $edge + 1.2}]
            via via2 $strip [expr {$y + $edge + 1.0}]
            rect metal2 [expr {$strip - 0.2}] [expr {$y + $edge + 0.8}] [expr {$strip + 0.2}] [expr {$y + $edge + 1.8}]
            via via1 $strip [expr {$y + $edge + 1.6}]
            drop metal1 $strip [expr {$y + $edge + 1.6}] $bottom_channel $bottom_row $part
        }
        down_m3 {
            rect metal3 [expr {$strip - 0.25}] [expr {$y - $edge}] [expr {$strip + 0.25}] [expr {$y - $edge - 0.5}]
            drop metal3 $strip [expr {$y - $edge - 0.5}] $bottom_channel $bottom_row $part
        }
    }
}

proc mim_pitch {side} { return [expr {$side + 1.86 + 2.0}] }

# Series switch with its gate resistor on the left. Drain strips join on an m2 bar
# above the centre, source strips on one below, and both bars leave to the right.
# The gate contacts alternate top and bottom, so both rows are strapped in m1.
proc switch_group {fet gate_res fingers x y name drain_channel drain_row source_layer source_channel source_row
                   sel_channel sel_row part} {
    global gate_length
    set ring [expr {$fingers * 0.24 + 0.655}]
    set first [expr {$x - $fingers / 2.0 * 0.48}]
    place $fet $name $x $y

    # source and drain bars
    set exit [expr {$x + $ring + 0.585}]
    for {set k 0} {$k <= $fingers} {incr k} {
        set xk [expr {$first + $k * 0.48}]
        if {$k % 2 == 0} {
            rect metal1 [expr {$xk - 0.16}] [expr {$y + 1.0}] [expr {$xk + 0.16}] [expr {$y + 1.4}]
            rect via1 [expr {$xk - 0.13}] [expr {$y + 1.07}] [expr {$xk + 0.13}] [expr {$y + 1.33}]
        } else {
            rect metal1 [expr {$xk - 0.16}] [expr {$y - 1.4}] [expr {$xk + 0.16}] [expr {$y - 1.0}]
            rect via1 [expr {$xk - 0.13}] [expr {$y - 1.33}] [expr {$xk + 0.13}] [expr {$y - 1.07}]
        }
    }
    rect metal2 [expr {$first - 0.2}] [expr {$y + 1.0}] [expr {$exit + 0.2}] [expr {$y + 1.4}]
    rect metal2 [expr {$first + 0.48 - 0.2}] [expr {$y - 1.4}] [expr {$exit + 0.2}] [expr {$y - 1.0}]
    via via1 $exit [expr {$y + 1.2}]
    drop metal1 $exit [expr {$y + 1.2}] $drain_channel $drain_row $part
    if {$source_layer eq "metal1"} {
        via via1 $exit [expr {$y - 1.2}]
    } else {
        via via2 $exit [expr {$y - 1.2}]
    }
    drop $source_layer $exit [expr {$y - 1.2}] $source_channel $source_row $part

    # gate straps
    set gate_x [expr {$x - $ring - 0.585}]
    set last_gate [expr {$x + ($fingers - 1) / 2.0 * 0.48 + 0.145}]
    foreach side {1 -1} {
        rect metal1 [expr {$gate_x - 0.2}] [expr {$y + $side * 2.66}] $last_gate [expr {$y + $side * 2.89}]
    }
    rect metal1 [expr {$gate_x - 0.2}] [expr {$y - 2.89}] [expr {$gate_x + 0.2}] [expr {$y + 2.89}]

    # gate resistor, bottom pad level with the switch centre
    set res_x [expr {$gate_x - 0.2 - 0.4 - 0.825}]
    set res_y [expr {$y + [resistor_pad_y $gate_length]}]
    place $gate_res ${name}_rg $res_x $res_y
    rect metal1 [expr {$res_x - 0.2}] [expr {$y - 0.2}] [expr {$gate_x + 0.2}] [expr {$y + 0.2}]
    drop metal1 $res_x [expr {$res_y + [resistor_pad_y $gate_length]}] $sel_channel $sel_row $part

    return [expr {$exit + 0.2}]
}

# ---------------------------------------------------------------- cells

units internal
drc off
cellname create qgen
load qgen
box values 0 0 0 0
set track_span [dict create]

set cell(gate_res) [device sky130_fd_pr__res_high_po_0p35 [list l $gate_length nx 1 guard 1]]
set cell(bias_res) [device sky130_fd_pr__res_high_po_0p35 [list l $bias_length nx 1 guard 1]]
set cell(output_res) [device sky130_fd_pr__res_high_po_0p35 [list l $bias_length nx 9 guard 1]]
set cell(input_fet) [device sky130_fd_pr__nfet_01v8 {w 5 l 0.15 nf 10 guard 1}]
set cell(output_fet) [device sky130_fd_pr__nfet_01v8 {w 5 l 0.15 nf 4 guard 1}]
# MIMs skip cap_check, which clamps the sides without an error
set cell(coupling) [device sky130_fd_pr__cap_mim_m3_1 [list w $coupling_side l $coupling_side] 0]
set cell(bypass) [device sky130_fd_pr__cap_mim_m3_1 [list w $bypass_side l $bypass_side] 0]
dict for {band sizes} $band_sizes {
    dict with sizes {
        set cell($band,filter_res) [device sky130_fd_pr__res_high_po_1p41 [list l $rseg nx 17 guard 1]]
        set cell($band,stage1) [device sky130_fd_pr__cap_mim_m3_1 [list w $side1 l $side1] 0]
        set cell($band,stage2) [device sky130_fd_pr__cap_mim_m3_1 [list w $side2 l $side2] 0]
    }
}
load qgen

# ---------------------------------------------------------------- floorplan

proc largest {key} {
    global band_sizes
    return [tcl::mathfunc::max {*}[lmap {band sizes} $band_sizes {dict get $sizes $key}]]
}
set resistor_ring_height [expr {2 * ([resistor_head $bias_length] + 2.81)}]
set filter_ring_height [expr {2 * ([resistor_head [largest rseg]] + 2.81)}]
set max_side1 [largest side1]
set max_side2 [largest side2]
set row_height [dict create \
    r1 [expr {$coupling_side + 0.4}] \
    r2 $resistor_ring_height \
    r3 [expr {max($max_side1 + 0.4, $filter_ring_height)}] \
    r4 [expr {max($max_side2 + 0.4, $filter_ring_height)}] \
    r5 $resistor_ring_height \
    r6 [expr {$bypass_side + 0.4}]]

set channel_base [dict create]
set row_base [dict create]
set y 0.0
foreach {channel row} {c0 r1 c1 r2 c2 r3 c3 r4 c4 r5 c5 r6} {
    dict set channel_base $channel $y
    set y [expr {$y + [channel_height $channel]}]
    dict set row_base $row $y
    set y [expr {$y + [dict get $row_height $row]}]
}
proc row_centre {row} {
    global row_base row_height
    return [expr {[dict get $row_base $row] + [dict get $row_height $row] / 2.0}]
}

# phase order of the filter rows, dummies as -
# Both rows follow the phase ring and are cut where two units of one phase meet, so each
# phase has the phase before it on one side and the one after it on the other. A mirrored
# order (0 1 2 3 3 2 1 0) never puts 270 beside 0 and costs about 0.37 degree of I/Q
# phase error. The resistor rows are cut at phase 0 and the capacitor rows at phase 1, so
# the extra ground capacitance of the row ends falls on I and Q alike.
set resistor_order {0 - 1 - 1 - 2 - 2 - 3 - 3 - 0}
set capacitor_order {1 2 2 3 3 0 0 1}
set stage1_input {a0 vcm a180 vcm}
set stage1_cap_top {vcm a0 vcm a180}
set phase_b {b0 b90 b180 b270}
set phase_c {c0 c90 c180 c270}
set phase_out {li_p lq_p li_n lq_n}
set filter_pitch 1.89
set filter_array_half [expr {([llength $resistor_order] + 1) / 2.0 * $filter_pitch + 1.185 + 0.17}]

set band_x [expr {[dict get $trunk_x vss] + $band_gap}]

dict for {band sizes} $band_sizes {
    dict with sizes {}
    set right $band_x

    # coupling capacitors, lo_p and lo_n units interleaved
    set x [expr {$band_x + ($coupling_side + 1.86) / 2.0}]
    foreach unit {p n n p} index {1 2 3 4} {
        set top [expr {$unit eq "p" ? "lo_p" : "lo_n"}]
        set bottom [expr {$unit eq "p" ? "s0" : "s180"}]
        mim_unit $cell(coupling) xcc${index}_$band $coupling_side $x [row_centre r1] c0 $top up_m3 c1 $bottom $band
        set x [expr {$x + [mim_pitch $coupling_side]}]
    }
    set right [expr {max($right, $x)}]

    # input switches with gate and bias resistors
    set x [expr {$band_x + 6.0}]
    set y [expr {[dict get $row_base r2] + 8.0}]
    foreach phase {0 180} {
        set edge [switch_group $cell(input_fet) $cell(gate_res) 10 $x $y xsi${phase}_$band \
                      c2 a$phase metal1 c1 s$phase c2 sel $band]
        set bias_x [expr {$edge + 0.4 + 0.825}]
        set bias_y [row_centre r2]
        place $cell(bias_res) xrb${phase}_$band $bias_x $bias_y
        drop metal1 $bias_x [expr {$bias_y + [resistor_pad_y $bias_length]}] c2 vcm
        drop metal1 $bias_x [expr {$bias_y - [resistor_pad_y $bias_length]}] c1 s$phase $band
        set x [expr {$bias_x + 8.0}]
    }
    set right [expr {max($right, $x)}]

    # filter stages, resistor array then capacitor row
    foreach {row stage side} [list r3 1 $side1 r4 2 $side2] {
        set y [row_centre $row]
        set x [expr {$band_x + $filter_array_half}]
        set segments {}
        foreach phase $resistor_order {
            if {$phase eq "-"} {
                lappend segments dummy
            } elseif {$stage == 1} {
                lappend segments [list [lindex $stage1_input $phase] [lindex $phase_b $phase]]
            } else {
                lappend segments [list [lindex $phase_b $phase] [lindex $phase_c $phase]]
            }
        }
        set below [expr {$stage == 1 ? "c2" : "c3"}]
        set above [expr {$stage == 1 ? "c3" : "c4"}]
        place $cell($band,filter_res) xr${stage}_$band $x $y
        resistor_array $x $y $filter_pitch $rseg $segments $below $above $band

        set x [expr {$band_x + 2 * $filter_array_half + 3.0 + ($side + 1.86) / 2.0}]
        foreach phase $capacitor_order index {1 2 3 4 5 6 7 8} {
            if {$stage == 1} {
                set top [lindex $stage1_cap_top $phase]
                set bottom [lindex $phase_b $phase]
            } else {
                set top [lindex $phase_b [expr {($phase + 3) % 4}]]
                set bottom [lindex $phase_c $phase]
            }
            mim_unit $cell($band,stage$stage) xc${stage}${index}_$band $side $x $y $below $top up_m1 $above $bottom $band
            set x [expr {$x + [mim_pitch $side]}]
        }
        set right [expr {max($right, $x)}]
    }

    # output switches
    set x [expr {$band_x + 4.0}]
    set y [expr {[dict get $row_base r5] + 8.0}]
    foreach phase {0 1 2 3} {
        set edge [switch_group $cell(output_fet) $cell(gate_res) 4 $x $y xso${phase}_$band \
                      c5 [lindex $phase_out $phase] metal3 c4 [lindex $phase_c $phase] c5 sel $band]
        set x [expr {$edge + 6.0}]
    }
    set right [expr {max($right, $x)}]

    set band_x [expr {$right + $band_gap}]
}

# output bias resistors between dummies
# Four outputs cannot follow the ring in one row, so a vss drop from every dummy screens
# each output drop from the next. The first one also ties the substrate to vss.
set x [expr {$band_x + 3.0}]
set y [row_centre r5]
place $cell(output_res) xro $x $y
resistor_array $x $y 0.83 $bias_length {{vcm li_p} dummy {vcm lq_p} dummy {vcm li_n} dummy {vcm lq_n}} c4 c5 all
foreach slot {-4 -2 0 2 4} {
    drop metal1 [expr {$x + $slot * 0.83}] [expr {$y + [resistor_pad_y $bias_length]}] c5 vss
}
set right_edge [expr {$x + 5.0}]

# common-mode bypass
set x [expr {[dict get $trunk_x vss] + $band_gap + ($bypass_side + 1.86) / 2.0}]
foreach index {1 2 3 4} {
    mim_unit $cell(bypass) xcvcm$index $bypass_side $x [row_centre r6] c5 vcm down_m3 c5 vss all
    set x [expr {$x + [mim_pitch $bypass_side]}]
}

# trunks
dict set trunk_x sel_hi [expr {max($right_edge, $x) + 2.0}]
foreach {net rows} {vcm {c2 vcm all c4 vcm all c5 vcm all} sel_lo {c2 sel low c5 sel low}
                    sel_hi {c2 sel high c5 sel high}} {
    set x [dict get $trunk_x $net]
    set levels {}
    foreach {channel row part} $rows {
        set level [track_y $channel $row]
        lappend levels $level
        via via2 $x $level
        reach $channel $row $part $x
    }
    rect metal3 [expr {$x - 0.2}] [expr {[tcl::mathfunc::min {*}$levels] - 0.2}] \
        [expr {$x + 0.2}] [expr {[tcl::mathfunc::max {*}$levels] + 0.2}]
}

# shields from the vss trunk to the far side
set vss_levels [list [track_y c5 vss]]
set far_x [dict get $trunk_x sel_hi]
dict for {channel rows} $channel_tracks {
    foreach row $rows {
        if {[string match {g[0-9]} $row]} {
            set level [track_y $channel $row]
            lappend vss_levels $level
            via via2 [dict get $trunk_x vss] $level
            dict set track_span [list $channel $row all] [list [dict get $trunk_x vss] [expr {$far_x - 1.0}]]
        }
    }
}
via via2 [dict get $trunk_x vss] [track_y c5 vss]
reach c5 vss all [dict get $trunk_x vss]
rect metal3 [expr {[dict get $trunk_x vss] - 0.2}] [expr {[tcl::mathfunc::min {*}$vss_levels] - 0.2}] \
    [expr {[dict get $trunk_x vss] + 0.2}] [expr {[tcl::mathfunc::max {*}$vss_levels] + 0.2}]

# equal length for the tracks of a matched set
foreach channel [dict keys $channel_tracks] {
    foreach part {all low high} {
        foreach set $matched_rows {
            set keys {}
            set ends {}
            foreach row $set {
                set key [list $channel $row $part]
                if {[dict exists $track_span $key]} {
                    lappend keys $key
                    lappend ends {*}[dict get $track_span $key]
                }
            }
            foreach key $keys {
                dict set track_span $key [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
            }
        }
    }
}

# tracks
dict for {key span} $track_span {
    lassign $key channel row part
    lassign $span low high
    set y [track_y $channel $row]
    rect metal2 [expr {$low - 0.2}] [expr {$y - 0.2}] [expr {$high + 0.2}] [expr {$y + 0.2}]
}

# port labels on the m2 tracks
foreach {name channel row part} {lo_p c0 lo_p all lo_n c0 lo_n all li_p c5 li_p all lq_p c5 lq_p all
                                 li_n c5 li_n all lq_n c5 lq_n all vcm c5 vcm all vss c5 vss all
                                 sel_lo c5 sel low sel_hi c5 sel high} {
    set low [lindex [dict get $track_span [list $channel $row $part]] 0]
    set y [track_y $channel $row]
    box values [u [expr {$low - 0.2}]] [u [expr {$y - 0.2}]] [u [expr {$low + 0.2}]] [u [expr {$y + 0.2}]]
    label $name c metal2
}

file mkdir [file dirname $output_gds]
gds write $output_gds
quit -noprompt
