# dsm_ctrl benches in Icarus: the self-checking bench with the model, then the reset test

source [file join [file dirname [info script]] cpu.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

foreach tool {iverilog vvp} {
    if {[auto_execok $tool] eq ""} {
        fail "$tool is not on the PATH"
    }
}

set root [pwd]
if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set out [file normalize $env(SIGNOFF_DIR)]
} else {
    set out [file join $root build logic]
}
file mkdir $out

set rtl [file join $root rtl dsm_ctrl.sv]
set model [file join $root model dsm_model.sv]
set benches [file join $root benches logic]

# the model's noise is drawn from a fixed seed
set runs [list \
    dsm_ctrl_tb failures [list [file join $benches dsm_ctrl_tb.sv] $model $rtl] {+seed=1} \
    dsm_ctrl_reset_tb unknown_outputs [list [file join $benches dsm_ctrl_reset_tb.sv] $rtl] {}]

set figures {}
foreach {top figure sources plusargs} $runs {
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
    lappend figures $figure [lindex $found 0]
}

foreach {figure value} $figures {
    puts "$figure = $value"
}
puts [format "cpu_s = %.2f" [cpu_seconds]]
