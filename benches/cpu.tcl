# CPU seconds of this Tcl process and of every process that it waited for, from /proc
proc cpu_seconds {} {
    set channel [open /proc/[pid]/stat]
    set text [read $channel]
    close $channel
    set fields [split [string trim [string range $text [expr {[string last ")" $text] + 2}] end]]]
    # utime, stime, cutime and cstime, in clock ticks
    set ticks 0
    foreach index {11 12 13 14} {
        incr ticks [lindex $fields $index]
    }
    return [expr {$ticks / double([exec getconf CLK_TCK])}]
}
