# Switch network of the second integrator
source layout/common.tcl

begin_cell sw2

# m1 gate bar beside a device, 0.2 um off the diffusion edge (side 1 above, -1 below)
proc gate_bar {edge side x1 x2} {
    set near [expr {$edge + $side * 0.2}]
    set far [expr {$edge + $side * 0.6}]
    paint_rect m1 $x1 [expr {min($near, $far)}] $x2 [expr {max($near, $far)}]
    return [expr {($near + $far) / 2}]
}

# Tap diffusion and li cover the whole rectangle, with the contacts 0.4 um short of each end.
proc tap_strip {kind x1 y1 x2 y2} {
    set contact [list [expr {$x1 + 0.4}] $y1 [expr {$x2 - 0.4}] $y2]
    paint_rect ${kind}sd $x1 $y1 $x2 $y2
    paint_rect li $x1 $y1 $x2 $y2
    paint_rect m1 $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]
    paint_rect ${kind}sc {*}$contact
    paint_rect mcon {*}$contact
}

# Floorplan
# The nfets hang from a common diffusion edge above the phase lines and the pfets stand on one
# below them, with every gate contacted on the line side. Source and drain strips run away from
# the lines on m1 to a track of their net.
set west 0
set east 26.2
set nfet_edge 11.5
set pfet_edge 0.0
set vss_y 22.3
set vdd_y -11.8
set columns {1.6 4.0 6.4 8.8 11.6 14.6 17.4 19.8 22.2 24.6}
set top_tracks {19.3 20.0 20.7 21.4}
set bottom_tracks {-8.8 -9.5 -10.2 -10.9}

# track level of each net above the nfets and below the pfets
set top_level {vg 0 y1 0 vrefp 0 vrefn 0 c3b 1 c3da 1 vcmi 2 c3a 2 out 2 vagnd 3}
set bottom_level {y1 0 vrefp 0 vrefn 0 c3da 1 c3a 2 out 2 vagnd 3}

# phase lines, pfet gates lowest
set lines {p1db p2db fpb fnb rstb p1b p2b p1d p2d fp fn rst p1 p2}
set k 0
foreach line $lines {
    set line_y($line) [expr {1.3 + 0.7 * $k}]
    paint_rect m2 $west [expr {$line_y($line) - 0.2}] $east [expr {$line_y($line) + 0.2}]
    incr k
}

# Switches
# name, column, offset, finger width, length, fingers, gate line, strip nets from the west
# xpy and xpa are drawn as two single fingers apart, because two 0.15 um fingers on one
# diffusion cannot both have their gate contact on the line side.
set nfet sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set nfets {
    xndm 0 0 0.5 0.15 1 p2b {vg vg}
    xnvg 1 0 1 0.15 1 p2 {vg c3b}
    xnrv 2 0 1 0.15 1 rst {vg vcmi}
    xncm 3 0 2 0.15 1 p1 {vcmi c3b}
    xny 4 0 7 0.5 2 p1d {y1 c3a y1}
    xna 5 0 6 0.5 2 p2d {vagnd c3a vagnd}
    xnda 6 0 6 0.5 1 p1d {vagnd c3da}
    xnrp 7 0 1 0.15 1 fp {c3da vrefp}
    xnrn 8 0 3 0.15 1 fn {c3da vrefn}
    xnro 9 0 2 0.15 1 rst {out vagnd}
}
set pfets {
    xpy 4 -0.6 8 0.15 1 p1db {y1 c3a}
    xpy 4 0.6 8 0.15 1 p1db {c3a y1}
    xpa 5 -0.6 8 0.15 1 p2db {vagnd c3a}
    xpa 5 0.6 8 0.15 1 p2db {c3a vagnd}
    xpda 6 0 8 0.15 1 p1db {vagnd c3da}
    xprp 7 0 8 0.15 1 fpb {c3da vrefp}
    xprn 8 0 1 0.15 1 fnb {c3da vrefn}
    xpro 9 0 4 0.15 1 rstb {out vagnd}
}

