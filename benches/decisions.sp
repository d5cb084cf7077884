Whole modulator decisions against the comparator input, 1,000 cycles of the tone
* Each bit is compared with the sign of y2 - vagnd at the instant p1 starts the StrongARM

.include benches/modulator.inc
* The tone deck's options. benches/convergence.tcl copies tone.sp's line in here before a run.
.options reltol=1e-4 trtol=3 xtrtol=3 klu
vsig vin_src vagnd_src sin(0 0.2 2k)
ven en 0 {vdd}

.save v(bit) v(xdut.y2) v(vagnd) v(xdut.p1)
.csparam half_vdd = {vdd/2}
.csparam rail = {vdd}
.control
shell python3 $ROOT/benches/cpu_seconds.py load_s
let tclk = 195.3125n
let first = 16
let cycles = 1000
let tstart = first*tclk - 20n
let tstop = (first + cycles)*tclk
tran $&tclk $&tstop $&tstart uic
let cycles_run = first + cycles
echo "cycles_run = $&cycles_run"

* The comparator's inputs are y2 and vagnd, and its tail switch is p1. y2 is read where p1
* crosses half the supply, and the bit late in phase 2 of the same cycle.
let wrong = 0
let wrong_max = 0
let failures = 0
let k = 0
while k < cycles
  let tk = (first + k)*tclk
  let tmid = tk + tclk/2
  let tdecide = -1
  meas tran tdecide when v(xdut.p1)=$&half_vdd rise=1 from=$&tk to=$&tmid
  if tdecide < 0
    let failures = failures + 1
    let tdecide = tk
  end
  let y2 = -10
  meas tran y2 find v(xdut.y2) at=$&tdecide
  let agnd = -10
  meas tran agnd find v(vagnd) at=$&tdecide
  let ts = tk + 150n
  let level = -10
  meas tran level find v(bit) at=$&ts
  if y2 < -5 | agnd < -5 | level < -5
    let failures = failures + 1
  end

  * a bit between 20 % and 80 % of the supply is no decision
  if level > 0.2*rail & level < 0.8*rail
    let failures = failures + 1
  end

  let margin = y2 - agnd
  let high = level gt half_vdd
  let above = margin gt 0
  if high ne above
    let wrong = wrong + 1
    let size = abs(margin)
    let wrong_max = (wrong_max + size + abs(wrong_max - size))/2
  end
  let k = k + 1
end

if failures > 0
  echo "Error: $&failures decisions could not be read"
  quit 1
end
let wrong_y2_max_mv = 1000*wrong_max
echo "decisions = $&cycles"
echo "wrong_decisions = $&wrong"
echo "wrong_y2_max_mv = $&wrong_y2_max_mv"
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
