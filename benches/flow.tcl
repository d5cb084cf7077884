# dsm_ctrl through the stock ORFS flow, then OpenSTA at each library corner

package require json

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

set root [pwd]
set config [file join $root flow config.mk]
set sdc [file join $root flow dsm_ctrl.sdc]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set run [file join [file normalize $env(SIGNOFF_DIR)] orfs]
} else {
    set run [file join $root build flow]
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

set libraries [dict create]
foreach corner {slow fast} {
    set files [flow_variable [string toupper $corner]_LIB_FILES]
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

set results [file join $run results sky130hd dsm_ctrl base]
set logs [file join $run logs sky130hd dsm_ctrl base]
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

puts "route_violations = $violations"
puts [format "slack_slow_ns = %.3f" [dict get $slack slow]]
puts [format "slack_fast_ns = %.3f" [dict get $slack fast]]
