Model parameters: second integrator settling and offset
* Integrator 2 with its clock, bias and comparator drivers, y1 from a source and the comparator
* input forced so that the feedback alternates. With y1 at -0.3 V for the vrefp level and +0.3 V for
* the vrefn level, each cycle moves y2 by 0.25 V, and the phases 2 of cycles 20 and 35 are stretched
* by ten periods to give the settled value of the same transfer. With y1 on vagnd (hold = 1), each
* cycle moves y2 by 0.1 V, and the drift of y2 over twelve cycles gives the offset.

* wire loads between the cells, from the drawn core's extraction
.include benches/wire_loads.inc

.options reltol=1e-4 klu

.param tclk=195.3125n
.param late=0
.param hold=0

vdd vdd 0 {vdd}
ib vdd ibias 10u
xbias vdd 0 ibias vbn vbnc vbp vbpc bias
xclk vdd 0 clk rst p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib clkgen
xsw2 vdd 0 y1 vrefp vrefn vcmi vagnd c3a c3da c3b vg2 y2 p1 p1b p1d p1db p2 p2b p2d p2db fp fpb fn fnb rsti rstib sw2
xcap2 c3a c3da c3b vg2 y2 0 caps2
xota2 vdd 0 vcmi vg2 y2 vbn vbnc vbp vbpc ota2
cw_c3a c3a 0 {wire_xint2_c3a}
cw_c3da c3da 0 {wire_xint2_c3da}
cw_c3b c3b 0 {wire_xint2_c3b}
cw_vg2 vg2 0 {wire_xint2_vg}
xcmp vdd 0 cmp vagnd p1 p1b p2d p2db fp fpb fn fnb bit comparator
cbit bit 0 10f
* y2's wiring and the comparator's input pair (2 fF)
cy2 y2 0 {wire_y2+2e-15}

* references through 50 Ohm with 100 nF
vrp vrefp_src 0 {vrefp}
rrp vrefp_src vrefp 50
crp vrefp 0 100n
vrn vrefn_src 0 {vrefn}
rrn vrefn_src vrefn 50
crn vrefn 0 100n
vag vagnd_src 0 {vagnd}
rag vagnd_src vagnd 50
cag vagnd 0 100n
vcm vcmi_src 0 {vcmi}
rcm vcmi_src vcmi 50
ccm vcmi 0 100n

* odd cycles: y1 high with vrefn fed back; even cycles the reverse
vy1 y1_src 0 pulse({vagnd-(1-hold)*0.3} {vagnd+(1-hold)*0.3} {(0.75+late)*tclk} 0.5n 0.5n {tclk-0.5n} {2*tclk})
ry1 y1_src y1 100
* y1's wiring
cwy1 y1 0 {wire_y1}
vcmp cmp_src vagnd_src pulse(0.05 -0.05 {(0.75+late)*tclk} 0.5n 0.5n {tclk-0.5n} {2*tclk})
rcmp cmp_src cmp 1k

* clock with phase 2 of cycles 20 and 35 stretched by ten periods
vpulse pulse 0 pulse(0 {vdd} 0 0.5n 0.5n {tclk/2-0.5n} {tclk})
vgate gate 0 pwl(0 1 {20.75*tclk} 1 {20.75*tclk+0.5n} 0 {30.75*tclk} 0 {30.75*tclk+0.5n} 1
+ {35.75*tclk} 1 {35.75*tclk+0.5n} 0 {45.75*tclk} 0 {45.75*tclk+0.5n} 1)
bclk clk_src 0 v=v(pulse)*v(gate)
rclk clk_src clk 50
vrst rst_src 0 pwl(0 {vdd} {6.5*tclk} {vdd} {6.5*tclk+0.5n} 0)
rrst rst_src rst 50

.save v(y2)
.csparam stage_gain = 0.5
.control
set output = y2
.endc
.include benches/model/settling.inc
.end
