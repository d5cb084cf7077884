# Core dsm: the nine cells at their floorplan places, wired by hand
source layout/common.tcl
addpath $layout_out

set tech_file [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
set placement_file build/floorplan/placement.txt
set ring_width 3.0

# Placement and port labels

if {[catch {open $placement_file} channel]} {
    error "dsm: $placement_file is missing, run tclsh layout/floorplan.tcl first"
}
set places [dict create]
foreach line [split [read $channel] \n] {
    set words [regexp -all -inline {\S+} $line]
    if {[llength $words] == 0 || [string index [lindex $words 0] 0] eq "#"} {
        continue
    }
    if {[lindex $words 0] eq "core"} {
        lassign [lrange $words 1 2] core_width core_height
    } else {
        dict set places [lindex $words 0] [lrange $words 1 2]
    }
}
close $channel

# port label rectangles of a placed cell, in core um
proc read_ports {cell} {
    global layout_out places
    set channel [open [file join $layout_out $cell.mag]]
    set scale 1.0
    set label {}
    set ports [dict create]
    lassign [dict get $places $cell] x0 y0
    foreach line [split [read $channel] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            magscale {
                set scale [expr {double([lindex $words 1]) / [lindex $words 2]}]
            }
            rlabel {
                set label [list [lindex $words end] {*}[lrange $words 2 5]]
            }
            port {
                lassign $label name x1 y1 x2 y2
                set unit [expr {0.01 * $scale}]
                dict set ports $name [list [expr {$x0 + $x1 * $unit}] [expr {$y0 + $y1 * $unit}] \
                    [expr {$x0 + $x2 * $unit}] [expr {$y0 + $y2 * $unit}]]
            }
        }
    }
    close $channel
    return $ports
}

foreach cell [dict keys $places] {
    set port_rects($cell) [read_ports $cell]
}

# centre of a port label
proc pc {cell name} {
    global port_rects
    lassign [dict get $port_rects($cell) $name] x1 y1 x2 y2
    list [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]
}
proc px {cell name} {lindex [pc $cell $name] 0}
proc py {cell name} {lindex [pc $cell $name] 1}

# Drawing

# Segments of the reference and signal nets are kept, so their resistance is
# computed from exactly what is drawn.
set measured {vin y1 y2 vrefp vrefn vagnd vcmi}
set segments [dict create]

# Manhattan track through the points, square ends
proc track {net layer width args} {
    global measured segments
    set half [expr {$width / 2.0}]
    foreach {x1 y1} [lrange $args 0 end-2] {x2 y2} [lrange $args 2 end] {
        if {$x2 eq ""} {
            break
        }
        paint_rect $layer [expr {min($x1, $x2) - $half}] [expr {min($y1, $y2) - $half}] \
            [expr {max($x1, $x2) + $half}] [expr {max($y1, $y2) + $half}]
        if {$net in $measured} {
            dict lappend segments $net [list $layer [expr {abs($x2 - $x1) + abs($y2 - $y1)}] $width]
        }
    }
}

# via stack between metal levels at a point
# Metal3 passed through gets a pad, because a via2 and via3 alone fall below its minimum area.
proc vias {x y from to} {
    for {set level $from} {$level < $to} {incr level} {
        contact via$level $x $y
    }
    if {$from < 3 && $to > 3} {
        paint_rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}]
    }
}

# metal sheet resistance in ohm per square, from the kit's first extraction style
proc sheet_resistance {path} {
    set channel [open $path]
    set values [dict create]
    foreach line [split [read $channel] \n] {
        if {[regexp {^\s*resist\s+\(allm(\d)\)/metal\d\s+([0-9.]+)} $line -> level value]
            && ![dict exists $values m$level]} {
            dict set values m$level [expr {$value / 1000.0}]
        }
    }
    close $channel
    if {[dict size $values] < 5} {
        error "dsm: no metal sheet resistance in $path"
    }
    return $values
}

# Cells

