* First integrator: ota1, caps1 and sw1 with estimated wiring
.subckt integrator1 vdd vss vin vrefp vrefn vcmi vagnd out vbn vbnc vbp vbpc
+ p1 p1b p1d p1db p2 p2b fp fpb fn fnb rst rstb

xsw vdd vss vin vrefp vrefn vcmi vagnd c1a c1b vg out p1 p1b p1d p1db p2 p2b fp fpb fn fnb rst rstb sw1
xcap c1a c1b vg out vss caps1
xota vdd vss vcmi vg out vbn vbnc vbp vbpc ota1

* wiring between the drawn cells
* The layouts carry the MIM bottom plates and the wiring inside each cell. These are the
* runs between them, with caps1, sw1 and ota1 side by side in that order.
cw_c1a c1a vss 3f
cw_c1b c1b vss 1f
cw_vg vg vss 4f
cw_out out vss 6f

.ends integrator1
