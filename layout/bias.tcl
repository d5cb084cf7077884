# Cascode bias generator of the two OTAs
source layout/common.tcl

set rails {vdd vss}
set track_pitch 0.7
set ring_gap 0.4

# Single-finger device in its own ring, gate contact on the channel side, drawn as in clkgen.
# A gate on a rail runs straight to the opposite rail, past the other row.
# The offsets from the diffusion centre (ring edge, gate contact, ring rail side) are those
# that the kit generator draws for one finger.
proc place_mos {kind x spec} {
    global rails verticals channel_top channel_bottom vss_y vdd_y
    lassign $spec w l left right gate
    set half [expr {$l / 2.0}]
    if {$kind eq "n"} {
        set y [expr {$channel_top + $w / 2.0 + 0.87}]
        place_device sky130_fd_pr__nfet_01v8 $x $y [list w $w l $l nf 1 topc 0 botc 1 viagt 100]
        set gate_y [expr {$y - $w / 2.0 - 0.275}]
        set ring_side [expr {$y + $w / 2.0 + 0.475}]
        set rail_y $vss_y
    } else {
        set y [expr {$channel_bottom - $w / 2.0 - 0.92}]
        place_device sky130_fd_pr__pfet_01v8_lvt $x $y [list w $w l $l nf 1 topc 1 botc 0 viagb 100]
        set gate_y [expr {$y + $w / 2.0 + 0.32}]
        set ring_side [expr {$y - $w / 2.0 - 0.475}]
        set rail_y $vdd_y
    }

    foreach net [list $left $right] side {-1 1} {
        set stripe [expr {$x + $side * ($half + 0.145)}]
        if {$net in $rails} {
            paint_rect m1 [expr {$stripe - 0.115}] [expr {min($y, $ring_side)}] \
                [expr {$stripe + 0.115}] [expr {max($y, $ring_side)}]
            continue
        }
        set via [expr {$stripe + $side * 0.05}]
        set slot [expr {$stripe + $side * 0.3}]
        contact via1 $via $y
        paint_rect m2 [expr {min($via, $slot)}] [expr {$y - 0.15}] [expr {max($via, $slot)}] [expr {$y + 0.15}]
        contact via2 $slot $y
        lappend verticals [list m3 $slot $y $net]
    }
    if {$gate in $rails} {
        set to [expr {$gate eq "vdd" ? $vdd_y : $vss_y}]
        paint_rect m1 [expr {$x - 0.13}] [expr {min($gate_y, $to)}] [expr {$x + 0.13}] [expr {max($gate_y, $to)}]
    } else {
        lappend verticals [list m1 $x $gate_y $gate]
    }

    paint_rect m1 [expr {$x - 0.5}] [expr {min($ring_side, $rail_y)}] \
        [expr {$x + 0.5}] [expr {max($ring_side, $rail_y)}]
}

# Columns, from the west
# The nfets of the mirror are unit fingers of the OTA sinks (3.75/3), all with the drain on
# the west stripe, and xmref is two of them. Each pfet sits 1 um east of the nfet above it,
# which keeps the two gate lines and the drain lines apart.
set columns {
    {{3.75 3 ibias vss ibias} {3.4 1 vbp vdd vbp}}
    {{3.75 3 ibias vss ibias} {2.5 1 vbnc vdd vbp}}
    {{3.75 3 vbp vss vbn} {0.8 1 vbpc vdd vbpc}}
    {{2.5 3 vbpc vss vbn} {}}
    {{0.42 1 ibias vbn vdd} {}}
    {{0.42 2.5 vbnc vss vbnc} {}}
}
set pfet_shift 1.0

set tracks {vbpc vbp vbnc vbn ibias}
set ports {vdd vss ibias vbn vbnc vbp vbpc}

set channel_bottom 0.0
set channel_top [expr {0.8 + [llength $tracks] * $track_pitch}]
set vss_y [expr {$channel_top + 5.8}]
set vdd_y [expr {$channel_bottom - 5.6}]
set k 0
foreach net $tracks {
    set track_y($net) [expr {$channel_bottom + 0.8 + $k * $track_pitch}]
    incr k
}

begin_cell bias

# Devices
set verticals {}
set west 0.0
set x $west
foreach column $columns {
    lassign $column nspec pspec
    set half [expr {[lindex $nspec 1] / 2.0 + 0.8}]
    set x [expr {$x + $ring_gap + $half}]
    place_mos n $x $nspec
    if {$pspec ne ""} {
        place_mos p [expr {$x + $pfet_shift}] $pspec
    }
    set x [expr {$x + $half}]
}
set east [expr {$x + $ring_gap}]

# Lines to the tracks
foreach item $verticals {
    lassign $item layer x y net
    set to $track_y($net)
    if {$layer eq "m3"} {
        paint_rect m3 [expr {$x - 0.2}] [expr {min($y, $to) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $to) + 0.2}]
        contact via2 $x $to
    } else {
        paint_rect m1 [expr {$x - 0.13}] [expr {min($y, $to)}] [expr {$x + 0.13}] [expr {max($y, $to)}]
        contact via1 $x $to
    }
}
foreach net $tracks {
    paint_rect m2 $west [expr {$track_y($net) - 0.15}] $east [expr {$track_y($net) + 0.15}]
}

# Well and rails
lassign [layer_bbox nwell $west [expr {$vdd_y + 0.3}] $east [expr {$channel_bottom + 0.5}]] left bottom right top
paint_rect nwell $left $bottom $right $top
paint_rect m1 $west [expr {$vss_y - 0.3}] $east [expr {$vss_y + 0.3}]
paint_rect m1 $west [expr {$vdd_y - 0.3}] $east [expr {$vdd_y + 0.3}]

# Ports
set index 1
foreach net $ports {
    if {$net in $rails} {
        set y [set ${net}_y]
        add_port $net m1 [expr {$east - 1}] [expr {$y - 0.3}] $east [expr {$y + 0.3}] $index
    } else {
        set y $track_y($net)
        add_port $net m2 [expr {$east - 1}] [expr {$y - 0.15}] $east [expr {$y + 0.15}] $index
    }
    incr index
}

end_cell bias
quit -noprompt
