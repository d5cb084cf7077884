# Procedures of the MIM unit arrays; the script sets the pitches and the unit's offsets first

proc unit_x {column} {
    global pitch_x
    return [expr {$column * $pitch_x}]
}

proc unit_y {row} {
    global pitch_y
    return [expr {$row * $pitch_y}]
}

proc gap_y {row} {
    global pitch_y
    return [expr {[unit_y $row] + $pitch_y / 2.0}]
}

# m4 piece from a top plate into the row gap above (side 1) or below (side -1), with a via4
proc top_tab {column row side} {
    global cap_x plate_half via4_size
    set x [expr {[unit_x $column] + $cap_x}]
    set edge [expr {[unit_y $row] + $side * $plate_half}]
    set gap [expr {$side > 0 ? [gap_y $row] : [gap_y [expr {$row - 1}]]}]
    set half [expr {$via4_size / 2.0}]
    paint_rect m4 [expr {$x - $half}] [expr {min($edge, $gap)}] [expr {$x + $half}] [expr {max($edge, $gap)}]
    contact via4 $x $gap $via4_size $via4_size
}

# m5 strap along a row gap between two x positions
proc gap_strap {row x1 x2} {
    global m5_width
    set y [gap_y $row]
    set half [expr {$m5_width / 2.0}]
    paint_rect m5 $x1 [expr {$y - $half}] $x2 [expr {$y + $half}]
}

# bottom plates joined along rows on met3
proc join_bottom_plates {} {
    global columns rows pitch_x bottom_half_x bottom_half_y
    for {set row 0} {$row < $rows} {incr row} {
        for {set column 0} {$column < $columns - 1} {incr column} {
            if {[role $column $row] ne [role [expr {$column + 1}] $row]} continue
            set x [unit_x $column]
            set y [unit_y $row]
            paint_rect m3 [expr {$x + $bottom_half_x}] [expr {$y - $bottom_half_y}] \
                [expr {$x + $pitch_x - $bottom_half_x}] [expr {$y + $bottom_half_y}]
        }
    }
}

# dummy plates shorted
proc short_dummy_plates {} {
    global columns rows plate_right strip_x
    for {set column 0} {$column < $columns} {incr column} {
        for {set row 0} {$row < $rows} {incr row} {
            if {[role $column $row] ne "dummy"} continue
            set x [unit_x $column]
            set y [unit_y $row]
            paint_rect m4 [expr {$x + $plate_right}] [expr {$y - 1.0}] [expr {$x + $strip_x}] [expr {$y + 1.0}]
        }
    }
}

# ring outline and port edge
proc ring_outline {} {
    global columns rows bottom_half_x bottom_half_y ring_gap ring_metal ring_left ring_right ring_bottom ring_top edge
    set ring_left [expr {[unit_x 0] - $bottom_half_x - $ring_gap}]
    set ring_right [expr {[unit_x [expr {$columns - 1}]] + $bottom_half_x + $ring_gap}]
    set ring_bottom [expr {[unit_y 0] - $bottom_half_y - $ring_gap}]
    set ring_top [expr {[unit_y [expr {$rows - 1}]] + $bottom_half_y + $ring_gap}]
    set edge [expr {$ring_right + $ring_metal / 2.0 + 1.0}]
}

# substrate ring
proc substrate_ring {} {
    global ring_left ring_right ring_bottom ring_top ring_metal half
    set_box $ring_left $ring_bottom $ring_right $ring_top
    sky130::subconn_guard_draw
    set half [expr {$ring_metal / 2.0}]
    paint_rect m1 [expr {$ring_left - $half}] [expr {$ring_bottom - $half}] [expr {$ring_right + $half}] [expr {$ring_bottom + $half}]
    paint_rect m1 [expr {$ring_left - $half}] [expr {$ring_top - $half}] [expr {$ring_right + $half}] [expr {$ring_top + $half}]
    paint_rect m1 [expr {$ring_left - $half}] [expr {$ring_bottom - $half}] [expr {$ring_left + $half}] [expr {$ring_top + $half}]
    paint_rect m1 [expr {$ring_right - $half}] [expr {$ring_bottom - $half}] [expr {$ring_right + $half}] [expr {$ring_top + $half}]
    contact mcon [expr {($ring_left + $ring_right) / 2.0}] $ring_bottom [expr {$ring_right - $ring_left - 0.6}] 0.17
    contact mcon [expr {($ring_left + $ring_right) / 2.0}] $ring_top [expr {$ring_right - $ring_left - 0.6}] 0.17
    contact mcon $ring_left [expr {($ring_bottom + $ring_top) / 2.0}] 0.17 [expr {$ring_top - $ring_bottom - 0.6}]
    contact mcon $ring_right [expr {($ring_bottom + $ring_top) / 2.0}] 0.17 [expr {$ring_top - $ring_bottom - 0.6}]
}

# dummies tied to the ring
proc tie_dummies {} {
    global columns rows bottom_half_y ring_bottom ring_top
    foreach row [list 0 [expr {$rows - 1}]] ring_y [list $ring_bottom $ring_top] {
        for {set column 0} {$column < $columns} {incr column} {
            set x [unit_x $column]
            set y [unit_y $row]
            set plate_edge [expr {$row == 0 ? $y - $bottom_half_y : $y + $bottom_half_y}]
            paint_rect m3 [expr {$x - 1.0}] [expr {min($plate_edge, $ring_y)}] [expr {$x + 1.0}] [expr {max($plate_edge, $ring_y)}]
            contact via2 [expr {$x - 0.5}] $ring_y 0.4 0.4
            paint_rect m2 [expr {$x - 0.8}] [expr {$ring_y - 0.3}] [expr {$x + 0.8}] [expr {$ring_y + 0.3}]
            contact via1 [expr {$x + 0.5}] $ring_y 0.4 0.4
        }
    }
}
