# Folded-cascode OTA of the first integrator
source layout/common.tcl

set right_edge 41.4
begin_cell ota1

# Helpers

proc finger_pitch {length} {
    expr {$length + 2 * [dict get $sky130::ruleset gate_to_diffcont]}
}

proc strip_x {origin pitch index} {
    expr {$origin + $index * $pitch}
}

# horizontal met2 strap with a via1 on each listed strip
proc strap {y x1 x2 via_xs {height 0.4}} {
    paint_rect m2 $x1 [expr {$y - $height / 2}] $x2 [expr {$y + $height / 2}]
    foreach x $via_xs {
        contact via1 $x $y
    }
}

proc vertical_m3 {x y1 y2 via_ys {width 0.4}} {
    paint_rect m3 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
    foreach y $via_ys {
        contact via2 $x $y
    }
}

# Strips of a 12-finger row that two devices share: sources on the odd strips and the drain
# strips alternating A B A B A B A.
proc shared_row_strips {origin pitch} {
    set sources {}
    set a {}
    set b {}
    for {set k 0} {$k <= 12} {incr k} {
        set x [strip_x $origin $pitch $k]
        if {$k % 2} {
            lappend sources $x
        } elseif {($k / 2) % 2 == 0} {
            lappend a $x
        } else {
            lappend b $x
        }
    }
    return [list $sources $a $b]
}

# Strips of a 12-finger row of stacked sinks, in two groups of six fingers. A group reads lower,
# middle, upper, upper, middle, lower about its drain strip, so the strips between hold the two
# inner nodes of one side. The groups read A B, or B A with the complement set.
proc stacked_row_strips {origin pitch complement} {
    set nets [dict create sources {}]
    foreach side {a b} {
        foreach name {drain inner_high inner_low} {
            dict set nets ${name}_$side {}
        }
    }
    for {set k 0} {$k <= 12} {incr k} {
        set x [strip_x $origin $pitch $k]
        set side [expr {($k / 6 == 0) != $complement ? "a" : "b"}]
        switch [expr {$k % 6}] {
            0 {dict lappend nets sources $x}
            1 - 5 {dict lappend nets inner_low_$side $x}
            2 - 4 {dict lappend nets inner_high_$side $x}
            3 {dict lappend nets drain_$side $x}
        }
    }
    return $nets
}

# m1 from a list of strips (0.23 um wide) between two heights
proc strip_extensions {xs y1 y2} {
    foreach x $xs {
        paint_rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    }
}

# Device rows

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt

set sink_pitch [finger_pitch 3]
set sink_origin 1.145
set sink_width 11.25
set sink_pairs 3
set pair_height [expr {2 * $sink_width + 1.25}]

set quad_pitch [finger_pitch 0.8]
set quad_origin 1.595
set dummy_low 19.8
set quad_low 32.8
set quad_high 45.8
set dummy_high 58.8

set tail_pitch [finger_pitch 1]
set tail_origin 1.485
set tail_y 70.2

set cascode_pitch [finger_pitch 1]
set ncascode_pitch [finger_pitch 0.35]
set cascode_a_origin 20.345
set cascode_b_origin 29.375
set ncascode_y 14.6
set pcascode_y 26.3

set mirror_pitch [finger_pitch 0.75]
set mirror_origin 22.49
set mirror_y 41.4

# Folding sinks
# Three pairs of rows, each row one diffusion of 12 fingers holding one group of each side. The
# rows alternate A B and B A from the top, so both sides have a group in every row and three on
# each half. Each pair has its gate contacts between its rows and a substrate tap above and below,
# which keeps every finger within the latch-up distance of a tap.
set sink_x [expr {$sink_origin + 6 * $sink_pitch}]
set sink_rows {}
set vbn_ys {}
for {set pair 0} {$pair < $sink_pairs} {incr pair} {
    set top [expr {10.375 - $pair * ($pair_height + 2.05)}]
    set upper [expr {$top - $sink_width / 2.0}]
    set lower [expr {$upper - $sink_width - 1.25}]
    place_device $nfet $sink_x $upper [list w $sink_width l 3 nf 12 guard 0 topc 0 botc 1]
    place_device $nfet $sink_x $lower [list w $sink_width l 3 nf 12 guard 0 topc 1 botc 0]
    lappend sink_rows $upper $lower
    lappend vbn_ys [expr {($upper + $lower) / 2}]
}
set sink_bottom [expr {[lindex $sink_rows end] - $sink_width / 2.0}]
set rail_y [expr {$sink_bottom - 1.11}]

