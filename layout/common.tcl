# Shared procedures of the layout scripts, sourced by each cell's script from the project root

snap internal
set layout_out [file normalize build/layout]
file mkdir $layout_out

# smallest cut that the kit's contact procedures accept, in um
set contact_size {mcon 0.17 via1 0.26 via2 0.28 via3 0.32 via4 1.18}

# new empty cell, edited in place
proc begin_cell {name} {
    cellname rename (UNNAMED) $name
    load $name
    select top cell
}

# coordinate in um rounded to the 5 nm grid
proc on_grid {value} {
    format %.3f [expr {round($value / 0.005) * 0.005}]
}

# box with corners in um
proc set_box {x1 y1 x2 y2} {
    box [on_grid $x1]um [on_grid $y1]um [on_grid $x2]um [on_grid $y2]um
}

# rectangle of one layer, corners in um
proc paint_rect {layer x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    paint $layer
}

# kit via or contact centred at (x, y), of the smallest cut unless a size is given
proc contact {kind x y {width {}} {height {}}} {
    global contact_size
    if {$width eq ""} {
        set width [dict get $contact_size $kind]
    }
    if {$height eq ""} {
        set height $width
    }
    set_box [expr {$x - $width / 2.0}] [expr {$y - $height / 2.0}] \
        [expr {$x + $width / 2.0}] [expr {$y + $height / 2.0}]
    sky130::${kind}_draw
}

# bounding box in um of some layers inside an area, empty where there are none
proc layer_bbox {layers x1 y1 x2 y2} {
    set_box $x1 $y1 $x2 $y2
    select clear
    select area $layers
    set corners {}
    if {[lindex [what -list] 0] ne ""} {
        set corners [lmap value [select bbox] {magic::i2u $value}]
    }
    select clear
    return $corners
}

# one device from the kit's generator, painted flat with the centre of its diffusion at (x, y)
# in um; a device without diffusion, such as a MIM capacitor, is placed by its own origin
# The generators draw at the origin whatever the box and leave their outline as a FIXED_BBOX
# property, so each device is drawn in a scratch cell that is flattened in and deleted.
proc place_device {type x y params} {
    set cell [cellname list self]
    cellname create device_scratch
    load device_scratch
    sky130::${type}_draw [dict merge [sky130::${type}_defaults] $params]
    set anchor {0 0}
    set diffusion [layer_bbox pdiff,ndiff -1000 -1000 1000 1000]
    if {$diffusion ne ""} {
        lassign $diffusion x1 y1 x2 y2
        set anchor [list [expr {($x1 + $x2) / 2}] [expr {($y1 + $y2) / 2}]]
    }

    load $cell
    set instance [getcell device_scratch child [on_grid [lindex $anchor 0]]um \
        [on_grid [lindex $anchor 1]]um parent [on_grid $x]um [on_grid $y]um]
    select cell $instance
    flatten -doinplace
    select clear
    cellname delete device_scratch
}

# Tap diffusion and li cover the whole rectangle. The contacts stop 0.4 um short of each end, so
# strips that meet at a corner keep their cuts apart.
proc tap_strip {kind x1 y1 x2 y2} {
    set margin 0.4
    if {$x2 - $x1 > $y2 - $y1} {
        set contact [list [expr {$x1 + $margin}] $y1 [expr {$x2 - $margin}] $y2]
        set metal [list $x1 [expr {$y1 - 0.03}] $x2 [expr {$y2 + 0.03}]]
    } else {
        set contact [list $x1 [expr {$y1 + $margin}] $x2 [expr {$y2 - $margin}]]
        set metal [list [expr {$x1 - 0.03}] $y1 [expr {$x2 + 0.03}] $y2]
    }
    paint_rect ${kind}sd $x1 $y1 $x2 $y2
    paint_rect li $x1 $y1 $x2 $y2
    paint_rect m1 {*}$metal
    paint_rect ${kind}sc {*}$contact
    paint_rect mcon {*}$contact
}

# labelled port on metal in the top cell, in schematic order
proc add_port {name layer x1 y1 x2 y2 index} {
    paint_rect $layer $x1 $y1 $x2 $y2
    label $name c $layer
    port $name make $index
}

# .mag and .gds into build/layout
# A kit generator called straight into the cell leaves a FIXED_BBOX property, which Magic
# would write as a boundary and take as the cell's extent, so it is dropped before saving.
proc end_cell {name} {
    global layout_out
    set here [pwd]
    cd $layout_out
    select top cell
    property FIXED_BBOX {}
    save $name
    gds write $name
    cd $here
}