cellname rename (UNNAMED) dsm
load dsm
dict for {cell place} $places {
    lassign $place x y
    getcell $cell child 0um 0um parent [on_grid $x]um [on_grid $y]um
}
select clear

set left 0.0
set bottom 0.0
set right $core_width
set top $core_height

# Supply ring, vss on metal4 under vdd on metal5

set ring_inner [expr {$ring_width}]
foreach {layer} {m4 m5} {
    paint_rect $layer $left $bottom $right $ring_inner
    paint_rect $layer $left [expr {$top - $ring_width}] $right $top
    paint_rect $layer $left $bottom $ring_inner $top
    paint_rect $layer [expr {$right - $ring_width}] $bottom $right $top
}
set ring_low [expr {$ring_width / 2.0}]
set ring_high [expr {$top - $ring_width / 2.0}]
set ring_east [expr {$right - $ring_width / 2.0}]
set ring_west [expr {$ring_width / 2.0}]

# vss: metal1 in the west channel for caps1 and sw1, metal4 straps to the ring elsewhere
set x 148.5
track vss m1 0.6 [px sw1 vss] [py sw1 vss] $x [py sw1 vss] $x 6.5
track vss m1 0.6 147.8 [py caps1 vss] $x [py caps1 vss]
vias $x 6.5 1 4
track vss m4 0.8 $x 6.5 $ring_west 6.5

set x 143.5
track vss m1 0.6 [px sw2 vss] [py sw2 vss] $x [py sw2 vss] $x 179.0
track vss m1 0.6 141.89 [py caps2 vss] $x [py caps2 vss]
vias $x 179.0 1 4
track vss m4 0.8 $x 179.0 $ring_west 179.0

track vss m1 0.6 [px ota1 vss] 12.4 [px ota1 vss] 7.0
vias [px ota1 vss] 7.0 1 4
track vss m4 0.8 [px ota1 vss] 7.0 [px ota1 vss] $ring_low

track vss m1 0.6 279.3 [py bias vss] 281.0 [py bias vss]
vias 281.0 [py bias vss] 1 4
track vss m4 0.8 281.0 [py bias vss] $ring_east [py bias vss]

track vss m1 0.6 251.4 [py ota2 vss] 249.5 [py ota2 vss]
vias 249.5 [py ota2 vss] 1 4
track vss m4 0.8 249.5 [py ota2 vss] $ring_east [py ota2 vss]

track vss m1 0.6 251.4 [py comparator vss] 250.0 [py comparator vss]
vias 250.0 [py comparator vss] 1 4
track vss m4 0.8 250.0 [py comparator vss] $ring_east [py comparator vss]

track vss m1 0.6 330.31 [py clkgen vss] 331.5 [py clkgen vss]
vias 331.5 [py clkgen vss] 1 4
track vss m4 0.8 331.5 [py clkgen vss] $ring_east [py clkgen vss]

# vdd: metal5 straps to the ring
track vdd m1 0.6 160.5 12.3 160.5 7.5
vias 160.5 7.5 1 5
track vdd m5 1.6 160.5 7.5 160.5 $ring_low

track vdd m1 0.6 [px sw2 vdd] [py sw2 vdd] [px sw2 vdd] 127.0
vias [px sw2 vdd] 127.0 1 5
track vdd m5 1.6 [px sw2 vdd] 127.0 [px sw2 vdd] $ring_high

track vdd m1 0.6 198.0 [py ota1 vdd] 196.0 [py ota1 vdd] 196.0 150.6
vias 196.0 150.6 1 5
track vdd m5 1.6 196.0 150.6 196.0 $ring_high

track vdd m1 0.6 [px bias vdd] 12.3 [px bias vdd] 7.0
vias [px bias vdd] 7.0 1 5
track vdd m5 1.6 [px bias vdd] 7.0 [px bias vdd] $ring_low

