# Subcircuits of the hand-written netlists and the leaf pins of each net, for the core's scripts

# subcircuits and their instances, with + continuation lines joined
proc read_netlists {paths} {
    set subcircuits [dict create]
    foreach path $paths {
        set channel [open $path]
        set text [regsub -all {\n\+} [read $channel] " "]
        close $channel
        set name ""
        foreach line [split $text \n] {
            set words [regexp -all -inline {\S+} [regsub {\$.*} $line ""]]
            set first [string tolower [lindex $words 0]]
            if {$first eq ".subckt"} {
                set name [lindex $words 1]
                dict set subcircuits $name ports [lrange $words 2 end]
                dict set subcircuits $name instances {}
            } elseif {$first eq ".ends"} {
                set name ""
            } elseif {$name ne "" && [string index $first 0] eq "x"} {
                dict with subcircuits $name {
                    lappend instances [list [lindex $words 0] [lrange $words 1 end-1] [lindex $words end]]
                }
            }
        }
    }
    return $subcircuits
}

# leaf pins of every net below a subcircuit: net -> {instance cell port ...}
# A net inside a level is named by its instance path, xint1/vg.
proc flatten {subcircuits name prefix connections leaves pins} {
    set ports [dict get $subcircuits $name ports]
    foreach entry [dict get $subcircuits $name instances] {
        lassign $entry instance nets cell
        set path $prefix$instance
        set global {}
        foreach net $nets {
            set index [lsearch -exact $ports $net]
            if {$index >= 0} {
                lappend global [lindex $connections $index]
            } else {
                lappend global $prefix$net
            }
        }
        if {$cell in $leaves} {
            set cell_ports [dict get $subcircuits $cell ports]
            foreach net $global port $cell_ports {
                dict lappend pins $net [list $path $cell $port]
            }
        } elseif {[dict exists $subcircuits $cell]} {
            set pins [flatten $subcircuits $cell $path/ $global $leaves $pins]
        } else {
            error "no subcircuit $cell under $name"
        }
    }
    return $pins
}
