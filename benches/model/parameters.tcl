# Block decks of the model parameters, and the runs of the model itself

namespace eval model {
    variable root [pwd]
    variable library {bias ota1 ota2 sw1 sw2 caps1 caps2 clkgen comparator}
    variable a1 0.25
    variable contributors ""
}

proc model::fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc model::environment {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        fail "$name is not set; run this through signoff"
    }
    return $::env($name)
}

proc model::work_dir {} {
    return [environment SIGNOFF_DIR]
}

# $ROOT of the decks, as a link in the run folder. ngspice lowers the case of a quoted model
# string, so d_cosim's image path must not carry the project's own path.
proc model::root_link {} {
    variable root
    set link [file join [work_dir] projectroot]
    if {[catch {file type $link} type]} {
        file link -symbolic $link $root
    } elseif {$type ne "link"} {
        fail "$link exists and is not a link"
    }
    return projectroot
}

# Lines of a deck with the project's own includes inlined. Leaf cells are dropped, because
# $SIGNOFF_NETLIST holds them as this configuration simulates them (ota1, sw1 and caps1 extracted).
proc model::spice_lines {path} {
    variable root
    variable library
    if {[catch {open [file join $root $path]} handle]} {
        fail "can't read $path"
    }
    set lines [split [read $handle] "\n"]
    close $handle

    set result {}
    foreach line $lines {
        set line [string map [list {$ROOT} [root_link]] $line]
        if {[regexp -nocase {^\s*\.inc(lude)?\s+"?([^"\s]+)"?} $line -> _ included]} {
            if {[file pathtype $included] eq "relative"} {
                set cell [file rootname [file tail $included]]
                if {[file dirname $included] eq "cells" && $cell in $library} {
                    continue
                }
                lappend result "* from $included"
                lappend result {*}[spice_lines $included]
                continue
            }
        }
        lappend result $line
    }
    return $result
}

# Run one deck at the corner: its title, the corner's header and cells, then the rest of the deck.
# Returns the figures that it prints as "name = number", each as the list of its values in order.
# A measure may fail only if it is named in may_fail.
proc model::run_deck {name source {may_fail {}}} {
    set dir [work_dir]
    set lines [spice_lines $source]
    set deck [list [lindex $lines 0] \
        ".include [environment SIGNOFF_HEADER]" \
        ".include [environment SIGNOFF_NETLIST]" \
        {*}[lrange $lines 1 end]]
    set handle [open [file join $dir $name.sp] w]
    puts $handle [join $deck "\n"]
    close $handle

    set handle [open [file join $dir .spiceinit] w]
    puts $handle "set num_threads=1\nset ngbehavior=hsa\nset ng_nomodcheck\nset numdgt=10"
    close $handle

    set log [file join $dir $name.log]
    set status [catch {exec sh -c "cd '$dir' && ngspice -b '$name.sp' >'$name.log' 2>&1"} message]
    set handle [open $log]
    set text [read $handle]
    close $handle
    if {$status} {
        fail "ngspice failed on $name ($message); see $log"
    }
    foreach line [split $text "\n"] {
        if {[regexp -nocase {^\s*error:\s+measure\s+(\S+)} $line -> measure] && $measure in $may_fail} {
            continue
        }
        if {[regexp -nocase {^\s*error|simulation\(s\) aborted|timestep too small|no such vector} $line]} {
            fail "ngspice error in $name: [string trim $line]"
        }
        if {[regexp {^\s*meas\s+\S+\s+(\S+)\s.*failed!} $line -> measure] && $measure ni $may_fail} {
            fail "measure $measure failed in $name"
        }
    }

    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$} $line -> key value]
                && [string is double -strict $value]} {
            dict lappend figures $key $value
        }
    }
    return $figures
}

proc model::value {figures name} {
    return [lindex [dict get $figures $name] end]
}

proc model::need {figures names deck} {
    foreach name $names {
        if {![dict exists $figures $name]} {
            fail "$deck printed no $name"
        }
    }
}

# Subcircuit lines of netlist files as cell -> instance -> tokens, with "" for the top level.
# ngspice keeps the first definition of a subcircuit, so a later one is skipped here too.
proc model::netlist_instances {paths} {
    set cells [dict create]
    foreach path $paths {
        if {[catch {open $path} handle]} {
            fail "can't read $path"
        }
        set text [string tolower [read $handle]]
        close $handle
        regsub -all {\n\+} $text " " text

        set cell ""
        set skip 0
        foreach line [split $text "\n"] {
            set tokens [regexp -all -inline {\S+} $line]
            set first [lindex $tokens 0]
            if {$first eq ".subckt"} {
                set cell [lindex $tokens 1]
                set skip [dict exists $cells $cell]
            } elseif {$first eq ".ends"} {
                set cell ""
                set skip 0
            } elseif {!$skip && [string match {[xmr]*} $first]} {
                dict set cells $cell $first $tokens
            }
        }
    }
    return $cells
}

