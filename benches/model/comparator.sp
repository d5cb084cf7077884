Model parameters: comparator offset and hysteresis
* Clock generator and comparator with the loads of phases. Three thresholds are found by halving,
* with one trial of each in every run. The offset trial holds inp at its level for cycles 0 to 2,
* and the decision of cycle 2 moves its bounds. Cycles 3 and 5 then force a 1 and a 0 with inp
* 0.3 V above and below vagnd, and cycles 4 and 6 try the thresholds after a 1 and after a 0.

.param per=195.3125n
.param delay=20n
.csparam half={vdd/2}
.csparam agnd={vagnd}

* supply, clock and reset released on the falling clk edge of cycle 1
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} {delay} 0.5n 0.5n {per/2-0.5n} {per})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 {vdd} {delay+1.5*per} {vdd} {delay+1.5*per+0.5n} 0)
rrst rst_source rst 50

* Input levels, set by the control section. Each moves late in phase 2, after the previous
* decision has been read, and settles through 1k and 0.5 pF long before the next one.
vinp inp_source 0 pwl(0 {vagnd} {delay+2.92*per} {vagnd} {delay+2.92*per+0.5n} {vagnd}
+ {delay+3.92*per} {vagnd} {delay+3.92*per+0.5n} {vagnd} {delay+4.92*per} {vagnd}
+ {delay+4.92*per+0.5n} {vagnd} {delay+5.92*per} {vagnd} {delay+5.92*per+0.5n} {vagnd})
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

* The latch regenerates in about 40 ps, and steps of 0.1 ns flip decisions of 10 to 100 uV, so the
* step is held under 10 ps from 1.5 ns to 6.5 ns after the rising clk edge of every decision that
* is read or that leads to one (all but the forced ones). At ff_hot, steps of up to 18.7 ps there
* still moved two thresholds by 0.9 uV. A burst of breakpoints 18 ps apart holds the step,
* because ngspice restarts at a tenth of the interval after a breakpoint and at most doubles the
* step (9.5 ps at most). The rest of each cycle takes steps of up to 0.5 ns. With XSPICE, ngspice
* merges breakpoints closer than 1e-10 of the maximum step, so that step must stay far below a
* millisecond (at 1 s the bursts did nothing).
.subckt window start=0
vburst burst 0 pulse(0 1 {start+1.5n} 18p 18p 18p 72p 70)
rburst burst 0 1k
.ends
xwindow0 window start={delay}
xwindow1 window start={delay+per}
xwindow2 window start={delay+2*per}
xwindow4 window start={delay+4*per}
xwindow6 window start={delay+6*per}

* The tail of the StrongARM floats in phase 2 and keeps a level set by the previous input, which
* moves the next threshold. With free steps at the default reltol the thresholds moved by up to
* 10 uV, and with 1 ns steps at this reltol the threshold after a 1 by 0.9 uV.
.options reltol=1e-4
.tran 0.02n {delay+6.95*per} 0 0.5n

.control
save bit
let per = 195.3125n
let delay = 20n
let force = 0.3

* reads late in phase 2 of cycles 2, 4 and 6, and the level changes just after them
let t_offset = delay + 2.9*per
let t_one = delay + 4.9*per
let t_zero = delay + 6.9*per
let t2 = delay + 2.92*per
let t2e = t2 + 0.5n
let t3 = delay + 3.92*per
let t3e = t3 + 0.5n
let t4 = delay + 4.92*per
let t4e = t4 + 0.5n
let t5 = delay + 5.92*per
let t5e = t5 + 0.5n
let above = agnd + force
let below = agnd - force

* Bounds of +-10 mV, halved 16 times, leave a bracket of 0.3 uV. Runs -2 and -1 try every
* threshold at -10 mV and at +10 mV first, so a comparator that decides alike at both gives no
* figure.
let low = -10m
let high = 10m
let low_one = -10m
let high_one = 10m
let low_zero = -10m
let high_zero = 10m
let trials = 16
let k = -2
while k < trials
  let middle = (low + high)/2
  let middle_one = (low_one + high_one)/2
  let middle_zero = (low_zero + high_zero)/2
  if k < 0
    let middle = 10m*(2*k + 3)
    let middle_one = middle
    let middle_zero = middle
  end
  let level = agnd + middle
  let level_one = agnd + middle_one
  let level_zero = agnd + middle_zero
  alter @vinp[pwl] = [ 0 $&level $&t2 $&level $&t2e $&above $&t3 $&above $&t3e $&level_one $&t4 $&level_one $&t4e $&below $&t5 $&below $&t5e $&level_zero ]
  run

  * A failed measure keeps the -1 set here.
  let value = -1
  meas tran value find v(bit) at=$&t_offset
  let value_one = -1
  meas tran value_one find v(bit) at=$&t_one
  let value_zero = -1
  meas tran value_zero find v(bit) at=$&t_zero
  if value < -0.5 | value_one < -0.5 | value_zero < -0.5
    echo "comparator trial $&k gave no decision"
    break
  end

  let ones = (value gt half) + (value_one gt half) + (value_zero gt half)
  if k = -2 & ones > 0
    echo "comparator does not decide 0 at -10 mV"
    break
  end
  if k = -1 & ones < 3
    echo "comparator does not decide 1 at +10 mV"
    break
  end

  if k >= 0
    if value > half
      let high = middle
    else
      let low = middle
    end
    if value_one > half
      let high_one = middle_one
    else
      let low_one = middle_one
    end
    if value_zero > half
      let high_zero = middle_zero
    else
      let low_zero = middle_zero
    end
  end
  destroy tran1
  let k = k + 1
end

* The model takes the offset from the three-cycle trial. At tt its start-up decision near the
* threshold is a 1 and the next a 0, so it reads the threshold after a 0.
if k = trials
  let offset_mv = 1000*(low + high)/2
  let bracket_uv = 1e6*(high - low)
  let one_mv = 1000*(low_one + high_one)/2
  let zero_mv = 1000*(low_zero + high_zero)/2
  let hysteresis_uv = 1000*(zero_mv - one_mv)
  echo "comparator_offset_mv = $&offset_mv"
  echo "comparator_bracket_uv = $&bracket_uv"
  echo "comparator_after_one_mv = $&one_mv"
  echo "comparator_after_zero_mv = $&zero_mv"
  echo "comparator_hysteresis_uv = $&hysteresis_uv"
end
.endc
.end
