# Parallel fingers of an extracted netlist merged into one device each
# tclsh layout/merge_fingers.tcl IN.spice OUT.spice
#
# Magic writes every finger as a device of its own, which made the drawn OTA 100 devices for the
# schematic's 13 and cost the whole-modulator runs half again their CPU time. Fingers with the same
# model, gate, bulk, width, length and source-drain pair become one device of nf fingers with their
# widths, areas and perimeters added. nf must be kept, because the kit's models are binned on the
# width of one finger. Devices whose terminals are all on one net (the dummies) are dropped, as LVS
# drops them. Capacitors and every other line pass unchanged.

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh layout/merge_fingers.tcl IN.spice OUT.spice"
    exit 2
}
lassign $argv input output

if {[catch {open $input} channel]} {
    puts stderr "merge_fingers: cannot read $input"
    exit 2
}
set lines [split [read $channel] \n]
close $channel

set summed {ad as pd ps w}
set order {}
set merged [dict create]
set kept {}
set dropped 0
set fingers 0

foreach line $lines {
    if {![regexp -nocase {^x} $line]} {
        lappend kept [list line $line]
        continue
    }
    set words [regexp -all -inline {\S+} $line]
    set values [dict create]
    set nets {}
    set model ""
    foreach word [lrange $words 1 end] {
        if {[regexp {^([a-zA-Z_]+)=(.*)$} $word -> key value]} {
            dict set values $key $value
        } elseif {$model eq "" && [string match sky130_fd_pr__* $word]} {
            set model $word
        } else {
            lappend nets $word
        }
    }
    if {$model eq ""} {
        puts stderr "merge_fingers: no kit model in: $line"
        exit 1
    }
    if {[llength [lsort -unique $nets]] == 1} {
        incr dropped
        continue
    }
    if {![string match *fet* $model]} {
        lappend kept [list line $line]
        continue
    }
    if {[llength $nets] != 4} {
        puts stderr "merge_fingers: expected drain gate source bulk in: $line"
        exit 1
    }
    foreach key [concat $summed l] {
        if {![dict exists $values $key]} {
            puts stderr "merge_fingers: no $key= in: $line"
            exit 1
        }
    }

    # one key whichever side Magic named the drain
    lassign $nets drain gate source bulk
    if {[string compare $drain $source] > 0} {
        lassign [list $source $drain] drain source
        lassign [list [dict get $values as] [dict get $values ad]] ad as
        lassign [list [dict get $values ps] [dict get $values pd]] pd ps
        dict set values ad $ad
        dict set values as $as
        dict set values pd $pd
        dict set values ps $ps
    }
    set key [list $model $drain $gate $source $bulk [dict get $values w] [dict get $values l]]
    incr fingers
    if {[dict exists $merged $key]} {
        set device [dict get $merged $key]
        foreach name $summed {
            dict set device $name [expr {[dict get $device $name] + [dict get $values $name]}]
        }
        dict incr device nf
        dict set merged $key $device
    } else {
        dict set values name [lindex $words 0]
        dict set values nf 1
        dict set merged $key $values
        lappend kept [list device $key]
    }
}

if {$fingers == 0} {
    puts stderr "merge_fingers: no transistor in $input"
    exit 1
}

set channel [open $output w]
foreach item $kept {
    lassign $item kind content
    if {$kind eq "line"} {
        puts $channel $content
        continue
    }
    lassign $content model drain gate source bulk width length
    set device [dict get $merged $content]
    set text "[dict get $device name] $drain $gate $source $bulk $model"
    foreach name {ad pd as ps w} {
        append text [format " %s=%.6g" $name [dict get $device $name]]
    }
    append text " l=$length nf=[dict get $device nf]"
    puts $channel $text
}
close $channel
puts "merge_fingers: $input, $fingers fingers into [dict size $merged] devices, $dropped dummies dropped"
