* Second integrator: ota2, caps2 and sw2 with estimated wiring
.subckt integrator2 vdd vss y1 vrefp vrefn vcmi vagnd out vbn vbnc vbp vbpc
+ p1 p1b p1d p1db p2 p2b p2d p2db fp fpb fn fnb rst rstb

xsw vdd vss y1 vrefp vrefn vcmi vagnd c3a c3da c3b vg out p1 p1b p1d p1db p2 p2b p2d p2db fp fpb fn fnb rst rstb sw2
xcap c3a c3da c3b vg out caps2
xota vdd vss vcmi vg out vbn vbnc vbp vbpc ota2

* wiring and MIM bottom plates to substrate
cw_c3a c3a vss 15f
cw_c3da c3da vss 10f
cw_c3b c3b vss 8f
cw_vg vg vss 10f
cw_out out vss 40f

.ends integrator2
