# Shared procedures of the layout scripts, sourced by each cell's script from the project root

snap internal
set layout_out [file normalize build/layout]
file mkdir $layout_out

# new empty cell, edited in place
proc begin_cell {name} {
    cellname rename (UNNAMED) $name
    load $name
    select top cell
}

# one device from the kit's generator, painted flat and centred at (x, y) in um
proc place_device {type x y params} {
    set all [dict merge [sky130::${type}_defaults] $params]
    box position ${x}um ${y}um
    sky130::${type}_draw $all
}

# rectangle of one layer, corners in um
proc paint_rect {layer x1 y1 x2 y2} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
}

# labelled port on metal in the top cell, in schematic order
proc add_port {name layer x1 y1 x2 y2 index} {
    box ${x1}um ${y1}um ${x2}um ${y2}um
    paint $layer
    label $name c $layer
    port $name make $index
}

# .mag and .gds into build/layout
proc end_cell {name} {
    global layout_out
    set here [pwd]
    cd $layout_out
    select top cell
    save $name
    gds write $name
    cd $here
}