# Input quad
# Upper row dummy, ma1, mb1, dummy and lower row dummy, mb2, ma2, dummy, with the gate contacts
# on the outer side of each row.
foreach {y top bottom} [list $quad_high 1 0 $quad_low 0 1] {
    set sides [list topc $top botc $bottom guard 0]
    place_device $pfet_lvt [strip_x $quad_origin $quad_pitch 0.5] $y [list w 12 l 0.8 nf 1 {*}$sides]
    place_device $pfet_lvt [strip_x $quad_origin $quad_pitch 4] $y [list w 12 l 0.8 nf 6 {*}$sides]
    place_device $pfet_lvt [strip_x $quad_origin $quad_pitch 10] $y [list w 12 l 0.8 nf 6 {*}$sides]
    place_device $pfet_lvt [strip_x $quad_origin $quad_pitch 13.5] $y [list w 12 l 0.8 nf 1 {*}$sides]
}

# Dummy rows above and below the quad, on the same strips, with the gate contacts outside
foreach {y top bottom} [list $dummy_high 1 0 $dummy_low 0 1] {
    place_device $pfet_lvt [strip_x $quad_origin $quad_pitch 7] $y \
        [list w 12 l 0.8 nf 14 topc $top botc $bottom guard 0]
}

# Tail
place_device $pfet_lvt [strip_x $tail_origin $tail_pitch 6] $tail_y {w 4 l 1 nf 12 guard 0 topc 0 botc 1}

# NMOS and PMOS cascodes, A over A and B over B
foreach origin [list $cascode_a_origin $cascode_b_origin] {
    set x [strip_x $origin $cascode_pitch 3]
    place_device $nfet $x $ncascode_y {w 4 l 0.35 nf 6 guard 0 topc 0 botc 1}
    place_device $pfet_lvt $x $pcascode_y {w 16 l 1 nf 6 guard 0 topc 0 botc 1}
}

# Mirror top pair, one diffusion of 12 fingers with the drain strips alternating A B
place_device $pfet [strip_x $mirror_origin $mirror_pitch 6] $mirror_y {w 12 l 0.75 nf 12 guard 0 topc 0 botc 1}

# Wells

paint_rect nwell 0.6 12.2 17.85 66.4
paint_rect nwell 0.6 67.8 38.2 73.4
paint_rect nwell 19.3 17.2 38.2 67.8

# Substrate taps

tap_strip p 0.415 $rail_y 40.6 [expr {$rail_y + 0.17}]
tap_strip p 0.415 $rail_y 0.585 11.485
tap_strip p 0.415 11.315 40.6 11.485
paint_rect m1 0 [expr {$rail_y - 0.315}] 40.7 [expr {$rail_y + 0.485}]
paint_rect m1 0.3 [expr {$rail_y - 0.315}] 0.7 11.7
paint_rect m1 0.3 11.1 40.7 11.7

# taps between the pairs of sink rows
set tap_ys {}
for {set pair 1} {$pair < $sink_pairs} {incr pair} {
    set y [expr {[lindex $sink_rows [expr {2 * $pair - 1}]] - $sink_width / 2.0 - 1.11}]
    tap_strip p 0.415 $y 40.6 [expr {$y + 0.17}]
    paint_rect m1 0.3 [expr {$y - 0.215}] 40.7 [expr {$y + 0.385}]
    lappend tap_ys $y
}

# Tail well ring
tap_strip n 0.9 12.5 1.07 66.1
tap_strip n 17.38 12.5 17.55 66.1
tap_strip n 0.9 12.5 17.55 12.67
tap_strip n 0.9 65.93 17.55 66.1

