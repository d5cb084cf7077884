# A logic block through the stock ORFS flow, then OpenSTA at each library corner and power at typical.
# Usage: tclsh benches/flow.tcl ?DESIGN?, default dsm_ctrl, whose configuration is flow/DESIGN.mk.

package require json

source [file join [file dirname [info script]] cpu.tcl]

proc fail {message} {
    puts stderr "flow: $message"
    exit 1
}

foreach name {FLOW_HOME PDK_ROOT} {
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set"
    }
}
foreach tool {make openroad yosys} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}

if {[llength $argv] > 1} {
    fail "usage: tclsh benches/flow.tcl ?DESIGN?"
}
set design [expr {[llength $argv] ? [lindex $argv 0] : "dsm_ctrl"}]

set root [pwd]
set config [file join $root flow $design.mk]
if {![file readable $config]} {
    fail "no flow configuration $config for $design"
}
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set run [file join [file normalize $env(SIGNOFF_DIR)] orfs]
} else {
    set run [file join $root build flow_$design]
}
file delete -force $run
file mkdir $run

set make [list make -f [file join $env(FLOW_HOME) Makefile] \
    DESIGN_CONFIG=$config WORK_HOME=$run NUM_CORES=2]

# library files as the flow sees them
proc flow_variable {name} {
    global make
    if {[catch {exec {*}$make print-$name 2>@1} text]} {
        fail "cannot read $name from the flow: $text"
    }
    if {![regexp -line "^$name: (.*)\$" $text -> value] || [string trim $value] eq ""} {
        fail "the flow does not define $name"
    }
    return [string trim $value]
}

if {[flow_variable DESIGN_NAME] ne $design} {
    fail "$config is not the configuration of $design"
}
set nickname [flow_variable DESIGN_NICKNAME]
set sdc [flow_variable SDC_FILE]
if {![file readable $sdc]} {
    fail "cannot read the constraints $sdc"
}

# Liberty of each library corner, typical for power
set libraries [dict create]
foreach {corner variable} {slow SLOW_LIB_FILES fast FAST_LIB_FILES typical LIB_FILES} {
    set files [flow_variable $variable]
    foreach file $files {
        if {![file readable $file]} {
            fail "no Liberty file $file"
        }
    }
    dict set libraries $corner $files
}

# flow
set started [clock seconds]
set flow_log [file join $run flow.log]
if {[catch {exec {*}$make finish >$flow_log 2>@1} message]} {
    fail "the flow failed, see $flow_log"
}
set minutes [expr {([clock seconds] - $started) / 60.0}]
puts [format "flow: finished in %.1f minutes" $minutes]

set results [file join $run results sky130hd $nickname base]
set logs [file join $run logs sky130hd $nickname base]
foreach file [list 6_final.odb 6_final.spef] {
    if {![file exists [file join $results $file]]} {
        fail "the flow wrote no $file"
    }
}

# detailed route violations
set route_json [file join $logs 5_2_route.json]
if {[catch {open $route_json} channel]} {
    fail "cannot read $route_json"
}
set metrics [::json::json2dict [read $channel]]
close $channel
if {![dict exists $metrics detailedroute__route__drc_errors]} {
    fail "no detailedroute__route__drc_errors in $route_json"
}
set violations [dict get $metrics detailedroute__route__drc_errors]
if {![string is integer -strict $violations]} {
    fail "route violations read as '$violations'"
}

