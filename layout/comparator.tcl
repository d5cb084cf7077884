# StrongARM comparator with its decision latch and feedback drivers
source layout/common.tcl

begin_cell comparator

set nfet sky130_fd_pr__nfet_01v8
set pfet sky130_fd_pr__pfet_01v8

# Helpers

# One finger with its gate contact up or down, aligned on the diffusion edge next to the gate.
# Strips are named by side: i toward the axis and o away from it (on the axis, i is the west one).
proc finger {name type x edge w gate} {
    global finger
    if {$gate eq "up"} {
        set y [expr {$edge - $w / 2.0}]
        set sides {topc 1 botc 0}
        set search [list [expr {$x - 0.1}] $edge [expr {$x + 0.1}] [expr {$edge + 1}]]
    } else {
        set y [expr {$edge + $w / 2.0}]
        set sides {topc 0 botc 1}
        set search [list [expr {$x - 0.1}] [expr {$edge - 1}] [expr {$x + 0.1}] $edge]
    }
    place_device $type $x $y [list w $w l 0.15 nf 1 guard 0 {*}$sides]
    lassign [layer_bbox polycont {*}$search] x1 y1 x2 y2
    set toward [expr {$x >= 0 ? -0.22 : 0.22}]
    dict set finger($name) i [list [expr {$x + $toward}] $y]
    dict set finger($name) o [list [expr {$x - $toward}] $y]
    dict set finger($name) g [list $x [expr {($y1 + $y2) / 2}]]
}

proc terminal {reference} {
    global finger
    lassign [split $reference .] name side
    dict get $finger($name) $side
}

# m2 track at y with an m1 stub and via1 down to each terminal; spans only widen the track
proc wire {y references {spans {}}} {
    set xs $spans
    foreach reference $references {
        lassign [terminal $reference] x from
        paint_rect m1 [expr {$x - 0.115}] [expr {min($y, $from)}] [expr {$x + 0.115}] [expr {max($y, $from)}]
        contact via1 $x $y
        lappend xs $x
    }
    set xs [lsort -real $xs]
    paint_rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
}

# m3 line across channels with a via2 on each track
proc spine {x ys} {
    set ys [lsort -real $ys]
    paint_rect m3 [expr {$x - 0.2}] [expr {[lindex $ys 0] - 0.2}] [expr {$x + 0.2}] [expr {[lindex $ys end] + 0.2}]
    foreach y $ys {
        contact via2 $x $y
    }
}

proc gate_line {lower upper} {
    lassign [terminal $lower.g] x y1
    lassign [terminal $upper.g] x y2
    paint_rect m1 [expr {$x - 0.115}] $y1 [expr {$x + 0.115}] $y2
}

proc to_rail {reference y} {
    lassign [terminal $reference] x from
    paint_rect m1 [expr {$x - 0.115}] [expr {min($y, $from)}] [expr {$x + 0.115}] [expr {max($y, $from)}]
}

# Floorplan
# Rows from the bottom: input pair and tail (R1), latch and buffer nfets (R2), their pfets (R3),
# driver pfets (R4) and driver nfets (R5). Channels a to f lie below, between and above the rows
# and hold m2 tracks 0.7 um apart; m3 lines join a net's tracks across rows. A gate pair of R2
# and R3, or of R4 and R5, is joined straight across its channel in m1. The west half is the p
# side and the east half its mirror.

set top_rail 33.1
set edge 10.0
set port_edge 10.6
set strap_x 11.2

set row1_bottom 3.3
set row2_top 10.0
set row3_bottom 15.4
set row4_top 23.7
set row5_bottom 27.0

foreach {channel first} {a 1.0 b 5.0 c 11.0 d 17.1 e 24.7 f 30.2} {
    for {set k 0} {$k < 6} {incr k} {
        set ${channel}$k [expr {$first + 0.7 * $k}]
    }
}

# latch and buffer columns, and driver columns
set columns {0 0.8 2.1 3.4 4.7 6.0 7.3 8.6}
set drivers {0 1.3 2.6 3.9}

# Input pair and tail
# xm2 (A) and xm3 (B) are split into two fingers each in A B B A order about the axis, with a
# dummy finger beyond each A. xm1 is split into one finger on each side, so the tail node is
# fed symmetrically.
finger pair_a_w $nfet -1.8 $row1_bottom 0.5 down
finger pair_b_w $nfet -0.6 $row1_bottom 0.5 down
finger pair_b_e $nfet 0.6 $row1_bottom 0.5 down
finger pair_a_e $nfet 1.8 $row1_bottom 0.5 down
finger dummy_w $nfet -3.0 $row1_bottom 0.5 down
finger dummy_e $nfet 3.0 $row1_bottom 0.5 down
finger tail_w $nfet -4.2 $row1_bottom 1 down
finger tail_e $nfet 4.2 $row1_bottom 1 down

# dummies shorted in m1 and tied to the rail
foreach x {-3.0 3.0} {
    paint_rect m1 [expr {$x - 0.335}] 2.9 [expr {$x + 0.335}] [expr {$row1_bottom + 0.5}]
    paint_rect m1 [expr {$x - 0.115}] 0 [expr {$x + 0.115}] 3.0
}