# Supply well taps
# The mirror's rail reaches the top rail through the two side strips.
tap_strip n 0.9 72.915 37.93 73.085
tap_strip n 19.48 18.6 19.65 73.085
tap_strip n 37.76 18.6 37.93 73.085
tap_strip n 19.48 48.115 37.93 48.285
paint_rect m1 0 72.7 38.0 73.3
paint_rect m1 19.3 47.9 38.0 48.5

# Sink wiring
# Gate contacts sit only between the two rows of a pair, so every source strip reaches a
# substrate tap rail directly in m1.
set sink_left [expr {$sink_origin - 0.2}]
set sink_right [expr {[strip_x $sink_origin $sink_pitch 12] + 0.2}]
set rails_above [list 11.1 {*}[lmap y $tap_ys {expr {$y - 0.215}}]]
set rails_below [list {*}[lmap y $tap_ys {expr {$y + 0.385}}] [expr {$rail_y + 0.485}]]
set sink_nets {}
set row 0
foreach y $sink_rows {
    set nets [stacked_row_strips $sink_origin $sink_pitch [expr {$row % 2}]]
    lappend sink_nets $nets
    set pair [expr {$row / 2}]
    if {$row % 2} {
        strip_extensions [dict get $nets sources] [lindex $rails_below $pair] [expr {$y - $sink_width / 2.0}]
    } else {
        strip_extensions [dict get $nets sources] [expr {$y + $sink_width / 2.0}] [lindex $rails_above $pair]
    }
    incr row
}

# drain and inner straps, 1.6 um apart in each row
set strap_offsets {drain_a 4.0 drain_b 2.4 inner_high_a 0.8 inner_high_b -0.8 inner_low_a -2.4 inner_low_b -4.0}
foreach y $sink_rows nets $sink_nets {
    dict for {net offset} $strap_offsets {
        strap [expr {$y + $offset}] $sink_left $sink_right [dict get $nets $net]
    }
}
proc strap_heights {net} {
    global sink_rows strap_offsets
    lmap y $sink_rows {expr {$y + [dict get $strap_offsets $net]}}
}

# inner nodes joined across the rows
foreach {net x} {inner_high_a 14.0 inner_low_a 15.5 inner_high_b 17.0 inner_low_b 18.5} {
    set ys [strap_heights $net]
    vertical_m3 $x [expr {[lindex $ys end] - 0.2}] [expr {[lindex $ys 0] + 0.2}] $ys
}

# vbn bars between the rows of each pair, joined at the right edge
foreach y $vbn_ys {
    paint_rect m1 1.31 [expr {$y - 0.465}] $right_edge [expr {$y + 0.465}]
}
paint_rect m1 [expr {$right_edge - 0.4}] [expr {[lindex $vbn_ys end] - 0.465}] $right_edge [expr {[lindex $vbn_ys 0] + 0.465}]

# Quad wiring
set quad_x {}
for {set k 0} {$k <= 14} {incr k} {
    lappend quad_x [strip_x $quad_origin $quad_pitch $k]
}
set quad_centre [lindex $quad_x 7]
set tail_strips [lmap k {0 1 3 5 7 9 11 13 14} {lindex $quad_x $k}]
set left_drains [lmap k {2 4 6} {lindex $quad_x $k}]
set right_drains [lmap k {8 10 12} {lindex $quad_x $k}]
set quad_left [expr {[lindex $quad_x 0] - 0.2}]
set quad_right [expr {[lindex $quad_x 14] + 0.2}]
set ring_left 0.985
set ring_right 17.465

# Each fold strap covers its own device only, so the two fold lines climb either side of the centre.
set folda_x [expr {$quad_centre - 0.7}]
set foldb_x [expr {$quad_centre + 0.7}]
strap 49.3 [expr {$ring_left - 0.2}] [expr {$ring_right + 0.2}] [list $ring_left {*}$tail_strips $ring_right]
strap 45.8 $quad_left [expr {$folda_x + 0.2}] $left_drains
strap 42.3 [expr {$foldb_x - 0.2}] $quad_right $right_drains
strap 36.3 [expr {$ring_left - 0.2}] [expr {$ring_right + 0.2}] [list $ring_left {*}$tail_strips $ring_right]
strap 32.8 [expr {$folda_x - 0.2}] $quad_right $right_drains
strap 29.3 $quad_left [expr {$foldb_x + 0.2}] $left_drains