# The subcircuit that an instance line calls: its last token that is not a parameter
proc model::called_cell {tokens} {
    foreach token [lreverse [lrange $tokens 1 end]] {
        if {[string first = $token] < 0} {
            return $token
        }
    }
    return ""
}

# Group of one noise source of ngspice's integrated noise plot. A MOS part
# (onoise_total.m.xota1.x3.msky130_fd_pr__nfet_01v8.1overf) goes to the cell that holds the
# transistor and its gate net (ota1_vbn), a resistor part (onoise_total_rrp_thermal) to the resistor.
proc model::noise_group {name cells} {
    if {[regexp {^onoise_total\.m\.(.*)\.[^.]+\.[^.]+$} $name -> path]} {
        set cell ""
        set instances [split $path .]
        foreach instance [lrange $instances 0 end-1] {
            if {![dict exists $cells $cell $instance]} {
                fail "noise source $name: no $instance in [expr {$cell eq "" ? "the deck" : $cell}]"
            }
            set cell [called_cell [dict get $cells $cell $instance]]
        }
        set device [lindex $instances end]
        if {![dict exists $cells $cell $device]} {
            fail "noise source $name: no $device in $cell"
        }
        return ${cell}_[lindex [dict get $cells $cell $device] 2]
    }
    if {[regexp {^onoise_total_(.+)_[^_]+$} $name -> resistor]} {
        return $resistor
    }
    fail "noise source $name can't be placed"
}

# In-band noise of the first integrator from the deck's noise_inband1.txt (ngspice ascii, one
# point): the total, its flicker and the rest in uV rms, and each group's flicker and total power
# in uV^2. cells is netlist_instances of the run's netlist and deck.
proc model::inband_noise {path cells} {
    if {[catch {open $path} handle]} {
        fail "can't read $path"
    }
    set text [read $handle]
    close $handle
    set start [string first "\nVariables:\n" $text]
    set middle [string first "\nValues:\n" $text]
    if {$start < 0 || $middle < $start} {
        fail "$path is not an ngspice ascii file"
    }
    set variables [string range $text $start+12 $middle]
    set values [string range $text $middle+9 end]
    set names {}
    foreach line [split $variables "\n"] {
        if {[regexp {^\s*\d+\s+(\S+)} $line -> name]} {
            regexp {^v\((.*)\)$} $name -> name
            lappend names [string tolower $name]
        }
    }
    set numbers [lrange [regexp -all -inline {\S+} $values] 1 end]
    if {[llength $numbers] != [llength $names]} {
        fail "$path holds [llength $names] names and [llength $numbers] values"
    }
    set noise [dict create]
    foreach name $names number $numbers {
        dict set noise $name $number
    }
    if {![dict exists $noise onoise_total]} {
        fail "$path holds no onoise_total"
    }
    set total [expr {1e6 * [dict get $noise onoise_total]}]

    # A device's own total is the name that its parts extend, and lies just before them in order.
    set sources [lsort [lsearch -all -inline [dict keys $noise] onoise_total?*]]
    set parts {}
    foreach name $sources next [lrange $sources 1 end] {
        if {[string first $name. $next] != 0 && [string first ${name}_ $next] != 0} {
            lappend parts $name
        }
    }

    set flicker 0.0
    set sum 0.0
    set groups [dict create]
    foreach name $parts {
        set power [expr {(1e6 * [dict get $noise $name]) ** 2}]
        set part_flicker [expr {[string match *1overf $name] ? $power : 0.0}]
        set group [noise_group $name $cells]
        lassign {0.0 0.0} group_flicker group_total
        if {[dict exists $groups $group]} {
            lassign [dict get $groups $group] group_flicker group_total
        }
        dict set groups $group [list [expr {$group_flicker + $part_flicker}] [expr {$group_total + $power}]]
        set flicker [expr {$flicker + $part_flicker}]
        set sum [expr {$sum + $power}]
    }
    if {abs($sum - $total ** 2) > 0.01 * $total ** 2} {
        fail "in-band noise parts add up to [expr {sqrt($sum)}] uV, not $total uV"
    }
    return [list $total [expr {sqrt($flicker)}] [expr {sqrt($total ** 2 - $flicker)}] $groups]
}

# Size that the residual() form of the model weighs: the step itself while it settles linearly,
# and past the knee (slew * tau) one more e-fold of error for every knee of slewing.
proc model::step_weight {size knee} {
    if {$size <= $knee} {
        return $size
    }
    return [expr {$knee * exp(($size - $knee) / $knee)}]
}

