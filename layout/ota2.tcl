# Folded-cascode OTA of the second integrator
source layout/common.tcl

begin_cell ota2

# Helpers

proc finger_pitch {length} {
    expr {$length + 2 * [dict get $sky130::ruleset gate_to_diffcont]}
}

proc strips {centre pitch fingers} {
    set xs {}
    for {set k 0} {$k <= $fingers} {incr k} {
        lappend xs [expr {$centre + ($k - $fingers / 2.0) * $pitch}]
    }
    return $xs
}

proc pick {xs indices} {
    lmap k $indices {lindex $xs $k}
}

# horizontal met2 strap with a via1 on each listed strip
proc strap {y x1 x2 via_xs {height 0.4}} {
    paint_rect m2 $x1 [expr {$y - $height / 2}] $x2 [expr {$y + $height / 2}]
    foreach x $via_xs {
        contact via1 $x $y
    }
}

# strap over exactly the listed strips
proc strip_strap {y xs} {
    set xs [lsort -real $xs]
    strap $y [expr {[lindex $xs 0] - 0.2}] [expr {[lindex $xs end] + 0.2}] $xs
}

proc vertical_m3 {x y1 y2 via_ys {width 0.4}} {
    paint_rect m3 [expr {$x - $width / 2}] $y1 [expr {$x + $width / 2}] $y2
    foreach y $via_ys {
        contact via2 $x $y
    }
}

# m1 from a list of strips (0.23 um wide) between two heights
proc strip_extensions {xs y1 y2} {
    foreach x $xs {
        paint_rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
    }
}

# m1 gate bar beside a row, 0.2 um off the diffusion edge (side 1 above, -1 below)
proc gate_bar {edge side x1 x2} {
    set near [expr {$edge + $side * 0.2}]
    set far [expr {$edge + $side * 0.6}]
    paint_rect m1 $x1 [expr {min($near, $far)}] $x2 [expr {max($near, $far)}]
    return [expr {($near + $far) / 2}]
}

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8
set pfet_lvt sky130_fd_pr__pfet_01v8_lvt
set right_edge 28.2

# Floorplan
set quad_x 6.0
set quad_high 33.4
set quad_low 19.4
set quad_width 12
set dummy_offset 3.3
set ring_offset 4.6
set tail_x 6.0
set tail_y 45.0
set sink_x 14.5
set sink_y 3.475
set sink_width 3.75
set cascode_a 16.5
set cascode_b 23.5
set ncascode_y 9.5
set pcascode_y 22.5
set mirror_x 20.0
set mirror_y 40.0
set vdd_y 48.4
set vss_y 0.085

# Input quad
# Each row holds four single fingers, A B B A over B A A B, so that ma1 takes the ends of the
# upper row and ma2 the middle of the lower one. Gates at the row ends are contacted on the
# outer side and those in the middle between the rows.
set quad_pitch [finger_pitch 0.8]
set quad_strips [strips $quad_x $quad_pitch 4]
set quad_gates [lmap k {0 1 2 3} {expr {$quad_x + ($k - 1.5) * $quad_pitch}}]
foreach y [list $quad_high $quad_low] outer [list top bottom] {
    foreach k {0 1 2 3} {
        set end [expr {$k == 0 || $k == 3}]
        set top [expr {($outer eq "top") == $end}]
        place_device $pfet_lvt [lindex $quad_gates $k] $y \
            [list w $quad_width l 0.8 nf 1 guard 0 topc $top botc [expr {!$top}]]
    }
}

# End dummies on diffusion of their own, every terminal on tail
set dummy_xs [list [expr {$quad_x - $dummy_offset}] [expr {$quad_x + $dummy_offset}]]
set dummy_strips {}
foreach y [list $quad_high $quad_low] top {1 0} {
    set edge [expr {$top ? $y + $quad_width / 2.0 : $y - $quad_width / 2.0}]
    set side [expr {$top ? 1 : -1}]
    foreach x $dummy_xs {
        place_device $pfet_lvt $x $y [list w $quad_width l 0.8 nf 1 guard 0 topc $top botc [expr {!$top}]]
        set pair [strips $x $quad_pitch 1]
        strip_extensions $pair $edge [expr {$edge + $side * 0.4}]
        gate_bar $edge $side [expr {[lindex $pair 0] - 0.115}] [expr {[lindex $pair 1] + 0.115}]
        lappend dummy_strips {*}$pair
    }
}
set dummy_strips [lsort -unique -real $dummy_strips]

