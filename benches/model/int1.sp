Model parameters: first integrator settling and offset
* The circuit of settle: integrator 1 with its clock, bias, comparator drivers and integrator 2 as
* load, the comparator input forced so that the feedback alternates. With vin alternating between
* the references, each cycle moves y1 by 0.2 V, and the phases 2 of cycles 20 and 35 are stretched
* by ten periods to give the settled value of the same transfer. With vin on vagnd (hold = 1), each
* cycle moves y1 by 0.1 V, and the drift of y1 over twelve cycles gives the offset.

.include benches/integrators.inc

* KLU stopped on a time step too small at p1 at ss_hot once the core's phase-line loads came in,
* and the default solver runs it.
.options reltol=1e-4

.param tclk=195.3125n
.param late=0
.param hold=0

vdd vdd 0 {vdd}
ib vdd ibias 10u
xbias vdd 0 ibias vbn vbnc vbp vbpc bias
xclk vdd 0 clk rst p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib clkgen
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

* odd cycles: vin at vrefp with vrefn fed back; even cycles the reverse
vsig vin_src 0 pulse({hold*vagnd+(1-hold)*vrefn} {hold*vagnd+(1-hold)*vrefp} {(0.75+late)*tclk} 0.5n 0.5n {tclk-0.5n} {2*tclk})
rsig vin_src vin 100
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

.save v(y1)
.csparam stage_gain = 0.25
.control
set output = y1
.endc
.include benches/model/settling.inc
.end
