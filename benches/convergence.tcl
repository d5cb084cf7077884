# Whole-modulator figures at their decks' settings, or with a chgtol candidate, against tighter runs
# tclsh benches/convergence.tcl ?-j cores? ?-chgtol charge? ?-work folder? ?-reference folder?
#     ?-step reference,candidate,judge? ?corner,corner? ?bench ...?

proc usage {message} {
    puts stderr "convergence: $message"
    puts stderr "usage: tclsh benches/convergence.tcl ?-j cores? ?-chgtol charge? ?-work folder?\
        ?-reference folder? ?-step reference,candidate,judge? ?corner,corner? ?bench ...?"
    exit 2
}

set cores 4
set chgtol ""
set work build/convergence
set reference ""
set steps {reference candidate judge}
while {[string match -* [lindex $argv 0]]} {
    if {[llength $argv] < 2} { usage "[lindex $argv 0] needs a value" }
    lassign $argv option value
    switch -- $option {
        -j { set cores $value }
        -chgtol { set chgtol $value }
        -work { set work $value }
        -reference { set reference $value }
        -step { set steps [split $value ,] }
        default { usage "unknown option $option" }
    }
    set argv [lrange $argv 2 end]
}
if {![string is integer -strict $cores] || $cores < 1} { usage "-j $cores is not a core count" }
if {$chgtol ne "" && !([string is double -strict $chgtol] && $chgtol > 0)} {
    usage "-chgtol $chgtol is not a positive charge in coulombs"
}
foreach step $steps {
    if {$step ni {reference candidate judge}} { usage "unknown step $step" }
}
if {$reference eq ""} { set reference $work/reference }
set corners [expr {[llength $argv] > 0 ? [lindex $argv 0] : "tt,ff_hot"}]
set benches [expr {[llength $argv] > 1 ? [lrange $argv 1 end] : {tone dc offset supply decisions}}]
foreach bench $benches {
    if {$bench ni {tone dc offset supply decisions}} { usage "no whole-modulator bench $bench" }
}

# The reference runs every deck at these settings with ngspice's default chgtol.
set tight "reltol=1e-5 trtol=3 xtrtol=3"

# Tolerances are 1 % of each row's limit. The tone is judged against the ideal loop's spread and the
# decisions by the largest y2 of a wrong one, both on the candidate alone.
set watched {
    dc     track_error_pct  0.01  %
    dc     worst_error_pct  0.01  %
    offset offset_mv        0.15  mV
    supply idd_ua           3     uA
}
set wrong_limit_mv 3
set decision_corner ff_hot

# benches of each run
set tight_benches {}
foreach bench $benches {
    if {$bench in {dc offset supply}} { lappend tight_benches $bench }
}
set candidate $work/candidate
set tones $work/tone
set decisions $work/decisions