# Tail
set tail_pitch [finger_pitch 1]
set tail_strips [strips $tail_x $tail_pitch 4]
place_device $pfet_lvt $tail_x $tail_y {w 4 l 1 nf 4 guard 0 topc 0 botc 1}

# Sinks, one row of eight fingers with the drain strips A B A B A
set sink_pitch [finger_pitch 3]
set sink_strips [strips $sink_x $sink_pitch 8]
place_device $nfet $sink_x $sink_y [list w $sink_width l 3 nf 8 guard 0 topc 1 botc 0]

# NMOS and PMOS cascodes, A over A and B over B
set cascode_pitch [finger_pitch 1]
foreach x [list $cascode_a $cascode_b] {
    place_device $nfet $x $ncascode_y {w 4 l 1 nf 2 guard 0 topc 0 botc 1}
    place_device $pfet_lvt $x $pcascode_y {w 16 l 1 nf 2 guard 0 topc 0 botc 1}
}

# Mirror top pair, one diffusion of four fingers with the drain strips A B A
set mirror_pitch [finger_pitch 0.75]
set mirror_strips [strips $mirror_x $mirror_pitch 4]
place_device $pfet $mirror_x $mirror_y {w 12 l 0.75 nf 4 guard 0 topc 0 botc 1}

# Wells
# The quad sits in a well of its own on the tail node, the other PMOS in the vdd well.
set ring_left [expr {$quad_x - $ring_offset}]
set ring_right [expr {$quad_x + $ring_offset}]
set ring_bottom [expr {$quad_low - $quad_width / 2.0 - 1.4}]
set ring_top [expr {$quad_high + $quad_width / 2.0 + 1.2}]
paint_rect nwell [expr {$ring_left - 0.5}] [expr {$ring_bottom - 0.4}] \
    [expr {$ring_right + 0.5}] [expr {$ring_top + 0.35}]
paint_rect nwell 0.6 42.5 27.6 49.2
paint_rect nwell 13.6 12.8 27.6 49.2

# Taps
tap_strip p 0.5 0 27.8 0.17
paint_rect m1 0 -0.3 $right_edge 0.5
tap_strip n $ring_left $ring_bottom [expr {$ring_left + 0.17}] [expr {$ring_top + 0.17}]
tap_strip n [expr {$ring_right - 0.17}] $ring_bottom $ring_right [expr {$ring_top + 0.17}]
tap_strip n $ring_left $ring_bottom $ring_right [expr {$ring_bottom + 0.17}]
tap_strip n $ring_left $ring_top $ring_right [expr {$ring_top + 0.17}]
tap_strip n 1.0 [expr {$vdd_y - 0.085}] 27.2 [expr {$vdd_y + 0.085}]
tap_strip n 26.9 15.0 27.07 [expr {$vdd_y + 0.085}]
paint_rect m1 0 [expr {$vdd_y - 0.5}] $right_edge [expr {$vdd_y + 0.5}]
set ring_xs [list [expr {$ring_left + 0.085}] [expr {$ring_right - 0.085}]]

# Quad wiring
lassign $quad_strips s0 s1 s2 s3 s4
set strap_left [expr {$ring_left - 0.2}]
set strap_right [expr {$ring_right + 0.2}]
set folda_x 12.4
set foldb_x 13.2
foreach y [list $quad_high $quad_low] a_strips [list [list $s0 $s4] [list $s2]] \
        b_strips [list [list $s2] [list $s0 $s4]] {
    strap [expr {$y + 3}] $strap_left $strap_right [list {*}$ring_xs {*}$dummy_strips $s1 $s3]
    strap $y [expr {$s0 - 0.2}] [expr {$folda_x + 0.2}] $a_strips
    strap [expr {$y - 3}] [expr {$s0 - 0.2}] [expr {$foldb_x + 0.2}] $b_strips
}

