# Icarus runs of the logic benches

# One run of a self-checking testbench: compile top from sources into out, run it with plusargs,
# echo its log and return the single value that it prints as "figure = N". The caller defines fail.
proc icarus_run {out top figure sources plusargs} {
    foreach source $sources {
        if {![file readable $source]} {
            fail "cannot read $source"
        }
    }

    set image [file join $out $top.vvp]
    file delete $image
    if {[catch {exec iverilog -g2012 -Wall -Wno-timescale -s $top -o $image {*}$sources 2>@1} text]} {
        puts $text
        fail "$top does not compile"
    }
    if {$text ne ""} {
        puts $text
    }

    set log [file join $out $top.log]
    set status [catch {exec vvp -n $image {*}$plusargs >$log 2>@1} message]
    set channel [open $log]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split [string trimright $text \n] \n] {
        if {[regexp "^$figure = (\[0-9\]+)\$" $line -> value]} {
            lappend found $value
        } else {
            puts $line
        }
    }
    if {$status} {
        fail "$top did not finish: $message"
    }
    if {[llength $found] != 1} {
        fail "$top printed [llength $found] lines of $figure"
    }
    return [lindex $found 0]
}

# Run folder of a bench: signoff's, or build/NAME outside signoff, once the tools are found
proc bench_folder {name tools} {
    global env
    foreach tool $tools {
        if {[auto_execok $tool] eq ""} {
            fail "$tool is not on the PATH"
        }
    }
    if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
        set out [file normalize $env(SIGNOFF_DIR)]
    } else {
        set out [file join [pwd] build $name]
    }
    file mkdir $out
    return $out
}