proc slurp {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc spit {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc options_line {path} {
    if {![regexp -line {^\.options .*$} [slurp $path] line]} {
        puts stderr "convergence: no .options line in $path"
        exit 2
    }
    return $line
}

# Copies of the decks with their .options line replaced, and the project's configuration pointing at
# them. A deck that does not log its CPU gets benches/cpu_seconds.py at both ends of its control
# section.
proc prepare {folder options_of} {
    global benches
    file mkdir $folder
    set config [slurp signoff/dsm.toml]
    foreach bench $benches {
        set deck [slurp benches/$bench.sp]
        regsub -line {^\.options .*$} $deck [string map {& \\& \\ \\\\} [{*}$options_of $bench]] deck
        if {![string match *cpu_seconds.py* $deck]} {
            set cpu "shell python3 \$ROOT/benches/cpu_seconds.py"
            if {![regsub -line {^\.control$} $deck ".control\n$cpu load_s" deck]
                || ![regsub -line {^\.endc$} $deck "$cpu\n.endc" deck]} {
                puts stderr "convergence: no .control section in benches/$bench.sp"
                exit 2
            }
        }
        spit $folder/$bench.sp $deck
        set config [string map [list "benches/$bench.sp" [file normalize $folder/$bench.sp]] $config]
    }
    if {"decisions" in $benches} {
        append config "\n\[\[bench\]\]\nname = \"decisions\"\ndeck = \"[file normalize $folder/decisions.sp]\"\n"
        append config "post = \"tclsh benches/cpu_per_cycle.tcl\"\n"
    }
    spit $folder/dsm.toml $config
    return $folder/dsm.toml
}

proc tight_options {bench} {
    global tight
    options_line benches/$bench.sp
    return ".options $tight"
}

# The decision deck runs at the tone's settings.
proc candidate_options {bench} {
    global chgtol
    set line [options_line benches/[expr {$bench eq "decisions" ? "tone" : $bench}].sp]
    if {$chgtol ne ""} {
        regsub -all {\s+chgtol=\S+} $line "" line
        append line " chgtol=$chgtol"
    }
    return $line
}

# signoff runs side by side, each logging to its out folder's name with .log; close waits for each
proc start {command log} {
    puts "convergence: $command > $log"
    return [list [open |[list {*}$command >& $log] w] $command $log]
}

proc finish {runs} {
    set failed 0
    foreach run $runs {
        lassign $run channel command log
        if {[catch {close $channel} message]} {
            puts stderr "convergence: $command failed (see $log): $message"
            set failed 1
        }
    }
    if {$failed} { exit 1 }
}

if {"reference" in $steps && [llength $tight_benches] > 0} {
    set config [prepare $reference-setup tight_options]
    finish [list [start [list signoff sim $config {*}$tight_benches --corner $corners --samples 2 \
        -j $cores --out $reference] $reference.log]]
}

# The tone records run without mismatch samples, which would add two records at tt.
if {"candidate" in $steps} {
    set config [prepare $work/candidate-setup candidate_options]
    set calls {}
    if {[llength $tight_benches] > 0} {
        lappend calls 1 [list signoff sim $config {*}$tight_benches --corner $corners --samples 2 \
            --out $candidate] $candidate.log
    }
    if {"tone" in $benches} {
        lappend calls 2 [list signoff sim $config tone --corner $corners --samples 0 --out $tones] $tones.log
    }
    if {"decisions" in $benches} {
        lappend calls 1 [list signoff sim $config decisions --corner $decision_corner --out $decisions] \
            $decisions.log
    }

    # side by side when every call gets its share of the cores, the spare ones going to the first,
    # and one after another otherwise
    set shares 0
    foreach {share command log} $calls { incr shares $share }
    if {$shares <= $cores} {
        set spare [expr {$cores - $shares}]
        set runs {}
        foreach {share command log} $calls {
            lappend runs [start [list {*}$command -j [expr {$share + $spare}]] $log]
            set spare 0
        }
        finish $runs
    } else {
        foreach {share command log} $calls {
            finish [list [start [list {*}$command -j $cores] $log]]
        }
    }
}

if {"judge" ni $steps} { exit 0 }

# every value of a figure in a run's logs, in order
proc figures {folder name} {
    set values {}
    foreach log [list $folder/run.log $folder/post.log] {
        if {![file exists $log]} continue
        foreach {-> number} [regexp -all -inline -line "^$name = (\[-+0-9.eE\]+)\\s*\$" [slurp $log]] {
            lappend values $number
        }
    }
    return $values
}

proc figure {folder name} {
    set values [figures $folder $name]
    if {[llength $values] != 1} {
        puts stderr "convergence: [llength $values] values of $name in $folder, expected one"
        exit 1
    }
    return [lindex $values 0]
}

proc runs_of {folder bench corner} {
    set runs [lsort [glob -nocomplain -tails -type d -directory $folder/spec/$bench $corner $corner\_sample_*]]
    if {[llength $runs] == 0} {
        puts stderr "convergence: no run of $bench at $corner in $folder"
        exit 1
    }
    return $runs
}

# The reference may be older than the candidate, so both must have run the same deck.
proc deck_body {path} {
    if {![file exists $path]} {
        puts stderr "convergence: no deck copy $path"
        exit 1
    }
    set lines {}
    foreach line [split [slurp $path] \n] {
        if {[regexp {^\*|^\.options |^rusage time|cpu_seconds\.py} $line]} continue
        lappend lines $line
    }
    return $lines
}
foreach bench $tight_benches {
    if {[deck_body $reference-setup/$bench.sp] ne [deck_body $work/candidate-setup/$bench.sp]} {
        puts stderr "convergence: benches/$bench.sp changed between the reference and the candidate"
        exit 1
    }
}

set failures 0
set table [list [list bench run figure reference candidate difference verdict]]
set cpu [list [list bench run "cpu s" "load s" "cpu s/cycle"]]

# CPU of a run, less the model load, from benches/cpu_seconds.py. A run without it is given ngspice's
# analysis time, which is elapsed time.
proc cpu_row {bench run folder} {
    set total [figures $folder cpu_s]
    set load [figures $folder load_s]
    set cycles [figures $folder cycles_run]
    if {[llength $total] == 1 && [llength $load] == 1} {
        set seconds [expr {$total - $load}]
        set per_cycle [expr {[llength $cycles] == 1 ? [format %.4f [expr {$seconds / $cycles}]] : "-"}]
        return [list $bench $run [format %.1f $total] [format %.1f $load] $per_cycle]
    }
    set elapsed [figures $folder {Total analysis time \(seconds\)}]
    if {[llength $elapsed] != 1} {
        puts stderr "convergence: no CPU or analysis time in $folder"
        exit 1
    }
    return [list $bench $run "[format %.1f $elapsed] elapsed" - -]
}

foreach {bench name tolerance unit} $watched {
    if {$bench ni $benches} continue
    foreach corner [split $corners ,] {
        set runs [runs_of $candidate $bench $corner]
        if {$runs ne [runs_of $reference $bench $corner]} {
            puts stderr "convergence: $bench at $corner ran as {$runs} in $candidate and otherwise in $reference"
            exit 1
        }
        foreach run $runs {
            set close [figures $reference/spec/$bench/$run $name]
            set loose [figures $candidate/spec/$bench/$run $name]
            if {[llength $close] == 0 || [llength $close] != [llength $loose]} {
                puts stderr "convergence: $name of $bench/$run read [llength $close] times in the reference and\
                    [llength $loose] in the candidate"
                exit 1
            }
            foreach value $loose reference_value $close {
                set difference [expr {$value - $reference_value}]
                set verdict [expr {abs($difference) <= $tolerance ? "pass" : "FAIL"}]
                if {$verdict ne "pass"} { incr failures }
                lappend table [list $bench $run $name $reference_value $value [format %+.4f $difference] \
                    "$verdict (within $tolerance $unit)"]
            }
        }
    }
}

# tone against the ideal loop's SQDR over 200 records
if {"tone" in $benches} {
    if {[catch {exec python3 benches/ideal_spread.py} spread]} {
        puts stderr "convergence: benches/ideal_spread.py failed: $spread"
        exit 1
    }
    foreach key {mean sigma min max} {
        if {![regexp -line "^sqdr_${key}_db = (\[-+0-9.eE\]+)\\s*\$" $spread -> ideal($key)]} {
            puts stderr "convergence: no sqdr_${key}_db from benches/ideal_spread.py"
            exit 1
        }
    }
    foreach corner [split $corners ,] {
        foreach run [runs_of $tones tone $corner] {
            set folder $tones/spec/tone/$run
            set sqdr [figure $folder sqdr_db]
            set inside [expr {$sqdr >= $ideal(min) && $sqdr <= $ideal(max)}]
            if {!$inside} { incr failures }
            lappend table [list tone $run sqdr_db "ideal $ideal(min) to $ideal(max)" $sqdr \
                [format "%+.2f sigma" [expr {($sqdr - $ideal(mean)) / $ideal(sigma)}]] \
                [expr {$inside ? "pass (inside the spread)" : "FAIL (outside the spread)"}]]
            lappend table [list tone $run hd2_dbc - [figure $folder hd2_dbc] - "no tolerance, a single record"]
            lappend cpu [cpu_row tone $run $folder]
        }
    }
}

if {"decisions" in $benches} {
    foreach run [runs_of $decisions decisions $decision_corner] {
        set folder $decisions/spec/decisions/$run
        set count [figure $folder wrong_decisions]
        set largest [figure $folder wrong_y2_max_mv]
        set passed [expr {$largest <= $wrong_limit_mv}]
        if {!$passed} { incr failures }
        lappend table [list decisions $run wrong_decisions - $count - "of [figure $folder decisions]"]
        lappend table [list decisions $run wrong_y2_max_mv - $largest - \
            [expr {$passed ? "pass" : "FAIL"} ]\ (within\ $wrong_limit_mv\ mV)]
        lappend cpu [cpu_row decisions $run $folder]
    }
}

foreach {side folder} [list reference $reference candidate $candidate] {
    foreach bench $tight_benches {
        foreach corner [split $corners ,] {
            foreach run [runs_of $folder $bench $corner] {
                lappend cpu [cpu_row "$bench ($side)" $run $folder/spec/$bench/$run]
            }
        }
    }
}

puts "chgtol: [expr {$chgtol eq "" ? "as the decks stand" : $chgtol}], reference in $reference"
foreach row $table {
    puts [format "%-9s %-16s %-16s %-22s %12s %14s  %s" {*}$row]
}
puts ""
foreach row $cpu {
    puts [format "%-20s %-16s %16s %8s %12s" {*}$row]
}
puts "failures = $failures"
exit [expr {$failures > 0}]
