# Two-phase non-overlapping clock generator
source layout/common.tcl
source layout/single_finger.tcl

set pfet_model sky130_fd_pr__pfet_01v8

set rails {vdd vss}
set track_pitch 0.7
set ring_gap 0.4

# left and right ends of a column about its nfet's centre
proc column_extent {column} {
    lassign $column nspec pspec offset
    set left {}
    set right {}
    foreach spec [list $nspec $pspec] shift [list 0 $offset] {
        if {$spec eq ""} continue
        set half [expr {[lindex $spec 1] / 2.0 + 0.8}]
        lappend left [expr {$shift - $half}]
        lappend right [expr {$shift + $half}]
    }
    list [tcl::mathfunc::min {*}$left] [tcl::mathfunc::max {*}$right]
}

proc place_column {x column} {
    lassign $column nspec pspec offset
    if {$nspec ne ""} {place_mos n $x $nspec}
    if {$pspec ne ""} {place_mos p [expr {$x + $offset}] $pspec}
}

# Columns
# Each entry holds the nfet and the pfet (w l left right gate) and the pfet's shift in um.
# A transmission gate shifts its pfet by one slot pitch, so the two gate lines clear each
# other and the shared stripe drops on one line. The 12 um pfets are two 6 um devices.
set axis {{1 0.15 clkb vss clk} {2.2 0.15 clkb vdd clk} 0}

# phase 1 side, from the axis outwards (to the west)
set phase1 {
    {{2.2 0.15 p1 vss clkb} {6 0.15 p1 stack1 clkb} 0}
    {{} {6 0.15 p1 stack1 clkb} 0}
    {{2.2 0.15 p1 vss p2d} {6 0.15 vdd stack1 p2d} 0}
    {{} {6 0.15 vdd stack1 p2d} 0}
    {{4.4 0.15 p1b stack1b clk} {6 0.15 p1b vdd clk} 0}
    {{4.4 0.15 vss stack1b p2db} {6 0.15 p1b vdd p2db} 0}
    {{0.42 3.5 late1 vss p1} {0.84 0.65 late1 vdd p1} 0}
    {{0.42 2.6 late1b vss p1b} {0.84 1.3 late1b vdd p1b} 0}
    {{1.8 0.15 p1d vss late1} {6 0.15 p1d vdd late1} 0}
    {{1.8 0.15 p1db vss late1b} {6 0.15 p1db vdd late1b} 0}
}

# phase 2 side, its mirror image (to the east)
set phase2 {
    {{2.2 0.15 vss p2 clk} {6 0.15 stack2 p2 clk} 0}
    {{} {6 0.15 stack2 p2 clk} 0}
    {{2.2 0.15 vss p2 p1d} {6 0.15 stack2 vdd p1d} 0}
    {{} {6 0.15 stack2 vdd p1d} 0}
    {{4.4 0.15 stack2b p2b clkb} {6 0.15 vdd p2b clkb} 0}
    {{4.4 0.15 stack2b vss p1db} {6 0.15 vdd p2b p1db} 0}
    {{0.42 0.15 vss late2 p2} {0.84 0.65 vdd late2 p2} 0}
    {{0.42 2.6 vss late2b p2b} {0.84 0.15 vdd late2b p2b} 0}
    {{1.8 0.15 vss p2d late2} {6 0.15 vdd p2d late2} 0}
    {{1.8 0.15 vss p2db late2b} {6 0.15 vdd p2db late2b} 0}
}

# reset master and slave, west of phase 1, from the west
set reset {
    {{0.42 0.15 rst master p2} {0.42 0.15 master rst p2b} 1.04}
    {{0.42 0.15 master_b vss master} {0.84 0.15 master_b vdd master} 0}
    {{0.42 0.15 master_q vss master_b} {0.84 0.15 master_q vdd master_b} 0}
    {{0.42 0.15 master_q master p2b} {0.42 0.15 master master_q p2} 1.04}
    {{0.42 0.15 master_q slave p1} {0.42 0.15 slave master_q p1b} 1.04}
    {{0.8 0.15 rstib vss slave} {2 0.15 rstib vdd slave} 0}
    {{0.8 0.15 rsti vss rstib} {2 0.15 rsti vdd rstib} 0}
    {{0.42 0.15 rsti slave p1b} {0.42 0.15 slave rsti p1} 1.04}
}