# Quad gates
# inn climbs the left side from mb2 to mb1, inp the right side from ma2 to ma1.
set inn_x 0.4
set inp_x 11.6
lassign $quad_gates g0 g1 g2 g3
set upper_top [expr {$quad_high + $quad_width / 2.0}]
set upper_bottom [expr {$quad_high - $quad_width / 2.0}]
set lower_top [expr {$quad_low + $quad_width / 2.0}]
set lower_bottom [expr {$quad_low - $quad_width / 2.0}]
set ma1_y [gate_bar $upper_top 1 [expr {$g0 - 0.4}] [expr {$g3 + 0.4}]]
set mb1_y [gate_bar $upper_bottom -1 [expr {$g1 - 0.4}] [expr {$g2 + 0.4}]]
set ma2_y [gate_bar $lower_top 1 [expr {$g1 - 0.4}] [expr {$g2 + 0.4}]]
set mb2_y [gate_bar $lower_bottom -1 [expr {$g0 - 0.4}] [expr {$g3 + 0.4}]]
foreach {y x line} [list $ma1_y $g3 $inp_x $ma2_y $g2 $inp_x $mb1_y $g1 $inn_x $mb2_y $g0 $inn_x] {
    contact via1 $x $y
    paint_rect m2 [expr {min($x, $line) - 0.25}] [expr {$y - 0.2}] [expr {max($x, $line) + 0.25}] [expr {$y + 0.2}]
}
vertical_m3 $inn_x [expr {$mb2_y - 0.25}] [expr {$mb1_y + 0.25}] [list $mb2_y $mb1_y] 0.5
vertical_m3 $inp_x [expr {$ma2_y - 0.25}] [expr {$ma1_y + 0.25}] [list $ma2_y $ma1_y] 0.5

# Tail wiring
set tail_line [lindex $dummy_xs 0]
strip_extensions [pick $tail_strips {0 2 4}] [expr {$tail_y + 2}] [expr {$vdd_y - 0.5}]
strap $tail_y [expr {$tail_line - 0.2}] [expr {[lindex $tail_strips 3] + 0.2}] [pick $tail_strips {1 3}]
vertical_m3 $tail_line [expr {$quad_low + 2.8}] [expr {$tail_y + 0.2}] \
    [list [expr {$quad_low + 3}] [expr {$quad_high + 3}] $tail_y]
set vbp_y [gate_bar [expr {$tail_y - 2}] -1 0 [expr {[lindex $tail_strips 4] - 0.2}]]

# Sink wiring
set sink_top [expr {$sink_y + $sink_width / 2.0}]
set sink_bottom [expr {$sink_y - $sink_width / 2.0}]
strip_extensions [pick $sink_strips {1 3 5 7}] 0.5 $sink_bottom
set sink_left [expr {[lindex $sink_strips 0] - 0.2}]
set sink_right [expr {[lindex $sink_strips end] + 0.2}]
set sinka_y [expr {$sink_y + 0.8}]
set sinkb_y [expr {$sink_y - 0.8}]
strap $sinka_y $sink_left $sink_right [pick $sink_strips {0 4 8}]
strap $sinkb_y $sink_left $sink_right [pick $sink_strips {2 6}]
set vbn_y [gate_bar $sink_top 1 [expr {[lindex $sink_strips 0] - 0.1}] $right_edge]

# Folding nodes
vertical_m3 $folda_x [expr {$sinka_y - 0.2}] [expr {$quad_high + 0.2}] [list $sinka_y $quad_low $quad_high]
vertical_m3 $foldb_x [expr {$sinkb_y - 0.2}] [expr {$quad_high - 2.8}] \
    [list $sinkb_y [expr {$quad_low - 3}] [expr {$quad_high - 3}]]

