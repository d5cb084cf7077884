Model parameters: comparator offset
* Clock generator and comparator with the loads of phases. The input climbs 0.1 mV a cycle
* through zero, and the offset is read where the decisions turn from 0 to 1.

.param per=195.3125n
.param delay=20n
.param cycles=14
.param start=-0.65m
.param climb=0.1m
.csparam half={vdd/2}

* supply, clock and reset released on the falling clk edge of cycle 1
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} {delay} 0.5n 0.5n {per/2-0.5n} {per})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 {vdd} {delay+1.5*per} {vdd} {delay+1.5*per+0.5n} 0)
rrst rst_source rst 50

* input ramp, equal source impedances as in phases
vinp inp_source 0 pwl(0 {vagnd+start} {delay+cycles*per} {vagnd+start+cycles*climb})
vinn inn_source 0 {vagnd}
rinp inp_source inp 1k
cinp inp 0 0.5p
rinn inn_source inn 1k
cinn inn 0 0.5p

xclkgen vdd 0 clk rst p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib clkgen
xcomparator vdd 0 inp inn p1 p1b p2d p2db fp fpb fn fnb bit comparator

* transmission-gate and output loads
cp1 p1 0 0.3p
cp1b p1b 0 0.3p
cp2 p2 0 0.3p
cp2b p2b 0 0.3p
cp1d p1d 0 0.2p
cp1db p1db 0 0.2p
cp2d p2d 0 0.2p
cp2db p2db 0 0.2p
crsti rsti 0 0.1p
crstib rstib 0 0.1p
cfp fp 0 0.2p
cfpb fpb 0 0.2p
cfn fn 0 0.2p
cfnb fnb 0 0.2p
cbit bit 0 10f

.ic v(xcomparator.decision)=0 v(xcomparator.decision_b)={vdd} v(xclkgen.slave)={vdd}

* The latch regenerates in about 40 ps, so the step is held to 20 ps as in phases.
.tran 0.02n {delay+cycles*per}

.control
save bit inp inn
run
let per = 195.3125n
let delay = 20n
let start = -0.65m
let climb = 0.1m
let cycles = 14

* first cycle that decides 1; the flip lies between its decision and the one before
let first = -1
let k = 2
while k < cycles
  let t_read = delay + (k + 0.9)*per
  meas tran level find v(bit) at=$&t_read
  if first < 0 & level > $&half
    let first = k
  end
  let k = k + 1
end
if first < 0
  echo "comparator never decided 1 over the ramp"
else
  let t_flip = delay + (first - 0.5)*per
  let offset_mv = 1000*(start + climb*t_flip/(cycles*per + delay)*cycles)
  echo "comparator_offset_mv = $&offset_mv"
end
.endc
.end