# One path of an integrator from its end-of-phase errors at the full and the half step. The
# error is y_short - y_settled = -sign(step) * residual * weight(|step|) + charge, so the two
# sizes give the fraction that follows the step (in %) and the fixed part (in uV of output).
proc model::fit_path {label full_step full_lost half_step half_lost slew_v_us tau_ns} {
    if {$full_step * $half_step <= 0 || abs($full_step) <= 1.2 * abs($half_step)} {
        fail "$label: steps $full_step V and $half_step V can't be fitted"
    }
    set knee [expr {$slew_v_us * 1e-3 * $tau_ns}]
    set full [step_weight [expr {abs($full_step)}] $knee]
    set half [step_weight [expr {abs($half_step)}] $knee]
    set direction [expr {$full_step > 0 ? 1.0 : -1.0}]
    set fraction [expr {-($full_lost - $half_lost) * 1e-6 / ($direction * ($full - $half))}]
    set charge [expr {$full_lost + $direction * $fraction * $full * 1e6}]
    return [list [expr {100.0 * $fraction}] $charge]
}

# Every block deck at this corner, then the parameter file for the model.
# Returns the figures to print.
proc model::measure {path} {
    set ota [run_deck ota benches/model/ota.sp]
    need $ota {ota1_gain_db ota1_gain_high_db ota1_gain_low_db ota1_swing_high_v ota1_swing_low_v
        ota2_gain_db ota2_gain_high_db ota2_gain_low_db ota2_swing_high_v ota2_swing_low_v
        ota1_offset_mv ota2_offset_mv} ota

    set settling {}
    foreach stage {1 2} {
        set figures [run_deck int$stage benches/model/int$stage.sp]
        set names [list offset_mv]
        foreach path_name {plus minus} {
            lappend names step_${path_name}_v e_${path_name}_pct slew_${path_name}_v_us tau_${path_name}_ns
            foreach size {full half} {
                lappend names ${size}_step_${path_name}_v ${size}_lost_${path_name}_uv
            }
        }
        need $figures $names int$stage
        dict set settling $stage $figures
    }

    set comparator [run_deck comparator benches/model/comparator.sp]
    need $comparator {comparator_offset_mv comparator_after_one_mv comparator_after_zero_mv
        comparator_hysteresis_uv} comparator

    set noise [run_deck noise benches/model/noise.sp]
    need $noise {noise1_uv_rms noise2_uv_rms inband1_uv_rms} noise
    set cells [netlist_instances [list [environment SIGNOFF_NETLIST] [file join [work_dir] noise.sp]]]
    lassign [inband_noise [file join [work_dir] noise_inband1.txt] $cells] inband flicker thermal groups
    if {abs($inband - [value $noise inband1_uv_rms]) > 1e-3 * $inband} {
        fail "noise_inband1.txt holds $inband uV in band, the deck printed [value $noise inband1_uv_rms] uV"
    }

    set high [expr {[environment SIGNOFF_VREFP] - [environment SIGNOFF_VAGND]}]
    set low [expr {[environment SIGNOFF_VREFN] - [environment SIGNOFF_VAGND]}]
    set parameters [list reference_high_v $high reference_low_v $low]
    foreach name {ota1_gain_db ota1_gain_high_db ota1_gain_low_db ota1_swing_high_v ota1_swing_low_v
            ota2_gain_db ota2_gain_high_db ota2_gain_low_db ota2_swing_high_v ota2_swing_low_v} {
        lappend parameters $name [value $ota $name]
    }
    set printed [dict create]
    foreach name [dict keys $ota] {
        dict set printed $name [value $ota $name]
    }
    foreach stage {1 2} {
        set figures [dict get $settling $stage]
        set gain [lindex {0 0.25 0.5} $stage]
        set prefix [expr {$stage == 1 ? "" : "int2_"}]
        set fits [dict create]
        foreach path_name {plus minus} {
            set slew [value $figures slew_${path_name}_v_us]
            set tau [value $figures tau_${path_name}_ns]
            set fit [fit_path "int$stage $path_name" \
                [value $figures full_step_${path_name}_v] [value $figures full_lost_${path_name}_uv] \
                [value $figures half_step_${path_name}_v] [value $figures half_lost_${path_name}_uv] $slew $tau]
            dict set fits $path_name [list $slew $tau {*}$fit]
            dict set printed ${prefix}e_${path_name}_pct [value $figures e_${path_name}_pct]
            foreach size {full half} {
                dict set printed int${stage}_${size}_lost_${path_name}_uv [value $figures ${size}_lost_${path_name}_uv]
            }
        }

        # The offset run takes half steps, so its drift already holds both paths' errors at that
        # size. They come out of the offset here because the model adds them on its own.
        set lost [expr {([value $figures half_lost_plus_uv] + [value $figures half_lost_minus_uv]) / 2.0}]
        set offset [expr {[value $figures offset_mv] - 1e-3 * $lost / $gain}]
        lappend parameters int${stage}_offset_mv $offset
        dict set printed int${stage}_offset_mv $offset

        dict for {path_name fit} $fits {
            lassign $fit slew tau residual charge
            lappend parameters int${stage}_slew_${path_name}_v_us $slew int${stage}_tau_${path_name}_ns $tau \
                int${stage}_residual_${path_name}_pct $residual int${stage}_charge_${path_name}_uv $charge
            dict set printed int${stage}_slew_${path_name}_v_us $slew
            dict set printed int${stage}_tau_${path_name}_ns $tau
            dict set printed int${stage}_residual_${path_name}_pct $residual
            dict set printed int${stage}_charge_${path_name}_uv $charge
        }
    }
    lappend parameters comparator_offset_mv [value $comparator comparator_offset_mv]
    lappend parameters noise1_uv_rms [value $noise noise1_uv_rms] noise2_uv_rms [value $noise noise2_uv_rms]
    dict set printed comparator_offset_mv [value $comparator comparator_offset_mv]
    dict set printed comparator_after_one_mv [value $comparator comparator_after_one_mv]
    dict set printed comparator_after_zero_mv [value $comparator comparator_after_zero_mv]
    dict set printed comparator_hysteresis_uv [value $comparator comparator_hysteresis_uv]
    dict set printed noise_uv_rms [value $noise noise1_uv_rms]
    dict set printed noise2_uv_rms [value $noise noise2_uv_rms]

    # in-band noise of ota1, with the flicker share of each of its gate nets
    lappend parameters flicker1_uv_rms $flicker
    dict set printed flicker1_uv_rms $flicker
    dict set printed thermal1_uv_rms $thermal
    set ota1_gates {}
    dict for {instance tokens} [dict get $cells ota1] {
        if {[string match sky130_fd_pr__*fet* [called_cell $tokens]]} {
            lappend ota1_gates [lindex $tokens 2]
        }
    }
    foreach gate [lsort -unique $ota1_gates] {
        dict set printed flicker1_share_ota1_${gate}_pct 0.0
    }
    set other 0.0
    dict for {group entry} $groups {
        set share [expr {100.0 * [lindex $entry 0] / $flicker ** 2}]
        if {[dict exists $printed flicker1_share_${group}_pct]} {
            dict set printed flicker1_share_${group}_pct $share
        } else {
            set other [expr {$other + $share}]
        }
    }
    dict set printed flicker1_share_other_pct $other

    set ranked [lsort -real -decreasing -index 1 [lmap {group entry} $groups {list $group [lindex $entry 1]}]]
    set largest {}
    foreach entry [lrange $ranked 0 4] {
        lassign $entry group power
        lappend largest [format "%s %.2f uV (%.1f %%)" $group [expr {sqrt($power)}] \
            [expr {100.0 * $power / $inband ** 2}]]
    }
    variable contributors [join $largest {, }]

    set handle [open $path w]
    foreach {name value} $parameters {
        puts $handle "$name $value"
    }
    close $handle
    return $printed
}

