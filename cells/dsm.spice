* Second-order one-bit switched-capacitor delta-sigma modulator
.subckt dsm vdd vss vin vrefp vrefn vagnd vcmi ibias clk rst bit

xbias vdd vss ibias vbn vbnc vbp vbpc bias
xclk vdd vss clk rst p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib clkgen

xint1 vdd vss vin vrefp vrefn vcmi vagnd y1 vbn vbnc vbp vbpc
+ p1 p1b p1d p1db p2 p2b fp fpb fn fnb rsti rstib integrator1
xint2 vdd vss y1 vrefp vrefn vcmi vagnd y2 vbn vbnc vbp vbpc
+ p1 p1b p1d p1db p2 p2b p2d p2db fp fpb fn fnb rsti rstib integrator2

xcmp vdd vss y2 vagnd p1 p1b p2d p2db fp fpb fn fnb bit comparator

.ends dsm
