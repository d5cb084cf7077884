# CPU of every bench run of the signoff runs, with CI's wall and CPU time against its budget
# tclsh benches/run_table.tcl ?-wall seconds? ?-cpu seconds? folder ...

proc fail {message} {
    puts stderr "run_table: $message"
    exit 2
}

set wall ""
set cpu ""
while {[string match -* [lindex $argv 0]]} {
    set argv [lassign $argv option value]
    switch -- $option {
        -wall { set wall $value }
        -cpu { set cpu $value }
        default { fail "unknown option $option" }
    }
    if {![string is double -strict $value] || $value < 0} {
        fail "$option needs a number of seconds, got '$value'"
    }
}
if {[llength $argv] == 0} {
    fail "no signoff run folder given"
}

# budget of the CI run, in seconds
set budget_wall [expr {40 * 60}]
set budget_cpu [expr {200 * 60}]

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# last value printed under a name in a run's logs, or "" if none
proc figure {folder name} {
    set value ""
    foreach log {run.log post.log command.log} {
        set path [file join $folder $log]
        if {![file exists $path]} continue
        foreach {-> number} [regexp -all -inline -line "^$name = (\\S+)\\s*\$" [slurp $path]] {
            if {![string is double -strict $number]} {
                fail "unreadable $name '$number' in $path"
            }
            set value $number
        }
    }
    return $value
}

# one line a bench (or a fault's rerun of it): runs, cycles, CPU and load time
proc gather {group folder} {
    global rows
    foreach bench [lsort [glob -nocomplain -tails -type d -directory $folder *]] {
        set runs [lsort [glob -nocomplain -tails -type d -directory [file join $folder $bench] *]]
        if {[llength $runs] == 0} continue
        set row [dict create group $group bench $bench runs [llength $runs] cpu 0.0 \
            cycles {} per_cycle {} load {} corners {}]
        foreach run $runs {
            set path [file join $folder $bench $run]
            set seconds [figure $path cpu_s]
            if {$seconds eq ""} {
                fail "no cpu_s in $path"
            }
            dict set row cpu [expr {[dict get $row cpu] + $seconds}]
            regsub {_sample_[0-9]+$} $run "" corner
            if {$corner ni [dict get $row corners]} {
                dict lappend row corners $corner
            }
            set load [figure $path load_s]
            if {$load ne ""} {
                dict lappend row load $load
            }
            set cycles [figure $path cycles_run]
            if {$cycles ne ""} {
                if {$cycles <= 0} {
                    fail "cycles_run $cycles in $path"
                }
                dict lappend row cycles $cycles
                set simulated [expr {$seconds - ($load eq "" ? 0.0 : $load)}]
                dict lappend row per_cycle [expr {$simulated / $cycles}]
            }
        }
        lappend rows $row
    }
}

set rows {}
foreach top $argv {
    if {![file isdirectory $top]} {
        fail "no folder $top"
    }
    if {![file exists [file join $top report.json]]} {
        fail "$top holds no signoff report"
    }
    set name [file tail $top]
    gather $name [file join $top spec]
    foreach fault [lsort [glob -nocomplain -tails -type d -directory [file join $top faults] *]] {
        gather "$name, fault $fault" [file join $top faults $fault run spec]
    }
}

proc span {values format} {
    if {[llength $values] == 0} {
        return "-"
    }
    set values [lsort -real $values]
    set low [format $format [lindex $values 0]]
    set high [format $format [lindex $values end]]
    return [expr {$low eq $high ? $low : "$low to $high"}]
}

puts "| runs of | bench | runs | corners | cycles a run | CPU s a cycle | load s | CPU s |"
puts "|---|---|---:|---|---:|---:|---:|---:|"
set total 0.0
foreach row $rows {
    set total [expr {$total + [dict get $row cpu]}]
    puts [format "| %s | %s | %d | %s | %s | %s | %s | %.1f |" \
        [dict get $row group] [dict get $row bench] [dict get $row runs] \
        [join [dict get $row corners] " "] [span [dict get $row cycles] %.0f] \
        [span [dict get $row per_cycle] %.3f] [span [dict get $row load] %.1f] [dict get $row cpu]]
}
puts [format "| all bench runs | | | | | | | %.0f |" $total]
puts ""

# The runs leave out the builds, the layout checks, pytest and the installs.
if {$cpu ne ""} {
    puts [format "CI CPU: %.1f minutes (bench runs %.1f, the rest %.1f); budget %.0f minutes: %s" \
        [expr {$cpu / 60.0}] [expr {$total / 60.0}] [expr {($cpu - $total) / 60.0}] \
        [expr {$budget_cpu / 60.0}] [expr {$cpu <= $budget_cpu ? "within" : "OVER"}]]
}
if {$wall ne ""} {
    puts [format "CI wall time: %.1f minutes; budget %.0f minutes: %s" \
        [expr {$wall / 60.0}] [expr {$budget_wall / 60.0}] [expr {$wall <= $budget_wall ? "within" : "OVER"}]]
}
