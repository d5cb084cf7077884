# dsm_dec benches in Icarus: the model, dsm_ctrl and dsm_dec judged against the integer reference,
# then the reset test

source [file join [file dirname [info script]] cpu.tcl]
source [file join [file dirname [info script]] icarus.tcl]

proc fail {message} {
    puts stderr "dec: $message"
    exit 1
}

set root [pwd]
set out [bench_folder dec {iverilog vvp python3}]

set rtl [list [file join $root rtl dsm_dec_coefficients.sv] [file join $root rtl dsm_dec.sv]]
set benches [file join $root benches dec]
set trace [file join $out trace.txt]
set records [file join $out records.txt]

# Icarus runs: top, the figure that it prints, sources, plusargs
# The model runs with its parameters at tt from a fixed seed.
set parameters [file join $root tests cases model_tt_parameters.txt]
if {![file readable $parameters]} {
    fail "cannot read $parameters"
}
set runs [list \
    dsm_dec_tb tb_failures \
        [list [file join $benches dsm_dec_tb.sv] [file join $root model dsm_model.sv] \
            [file join $root rtl dsm_ctrl.sv] {*}$rtl] \
        [list +params=$parameters +seed=1 +trace=$trace +records=$records] \
    dsm_dec_reset_tb unknown_outputs [list [file join $benches dsm_dec_reset_tb.sv] {*}$rtl] {}]

set figures [dict create]
foreach {top figure sources plusargs} $runs {
    dict set figures $figure [icarus_run $out $top $figure $sources $plusargs]
}

# words against the reference, spectra, steps and the response
set check [list python3 [file join $benches check.py] --trace $trace --records $records --plots $out]
if {[catch {exec env OPENBLAS_NUM_THREADS=1 {*}$check 2>@1} text]} {
    puts $text
    fail "check.py failed"
}
set measured [dict create]
foreach line [split [string trimright $text \n] \n] {
    if {[regexp {^([a-z0-9_]+) = ([-0-9.eE+]+)$} $line -> name value]} {
        if {[dict exists $measured $name]} {
            fail "check.py printed $name twice"
        }
        dict set measured $name $value
    } else {
        puts $line
    }
}
foreach name {check_failures sndr_loss_db ripple_db alias_db tone_65k_dbfs tone_305k_dbfs group_delay_us
              rounding_margin_db} {
    if {![dict exists $measured $name]} {
        fail "check.py printed no $name"
    }
}

puts "failures = [expr {[dict get $figures tb_failures] + [dict get $measured check_failures]}]"
puts "unknown_outputs = [dict get $figures unknown_outputs]"
dict for {name value} $measured {
    puts "$name = $value"
}
puts [format "cpu_s = %.2f" [cpu_seconds]]