# Cascode wiring
# The outer strips are the sources and the middle one the drain.
set ncascode_source_y [expr {$ncascode_y - 1}]
set ncascode_drain_y [expr {$ncascode_y + 1}]
set pcascode_drain_y [expr {$pcascode_y - 3}]
set pcascode_source_y [expr {$pcascode_y + 5}]
foreach x [list $cascode_a $cascode_b] sink_strap [list $sinka_y $sinkb_y] {
    set cascode_strips [strips $x $cascode_pitch 2]
    strip_strap $ncascode_source_y [pick $cascode_strips {0 2}]
    strip_strap $ncascode_drain_y [pick $cascode_strips {1}]
    strip_strap $pcascode_drain_y [pick $cascode_strips {1}]
    strip_strap $pcascode_source_y [pick $cascode_strips {0 2}]
    set source_x [lindex $cascode_strips 0]
    vertical_m3 $source_x [expr {$sink_strap - 0.2}] [expr {$ncascode_source_y + 0.2}] \
        [list $sink_strap $ncascode_source_y]
}
set vbnc_y [gate_bar [expr {$ncascode_y - 2}] -1 [expr {$cascode_a - 1.6}] $right_edge]
set vbpc_y [gate_bar [expr {$pcascode_y - 8}] -1 [expr {$cascode_a - 1.6}] $right_edge]

# Mirror top pair wiring
strip_extensions [pick $mirror_strips {1 3}] [expr {$mirror_y + 6}] [expr {$vdd_y - 0.5}]
set upa_y [expr {$mirror_y - 3}]
set upb_y [expr {$mirror_y - 1.5}]
strip_strap $upa_y [pick $mirror_strips {0 4}]
set upb_x [expr {$cascode_b - $cascode_pitch}]
strap $upb_y [expr {[lindex $mirror_strips 2] - 0.2}] [expr {$upb_x + 0.2}] [pick $mirror_strips {2}]
set upa_x [expr {$cascode_a + $cascode_pitch + 0.06}]
vertical_m3 $upa_x [expr {$pcascode_source_y - 0.2}] [expr {$upa_y + 0.2}] [list $pcascode_source_y $upa_y]
vertical_m3 $upb_x [expr {$pcascode_source_y - 0.2}] [expr {$upb_y + 0.2}] [list $pcascode_source_y $upb_y]

# Mirror and output nodes
set mirror_gate_y [gate_bar [expr {$mirror_y - 6}] -1 [expr {$cascode_a - 0.2}] [expr {[lindex $mirror_strips 4] + 0.1}]]
contact via1 $cascode_a $mirror_gate_y
vertical_m3 $cascode_a [expr {$ncascode_drain_y - 0.2}] [expr {$mirror_gate_y + 0.2}] \
    [list $ncascode_drain_y $pcascode_drain_y $mirror_gate_y]
vertical_m3 $cascode_b [expr {$ncascode_drain_y - 0.2}] [expr {$pcascode_drain_y + 0.2}] \
    [list $ncascode_drain_y $pcascode_drain_y]
paint_rect m3 [expr {$cascode_b - 0.2}] [expr {$pcascode_drain_y - 0.2}] $right_edge [expr {$pcascode_drain_y + 0.2}]

# Ports

add_port vdd m1 0 [expr {$vdd_y - 0.5}] 0.6 [expr {$vdd_y + 0.5}] 1
add_port vss m1 0 -0.3 0.6 0.5 2
add_port inp m3 [expr {$inp_x - 0.25}] [expr {$ma1_y - 0.25}] [expr {$inp_x + 0.25}] [expr {$ma1_y + 0.25}] 3
add_port inn m3 [expr {$inn_x - 0.25}] [expr {$mb2_y - 0.25}] [expr {$inn_x + 0.25}] [expr {$mb2_y + 0.25}] 4
add_port out m3 [expr {$right_edge - 0.6}] [expr {$pcascode_drain_y - 0.2}] $right_edge [expr {$pcascode_drain_y + 0.2}] 5
add_port vbn m1 [expr {$right_edge - 0.6}] [expr {$vbn_y - 0.2}] $right_edge [expr {$vbn_y + 0.2}] 6
add_port vbnc m1 [expr {$right_edge - 0.6}] [expr {$vbnc_y - 0.2}] $right_edge [expr {$vbnc_y + 0.2}] 7
add_port vbp m1 0 [expr {$vbp_y - 0.2}] 0.6 [expr {$vbp_y + 0.2}] 8
add_port vbpc m1 [expr {$right_edge - 0.6}] [expr {$vbpc_y - 0.2}] $right_edge [expr {$vbpc_y + 0.2}] 9

end_cell ota2
quit -noprompt
