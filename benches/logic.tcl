# dsm_ctrl benches in Icarus: the self-checking bench with the model, then the reset test

source [file join [file dirname [info script]] cpu.tcl]
source [file join [file dirname [info script]] icarus.tcl]

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

set root [pwd]
set out [bench_folder logic {iverilog vvp}]

set rtl [file join $root rtl dsm_ctrl.sv]
set model [file join $root model dsm_model.sv]
set benches [file join $root benches logic]

# the model's noise is drawn from a fixed seed
set runs [list \
    dsm_ctrl_tb failures [list [file join $benches dsm_ctrl_tb.sv] $model $rtl] {+seed=1} \
    dsm_ctrl_reset_tb unknown_outputs [list [file join $benches dsm_ctrl_reset_tb.sv] $rtl] {}]

set figures {}
foreach {top figure sources plusargs} $runs {
    lappend figures $figure [icarus_run $out $top $figure $sources $plusargs]
}

foreach {figure value} $figures {
    puts "$figure = $value"
}
puts [format "cpu_s = %.2f" [cpu_seconds]]
