# Spread of the model's 5,120-cycle tone record, noise off, over 30 nearby records
# tclsh benches/model_spread.tcl PARAMETER_FILE ...   (parameters.txt of the model bench's runs)

set out [file normalize build/model_spread]
file mkdir $out
set ::env(SIGNOFF_DIR) $out
source [file join [file dirname [info script]] model parameters.tcl]

if {[llength $argv] == 0} {
    model::fail "give the parameter files of the corners to compare"
}
set draws 30
set image [model::compile]
set bits [file join $out bits.txt]

# A 0.1 uV Gaussian on the input, far below the circuit's own noise, draws another record of the
# same circuit, because the loop is chaotic. Draw 0 is the record without it.
foreach parameters $argv {
    set parameters [file normalize $parameters]
    set values {}
    for {set draw 0} {$draw <= $draws} {incr draw} {
        set settings [list +params=$parameters +noiseless +amplitude=0.2 +samples=5120 +bits=$bits]
        if {$draw > 0} {
            lappend settings +perturbation_uv=0.1 +perturbation_seed=$draw
        }
        model::simulate $image $settings
        set sqdr [dict get [model::spectrum $bits 5120] sqdr_db]
        if {$draw == 0} {
            set record $sqdr
        } else {
            lappend values $sqdr
        }
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($draws)}]
    set square 0.0
    foreach value $values {
        set square [expr {$square + ($value - $mean) ** 2}]
    }
    set sigma [expr {sqrt($square / ($draws - 1))}]
    puts [format "%s: record %.2f dB, %d draws %.2f +- %.2f dB (least %.2f, greatest %.2f)" \
        $parameters $record $draws $mean $sigma [tcl::mathfunc::min {*}$values] \
        [tcl::mathfunc::max {*}$values]]
}
