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

# the deck echoes its cycle count; ngspice's rusage gives the analysis time
if {![regexp -line {^cycles_run = ([0-9.eE+-]+)\s*$} $text -> cycles]} {
    puts stderr "cpu_per_cycle: no cycles_run line in $logfile"
    exit 2
}
if {![regexp -line {^Total analysis time \(seconds\) = ([0-9.eE+-]+)\s*$} $text -> seconds]} {
    puts stderr "cpu_per_cycle: no analysis time in $logfile"
    exit 2
}
if {![string is double -strict $cycles] || ![string is double -strict $seconds]} {
    puts stderr "cpu_per_cycle: unreadable cycle count $cycles or time $seconds"
    exit 2
}
if {$cycles <= 0 || $seconds < 0} {
    puts stderr "cpu_per_cycle: cycle count $cycles, time $seconds"
    exit 2
}

# ngspice can print a whole number of seconds, and Tcl divides two integers as integers
puts "cpu_s = $seconds"
puts [format "cpu_s_per_cycle = %.4g" [expr {double($seconds) / $cycles}]]
