* First integrator: ota1, caps1 and sw1 with the wiring between them
.subckt integrator1 vdd vss vin vrefp vrefn vcmi vagnd out vbn vbnc vbp vbpc
+ p1 p1b p1d p1db p2 p2b fp fpb fn fnb rst rstb

xsw vdd vss vin vrefp vrefn vcmi vagnd c1a c1b vg out p1 p1b p1d p1db p2 p2b fp fpb fn fnb rst rstb sw1
xcap c1a c1b vg out vss caps1
xota vdd vss vcmi vg out vbn vbnc vbp vbpc ota1

* wiring between the cells, from the floorplan
* Each load is its net's length (half perimeter of its ports) in metal2 at 82.5 aF/um
* (tclsh layout/floorplan.tcl). The output's run to sw2 is y1's, in dsm.
cw_c1a c1a vss 5.0f $ 61 um
cw_c1b c1b vss 3.0f $ 37 um
cw_vg vg vss 9.7f $ 118 um

.ends integrator1
