# Cascode bias generator of the two OTAs
source layout/common.tcl
source layout/single_finger.tcl

set pfet_model sky130_fd_pr__pfet_01v8_lvt

set rails {vdd vss}
set track_pitch 0.7
set ring_gap 0.4

# Columns, from the west
# The nfets of the mirror are unit fingers of the OTA sinks (3.75/3), all with the drain on
# the west stripe, and xmref is two of them. Each pfet sits 1 um east of the nfet above it,
# which keeps the two gate lines and the drain lines apart.
set columns {
    {{3.75 3 ibias vss ibias} {3.4 1 vbp vdd vbp}}
    {{3.75 3 ibias vss ibias} {2.5 1 vbnc vdd vbp}}
    {{3.75 3 vbp vss vbn} {0.8 1 vbpc vdd vbpc}}
    {{2.5 3 vbpc vss vbn} {}}
    {{0.42 1 ibias vbn vdd} {}}
    {{0.42 2.5 vbnc vss vbnc} {}}
}
set pfet_shift 1.0

set tracks {vbpc vbp vbnc vbn ibias}
set ports {vdd vss ibias vbn vbnc vbp vbpc}

set channel_bottom 0.0
set channel_top [expr {0.8 + [llength $tracks] * $track_pitch}]
set vss_y [expr {$channel_top + 5.8}]
set vdd_y [expr {$channel_bottom - 5.6}]
set k 0
foreach net $tracks {
    set track_y($net) [expr {$channel_bottom + 0.8 + $k * $track_pitch}]
    incr k
}

begin_cell bias

# Devices
set verticals {}
set west 0.0
set x $west
foreach column $columns {
    lassign $column nspec pspec
    set half [expr {[lindex $nspec 1] / 2.0 + 0.8}]
    set x [expr {$x + $ring_gap + $half}]
    place_mos n $x $nspec
    if {$pspec ne ""} {
        place_mos p [expr {$x + $pfet_shift}] $pspec
    }
    set x [expr {$x + $half}]
}
set east [expr {$x + $ring_gap}]

# Lines to the tracks
foreach item $verticals {
    lassign $item layer x y net
    line_to_track $layer $x $y $track_y($net)
}
foreach net $tracks {
    paint_rect m2 $west [expr {$track_y($net) - 0.15}] $east [expr {$track_y($net) + 0.15}]
}

well_and_rails

edge_ports

end_cell bias
quit -noprompt
