* Second-order one-bit switched-capacitor delta-sigma modulator
.subckt dsm vdd vss vin vrefp vrefn vagnd vcmi ibias clk rst bit

xbias vdd vss ibias vbn vbnc vbp vbpc bias
xclk vdd vss clk rst p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib clkgen

xint1 vdd vss vin vrefp vrefn vcmi vagnd y1 vbn vbnc vbp vbpc
+ p1 p1b p1d p1db p2 p2b fp fpb fn fnb rsti rstib integrator1
xint2 vdd vss y1 vrefp vrefn vcmi vagnd y2 vbn vbnc vbp vbpc
+ p1 p1b p1d p1db p2 p2b p2d p2db fp fpb fn fnb rsti rstib integrator2

xcmp vdd vss y2 vagnd p1 p1b p2d p2db fp fpb fn fnb bit comparator

* wiring between blocks, from the floorplan
* Each load is its net's length (half perimeter of its ports) in metal2 at 82.5 aF/um
* (tclsh layout/floorplan.tcl).
cw_p1 p1 vss 22.2f $ 269 um
cw_p1b p1b vss 22.4f $ 272 um
cw_p1d p1d vss 22.2f $ 269 um
cw_p1db p1db vss 22.3f $ 270 um
cw_p2 p2 vss 22.2f $ 269 um
cw_p2b p2b vss 22.3f $ 270 um
cw_p2d p2d vss 15.3f $ 185 um
cw_p2db p2db vss 16.1f $ 196 um
cw_fp fp vss 15.8f $ 192 um
cw_fpb fpb vss 15.7f $ 190 um
cw_fn fn vss 17.5f $ 212 um
cw_fnb fnb vss 17.5f $ 212 um
cw_rst rsti vss 22.2f $ 269 um
cw_rstb rstib vss 22.3f $ 270 um
cw_y1 y1 vss 13.9f $ 168 um
cw_y2 y2 vss 17.5f $ 212 um
cw_bias1 vbn vss 7.5f $ 90 um
cw_bias2 vbnc vss 8.6f $ 105 um
cw_bias3 vbp vss 16.6f $ 201 um
cw_bias4 vbpc vss 9.2f $ 112 um

.ends dsm
