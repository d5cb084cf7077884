# model: the real-number model with this corner's block parameters
source [file join [file dirname [info script]] model parameters.tcl]
source [file join [file dirname [info script]] cpu.tcl]

set dir [model::work_dir]
set parameters [file join $dir parameters.txt]
set figures [model::measure $parameters]
set image [model::compile]

# SNDR over 81,920 cycles with noise (the tone in bin 32)
set bits [file join $dir bits_sndr.txt]
model::simulate $image [list +params=$parameters +amplitude=0.2 +samples=81920 +bits=$bits]
set sndr [model::spectrum $bits 81920]

# the tone bench's record without noise: reset released in cycle 10, 5,120 cycles from cycle 16
set bits [file join $dir bits_record.txt]
model::simulate $image [list +params=$parameters +noiseless +amplitude=0.2 +samples=5120 +bits=$bits]
set record [model::spectrum $bits 5120]

# Noise budget at the first integrator's input, against the -6 dBFS tone (0.2 V peak on +-0.4 V).
# The white sample folds 1/128 of its power into the band, the flicker is in band as measured, and
# the noiseless record's in-band error is split into its second harmonic and the quantisation noise.
set tone_power [expr {0.2 ** 2 / 2.0}]
set record_power [expr {$tone_power * 10.0 ** (-[dict get $record sqdr_db] / 10.0)}]
set hd2_power [expr {$tone_power * 10.0 ** ([dict get $record hd2_dbc] / 10.0)}]
if {$hd2_power >= $record_power} {
    model::fail "the record's second harmonic holds all of its in-band error"
}
set budget [dict create \
    budget_white_uv [expr {[dict get $figures noise_uv_rms] / sqrt(128.0)}] \
    budget_flicker_uv [dict get $figures flicker1_uv_rms] \
    budget_hd2_uv [expr {1e6 * sqrt($hd2_power)}] \
    budget_quantisation_uv [expr {1e6 * sqrt($record_power - $hd2_power)}]]
set total 0.0
dict for {name value} $budget {
    set total [expr {$total + $value ** 2}]
}
dict set budget budget_total_uv [expr {sqrt($total)}]
dict set budget budget_sndr_db [expr {10.0 * log10($tone_power / ($total * 1e-12))}]

puts "note: noise_uv_rms is a kT/C estimate from .noise of each phase network; ngspice has no periodic noise analysis"
puts "note: flicker1_uv_rms is ota1's flicker from .noise over 20 Hz to 20 kHz, which the model adds at the first integrator's input as a 1/f sequence of that in-band power"
puts "note: largest in-band contributors at the first integrator's input: $model::contributors"
model::print sndr_db [dict get $sndr sqdr_db]
model::print hd2_dbc [dict get $sndr hd2_dbc]
model::print sqdr_record_db [dict get $record sqdr_db]
model::print hd2_record_dbc [dict get $record hd2_dbc]
dict for {name value} $figures {
    model::print $name $value
}
dict for {name value} $budget {
    model::print $name $value
}
model::print cpu_s [format %.2f [cpu_seconds]]
