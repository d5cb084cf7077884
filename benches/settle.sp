First integrator settling after full reference steps
* Integrator 1 with its clock, bias, comparator drivers and integrator 2 as load. The comparator
* input is forced, so each cycle moves y1 by 0.2 V with vin at one reference and feedback from
* the other. Two phases 2 are stretched by ten clock periods; the settled value of that same
* transfer is read at the end of the long phase and compared with y1 at the normal phase end.

.include benches/integrators.inc

* schematic blocks around the first integrator
.include cells/bias.spice
.include cells/clkgen.spice
.include cells/comparator.spice
.include cells/ota2.spice
.include cells/sw2.spice
.include cells/caps2.spice

.param tclk=195.3125n
.param late=0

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
* late = 1 shifts both patterns by one cycle, so the steps run on the other side of vagnd
vsig vin_src 0 pulse({vrefn} {vrefp} {(0.75+late)*tclk} 0.5n 0.5n {tclk-0.5n} {2*tclk})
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

.save v(y1) v(vg1) v(vcmi)
.control
shell python3 $ROOT/benches/cpu_seconds.py load_s
let tclk = 195.3125n
let tstop = 49*tclk
let worst = 0
let kick = 0
let ymax = 0
let ymin = 10
let eplus = 0
let eminus = 0
let late = 0
while late < 2
  alterparam late = $&late
  reset
  tran 0.5n $&tstop
  if late = 0
    * waveform for the datasheet
    wrdata settle.txt v(y1) v(vg1)
  end

  * cycle 20 then cycle 35, each with its stretched phase 2
  let stretch = 0
  while stretch < 2
    let ks = 20 + 15*stretch
    let tb = (ks + 0.25)*tclk
    let tn = (ks + 1)*tclk
    let tl = (ks + 11)*tclk - 2n
    let tp = (ks + 0.5)*tclk
    meas tran ybefore find v(y1) at=$&tb
    meas tran ynormal find v(y1) at=$&tn
    meas tran ysettled find v(y1) at=$&tl
    meas tran vgmax max v(vg1) from=$&tp to=$&tn
    meas tran vgmin min v(vg1) from=$&tp to=$&tn
    meas tran cmi avg v(vcmi) from=$&tp to=$&tn
    let step = ysettled - ybefore
    let error = 100*abs(ynormal - ysettled)/abs(step)
    if step < 0
      let eplus = max(eplus, error)
    else
      let eminus = max(eminus, error)
    end
    let kick = max(kick, max(vgmax - cmi, cmi - vgmin))
    echo "step_v = $&step"
    let stretch = stretch + 1
  end
  let t7 = 7*tclk
  meas tran y1max max v(y1) from=$&t7 to=$&tstop
  meas tran y1min min v(y1) from=$&t7 to=$&tstop
  let ymax = max(ymax, y1max)
  let ymin = min(ymin, y1min)
  let late = late + 1
end

let worst = max(eplus, eminus)
let difference = abs(eplus - eminus)
let kick_mv = 1000*kick
echo "e_plus_pct = $&eplus"
echo "e_minus_pct = $&eminus"
echo "e_difference_pct = $&difference"
echo "error_pct = $&worst"
echo "vg_kick_mv = $&kick_mv"
echo "y1_max_v = $&ymax"
echo "y1_min_v = $&ymin"
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