foreach {type list edge side levels tracks} [list $nfet $nfets $nfet_edge 1 $top_level $top_tracks \
        $pfet $pfets $pfet_edge -1 $bottom_level $bottom_tracks] {
    set far_side [expr {$side > 0 ? "top" : "bottom"}]
    foreach {name column offset width length fingers line nets} $list {
        set x [expr {[lindex $columns $column] + $offset}]
        set y [expr {$edge + $side * $width / 2.0}]
        set gate_side [expr {$side > 0 ? {topc 0 botc 1} : {topc 1 botc 0}}]
        place_device $type $x $y [list w $width l $length nf $fingers guard 0 {*}$gate_side]

        # strips out to their tracks
        set pitch [expr {$length + 2 * [dict get $sky130::ruleset gate_to_diffcont]}]
        set k 0
        foreach net $nets {
            set strip_x [expr {$x + ($k - $fingers / 2.0) * $pitch}]
            set track_y [lindex $tracks [dict get $levels $net]]
            set far [expr {$edge + $side * $width}]
            paint_rect m1 [expr {$strip_x - 0.115}] [expr {min($far, $track_y)}] \
                [expr {$strip_x + 0.115}] [expr {max($far, $track_y)}]
            contact via1 $strip_x $track_y
            if {$k > 0 && $net eq [lindex $nets [expr {$k - 1}]]} {
                paint_rect m1 [expr {$strip_x - $pitch}] [expr {$track_y - 0.165}] $strip_x [expr {$track_y + 0.165}]
            }
            lappend reach($far_side,$net) $strip_x
            incr k
        }

        # gate to its phase line
        set half [expr {max($fingers * $pitch / 2.0 - 0.1, 0.2)}]
        set bar_y [gate_bar $edge [expr {-$side}] [expr {$x - $half}] [expr {$x + $half}]]
        paint_rect m1 [expr {$x - 0.13}] [expr {min($bar_y, $line_y($line))}] \
            [expr {$x + 0.13}] [expr {max($bar_y, $line_y($line))}]
        contact via1 $x $line_y($line)
    }
}

# Joins between the two sides on m3
set joins {y1 10.6 c3a 13.1 vagnd 16.0 c3da 18.6 vrefp 21.0 vrefn 23.4 out 25.6}
dict for {net x} $joins {
    set top_y [lindex $top_tracks [dict get $top_level $net]]
    set bottom_y [lindex $bottom_tracks [dict get $bottom_level $net]]
    paint_rect m3 [expr {$x - 0.2}] [expr {$bottom_y - 0.2}] [expr {$x + 0.2}] [expr {$top_y + 0.2}]
    contact via2 $x $top_y
    contact via2 $x $bottom_y
    lappend reach(top,$net) $x
    lappend reach(bottom,$net) $x
}

# vg and c3b reach the west edge, next to the caps2 top plates
lappend reach(top,vg) [expr {$west + 0.2}]
lappend reach(top,c3b) [expr {$west + 0.2}]

# Tracks
foreach {side levels tracks} [list top $top_level $top_tracks bottom $bottom_level $bottom_tracks] {
    dict for {net level} $levels {
        set xs [lsort -real $reach($side,$net)]
        set y [lindex $tracks $level]
        paint_rect m2 [expr {[lindex $xs 0] - 0.2}] [expr {$y - 0.2}] [expr {[lindex $xs end] + 0.2}] [expr {$y + 0.2}]
        set track_x($side,$net) [lindex $xs 0]
    }
}

# Rails and well
tap_strip p [expr {$west + 0.4}] [expr {$vss_y - 0.085}] [expr {$east - 0.4}] [expr {$vss_y + 0.085}]
paint_rect m1 $west [expr {$vss_y - 0.3}] $east [expr {$vss_y + 0.3}]
tap_strip n [expr {$west + 0.4}] [expr {$vdd_y - 0.085}] [expr {$east - 0.4}] [expr {$vdd_y + 0.085}]
paint_rect m1 $west [expr {$vdd_y - 0.3}] $east [expr {$vdd_y + 0.3}]
paint_rect nwell $west [expr {$vdd_y - 0.6}] $east 0.9

# Ports in schematic order
add_port vdd m1 $west [expr {$vdd_y - 0.3}] [expr {$west + 0.6}] [expr {$vdd_y + 0.3}] 1
add_port vss m1 $west [expr {$vss_y - 0.3}] [expr {$west + 0.6}] [expr {$vss_y + 0.3}] 2
set index 3
foreach {net side} {y1 bottom vrefp bottom vrefn bottom vcmi top vagnd bottom c3a bottom c3da bottom \
        c3b top vg top out bottom} {
    set levels [expr {$side eq "top" ? $top_level : $bottom_level}]
    set tracks [expr {$side eq "top" ? $top_tracks : $bottom_tracks}]
    set x [expr {$track_x($side,$net) - 0.2}]
    set y [lindex $tracks [dict get $levels $net]]
    add_port $net m2 $x [expr {$y - 0.2}] [expr {$x + 0.4}] [expr {$y + 0.2}] $index
    incr index
}
foreach line {p1 p1b p1d p1db p2 p2b p2d p2db fp fpb fn fnb rst rstb} {
    add_port $line m2 $west [expr {$line_y($line) - 0.2}] [expr {$west + 0.6}] [expr {$line_y($line) + 0.2}] $index
    incr index
}

end_cell sw2
quit -noprompt