# timing on the routed block, one corner a session
set slack [dict create]
foreach corner {slow fast} {
    set script [file join $run sta_$corner.tcl]
    set channel [open $script w]
    puts $channel "read_db [file join $results 6_final.odb]"
    foreach file [dict get $libraries $corner] {
        puts $channel "read_liberty $file"
    }
    puts $channel "read_sdc $sdc"
    puts $channel "set_propagated_clock \[all_clocks\]"
    puts $channel "read_spef [file join $results 6_final.spef]"
    puts $channel "report_parasitic_annotation"
    puts $channel "report_checks -path_delay max -format full_clock_expanded -digits 3"
    puts $channel "report_checks -path_delay min -format full_clock_expanded -digits 3"
    puts $channel "check_setup -verbose"
    puts $channel "puts \"worst_setup = \[format %.4f \[worst_slack -max\]\]\""
    puts $channel "puts \"worst_hold = \[format %.4f \[worst_slack -min\]\]\""
    close $channel

    set sta_log [file join $run sta_$corner.log]
    if {[catch {exec openroad -no_init -no_splash -exit $script >$sta_log 2>@1} message]} {
        fail "OpenSTA failed at the $corner corner, see $sta_log"
    }
    set channel [open $sta_log]
    set text [read $channel]
    close $channel
    if {[regexp -line {^\[ERROR} $text]} {
        fail "OpenSTA reported an error at the $corner corner, see $sta_log"
    }
    set figures {}
    foreach check {setup hold} {
        if {![regexp -line "^worst_$check = (\[-0-9.eE+\]+)\$" $text -> value]} {
            fail "no $check slack at the $corner corner in $sta_log"
        }
        if {$value > 1e6} {
            fail "no constrained $check path at the $corner corner"
        }
        lappend figures $value
    }
    dict set slack $corner [tcl::mathfunc::min {*}$figures]
}

# Power at typical with the clock at 5.12 MHz. The bitstream input toggles half the cycles, as a
# converting modulator's does; the other inputs (resets, enables, the overload flag) are held.
# OpenSTA carries that activity through the logic and the registers.
set activity 0.5
set script [file join $run power.tcl]
set channel [open $script w]
puts $channel "read_db [file join $results 6_final.odb]"
foreach file [dict get $libraries typical] {
    puts $channel "read_liberty $file"
}
puts $channel "read_sdc $sdc"
puts $channel "set_propagated_clock \[all_clocks\]"
puts $channel "read_spef [file join $results 6_final.spef]"
puts $channel "set_power_activity -input -activity 0"
puts $channel "set_power_activity -input_ports bit_in -activity $activity"
puts $channel "report_power -digits 9"
puts $channel {set block [ord::get_db_block]}
puts $channel {set die [$block getDieArea]}
puts $channel {set micron [$block getDbUnitsPerMicron]}
puts $channel {set cells 0.0}
puts $channel {foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE_SPACER"} continue
    set cells [expr {$cells + double([$master getWidth]) * [$master getHeight]}]
}}
puts $channel {puts "die_area = [expr {double([$die dx]) * [$die dy] / $micron / $micron}]"}
puts $channel {puts "cell_area = [expr {$cells / $micron / $micron}]"}
close $channel

set power_log [file join $run power.log]
if {[catch {exec openroad -no_init -no_splash -exit $script >$power_log 2>@1} message]} {
    fail "power analysis failed, see $power_log"
}
set channel [open $power_log]
set text [read $channel]
close $channel
if {[regexp -line {^\[ERROR} $text]} {
    fail "OpenSTA reported an error in the power analysis, see $power_log"
}
if {![regexp -line {^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)} $text -> internal switching leakage total]} {
    fail "no total power in $power_log"
}
if {![string is double -strict $total] || $total <= 0} {
    fail "total power read as '$total'"
}
foreach name {die_area cell_area} {
    if {![regexp -line "^$name = (\[0-9.eE+\]+)\$" $text -> value]} {
        fail "no $name in $power_log"
    }
    set area($name) $value
}

puts "route_violations = $violations"
puts [format "slack_slow_ns = %.3f" [dict get $slack slow]]
puts [format "slack_fast_ns = %.3f" [dict get $slack fast]]
puts [format "die_area_um2 = %.1f" $area(die_area)]
puts [format "cell_area_um2 = %.1f" $area(cell_area)]
puts [format "power_uw = %.3f" [expr {$total * 1e6}]]
puts "power_bit_in_activity = $activity"
puts [format "cpu_s = %.2f" [cpu_seconds]]
