# caps1: MIM array of the first integrator
source layout/common.tcl
source layout/mim_array.tcl

begin_cell caps1

# Grid and unit geometry
# Units sit on an 8 x 6 grid (columns 0-7, rows 0-5). The outer ring and the four inner
# corners are dummies, C1 is the 2 x 2 block at the centre and C2 the 16 units around it.
set columns 8
set rows 6
set pitch_x 16.6
set pitch_y 16.0
set unit_params {w 13.54 l 13.54}

# Offsets from a unit's centre, as the kit's generator draws it (um)
set cap_x -0.73
set plate_right 5.845
set plate_half 6.575
set strip_x 7.44
set strip_half 6.91
set bottom_half_x 7.70
set bottom_half_y 6.97

# Wires, vias and ring
set bridge_half 0.26
set track 0.6
set m5_width 1.6
set via4_size 1.18
set strap_overhang [expr {$via4_size / 2.0 + 0.12}]
set ring_gap 1.2
set ring_metal 0.8

proc role {column row} {
    global columns rows
    if {$column == 0 || $row == 0 || $column == $columns - 1 || $row == $rows - 1} {
        return dummy
    }
    if {($column == 1 || $column == $columns - 2) && ($row == 1 || $row == $rows - 2)} {
        return dummy
    }
    if {($column == 3 || $column == 4) && ($row == 2 || $row == 3)} {
        return c1
    }
    return c2
}

# Units
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows} {incr row} {
        place_device sky130_fd_pr__cap_mim_m3_1 [unit_x $column] [unit_y $row] $unit_params
    }
}

# Bottom plates joined along rows on met3
join_bottom_plates

# Top plates joined along columns on met4
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows - 1} {incr row} {
        set here [role $column $row]
        if {$here eq "dummy" || $here ne [role $column [expr {$row + 1}]]} continue
        set x [expr {[unit_x $column] + $cap_x}]
        set y [unit_y $row]
        paint_rect m4 [expr {$x - $bridge_half}] [expr {$y + $plate_half}] \
            [expr {$x + $bridge_half}] [expr {$y + $pitch_y - $plate_half}]
    }
}

# Bottom-plate contacts joined along columns on met4
# C2's halves meet only on the west side, away from the C1 top-plate strap in the middle gap.
set strip_joins {{2 1} {2 3} {5 1} {5 3} {1 2} {2 2}}
for {set column 0} {$column < $columns} {incr column} {
    for {set row 0} {$row < $rows - 1} {incr row} {
        if {[role $column $row] eq "dummy" && [role $column [expr {$row + 1}]] eq "dummy"} {
            lappend strip_joins [list $column $row]
        }
    }
}
foreach join $strip_joins {
    lassign $join column row
    set x [expr {[unit_x $column] + $strip_x}]
    set y [unit_y $row]
    paint_rect m4 [expr {$x - $bridge_half}] [expr {$y + $strip_half}] \
        [expr {$x + $bridge_half}] [expr {$y + $pitch_y - $strip_half}]
}

# Dummy plates shorted
short_dummy_plates

# Ring outline and port edge
ring_outline

# vg straps
# Rows 1 and 4 meet on straps in the outer gaps. The side columns join in the gap above
# row 3, whose east strap also carries vg to the edge.
foreach column {2 3 4 5} {
    top_tab $column 1 -1
    top_tab $column 4 1
}
gap_strap 0 [expr {[unit_x 2] + $cap_x - $strap_overhang}] [expr {[unit_x 5] + $cap_x + $strap_overhang}]
gap_strap 4 [expr {[unit_x 2] + $cap_x - $strap_overhang}] [expr {[unit_x 5] + $cap_x + $strap_overhang}]
top_tab 1 3 1
top_tab 6 3 1
contact via4 [expr {[unit_x 2] + $cap_x}] [gap_y 3] $via4_size $via4_size
contact via4 [expr {[unit_x 5] + $cap_x}] [gap_y 3] $via4_size $via4_size
gap_strap 3 [expr {[unit_x 1] + $cap_x - $strap_overhang}] [expr {[unit_x 2] + $cap_x + $strap_overhang}]
gap_strap 3 [expr {[unit_x 5] + $cap_x - $strap_overhang}] $edge