track vdd m1 0.6 251.4 [py ota2 vdd] 250.0 [py ota2 vdd]
vias 250.0 [py ota2 vdd] 1 5
track vdd m5 1.6 250.0 [py ota2 vdd] 250.0 $ring_high
track vdd m1 0.6 [px comparator vdd] [py comparator vdd] 250.0 [py comparator vdd] 250.0 118.0
vias 250.0 118.0 1 5

track vdd m1 0.6 330.31 [py clkgen vdd] 331.5 [py clkgen vdd]
vias 331.5 [py clkgen vdd] 1 5
track vdd m5 1.6 331.5 [py clkgen vdd] $ring_east [py clkgen vdd]

# References and inputs from the south edge

track vin m3 1.0 [px sw1 vin] $bottom [px sw1 vin] 12.0

# vrefp and vrefn nest as two L shapes, so neither crosses the other
set x [px sw1 vrefp]
track vrefp m3 2.0 $x $bottom $x 12.0
vias $x 8.6 3 4
track vrefp m4 2.0 $x 8.6 189.3 8.6
vias 189.3 8.6 4 5
track vrefp m5 2.4 189.3 8.6 189.3 138.4
vias 189.3 138.4 4 5
track vrefp m4 2.0 189.3 138.4 [px sw2 vrefp] 138.4
vias 180.8 138.4 3 4
track vrefp m4 0.4 [px sw2 vrefp] 138.4 180.8 138.4

set x [px sw1 vrefn]
track vrefn m3 2.0 $x $bottom $x 12.0
vias $x 6.0 3 4
track vrefn m4 2.0 $x 6.0 194.5 6.0
vias 194.5 6.0 4 5
track vrefn m5 2.4 194.5 6.0 194.5 141.2
vias 194.5 141.2 4 5
track vrefn m4 2.0 194.5 141.2 183.2 141.2
vias 183.2 141.2 3 4

set x [px sw1 vagnd]
track vagnd m3 2.0 $x $bottom $x 12.0
vias $x 11.0 3 4
track vagnd m4 1.5 $x 11.0 212.0 11.0
vias 212.0 11.0 4 5
track vagnd m5 4.0 212.0 11.0 212.0 135.6
vias 212.0 135.6 4 5
track vagnd m4 2.0 212.0 135.6 175.8 135.6
vias 175.8 135.6 3 4
vias 212.0 99.0 4 5
track vagnd m4 3.0 212.0 99.0 276.0 99.0
vias 276.0 99.0 3 4
track vagnd m3 1.0 276.0 99.0 276.0 [py comparator inn] 275.5 [py comparator inn]
vias 275.5 [py comparator inn] 2 3
track vagnd m2 0.4 275.5 [py comparator inn] 273.5 [py comparator inn]

set x [px sw1 vcmi]
track vcmi m3 1.5 $x $bottom $x 12.0
vias $x 8.0 3 5
track vcmi m5 4.0 $x 8.0 $x 166.5
vias $x 166.5 3 5
track vcmi m3 1.0 $x 166.5 [px sw2 vcmi] 166.5 [px sw2 vcmi] [py sw2 vcmi]
vias [px sw2 vcmi] [py sw2 vcmi] 2 3
vias $x 131.3 4 5
track vcmi m4 2.0 $x 131.3 197.0 131.3
vias 197.0 131.3 2 4
track vcmi m2 0.4 197.0 131.3 198.6 131.3
vias $x 80.4 4 5
track vcmi m4 3.0 $x 80.4 [px ota2 inp] 80.4
vias [px ota2 inp] 80.4 3 4

# First integrator

set x 188.2
track y1 m3 0.4 183.0 40.9 [expr {$x - 1.8}] 40.9
track y1 m3 3.6 $x 40.9 $x 152.25
track y1 m3 1.0 $x 152.25 198.6 152.25
track y1 m2 0.6 147.8 [py caps1 out] 149.0 [py caps1 out]
track y1 m2 3.6 150.6 [py caps1 out] $x [py caps1 out]
vias $x [py caps1 out] 2 3
vias $x 133.6 3 4
track y1 m4 1.0 $x 133.6 170.4 133.6
vias 170.4 133.6 3 4

