* Second integrator: ota2, caps2 and sw2 with the wiring between them
.subckt integrator2 vdd vss y1 vrefp vrefn vcmi vagnd out vbn vbnc vbp vbpc
+ p1 p1b p1d p1db p2 p2b p2d p2db fp fpb fn fnb rst rstb

xsw vdd vss y1 vrefp vrefn vcmi vagnd c3a c3da c3b vg out p1 p1b p1d p1db p2 p2b p2d p2db fp fpb fn fnb rst rstb sw2
xcap c3a c3da c3b vg out vss caps2
xota vdd vss vcmi vg out vbn vbnc vbp vbpc ota2

* wiring between the cells, from the floorplan
* Each load is its net's length (half perimeter of its ports) in metal2 at 82.5 aF/um
* (tclsh layout/floorplan.tcl). The output's run to the comparator is y2's, in dsm.
cw_c3a c3a vss 3.3f $ 40 um
cw_c3da c3da vss 4.0f $ 48 um
cw_c3b c3b vss 1.5f $ 18 um
cw_vg vg vss 16.5f $ 200 um

.ends integrator2
