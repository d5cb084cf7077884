# Single-finger devices in rings between a vss rail above and a vdd rail below, for the
# clock generator and the bias generator; the script sets the rails, tracks and pfet_model first

# Each device sits in its own ring, the nfet above the channel and the pfet below it, with the
# gate contact on the channel side. A rail stripe reaches the ring's rail side in m1; any other
# stripe is strapped outwards on m2 to a slot inside the ring, where an m3 line drops to its
# track. A gate on a rail runs straight to the opposite rail, past the other row.
# The offsets from the diffusion centre (ring edge, gate contact, ring rail side) are those
# that the kit generator draws for one finger.
proc place_mos {kind x spec} {
    global rails verticals channel_top channel_bottom vss_y vdd_y pfet_model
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
        place_device $pfet_model $x $y [list w $w l $l nf 1 topc 1 botc 0 viagb 100]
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
        # The via sits 50 nm outwards, so the pads of two short stripes keep their m1 spacing.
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

    # ring to its rail
    paint_rect m1 [expr {$x - 0.5}] [expr {min($ring_side, $rail_y)}] \
        [expr {$x + 0.5}] [expr {max($ring_side, $rail_y)}]
}

# a stripe's m3 line or a gate's m1 line from the device to its track, with the via there
proc line_to_track {layer x y to} {
    if {$layer eq "m3"} {
        paint_rect m3 [expr {$x - 0.2}] [expr {min($y, $to) - 0.2}] [expr {$x + 0.2}] [expr {max($y, $to) + 0.2}]
        contact via2 $x $to
    } else {
        paint_rect m1 [expr {$x - 0.13}] [expr {min($y, $to)}] [expr {$x + 0.13}] [expr {max($y, $to)}]
        contact via1 $x $to
    }
}

# n-well over the pfet rings, and the two rails across the cell
proc well_and_rails {} {
    global west east vss_y vdd_y channel_bottom
    lassign [layer_bbox nwell $west [expr {$vdd_y + 0.3}] $east [expr {$channel_bottom + 0.5}]] left bottom right top
    paint_rect nwell $left $bottom $right $top
    paint_rect m1 $west [expr {$vss_y - 0.3}] $east [expr {$vss_y + 0.3}]
    paint_rect m1 $west [expr {$vdd_y - 0.3}] $east [expr {$vdd_y + 0.3}]
}

# ports in schematic order at the east edge, rails on m1 and the others on their m2 tracks
proc edge_ports {} {
    global ports rails east vss_y vdd_y track_y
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
}