track c1a m2 0.4 147.8 [py caps1 c1a] 173.25 [py caps1 c1a]
vias 173.25 [py caps1 c1a] 2 3
track c1a m3 0.4 173.25 [py caps1 c1a] 173.25 41.0

track c1b m5 1.6 147.0 [py caps1 c1b] 148.9 [py caps1 c1b]
vias 148.9 [py caps1 c1b] 4 5
track c1b m4 0.4 148.9 [py caps1 c1b] 148.9 [py sw1 c1b] 160.4 [py sw1 c1b]
vias 160.4 [py sw1 c1b] 2 4

track xint1/vg m5 1.6 147.0 [py caps1 vg] 150.2 [py caps1 vg]
vias 150.2 [py caps1 vg] 4 5
track xint1/vg m4 0.4 160.4 [py sw1 vg] 150.2 [py sw1 vg] 150.2 118.4 196.5 118.4
vias 160.4 [py sw1 vg] 2 4
vias 196.5 118.4 3 4
track xint1/vg m3 0.5 196.5 118.4 198.6 118.4

# Second integrator

foreach {net port y} {c3a c3a 147.85 c3da c3da 149.85 y2 out 151.85} {
    set strip [dict get {c3a 172.9 c3da 178.4 out 185.4} $port]
    vias $strip $y 3 4
    track $net m4 [expr {$net eq "y2" ? 2.4 : 0.4}] $strip $y 143.0 $y
    vias 143.0 $y 2 4
    track $net m2 0.4 143.0 $y 143.0 [py caps2 $port] 141.89 [py caps2 $port]
}

track c3b m2 0.4 [px sw2 c3b] [py sw2 c3b] 145.0 [py sw2 c3b]
vias 145.0 [py sw2 c3b] 2 3
track c3b m3 0.4 145.0 [py sw2 c3b] 145.0 [py caps2 c3b]
vias 145.0 [py caps2 c3b] 3 5
track c3b m5 1.6 145.0 [py caps2 c3b] 141.0 [py caps2 c3b]

track xint2/vg m2 0.4 [px sw2 vg] [py sw2 vg] 146.0 [py sw2 vg]
vias 146.0 [py sw2 vg] 2 3
track xint2/vg m3 0.4 146.0 [py sw2 vg] 146.0 143.6
vias 146.0 143.6 3 5
track xint2/vg m5 1.6 146.0 143.6 141.0 143.6 141.0 [py caps2 vg]
track xint2/vg m4 0.5 146.0 143.6 239.2 143.6
vias 239.2 143.6 4 5
track xint2/vg m5 1.6 239.2 143.6 239.2 [py ota2 inn]
vias 239.2 [py ota2 inn] 4 5
track xint2/vg m4 0.5 239.2 [py ota2 inn] 250.5 [py ota2 inn]
vias 250.5 [py ota2 inn] 3 4
track xint2/vg m3 0.5 250.5 [py ota2 inn] 251.8 [py ota2 inn]

# y2 to ota2 and the comparator, kept clear of the phase lines
vias 185.4 148.8 3 4
track y2 m4 2.6 185.4 148.4 246.0 148.4
vias 246.0 148.8 4 5
track y2 m5 3.0 245.8 148.8 245.8 60.1
vias 246.0 104.5 4 5
track y2 m4 1.5 246.0 104.5 249.5 104.5
vias 249.5 104.5 2 4
track y2 m2 0.8 249.5 104.5 252.9 104.5
vias 246.0 60.1 4 5
track y2 m4 3.0 246.0 60.1 281.5 60.1
vias 281.5 60.1 3 4
track y2 m3 0.4 281.5 60.1 279.0 60.1

# Bias lines from the east side of bias