# dummy rows, every strip and gate on the ring
foreach y [list $dummy_high $dummy_low] {
    strap $y [expr {$ring_left - 0.2}] [expr {$ring_right + 0.2}] [list $ring_left {*}$quad_x $ring_right]
}
paint_rect m1 1.0 65.005 17.45 65.4
paint_rect m1 1.0 13.2 17.45 13.595

# Quad gates
# Bars of ma1 and mb1 run above the upper row, those of mb2 and ma2 below the lower row.
set half_bar 6.375
paint_rect m1 [expr {$quad_centre - $half_bar}] 52.005 [expr {$quad_centre - 0.165}] 52.4
paint_rect m1 [expr {$quad_centre + 0.165}] 52.005 [expr {$quad_centre + $half_bar}] 52.4
paint_rect m1 [expr {$quad_centre - $half_bar}] 26.2 [expr {$quad_centre - 0.165}] 26.595
paint_rect m1 [expr {$quad_centre + 0.165}] 26.2 [expr {$quad_centre + $half_bar}] 26.595

# End dummy gates to the ring
paint_rect m1 1.0 52.005 1.9 52.235
paint_rect m1 16.5 52.005 17.45 52.235
paint_rect m1 1.0 26.365 1.9 26.595
paint_rect m1 16.5 26.365 17.45 26.595

# Cross-coupled inputs
# inn runs down the left side from mb1 to mb2, and inp down the right side from ma1 to ma2.
# The stubs of ma1 and mb1 climb over the upper dummy row between its strips, where m1 only
# crosses its gates.
set inn_x 0.35
set inp_x 18.1
set ma1_stub [expr {$quad_centre - 2.725}]
set mb1_stub [expr {$quad_centre + 2.725}]
paint_rect m1 [expr {$ma1_stub - 0.18}] 52.3 [expr {$ma1_stub + 0.18}] 53.03
contact via1 $ma1_stub 52.9
paint_rect m1 [expr {$mb1_stub - 0.18}] 52.3 [expr {$mb1_stub + 0.18}] 53.73
contact via1 $mb1_stub 53.6
paint_rect m2 0 52.7 18.35 53.1
paint_rect m2 0.1 53.4 [expr {$mb1_stub + 0.2}] 53.8
contact via1 [expr {$quad_centre - 6.0}] 26.4
paint_rect m2 0.1 26.2 [expr {$quad_centre - 5.8}] 26.6
contact via1 [expr {$quad_centre + 6.0}] 26.4
paint_rect m2 [expr {$quad_centre + 5.8}] 26.2 18.35 26.6
vertical_m3 $inn_x 26.2 53.8 {26.4 53.6} 0.5
vertical_m3 $inp_x 26.2 53.1 {26.4 52.9} 0.5

# Tail wiring
set tail_sources [lmap k {0 2 4 6 8 10 12} {strip_x $tail_origin $tail_pitch $k}]
set tail_drains [lmap k {1 3 5 7 9 11} {strip_x $tail_origin $tail_pitch $k}]
strip_extensions $tail_sources [expr {$tail_y + 2}] 72.7
strap $tail_y [expr {[lindex $tail_drains 0] - 0.2}] [expr {[lindex $tail_drains end] + 0.2}] $tail_drains
paint_rect m1 0 67.6 16.8 67.995

# tail node down to the quad
vertical_m3 4.3 36.0 [expr {$tail_y + 0.3}] [list 36.3 49.3 $tail_y]
vertical_m3 14.15 36.0 [expr {$tail_y + 0.3}] [list 36.3 49.3 $tail_y]

# Folding nodes
set folda_sinks [strap_heights drain_a]
set foldb_sinks [strap_heights drain_b]
set folda_low [expr {[tcl::mathfunc::min {*}$folda_sinks] - 0.2}]
set foldb_low [expr {[tcl::mathfunc::min {*}$foldb_sinks] - 0.2}]
vertical_m3 $folda_x $folda_low 46.0 [list {*}$folda_sinks 32.8 45.8]
vertical_m3 $foldb_x $foldb_low 42.5 [list {*}$foldb_sinks 29.3 42.3]
vertical_m3 [strip_x $cascode_a_origin $cascode_pitch 2] $folda_low 13.9 [list {*}$folda_sinks 13.7]
vertical_m3 [strip_x $cascode_b_origin $cascode_pitch 2] $foldb_low 13.9 [list {*}$foldb_sinks 13.7]