# bit inverter on the axis
finger bit_p $pfet 0 $row4_top 0.84 up
finger bit_n $nfet 0 $row5_bottom 0.42 down
gate_line bit_p bit_n

# One half
# s is -1 on the west (p) side and 1 on the east (n) side. mid_track is the side's mid node
# track in channel b, and out_track and decision_track are the tracks in channel c on which the
# side's output and decision lines cross the axis.
# West roles: latch xm4 and xm6, sense xm12 and xm13, buffer xm14 and xm15, entry xm23 and xm20,
# keep xm22 and xm21, clear xm10, precharge xm8, clock xm28 and xm30, decide xm29 and xm31,
# drive xm33 and xm32. The east side holds their mirrors, xm5 to xm39.
proc half {side s mid_track out_track decision_track} {
    global nfet pfet columns drivers row2_top row3_bottom row4_top row5_bottom port_edge top_rail
    foreach channel {b c d e f} {
        foreach k {0 1 2 3 4 5} {
            upvar #0 $channel$k $channel$k
        }
    }
    set column [lmap x $columns {expr {$s * $x}}]
    set driver [lmap x $drivers {expr {$s * $x}}]

    # latch and buffer nfets
    finger latch_n_$side $nfet [lindex $column 3] $row2_top 1 up
    finger sense_n_$side $nfet [lindex $column 4] $row2_top 0.42 up
    finger buffer_n_$side $nfet [lindex $column 5] $row2_top 0.42 up
    finger entry_n_$side $nfet [lindex $column 6] $row2_top 1 up
    finger keep_n_$side $nfet [lindex $column 7] $row2_top 1 up

    # latch, precharge and buffer pfets
    finger clear_p_$side $pfet [lindex $column 1] $row3_bottom 0.5 down
    finger precharge_p_$side $pfet [lindex $column 2] $row3_bottom 1 down
    finger latch_p_$side $pfet [lindex $column 3] $row3_bottom 1 down
    finger sense_p_$side $pfet [lindex $column 4] $row3_bottom 0.84 down
    finger buffer_p_$side $pfet [lindex $column 5] $row3_bottom 0.84 down
    finger entry_p_$side $pfet [lindex $column 6] $row3_bottom 0.5 down
    finger keep_p_$side $pfet [lindex $column 7] $row3_bottom 0.5 down

    # driver pfets and nfets
    finger clock_p_$side $pfet [lindex $driver 3] $row4_top 4 up
    finger decide_p_$side $pfet [lindex $driver 2] $row4_top 4 up
    finger drive_p_$side $pfet [lindex $driver 1] $row4_top 3.5 up
    finger clock_n_$side $nfet [lindex $driver 3] $row5_bottom 2 down
    finger decide_n_$side $nfet [lindex $driver 2] $row5_bottom 2 down
    finger drive_n_$side $nfet [lindex $driver 1] $row5_bottom 2.5 down

    foreach {lower upper} {latch_n latch_p sense_n sense_p buffer_n buffer_p entry_n entry_p keep_n keep_p
            clock_p clock_n decide_p decide_n drive_p drive_n} {
        gate_line ${lower}_$side ${upper}_$side
    }

    # m3 lines: out, mid, sense, set, decision, driver gate and driver output
    set out_x [expr {$s * 2.75}]
    set mid_x [expr {$s * 1.3}]
    set sense_x [expr {$s * 5.35}]
    set set_x [expr {$s * 6.65}]
    set decision_x [expr {$s * 9.4}]
    set gate_x [expr {$s * 3.25}]
    set output_x [expr {$s * 1.95}]
    spine $out_x [list $b4 $out_track $d0]
    spine $mid_x [list $mid_track $d0]
    spine $sense_x [list $b4 $c2 $d0]
    spine $set_x [list $b5 $c2 $d1]
    spine $decision_x [list $b5 $decision_track $d0 $e1]
    spine $gate_x [list $d3 $e2 $f1]
    spine $output_x [list $d3 $f2]

    # channel b
    wire $b4 latch_n_$side.i $out_x
    wire $b4 sense_n_$side.i $sense_x
    wire $b4 [list entry_n_$side.o keep_n_$side.i]
    wire $b5 buffer_n_$side.i $set_x
    wire $b5 keep_n_$side.o $decision_x

    # channel c
    wire $c2 buffer_n_$side.g $sense_x
    wire $c2 entry_n_$side.g $set_x

    # channel d
    wire $d0 clear_p_$side.o $mid_x
    wire $d0 [list precharge_p_$side.o latch_p_$side.i] $out_x
    wire $d0 sense_p_$side.i $sense_x
    wire $d1 buffer_p_$side.i $set_x
    wire $d0 [list entry_p_$side.o keep_p_$side.i] $decision_x
    wire $d3 [list clock_p_$side.i decide_p_$side.o] $gate_x
    wire $d3 drive_p_$side.o $output_x

    # channels e and f
    wire $e2 drive_n_$side.g $gate_x
    wire $f0 [list clock_n_$side.i decide_n_$side.o]
    wire $f1 clock_n_$side.o [list $gate_x [expr {$s * $port_edge}]]
    wire $f2 drive_n_$side.o [list $output_x [expr {$s * $port_edge}]]
    to_rail decide_n_$side.i $top_rail
    to_rail drive_n_$side.i $top_rail
}