foreach {net x ota2_y ota1_y} {
    vbn 284.0 46.35 76.9
    vbnc 284.8 47.7 90.64
    vbpc 285.6 54.7 96.3
} {
    set y [py bias $net]
    track $net m2 0.3 279.3 $y $x $y
    vias $x $y 2 3
    track $net m3 0.4 $x $y $x $ota1_y
    vias $x $ota2_y 2 3
    track $net m2 0.4 $x $ota2_y 281.0 $ota2_y
    vias 281.0 $ota2_y 1 2
    track $net m1 0.4 281.0 $ota2_y 279.0 $ota2_y
    vias $x $ota1_y 3 4
    track $net m4 0.4 $x $ota1_y 240.5 $ota1_y
    vias 240.5 $ota1_y 1 4
    track $net m1 0.4 240.5 $ota1_y 238.8 $ota1_y
}

set y [py bias vbp]
track vbp m2 0.3 279.3 $y 286.4 $y
vias 286.4 $y 2 3
track vbp m3 0.4 286.4 $y 286.4 83.2
vias 286.4 83.2 3 4
track vbp m4 0.4 286.4 83.2 235.6 83.2
vias 250.3 83.2 1 4
track vbp m1 0.4 250.3 83.2 252.0 83.2
vias 235.6 83.2 4 5
track vbp m5 1.6 235.6 83.2 235.6 146.2
vias 235.6 146.2 4 5
track vbp m4 0.4 235.6 146.2 196.8 146.2
vias 196.8 146.2 1 4
track vbp m1 0.4 196.8 146.2 198.6 146.2

# Phase lines
# The clock generator's outputs climb to metal4 just east of it and run west over clkgen,
# ota1 and sw2 to a column of metal3 verticals between caps1 and the switch cells. The
# comparator's fp..fnb join the same column lower down.

set slots {rstib fnb fpb p1db p1b p2b p1d fp fn rsti p1 p2 p2d p2db}
set sw_name {rsti rst rstib rstb}
set index 0
foreach net $slots {
    set slot_x($net) [expr {158.8 - 0.8 * $index}]
    incr index
}

set index 0
foreach net {rstib rsti p2db p1db p2d p1d p2b p1b p2 p1} {
    set y [py clkgen $net]
    set column [expr {$index % 2 ? 333.2 : 332.0}]
    set east [expr {$net eq "p2db" ? 334.5 : $column}]
    track $net m2 0.3 330.31 $y $east $y
    vias $column $y 2 4
    track $net m4 0.3 $column $y $slot_x($net) $y
    set branch_y($net) $y
    incr index
}

foreach net {fp fpb} x {243.4 244.2} y {123.5 122.8} {
    track $net m2 0.4 [px comparator $net] [py comparator $net] $x [py comparator $net]
    vias $x [py comparator $net] 2 3
    track $net m3 0.4 $x [py comparator $net] $x $y
    vias $x $y 3 4
    track $net m4 0.3 $x $y $slot_x($net) $y
    set branch_y($net) $y
}
foreach net {fn fnb} x {276.0 276.8} y {122.1 121.4} {
    track $net m2 0.4 [px comparator $net] [py comparator $net] $x [py comparator $net]
    vias $x [py comparator $net] 2 3
    track $net m3 0.4 $x [py comparator $net] $x $y
    vias $x $y 3 4
    track $net m4 0.3 $x $y $slot_x($net) $y
    set branch_y($net) $y
}

# the column, down to each switch cell's pin
foreach net $slots {
    set x $slot_x($net)
    set port [expr {[dict exists $sw_name $net] ? [dict get $sw_name $net] : $net}]
    vias $x $branch_y($net) 3 4
    set ends [list $branch_y($net) [py sw2 $port]]
    if {[dict exists $port_rects(sw1) $port]} {
        lappend ends [py sw1 $port]
        track $net m2 0.4 $x [py sw1 $port] 159.8 [py sw1 $port]
        vias $x [py sw1 $port] 2 3
    }
    track $net m2 0.4 $x [py sw2 $port] 159.8 [py sw2 $port]
    vias $x [py sw2 $port] 2 3
    track $net m3 0.3 $x [tcl::mathfunc::max {*}$ends] $x [tcl::mathfunc::min {*}$ends]
}

