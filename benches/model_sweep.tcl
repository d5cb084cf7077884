# Model sweeps for the datasheet: SNDR against tone level, longest run of equal bits against DC level
# tclsh benches/model_sweep.tcl ?PARAMETER_FILE?   (defaults: the model's typical values)

set out [file normalize build/model_sweep]
file mkdir $out
set ::env(SIGNOFF_DIR) $out
source [file join [file dirname [info script]] model parameters.tcl]

set settings {}
if {[llength $argv] > 0} {
    set settings [list +params=[file normalize [lindex $argv 0]]]
}
set full_scale 0.4
set cycles 81920
set image [model::compile]

# SNDR against level, 2 kHz tone in bin 32, noise on
set handle [open [file join $out sndr_vs_level.csv] w]
puts $handle "level_dbfs,amplitude_v,sndr_db,hd2_dbc,longest_run,y1_peak_v,y2_peak_v"
foreach level {-80 -70 -60 -50 -40 -30 -20 -10 -6 -3 -2 -1 -0.5 0 0.5 1} {
    set amplitude [expr {$full_scale * pow(10, $level / 20.0)}]
    set bits [file join $out bits.txt]
    set run [model::simulate $image [list {*}$settings +amplitude=$amplitude +samples=$cycles +bits=$bits]]
    set spectrum [model::spectrum $bits $cycles]
    puts $handle [format "%g,%.6g,%.3f,%.3f,%d,%.4f,%.4f" $level $amplitude \
        [dict get $spectrum sqdr_db] [dict get $spectrum hd2_dbc] [model::value $run longest_run] \
        [model::value $run y1_peak_v] [model::value $run y2_peak_v]]
    puts [format "%6.1f dBFS  SNDR %7.2f dB  longest run %d" $level [dict get $spectrum sqdr_db] \
        [model::value $run longest_run]]
}
close $handle

# longest run of equal bits against DC level, either sign, and a tone at 0.9 of full scale
set handle [open [file join $out runs_vs_level.csv] w]
puts $handle "input,fraction_of_full_scale,input_v,longest_run,estimate_v"
set longest [dict create]
foreach fraction {0.8 0.9 0.94 0.98 1.05} {
    foreach sign {1 -1} {
        set input [expr {$sign * $fraction * $full_scale}]
        set run [model::simulate $image [list {*}$settings +dc=$input +samples=$cycles]]
        set length [model::value $run longest_run]
        puts $handle [format "dc,%g,%.4f,%d,%.6f" [expr {$sign * $fraction}] $input $length \
            [model::value $run estimate_v]]
        puts [format "DC %+5.2f of full scale  longest run %d" [expr {$sign * $fraction}] $length]
        dict lappend longest dc_$fraction $length
    }
}
set amplitude [expr {0.9 * $full_scale}]
set run [model::simulate $image [list {*}$settings +amplitude=$amplitude +samples=$cycles]]
set length [model::value $run longest_run]
puts $handle [format "tone,0.9,%.4f,%d," $amplitude $length]
puts [format "tone 0.9 of full scale  longest run %d" $length]
close $handle

# the overload detector counts 64 equal bits
set quiet [expr {[tcl::mathfunc::max {*}[dict get $longest dc_0.9] $length] < 64}]
set overload [expr {[tcl::mathfunc::min {*}[dict get $longest dc_1.05]] >= 64}]
puts "longest run under 64 at 0.9 of full scale (DC and tone): [expr {$quiet ? "yes" : "no"}]"
puts "runs of 64 or more at 1.05 of full scale: [expr {$overload ? "yes" : "no"}]"
puts "written: [file join $out sndr_vs_level.csv] [file join $out runs_vs_level.csv]"
if {!($quiet && $overload)} {
    exit 1
}