# Model runs
proc model::compile {} {
    variable root
    set image [file join [work_dir] dsm_model.vvp]
    if {[catch {exec iverilog -g2012 -o $image [file join $root model/dsm_model.sv] \
            [file join $root model/dsm_model_tb.sv]} message]} {
        fail "iverilog failed: $message"
    }
    return $image
}

proc model::simulate {image arguments} {
    if {[catch {exec vvp -n $image {*}$arguments} text]} {
        fail "vvp failed: $text"
    }
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$} $line -> key value]
                && [string is double -strict $value]} {
            dict lappend figures $key $value
        }
    }
    return $figures
}

# SQDR or SNDR of a bit record, by benches/spectrum.py
proc model::spectrum {bits samples} {
    variable root
    # The record holds logic levels 0 and 1, so the corner's supply must not set the threshold.
    if {[catch {exec env -u SIGNOFF_VDD python3 [file join $root benches/spectrum.py] \
            --file $bits --samples $samples --vdd 1} text]} {
        fail "spectrum.py failed on $bits: $text"
    }
    set figures [dict create]
    foreach line [split $text "\n"] {
        if {[regexp {^(\w+) = (\S+)$} $line -> key value]} {
            dict set figures $key $value
        }
    }
    need $figures {sqdr_db hd2_dbc} spectrum.py
    return $figures
}

proc model::print {name value} {
    puts [format "%s = %.6g" $name $value]
}
