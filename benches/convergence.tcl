# Whole-modulator figures at their decks' settings against a run with tighter ones
# tclsh benches/convergence.tcl ?-j cores? ?corner,corner? ?bench ...?

set cores 4
if {[lindex $argv 0] eq "-j"} {
    set cores [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
set corners [expr {[llength $argv] > 0 ? [lindex $argv 0] : "tt,ff_hot"}]
set benches [expr {[llength $argv] > 1 ? [lrange $argv 1 end] : {tone dc offset supply}}]
set tight "reltol=1e-5 trtol=3 xtrtol=3"

# figure, tolerance and unit of each bench
# One tone record's SQDR moves by about 1.2 dB with any change of settings (benches/ideal_spread.py),
# so its lines can read MOVES at settings that have converged.
set watched {
    tone   sqdr_db          0.5   dB
    tone   hd2_dbc          1.0   dB
    dc     worst_error_pct  0.02  %
    offset offset_mv        0.16  mV
    supply idd_ua           0.5   uA
}

set work build/convergence
file delete -force $work
file mkdir $work/decks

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

# tight copies of the decks, each of which sets its own options
foreach bench $benches {
    set deck [slurp benches/$bench.sp]
    if {![regsub -line {^\.options .*$} $deck ".options $tight" deck]} {
        puts stderr "convergence: no .options line in benches/$bench.sp"
        exit 2
    }
    spit $work/decks/$bench.sp $deck
}

# configuration of the tight run, the project's own with the decks swapped
set config [slurp signoff/dsm.toml]
foreach bench $benches {
    set config [string map [list "benches/$bench.sp" "$work/decks/$bench.sp"] $config]
}
spit $work/tight.toml $config

# offset runs two mismatch samples in both
proc simulate {config out} {
    global benches corners cores
    set command [list signoff sim $config {*}$benches --corner $corners --samples 2 -j $cores --out $out]
    if {[catch {exec {*}$command >@ stdout 2>@ stderr} message]} {
        puts stderr "convergence: $command failed: $message"
        exit 1
    }
}
simulate signoff/dsm.toml $work/deck
simulate $work/tight.toml $work/tight

# last value of a figure in a run's logs
proc figure {folder name} {
    set value ""
    foreach log [glob -nocomplain -directory $folder run.log post.log] {
        foreach {-> number} [regexp -all -inline -line "^$name = (\[-+0-9.eE\]+)\\s*\$" [slurp $log]] {
            set value $number
        }
    }
    return $value
}

set failures 0
puts [format "%-8s %-16s %-16s %12s %12s %10s" bench run figure deck tight difference]
foreach {bench name tolerance unit} $watched {
    if {$bench ni $benches} continue
    foreach corner [split $corners ,] {
        set runs [lsort [glob -nocomplain -tails -type d -directory $work/deck/spec/$bench $corner $corner\_sample_*]]
        if {[llength $runs] == 0} {
            puts stderr "convergence: no run of $bench at $corner"
            exit 1
        }
        foreach run $runs {
            set values {}
            foreach side {deck tight} {
                set value [figure $work/$side/spec/$bench/$run $name]
                if {$value eq ""} {
                    puts stderr "convergence: no $name in the $side run $bench/$run"
                    exit 1
                }
                lappend values $value
            }
            lassign $values loose close
            set difference [expr {$loose - $close}]
            set verdict [expr {abs($difference) <= $tolerance ? "converged" : "MOVES"}]
            if {$verdict ne "converged"} { incr failures }
            puts [format "%-8s %-16s %-16s %12.4f %12.4f %+10.4f %s (within %s %s)" \
                $bench $run $name $loose $close $difference $verdict $tolerance $unit]
        }
    }
}
exit [expr {$failures > 0}]
