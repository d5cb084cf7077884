# Switch network of the first integrator
source layout/common.tcl

# one switch with its own guard ring, metal on the ring's rail side
proc place_switch {name type x y params} {
    global switch
    set pfet [string match *pfet* $type]
    if {$pfet} {
        set contact pdiffc
        set tap nsubdiffcont
        dict set params viagb 100
    } else {
        set contact ndiffc
        set tap psubdiffcont
        dict set params viagt 100
    }
    place_device $type $x $y $params

    # stripes from the east, gate contacts and ring as drawn
    set area [list [expr {$x - 1.8}] [expr {$y - 7}] [expr {$x + 1.8}] [expr {$y + 7}]]
    set nf [dict get $params nf]
    lassign [layer_bbox $contact {*}$area] left bottom right top
    set pitch [expr {($right - $left - 0.17) / $nf}]
    set stripes {}
    for {set k 0} {$k <= $nf} {incr k} {
        lappend stripes [expr {$right - 0.085 - $k * $pitch}]
    }
    set switch($name) [dict create x $x y $y nf $nf pfet $pfet stripes $stripes \
        gate [layer_bbox polycont {*}$area] ring [layer_bbox $tap {*}$area]]
}

# m2 strap at a level over the even (0) or odd (1) stripes, reaching out to more x
proc strap {name parity level {reach {}}} {
    global switch
    set y [expr {[dict get $switch($name) y] + $level}]
    set span $reach
    set k 0
    foreach x [dict get $switch($name) stripes] {
        if {$k % 2 == $parity} {
            contact via1 $x $y
            lappend span $x
        }
        incr k
    }
    set span [lsort -real $span]
    paint_rect metal2 [expr {[lindex $span 0] - 0.2}] [expr {$y - 0.2}] \
        [expr {[lindex $span end] + 0.2}] [expr {$y + 0.2}]
}

# m3 line from one level to another, with via2 at its ends
proc drop {x y1 y2 {vias {1 1}}} {
    paint_rect metal3 [expr {$x - 0.2}] [expr {min($y1, $y2) - 0.2}] \
        [expr {$x + 0.2}] [expr {max($y1, $y2) + 0.2}]
    if {[lindex $vias 0]} {contact via2 $x $y1}
    if {[lindex $vias 1]} {contact via2 $x $y2}
}

# gate straps and the riser to a phase line
# Both ends of the gates are strapped and joined by m1 over the west side of the
# ring: with several short fingers the kit alternates the contacts between the ends,
# and a lone end contact is below the m1 minimum area.
proc gate_to_line {name line_y} {
    global switch
    set device $switch($name)
    lassign [dict get $device gate] left bottom right top
    set lower [expr {$bottom + 0.085}]
    set upper [expr {$top - 0.085}]
    set near [expr {[dict get $device pfet] ? $upper : $lower}]
    set x [dict get $device x]

    set link [expr {[lindex [dict get $device ring] 0] + 0.085}]
    foreach y [list $lower $upper] {
        paint_rect metal1 [expr {$link - 0.115}] [expr {$y - 0.115}] \
            [expr {$right + 0.06}] [expr {$y + 0.115}]
    }
    paint_rect metal1 [expr {$link - 0.115}] [expr {$lower - 0.115}] \
        [expr {$link + 0.115}] [expr {$upper + 0.115}]

    paint_rect metal1 [expr {$x - 0.13}] [expr {min($near, $line_y)}] \
        [expr {$x + 0.13}] [expr {max($near, $line_y)}]
    contact via1 $x $line_y
}

# m1 from the ring's rail side to a rail
proc tie_ring {name rail_y} {
    global switch
    set device $switch($name)
    set x [dict get $device x]
    lassign [dict get $device ring] left bottom right top
    set side [expr {[dict get $device pfet] ? $bottom + 0.085 : $top - 0.085}]
    paint_rect metal1 [expr {$x - 0.5}] [expr {min($side, $rail_y)}] \
        [expr {$x + 0.5}] [expr {max($side, $rail_y)}]
}

begin_cell sw1

# floorplan
set west 2.2
set east 25.6
set nfet_y 21.0
set pfet_y 0.0
set vss_y 26.5
set vdd_y -7.1
set bottom_edge -7.2
set columns {3.6 6.4 9.2 12.3 16.1 20.2 23.8}

# switches: name, generator, column, row, finger width, length, fingers, gate line
set nfet sky130_fd_pr__nfet_01v8_lvt
set pfet sky130_fd_pr__pfet_01v8
set switches [list \
    xnvg $nfet 0 $nfet_y 8   0.15 1 p2 \
    xnrv $nfet 1 $nfet_y 2   0.15 1 rst \
    xncm $nfet 2 $nfet_y 4   0.15 1 p1 \
    xnrn $nfet 3 $nfet_y 5.5 0.15 2 fn \
    xprn $pfet 3 $pfet_y 2   0.15 1 fnb \
    xnrp $nfet 4 $nfet_y 2   0.15 1 fp \
    xprp $pfet 4 $pfet_y 11  0.15 4 fpb \
    xnin $nfet 5 $nfet_y 7   0.5  2 p1d \
    xpin $pfet 5 $pfet_y 8   0.15 2 p1db \
    xnro $nfet 6 $nfet_y 8   0.5  1 rst \
    xpro $pfet 6 $pfet_y 6   0.15 2 rstb]

foreach {name type column row width length fingers line} $switches {
    place_switch $name $type [lindex $columns $column] $row [list w $width l $length nf $fingers]
}

