* Second-order one-bit switched-capacitor delta-sigma modulator
.subckt dsm vdd vss vin vrefp vrefn vagnd vcmi ibias clk rst bit

xbias vdd vss ibias vbn vbnc vbp vbpc bias
xclk vdd vss clk rst p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib clkgen

xint1 vdd vss vin vrefp vrefn vcmi vagnd y1 vbn vbnc vbp vbpc
+ p1 p1b p1d p1db p2 p2b fp fpb fn fnb rsti rstib integrator1
xint2 vdd vss y1 vrefp vrefn vcmi vagnd y2 vbn vbnc vbp vbpc
+ p1 p1b p1d p1db p2 p2b p2d p2db fp fpb fn fnb rsti rstib integrator2

xcmp vdd vss y2 vagnd p1 p1b p2d p2db fp fpb fn fnb bit comparator

* wiring between blocks: phase lines run across both integrators
cw_p1 p1 vss 40f
cw_p1b p1b vss 40f
cw_p1d p1d vss 40f
cw_p1db p1db vss 40f
cw_p2 p2 vss 40f
cw_p2b p2b vss 40f
cw_p2d p2d vss 30f
cw_p2db p2db vss 30f
cw_fp fp vss 30f
cw_fpb fpb vss 30f
cw_fn fn vss 30f
cw_fnb fnb vss 30f
cw_rst rsti vss 20f
cw_rstb rstib vss 20f
cw_y1 y1 vss 20f
cw_y2 y2 vss 20f
cw_bias1 vbn vss 50f
cw_bias2 vbnc vss 50f
cw_bias3 vbp vss 50f
cw_bias4 vbpc vss 50f

.ends dsm
