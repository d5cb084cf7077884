* First integrator: ota1, caps1 and sw1
.subckt integrator1 vdd vss vin vrefp vrefn vcmi vagnd out vbn vbnc vbp vbpc
+ p1 p1b p1d p1db p2 p2b fp fpb fn fnb rst rstb

xsw vdd vss vin vrefp vrefn vcmi vagnd c1a c1b vg out p1 p1b p1d p1db p2 p2b fp fpb fn fnb rst rstb sw1
xcap c1a c1b vg out vss caps1
xota vdd vss vcmi vg out vbn vbnc vbp vbpc ota1

.ends integrator1