# comparator taps from the west end of clkgen
foreach net {p1 p1b p2d} x {240.6 241.4 242.2} {
    set y [py comparator $net]
    vias $x $branch_y($net) 3 4
    track $net m3 0.3 $x $branch_y($net) $x $y
    vias $x $y 2 3
    track $net m2 0.4 $x $y 252.9 $y
}
set y [py comparator p2db]
track p2db m3 0.3 334.5 $branch_y(p2db) 334.5 $y
vias 334.5 $branch_y(p2db) 2 3
vias 334.5 $y 3 4
track p2db m4 0.4 334.5 $y 276.0 $y
vias 276.0 $y 2 4
track p2db m2 0.4 276.0 $y 273.5 $y

# Core pins

set index 1
foreach {name layer x1 y1 x2 y2} [list \
    vdd m5 $left $bottom 20.0 $ring_inner \
    vss m4 $left $bottom 20.0 $ring_inner \
    vin m3 [expr {[px sw1 vin] - 0.5}] $bottom [expr {[px sw1 vin] + 0.5}] 1.0 \
    vrefp m3 [expr {[px sw1 vrefp] - 1.0}] $bottom [expr {[px sw1 vrefp] + 1.0}] 1.0 \
    vrefn m3 [expr {[px sw1 vrefn] - 1.0}] $bottom [expr {[px sw1 vrefn] + 1.0}] 1.0 \
    vagnd m3 [expr {[px sw1 vagnd] - 0.75}] $bottom [expr {[px sw1 vagnd] + 0.75}] 1.0 \
    vcmi m3 [expr {[px sw1 vcmi] - 0.75}] $bottom [expr {[px sw1 vcmi] + 0.75}] 1.0 \
    ibias m2 [expr {$right - 1.0}] [expr {[py bias ibias] - 0.15}] $right [expr {[py bias ibias] + 0.15}] \
    clk m2 [expr {$right - 1.0}] [expr {[py clkgen clk] - 0.15}] $right [expr {[py clkgen clk] + 0.15}] \
    rst m2 [expr {$right - 1.0}] [expr {[py clkgen rst] - 0.15}] $right [expr {[py clkgen rst] + 0.15}] \
    bit m2 [expr {$right - 1.0}] [expr {[py comparator bit] - 0.2}] $right [expr {[py comparator bit] + 0.2}]] {
    add_port $name $layer $x1 $y1 $x2 $y2 $index
    incr index
}
foreach {net cell} {ibias bias clk clkgen rst clkgen bit comparator} {
    set y [py $cell $net]
    track $net m2 [expr {$net eq "bit" ? 0.4 : 0.3}] [lindex [dict get $port_rects($cell) $net] 2] $y $right $y
}

# Resistance of the reference and signal tracks

# Every segment of a net is added in series, branches included, so each figure is an upper bound.
set sheet [sheet_resistance $tech_file]
set too_long {}
foreach net $measured {
    set ohms 0.0
    foreach segment [dict get $segments $net] {
        lassign $segment layer length width
        set ohms [expr {$ohms + $length / $width * [dict get $sheet $layer]}]
    }
    puts [format "dsm: %-6s %5.2f ohm over %d segments" $net $ohms [llength [dict get $segments $net]]]
    if {$ohms >= 5.0} {
        lappend too_long $net
    }
}
if {$too_long ne ""} {
    error "dsm: over 5 ohm: $too_long, no cell written"
}

# DRC over the whole core, then the cell

select top cell
drc on
drc check
drc catchup
set errors [drc list count total]
puts "dsm: [format %.1f $core_width] x [format %.1f $core_height] um, $errors DRC errors"
if {$errors != 0} {
    error "dsm: DRC errors, no cell written"
}
end_cell dsm