# Cascode wiring
# Outer strips are the sources, the three inner strips the drains. The NMOS rows are shorter
# than the PMOS ones above, and their straps span the PMOS strips so that the lines on those
# strips still land on them.
foreach origin [list $cascode_a_origin $cascode_b_origin] {
    set outer [lmap k {0 2 4 6} {strip_x $origin $cascode_pitch $k}]
    set inner [lmap k {1 3 5} {strip_x $origin $cascode_pitch $k}]
    set norigin [expr {$origin + 3 * ($cascode_pitch - $ncascode_pitch)}]
    set nouter [lmap k {0 2 4 6} {strip_x $norigin $ncascode_pitch $k}]
    set ninner [lmap k {1 3 5} {strip_x $norigin $ncascode_pitch $k}]
    set outer_left [expr {[lindex $outer 0] - 0.2}]
    set outer_right [expr {[lindex $outer end] + 0.2}]
    set inner_left [expr {[lindex $inner 0] - 0.2}]
    set inner_right [expr {[lindex $inner end] + 0.2}]
    strap 13.7 $outer_left $outer_right $nouter
    strap 15.5 $inner_left $inner_right $ninner
    strap 20.0 $inner_left $inner_right $inner
    strap 32.5 $outer_left $outer_right $outer
}

# vbnc and vbpc bars
paint_rect m1 20.51 12.045 $right_edge 12.44
paint_rect m1 20.51 17.7 $right_edge 18.095

# Mirror top pair wiring
lassign [shared_row_strips $mirror_origin $mirror_pitch] mirror_sources mirror_a mirror_b
strip_extensions $mirror_sources [expr {$mirror_y + 6}] 47.9
set mirror_left [expr {$mirror_origin - 0.2}]
set mirror_right [expr {[strip_x $mirror_origin $mirror_pitch 12] + 0.2}]
strap 37.0 $mirror_left $mirror_right $mirror_a
strap 38.0 $mirror_left $mirror_right $mirror_b

# mirror gate bar
paint_rect m1 22.655 34.8 34.805 35.195

# Mirror, upper and output nodes
# Each line runs above a strip of its own net.
set mirror_x [strip_x $cascode_a_origin $cascode_pitch 3]
set out_x [strip_x $cascode_b_origin $cascode_pitch 5]
contact via1 $mirror_x 35.0
vertical_m3 $mirror_x 15.3 35.2 {15.5 20.0 35.0}
vertical_m3 [strip_x $cascode_a_origin $cascode_pitch 6] 32.3 37.2 {32.5 37.0}
vertical_m3 [strip_x $cascode_b_origin $cascode_pitch 2] 32.3 38.2 {32.5 38.0}
vertical_m3 $out_x 15.3 74.1 {15.5 20.0}
paint_rect m3 0 73.6 [expr {$out_x + 0.2}] 74.1

# Ports

add_port vdd m1 0 72.7 0.6 73.3 1
add_port vss m1 0 [expr {$rail_y - 0.315}] 0.6 [expr {$rail_y + 0.485}] 2
add_port inp m2 0 52.7 0.6 53.1 3
add_port inn m3 0 39.5 0.6 40.5 4
add_port out m3 0 73.6 0.6 74.1 5
set vbn_y [lindex $vbn_ys 0]
add_port vbn m1 [expr {$right_edge - 0.6}] [expr {$vbn_y - 0.465}] $right_edge [expr {$vbn_y + 0.465}] 6
add_port vbnc m1 [expr {$right_edge - 0.6}] 12.045 $right_edge 12.44 7
add_port vbp m1 0 67.6 0.6 67.995 8
add_port vbpc m1 [expr {$right_edge - 0.6}] 17.7 $right_edge 18.095 9

end_cell ota1
quit -noprompt