# Tracks, from the pfets up
# Nets local to the reset, phase 1 and phase 2 groups share a track.
set tracks {
    rstib rsti p2db p1db p2d p1d p2b p1b p2 p1 clkb clk
    {slave late1b late2b} {master_q late1 late2} {master_b stack1b stack2b}
    {master stack1 stack2} rst
}
set ports {vdd vss clk rst p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib}

set channel_bottom 0.0
set channel_top [expr {0.8 + [llength $tracks] * $track_pitch}]
set vss_y [expr {$channel_top + 6.6}]
set vdd_y [expr {$channel_bottom - 8.3}]
set k 0
foreach row $tracks {
    foreach net $row {
        set track_y($net) [expr {$channel_bottom + 0.8 + $k * $track_pitch}]
    }
    incr k
}

begin_cell clkgen

# Devices
set verticals {}
place_column 0 $axis
lassign [column_extent $axis] west east

# A column and its mirror image take the width of the wider of the two, so the two sides
# stay mirrored where the delay devices differ.
foreach column1 $phase1 column2 $phase2 {
    lassign [column_extent $column1] left1 right1
    lassign [column_extent $column2] left2 right2
    set left [expr {min($left1, -$right2)}]
    set x [expr {$west - $ring_gap - max($right1, -$left2)}]
    place_column $x $column1
    place_column [expr {-$x}] $column2
    set west [expr {$x + $left}]
}
set east [expr {-$west}]
set x [expr {$west - $ring_gap}]
foreach column [lreverse $reset] {
    lassign [column_extent $column] left right
    set x [expr {$x - $right}]
    place_column $x $column
    set x [expr {$x + $left - $ring_gap}]
}
set west [expr {$x - 0.2}]
set east [expr {$east + $ring_gap + 0.2}]

# Lines to the tracks
foreach item $verticals {
    lassign $item layer x y net
    line_to_track $layer $x $y $track_y($net)
    lappend reach($net) $x
    lappend landing($layer,$net) $x
}

# Lines of one net that land close together are joined along the track, so no gap under the
# metal spacing is left between them.
foreach key [array names landing] {
    lassign [split $key ,] layer net
    set xs [lsort -real $landing($key)]
    set half [expr {$layer eq "m3" ? 0.2 : 0.18}]
    foreach x1 [lrange $xs 0 end-1] x2 [lrange $xs 1 end] {
        if {$x2 - $x1 < 1.0} {
            paint_rect $layer $x1 [expr {$track_y($net) - $half}] $x2 [expr {$track_y($net) + $half}]
        }
    }
}

# Tracks
# Ports run the whole width, the others only between their lines.
foreach net [array names track_y] {
    set xs [lsort -real $reach($net)]
    set x1 [expr {[lindex $xs 0] - 0.2}]
    set x2 [expr {[lindex $xs end] + 0.2}]
    if {$net in $ports} {
        set x1 $west
        set x2 $east
    }
    set span($net) [list $x1 $x2]
    paint_rect m2 $x1 [expr {$track_y($net) - 0.15}] $x2 [expr {$track_y($net) + 0.15}]
}
foreach row $tracks {
    set ends [lsort -real -index 0 [lmap net $row {set span($net)}]]
    for {set k 1} {$k < [llength $ends]} {incr k} {
        if {[lindex $ends $k 0] - [lindex $ends [expr {$k - 1}] 1] < 0.3} {
            error "clkgen: nets of track {$row} overlap"
        }
    }
}

well_and_rails

edge_ports

end_cell clkgen
quit -noprompt
