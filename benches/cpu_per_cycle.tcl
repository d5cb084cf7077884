# CPU seconds a clock cycle of a whole-modulator run, read from its ngspice log

if {![info exists env(SIGNOFF_DIR)]} {
    puts stderr "cpu_per_cycle: SIGNOFF_DIR is not set"
    exit 2
}
set logfile [file join $env(SIGNOFF_DIR) run.log]
if {[catch {open $logfile} channel]} {
    puts stderr "cpu_per_cycle: cannot read $logfile"
    exit 2
}
set text [read $channel]
close $channel

# The deck echoes its cycle count, and benches/cpu_seconds.py the run's CPU before the first
# analysis and at the end. ngspice's own rusage times are elapsed, not CPU.
foreach name {cycles_run load_s cpu_s} {
    if {![regexp -line "^$name = (\\S+)\\s*\$" $text -> value]} {
        puts stderr "cpu_per_cycle: no $name line in $logfile"
        exit 2
    }
    if {![string is double -strict $value]} {
        puts stderr "cpu_per_cycle: unreadable $name '$value' in $logfile"
        exit 2
    }
    set $name $value
}
if {$cycles_run <= 0 || $load_s < 0 || $cpu_s < $load_s} {
    puts stderr "cpu_per_cycle: cycle count $cycles_run, load $load_s s, CPU $cpu_s s"
    exit 2
}

# ngspice can print a whole number of seconds, and Tcl divides two integers as integers
puts [format "cpu_s_per_cycle = %.4g" [expr {(double($cpu_s) - $load_s) / $cycles_run}]]
