Model parameters: comparator offset
* Clock generator and comparator with the loads of phases. The offset is found by halving: each
* run holds inp at one level for three cycles, and its last decision moves the upper or lower bound.

.param per=195.3125n
.param delay=20n
.param cycles=3
.csparam half={vdd/2}
.csparam agnd={vagnd}

* supply, clock and reset released on the falling clk edge of cycle 1
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} {delay} 0.5n 0.5n {per/2-0.5n} {per})
rclk clk_source clk 50
vrst rst_source 0 pwl(0 {vdd} {delay+1.5*per} {vdd} {delay+1.5*per+0.5n} 0)
rrst rst_source rst 50

* input held at its trial level, equal source impedances as in phases
vinp inp_source 0 dc {vagnd}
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
save bit
let per = 195.3125n
let delay = 20n
let cycles = 3
let t_read = delay + (cycles - 0.1)*per

* Bounds of +-10 mV, halved 16 times, leave a bracket of 0.3 uV. Both bounds are tried first,
* so a comparator that decides alike at both gives no figure.
let low = -10m
let high = 10m
let trials = 16
let decided = vector(2)
let k = 0
foreach bound -10m 10m
  let level = agnd + $bound
  alter vinp dc = $&level
  run
  let value = -1
  meas tran value find v(bit) at=$&t_read
  let decided[k] = value
  let k = k + 1
  destroy tran1
end
if decided[0] < 0 | decided[1] < 0 | decided[0] > half | decided[1] < half
  echo "comparator does not decide 0 at -10 mV and 1 at +10 mV"
else
  let k = 0
  while k < trials
    let middle = (low + high)/2
    let level = agnd + middle
    alter vinp dc = $&level
    run
    let value = -1
    meas tran value find v(bit) at=$&t_read
    if value < 0
      echo "comparator trial $&k gave no decision"
      break
    end
    if value > half
      let high = middle
    else
      let low = middle
    end
    destroy tran1
    let k = k + 1
  end
  if k = trials
    let offset_mv = 1000*(low + high)/2
    let bracket_uv = 1e6*(high - low)
    echo "comparator_offset_mv = $&offset_mv"
    echo "comparator_bracket_uv = $&bracket_uv"
  end
end
.endc
.end