half w -1 $b3 $c1 $c0
half e 1 $b2 $c3 $c4

# Wiring across the axis

# channel a: p1, inn and inp
wire $a0 {tail_w.g tail_e.g} [list 0 -$port_edge]
wire $a1 {pair_b_w.g pair_b_e.g} $port_edge
wire $a2 {pair_a_w.g pair_a_e.g} -$port_edge
spine 0 [list $a0 $c5]

# channel b: tail, supply, midn and midp
wire $b0 {pair_b_w.o pair_b_e.o pair_a_w.i pair_a_e.i tail_w.i tail_e.i}
wire $b1 {tail_w.o tail_e.o sense_n_w.o sense_n_e.o buffer_n_w.o buffer_n_e.o entry_n_w.i entry_n_e.i} \
    [list -$edge $edge]
contact via1 -$edge $b1
contact via1 $edge $b1
# midn's track is carried on to -2.02 um, so that it runs as long as midp's.
wire $b2 {pair_b_w.i pair_b_e.i latch_n_e.o} {1.3 -2.02}
wire $b3 {pair_a_w.o pair_a_e.o latch_n_w.o} -1.3

# channel c: p1, and the cross-coupled outp, outn, decision and decision_b
# Each output line has one decision line beside it, and p1 runs above them all, where the
# precharge gates reach it without crossing outn alone. Both outputs then see the same coupling.
wire $c5 {clear_p_w.g precharge_p_w.g clear_p_e.g precharge_p_e.g} 0
wire $c1 {sense_n_w.g latch_n_e.g} -2.75
wire $c3 {latch_n_w.g sense_n_e.g} 2.75
wire $c0 keep_n_e.g -9.4
wire $c4 keep_n_w.g 9.4

# channel d: supply and bit
set supply {}
foreach side {w e} {
    foreach reference {clear_p.i precharge_p.i latch_p.o sense_p.o buffer_p.o entry_p.i keep_p.o
            clock_p.o decide_p.i drive_p.i} {
        lassign [split $reference .] name strip
        lappend supply ${name}_$side.$strip
    }
}
wire $d2 [list {*}$supply bit_p.i] [list -$edge $edge]
contact via1 -$edge $d2
contact via1 $edge $d2
wire $d3 bit_p.o 0.6
spine 0.6 [list $d3 $f3]

# channels e and f: p2d, decision, decision_b and bit
wire $e0 {clock_n_w.g clock_n_e.g} -$port_edge
wire $e1 decide_n_w.g -9.4
wire $e1 {bit_n.g decide_n_e.g} 9.4
wire $f3 bit_n.o [list 0.6 $port_edge]
to_rail bit_n.i $top_rail

# Wells, taps and rails

paint_rect nwell -10.45 14.9 10.45 24.2
foreach x [list -$edge $edge] {
    set x1 [expr {$x - 0.085}]
    set x2 [expr {$x + 0.085}]
    tap_strip p $x1 -0.085 $x2 10.4
    tap_strip n $x1 15.3 $x2 23.8
    tap_strip p $x1 26.6 $x2 [expr {$top_rail + 0.085}]
}
foreach y [list 0 $top_rail] {
    tap_strip p -10.085 [expr {$y - 0.085}] 10.085 [expr {$y + 0.085}]
    paint_rect m1 [expr {-$strap_x - 0.3}] [expr {$y - 0.3}] [expr {$strap_x + 0.3}] [expr {$y + 0.3}]
}

# both rails joined on m3 at each side
foreach x [list -$strap_x $strap_x] {
    foreach y [list 0 $top_rail] {
        contact via1 $x $y
        contact via2 $x $y
    }
    paint_rect m3 [expr {$x - 0.2}] -0.2 [expr {$x + 0.2}] [expr {$top_rail + 0.2}]
}

# Ports

proc edge_port {name x y index} {
    set x2 [expr {$x > 0 ? $x - 0.6 : $x + 0.6}]
    add_port $name m2 [expr {min($x, $x2)}] [expr {$y - 0.2}] [expr {max($x, $x2)}] [expr {$y + 0.2}] $index
}

add_port vdd m1 [expr {-$edge - 0.2}] 19.6 [expr {-$edge + 0.2}] 20.2 1
add_port vss m1 [expr {-$strap_x - 0.3}] -0.3 [expr {-$strap_x + 0.3}] 0.3 2
edge_port inp -$port_edge $a2 3
edge_port inn $port_edge $a1 4
edge_port p1 -$port_edge $a0 5
edge_port p1b -$port_edge $c2 6
edge_port p2d -$port_edge $e0 7
edge_port p2db $port_edge $c2 8
edge_port fp -$port_edge $f2 9
edge_port fpb -$port_edge $f1 10
edge_port fn $port_edge $f2 11
edge_port fnb $port_edge $f1 12
edge_port bit $port_edge $f3 13

end_cell comparator
quit -noprompt
