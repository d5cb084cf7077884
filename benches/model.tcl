# model: the real-number model with this corner's block parameters
source [file join [file dirname [info script]] model parameters.tcl]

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

puts "note: noise_uv_rms is a kT/C estimate from .noise of each phase network; ngspice has no periodic noise analysis"
model::print sndr_db [dict get $sndr sqdr_db]
model::print hd2_dbc [dict get $sndr hd2_dbc]
model::print sqdr_record_db [dict get $record sqdr_db]
model::print hd2_record_dbc [dict get $record hd2_dbc]
dict for {name value} $figures {
    model::print $name $value
}
