# agreement: the model against the transistors on the dc bench's corrected 100-cycle means
source [file join [file dirname [info script]] model parameters.tcl]
source [file join [file dirname [info script]] cpu.tcl]

set dir [model::work_dir]
set parameters [file join $dir parameters.txt]
model::measure $parameters

# transistors: benches/dc.sp as it stands, at this corner
set dc [model::run_deck dc benches/dc.sp {tcross}]
model::need $dc {input_v estimate_v} dc
set inputs [dict get $dc input_v]
set estimates [dict get $dc estimate_v]
if {[llength $inputs] != 3 || [llength $estimates] != 3} {
    model::fail "dc printed [llength $inputs] inputs and [llength $estimates] estimates, expected 3 of each"
}

# model: same inputs, reset release and window, no noise
set image [model::compile]
set span 0.8
set worst 0
foreach input $inputs transistor $estimates label {zero plus minus} {
    set run [model::simulate $image [list +params=$parameters +noiseless +dc=$input +samples=100]]
    model::need $run {estimate_v} model
    set estimate [model::value $run estimate_v]
    set error [expr {100.0 * abs($estimate - $transistor) / $span}]
    model::print transistor_${label}_v $transistor
    model::print model_${label}_v $estimate
    model::print error_${label}_pct $error
    if {$error > $worst} {
        set worst $error
    }
}
model::print error_pct $worst
model::print cpu_s [format %.2f [cpu_seconds]]
