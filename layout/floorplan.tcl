# Core floorplan of the nine built cells, with the wire loads between them
# tclsh layout/floorplan.tcl  (from the project root, after make layout)

set build build/layout
set out build/floorplan
set tech [file join $::env(PDK_ROOT) sky130A libs.tech magic sky130A.tech]
set track_width 0.4
set gap 12.0
set margin 12.0

# Placement, each cell to the east of or above cells already placed
# The second integrator sits over the first, with each switch row beside its capacitor array.
# The bias generator, ota2, the comparator and the clock generator stack east of ota1.
set plan {
    caps1 {margin margin}
    caps2 {margin {north caps1}}
    sw1 {{east caps1} margin}
    sw2 {{east caps1} {north caps1}}
    ota1 {{east sw2} margin}
    bias {{east ota1} margin}
    ota2 {{east ota1} {north bias}}
    comparator {{east ota1} {north ota2}}
    clkgen {{east ota1} {north comparator}}
}

# Nets that leave dsm are the chip's own and get no load here.
set netlists {cells/dsm.spice cells/integrator1.spice cells/integrator2.spice}
set top dsm
set skipped {vdd vss}

source layout/netlist.tcl

# Cell outlines and port labels from the .mag files

proc read_mag {cell} {
    global build
    set path [file join $build $cell.mag]
    if {[catch {open $path} channel]} {
        error "floorplan: $path is missing, run make layout first"
    }
    set scale 1.0
    set box {}
    set ports [dict create]
    set label {}
    set layer ""
    foreach line [split [read $channel] \n] {
        set words [regexp -all -inline {\S+} $line]
        switch -- [lindex $words 0] {
            << {
                set layer [lindex $words 1]
            }
            magscale {
                set scale [expr {double([lindex $words 1]) / [lindex $words 2]}]
            }
            rect {
                # the checkpaint area reaches past the cell for incremental DRC
                if {$layer eq "checkpaint"} {
                    continue
                }
                lassign [lrange $words 1 4] x1 y1 x2 y2
                if {$box eq ""} {
                    set box [list $x1 $y1 $x2 $y2]
                } else {
                    lassign $box bx1 by1 bx2 by2
                    set box [list [expr {min($bx1, $x1)}] [expr {min($by1, $y1)}] \
                        [expr {max($bx2, $x2)}] [expr {max($by2, $y2)}]]
                }
            }
            rlabel {
                lassign [lrange $words 2 5] x1 y1 x2 y2
                set label [list [lindex $words end] [expr {($x1 + $x2) / 2.0}] [expr {($y1 + $y2) / 2.0}]]
            }
            port {
                lassign $label name x y
                if {$name ne "" && ![dict exists $ports $name]} {
                    dict set ports $name [list $x $y]
                }
                set label {}
            }
        }
    }
    close $channel

    # Magic's internal unit is 10 nm divided by magscale's ratio
    set unit [expr {0.01 * $scale}]
    set box [lmap value $box {expr {$value * $unit}}]
    dict for {name position} $ports {
        dict set ports $name [lmap value $position {expr {$value * $unit}}]
    }
    return [dict create box $box ports $ports]
}

# metal2 to substrate per um of a track, from the kit's first extraction style
# A net between cells is taken as one metal2 track as long as the half perimeter of its port
# labels, over the substrate and with no neighbour.

proc metal2_af_per_um {tech width} {
    set channel [open $tech]
    set area ""
    set perimeter ""
    foreach line [split [read $channel] \n] {
        set words [regexp -all -inline {\S+} $line]
        if {[lrange $words 1 2] ne {allm2 metal2}} {
            continue
        }
        if {[lindex $words 0] eq "defaultareacap" && $area eq ""} {
            set area [lindex $words 3]
        } elseif {[lindex $words 0] eq "defaultperimeter" && $perimeter eq ""} {
            set perimeter [lindex $words 3]
        }
    }
    close $channel
    if {$area eq "" || $perimeter eq ""} {
        error "floorplan: no metal2 capacitance in $tech"
    }
    return [list [expr {$area * $width + 2 * $perimeter}] $area $perimeter]
}

# Placement