# c1b strap in the middle gap
foreach column {3 4} {
    contact via4 [expr {[unit_x $column] + $cap_x}] [gap_y 2] $via4_size $via4_size
}
gap_strap 2 [expr {[unit_x 3] + $cap_x - $strap_overhang}] $edge

# Bottom-plate tracks on met2
# c1a runs under C2's bottom plates, which shield vg from it.
set via2_x 6.59
foreach row {2 3} {
    contact via2 [expr {[unit_x 4] + $via2_x}] [unit_y $row] $track $track
}
set x [expr {[unit_x 4] + $via2_x}]
paint_rect m2 [expr {$x - $track / 2.0}] [unit_y 2] [expr {$x + $track / 2.0}] [unit_y 3]
paint_rect m2 $x [expr {[unit_y 2] - $track / 2.0}] $edge [expr {[unit_y 2] + $track / 2.0}]
set x [expr {[unit_x 5] + $via2_x}]
contact via2 $x [unit_y 1] $track $track
paint_rect m2 $x [expr {[unit_y 1] - $track / 2.0}] $edge [expr {[unit_y 1] + $track / 2.0}]

# Substrate ring
substrate_ring

# Dummies tied to the ring
tie_dummies

# Output load
# It is drawn below the ring to leave the array's matching alone. Its bottom plate shares the
# ring tie of dummy column 7, and its top plate climbs the east edge to out's track.
set load_params {w 7 l 7}
set load_half_y 3.7
set load_plate_half 3.305
set load_x [unit_x [expr {$columns - 1}]]
set load_y [expr {$ring_bottom - $ring_metal / 2.0 - 0.5 - $load_half_y}]
place_device sky130_fd_pr__cap_mim_m3_1 $load_x $load_y $load_params
paint_rect m3 [expr {$load_x - 1.0}] [expr {$load_y + $load_half_y}] [expr {$load_x + 1.0}] $ring_bottom
set x [expr {$load_x + $cap_x}]
set y [expr {$load_y + $load_half_y + $track}]
set riser_x [expr {$edge - $track}]
paint_rect m4 [expr {$x - $track / 2.0}] [expr {$load_y + $load_plate_half - $track}] \
    [expr {$x + $track / 2.0}] [expr {$y + $track / 2.0}]
paint_rect m4 [expr {$x - $track / 2.0}] [expr {$y - $track / 2.0}] \
    [expr {$riser_x + $track / 2.0}] [expr {$y + $track / 2.0}]
set via3_y [expr {[unit_y 1] - 0.8}]
paint_rect m4 [expr {$riser_x - $track / 2.0}] [expr {$y - $track / 2.0}] \
    [expr {$riser_x + $track / 2.0}] $via3_y
contact via3 $riser_x $via3_y
paint_rect m3 [expr {$riser_x - $track / 2.0}] [expr {$via3_y - $track / 2.0}] \
    [expr {$riser_x + $track / 2.0}] [expr {[unit_y 1] + $track / 2.0}]
contact via2 $riser_x [unit_y 1]

# Ports
set port_left [expr {$edge - 1.0}]
add_port c1a m2 $port_left [expr {[unit_y 2] - $track / 2.0}] $edge [expr {[unit_y 2] + $track / 2.0}] 1
add_port c1b m5 [expr {$edge - $m5_width}] [expr {[gap_y 2] - $m5_width / 2.0}] $edge [expr {[gap_y 2] + $m5_width / 2.0}] 2
add_port vg m5 [expr {$edge - $m5_width}] [expr {[gap_y 3] - $m5_width / 2.0}] $edge [expr {[gap_y 3] + $m5_width / 2.0}] 3
add_port out m2 $port_left [expr {[unit_y 1] - $track / 2.0}] $edge [expr {[unit_y 1] + $track / 2.0}] 4
add_port vss m1 [expr {$ring_right - $half}] [expr {[unit_y 0] - 1.0}] $edge [expr {[unit_y 0] + 1.0}] 5

end_cell caps1
quit -noprompt
