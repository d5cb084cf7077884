* Second integrator: ota2, caps2 and sw2
.subckt integrator2 vdd vss y1 vrefp vrefn vcmi vagnd out vbn vbnc vbp vbpc
+ p1 p1b p1d p1db p2 p2b p2d p2db fp fpb fn fnb rst rstb

xsw vdd vss y1 vrefp vrefn vcmi vagnd c3a c3da c3b vg out p1 p1b p1d p1db p2 p2b p2d p2db fp fpb fn fnb rst rstb sw2
xcap c3a c3da c3b vg out vss caps2
xota vdd vss vcmi vg out vbn vbnc vbp vbpc ota2

.ends integrator2
