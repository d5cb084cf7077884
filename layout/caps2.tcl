# caps2: MIM array of the second integrator
source layout/common.tcl
source layout/mim_array.tcl

begin_cell caps2

# Grid and unit geometry
# Units sit on a 9 x 3 grid. The middle row holds C4 C4 C3 C3d C3 C4 C4 and every other unit is
# a dummy.
set columns 9
set rows 3
set pitch_x 14.1
set pitch_y 13.5
set unit_params {w 11.03 l 11.03}
set active_roles {c4 c4 c3 c3d c3 c4 c4}

# Offsets from a unit's centre, as the kit's generator draws it (um)
set cap_x -0.73
set plate_right 4.59
set plate_half 5.32
set strip_x 6.185
set strip_half 5.655
set bottom_half_x 6.445
set bottom_half_y 5.715

# Wires, vias and ring
set bridge_half 0.26
set track 0.6
set via2_x 5.4
set m5_width 1.6
set via4_size 1.18
set strap_overhang [expr {$via4_size / 2.0 + 0.12}]
set ring_gap 1.2
set ring_metal 0.8

proc role {column row} {
    global columns active_roles
    if {$row != 1 || $column == 0 || $column == $columns - 1} {
        return dummy
    }
    return [lindex $active_roles [expr {$column - 1}]]
}

# Units
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        place_device sky130_fd_pr__cap_mim_m3_1 [unit_x $column] [unit_y $row] $unit_params
    }
}

# Bottom plates joined along rows on met3
join_bottom_plates

# Dummy bottom-plate contacts joined down the end columns on met4
foreach column [list 0 [expr {$columns - 1}]] {
    for {set row 0} {$row < $rows - 1} {incr row} {
        set x [expr {[unit_x $column] + $strip_x}]
        set y [unit_y $row]
        paint_rect m4 [expr {$x - $bridge_half}] [expr {$y + $strip_half}] \
            [expr {$x + $bridge_half}] [expr {$y + $pitch_y - $strip_half}]
    }
}

# Dummy plates shorted
short_dummy_plates

# Ring outline and port edge
ring_outline

# Top-plate straps
# C3 and C3d share the strap in the gap above the row, C4 the one below.
set c3b_start [expr {[unit_x 3] + $cap_x - $strap_overhang}]
set vg_start [expr {[unit_x 1] + $cap_x - $strap_overhang}]
foreach column {3 4 5} {
    top_tab $column 1 1
}
foreach column {1 2 6 7} {
    top_tab $column 1 -1
}
gap_strap 1 $c3b_start $edge
gap_strap 0 $vg_start $edge

# Bottom-plate tracks on met2, under the row
set tracks [list c3a -2.0 {3 5} c3da 0.0 {4} out 2.0 {2 6}]
foreach {net offset via_columns} $tracks {
    set y [expr {[unit_y 1] + $offset}]
    foreach column $via_columns {
        contact via2 [expr {[unit_x $column] + $via2_x}] $y $track $track
    }
    set x [expr {[unit_x [lindex $via_columns 0]] + $via2_x}]
    paint_rect m2 [expr {$x - $track / 2.0}] [expr {$y - $track / 2.0}] $edge [expr {$y + $track / 2.0}]
    set track_y($net) $y
}

# Substrate ring
substrate_ring

# Dummies tied to the ring
tie_dummies

# Ports
set port_left [expr {$edge - 1.0}]
foreach {net index} {c3a 1 c3da 2} {
    add_port $net m2 $port_left [expr {$track_y($net) - $track / 2.0}] $edge [expr {$track_y($net) + $track / 2.0}] $index
}
add_port c3b m5 [expr {$edge - $m5_width}] [expr {[gap_y 1] - $m5_width / 2.0}] $edge [expr {[gap_y 1] + $m5_width / 2.0}] 3
add_port vg m5 [expr {$edge - $m5_width}] [expr {[gap_y 0] - $m5_width / 2.0}] $edge [expr {[gap_y 0] + $m5_width / 2.0}] 4
add_port out m2 $port_left [expr {$track_y(out) - $track / 2.0}] $edge [expr {$track_y(out) + $track / 2.0}] 5
add_port vss m1 [expr {$ring_right - $half}] [expr {[unit_y 0] - 1.0}] $edge [expr {[unit_y 0] + 1.0}] 6

end_cell caps2
quit -noprompt