# phase lines, lowest first
set lines {rstb fnb fpb p1db p1b p2b p1d fp fn rst p1 p2}
set k 0
foreach line $lines {
    set line_y($line) [expr {7.5 + 0.7 * $k}]
    paint_rect metal2 $west [expr {$line_y($line) - 0.2}] $east [expr {$line_y($line) + 0.2}]
    incr k
}
foreach {name type column row width length fingers line} $switches {
    gate_to_line $name $line_y($line)
}

# one n-well over all pfets
lassign [layer_bbox nwell $west [expr {$pfet_y - 8}] $east [expr {$pfet_y + 8}]] left bottom right top
paint_rect nwell $left $bottom $right $top

# rails
paint_rect metal1 $west [expr {$vss_y - 0.3}] $east [expr {$vss_y + 0.3}]
paint_rect metal1 $west [expr {$vdd_y - 0.3}] $east [expr {$vdd_y + 0.3}]
foreach {name type column row width length fingers line} $switches {
    tie_ring $name [expr {$row == $nfet_y ? $vss_y : $vdd_y}]
}

# transmission gates: drain (odd stripes) 0.5 um above the row, source below
foreach {nswitch pswitch column} {xnrn xprn 3 xnrp xprp 4 xnin xpin 5 xnro xpro 6} {
    set x [lindex $columns $column]
    set drain_x [expr {$x - 0.45}]
    set source_x [expr {$x + 0.45}]
    foreach name [list $nswitch $pswitch] {
        strap $name 1 0.5 $drain_x
        strap $name 0 -0.5 $source_x
    }
    drop $drain_x [expr {$nfet_y + 0.5}] [expr {$pfet_y + 0.5}]
    drop $source_x [expr {$nfet_y - 0.5}] $bottom_edge {1 0}
    contact via2 $source_x [expr {$pfet_y - 0.5}]
}

# c1a bus at the pfet drains
paint_rect metal2 [expr {[lindex $columns 3] - 0.45}] [expr {$pfet_y + 0.3}] \
    [expr {[lindex $columns 5] - 0.45}] [expr {$pfet_y + 0.7}]

# vcmi, vg and c1b at the west end
# vg only joins the facing stripes of xnrv and xnvg, and c1b passes below it on a level of its own.
set vcmi_x [expr {([lindex $columns 1] + [lindex $columns 2]) / 2}]
strap xncm 1 0.5 [lindex [dict get $switch(xnrv) stripes] 0]
strap xnrv 0 0.5
drop $vcmi_x [expr {$nfet_y + 0.5}] $bottom_edge {1 0}
strap xnrv 1 -0.5 [lindex [dict get $switch(xnvg) stripes] 0]
strap xnvg 0 -0.5 [expr {$west + 0.2}]
strap xncm 0 -1.5 [lindex [dict get $switch(xnvg) stripes] 1]
strap xnvg 1 -1.5 [expr {$west + 0.2}]

# vg and out reach the east edge too, for the OTA
# vg crosses on m4, because the m2 levels of the row and the m3 columns below are all taken.
set vg_x [expr {([lindex [dict get $switch(xnvg) stripes] 0] + [lindex [dict get $switch(xnrv) stripes] 1]) / 2}]
set vg_y [expr {$nfet_y - 0.5}]
contact via2 $vg_x $vg_y
paint_rect metal3 [expr {$vg_x - 0.3}] [expr {$vg_y - 0.25}] [expr {$vg_x + 0.3}] [expr {$vg_y + 0.25}]
contact via3 $vg_x $vg_y
paint_rect metal4 [expr {$vg_x - 0.2}] [expr {$vg_y - 0.2}] $east [expr {$vg_y + 0.2}]
set out_x [expr {[lindex $columns 6] - 0.45}]
paint_rect metal3 [expr {$out_x - 0.2}] [expr {$nfet_y + 0.3}] $east [expr {$nfet_y + 0.7}]

# ports in schematic order
add_port vdd metal1 $west [expr {$vdd_y - 0.3}] $east [expr {$vdd_y + 0.3}] 1
add_port vss metal1 $west [expr {$vss_y - 0.3}] $east [expr {$vss_y + 0.3}] 2
set index 3
foreach {name x} [list vin [expr {[lindex $columns 5] + 0.45}] vrefp [expr {[lindex $columns 4] + 0.45}] \
        vrefn [expr {[lindex $columns 3] + 0.45}] vcmi $vcmi_x vagnd [expr {[lindex $columns 6] + 0.45}]] {
    add_port $name metal3 [expr {$x - 0.2}] [expr {$bottom_edge - 0.2}] \
        [expr {$x + 0.2}] [expr {$bottom_edge + 0.8}] $index
    incr index
}
add_port c1a metal2 [expr {[lindex $columns 4] - 0.4}] [expr {$pfet_y + 0.3}] \
    [lindex $columns 4] [expr {$pfet_y + 0.7}] 8
add_port c1b metal2 $west [expr {$nfet_y - 1.7}] [expr {$west + 0.6}] [expr {$nfet_y - 1.3}] 9
add_port vg metal2 $west [expr {$nfet_y - 0.7}] [expr {$west + 0.6}] [expr {$nfet_y - 0.3}] 10
add_port out metal3 [expr {$out_x - 0.2}] 3.0 [expr {$out_x + 0.2}] 4.0 11
set index 12
foreach line {p1 p1b p1d p1db p2 p2b fp fpb fn fnb rst rstb} {
    add_port $line metal2 $west [expr {$line_y($line) - 0.2}] [expr {$west + 0.6}] \
        [expr {$line_y($line) + 0.2}] $index
    incr index
}

end_cell sw1
quit -noprompt