file mkdir $out
set cells [dict keys $plan]
set shapes [dict create]
foreach cell $cells {
    dict set shapes $cell [read_mag $cell]
}

# edges in the core of a placed cell, and the place for the next one
proc edges {cell} {
    global shapes placement
    lassign [dict get $shapes $cell box] x1 y1 x2 y2
    lassign [dict get $placement $cell] x y
    list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]
}

proc position {rule} {
    global margin gap
    if {$rule eq "margin"} {
        return $margin
    }
    lassign $rule side cell
    lassign [edges $cell] x1 y1 x2 y2
    expr {($side eq "east" ? $x2 : $y2) + $gap}
}

set placement [dict create]
foreach {cell rule} $plan {
    lassign [dict get $shapes $cell box] x1 y1
    lassign $rule x_rule y_rule
    dict set placement $cell [list [expr {[position $x_rule] - $x1}] [expr {[position $y_rule] - $y1}]]
}

# no two cells closer than the gap
set core_width 0
set core_height 0
foreach cell $cells {
    lassign [edges $cell] x1 y1 x2 y2
    set core_width [expr {max($core_width, $x2 + $margin)}]
    set core_height [expr {max($core_height, $y2 + $margin)}]
    foreach other $cells {
        if {$other eq $cell} {
            break
        }
        lassign [edges $other] ox1 oy1 ox2 oy2
        if {$x1 < $ox2 + $gap - 1e-6 && $ox1 < $x2 + $gap - 1e-6 && $y1 < $oy2 + $gap - 1e-6 && $oy1 < $y2 + $gap - 1e-6} {
            error "floorplan: $cell and $other are closer than $gap um"
        }
    }
}

set channel [open $out/placement.txt w]
puts $channel "# cell, its origin's place in the core and its width and height (um)"
puts $channel [format "core %.3f %.3f" $core_width $core_height]
dict for {cell offset} $placement {
    lassign [dict get $shapes $cell box] x1 y1 x2 y2
    puts $channel [format "%s %.3f %.3f %.3f %.3f" $cell {*}$offset [expr {$x2 - $x1}] [expr {$y2 - $y1}]]
}
close $channel

# Loads of the nets between cells

lassign [metal2_af_per_um $tech $track_width] af_per_um area perimeter
set subcircuits [read_netlists [concat $netlists [lmap cell $cells {string cat cells/ $cell .spice}]]]
set top_ports [dict get $subcircuits $top ports]
set pins [flatten $subcircuits $top "" $top_ports $cells {}]

set channel [open $out/loads.txt w]
puts $channel [format "# metal2 %.2f um wide: %.2f aF/um (%s aF/um2, %s aF/um each edge)" \
    $track_width $af_per_um $area $perimeter]
puts $channel "# net length_um load_fF pins"
set total_length 0
foreach net [lsort [dict keys $pins]] {
    if {$net in $top_ports || $net in $skipped} {
        continue
    }
    set members [dict get $pins $net]
    if {[llength [lsort -unique [lmap pin $members {lindex $pin 0}]]] < 2} {
        continue
    }
    set xs {}
    set ys {}
    set names {}
    foreach pin $members {
        lassign $pin instance cell port
        set ports [dict get $shapes $cell ports]
        if {![dict exists $ports $port]} {
            error "floorplan: $cell has no port label $port"
        }
        lassign [dict get $ports $port] px py
        lassign [dict get $placement $cell] ox oy
        lappend xs [expr {$px + $ox}]
        lappend ys [expr {$py + $oy}]
        lappend names $cell.$port
    }
    set length [expr {[tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs] \
        + [tcl::mathfunc::max {*}$ys] - [tcl::mathfunc::min {*}$ys]}]
    set total_length [expr {$total_length + $length}]
    puts $channel [format "%-12s %8.1f %7.1f  %s" $net $length [expr {$length * $af_per_um / 1000}] $names]
}
close $channel

puts [format "floorplan: core %.1f x %.1f um, %.0f um2; %.0f um of nets between cells" \
    $core_width $core_height [expr {$core_width * $core_height}] $total_length]
puts "floorplan: $out/placement.txt, $out/loads.txt"
