phases: clock generator and comparator timing, decisions and supply current

.param per=195.3125n
.param delay=20n
.param rise1={delay+0.25n}
.param small=10u
.param large=0.3
.csparam per={per}
.csparam rise1={rise1}
.csparam half={vdd/2}
.csparam rail={vdd}
.csparam agnd={vagnd}
.csparam small={small}

* supply and clock
vdd vdd 0 {vdd}
vclk clk_source 0 pulse(0 {vdd} {delay} 0.5n 0.5n {per/2-0.5n} {per})
rclk clk_source clk 50

* reset, changed on falling clk edges of cycles 2, 5 and 7
vrst rst_source 0 pwl(0 {vdd}
+ {delay+1.5*per} {vdd} {delay+1.5*per+0.5n} 0
+ {delay+4.5*per} 0 {delay+4.5*per+0.5n} {vdd}
+ {delay+6.5*per} {vdd} {delay+6.5*per+0.5n} 0)
rrst rst_source rst 50

* comparator input, one value a cycle, changed in phase 2
* The drawn comparator has an offset of its own, far above 10 uV, so the pattern sits on the
* base source, which the control section sets to the comparator's threshold.
vbase base 0 dc {vagnd}
.param move=20n
vinp inp_source base pwl(0 {small}
+ {delay+0.5*per+move} {small} {delay+0.5*per+move+1n} {-small}
+ {delay+1.5*per+move} {-small} {delay+1.5*per+move+1n} {small}
+ {delay+2.5*per+move} {small} {delay+2.5*per+move+1n} {-small}
+ {delay+3.5*per+move} {-small} {delay+3.5*per+move+1n} {large}
+ {delay+4.5*per+move} {large} {delay+4.5*per+move+1n} {-small}
+ {delay+5.5*per+move} {-small} {delay+5.5*per+move+1n} {-large}
+ {delay+6.5*per+move} {-large} {delay+6.5*per+move+1n} {small}
+ {delay+7.5*per+move} {small} {delay+7.5*per+move+1n} {-small})
vinn inn_source 0 {vagnd}

* Both inputs see the same source impedance, so kickback is common mode and the
* 10 uV difference is kept.
rinp inp_source inp 1k
cinp inp 0 0.5p
rinn inn_source inn 1k
cinn inn 0 0.5p

* devices under test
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

* Start both latches in a known state, because a failed operating point
* would leave them metastable.
.ic v(xcomparator.decision)=0 v(xcomparator.decision_b)={vdd} v(xclkgen.slave)={vdd}

* The latch regenerates with a time constant of about 40 ps. With longer steps
* the solver flips the growing difference and decides 10 uV inputs wrongly, so
* the step is held to 20 ps.
.tran 0.02n {delay+9*per}

.control
save clk p1 p1b p1d p1db p2 p2b p2d p2db rsti rstib bit fp fpb fn fnb inp inp_source vdd#branch

* Threshold by halving, from +-5 mV to 0.3 uV, with one-cycle runs whose input of base plus
* small is held through the first decision. Both bounds are tried first.
let t_first = rise1 - 0.25n + 0.9*per
let t_short = t_first + 2n
let lowest = -5m
let highest = 5m
let search_failures = 0
let k = 0
while k lt 17
  if k = 0
    let middle = lowest
  else
    if k = 1
      let middle = highest
    else
      let middle = (lowest + highest) / 2
    end
  end
  let level = agnd + middle - small
  alter vbase dc = $&level
  tran 0.02n $&t_short
  let decided = -10
  meas tran decided find v(bit) at=$&t_first
  if decided lt -5
    let search_failures = search_failures + 1
  end
  if k = 0 & decided gt half
    let search_failures = search_failures + 1
  end
  if k = 1 & decided lt half
    let search_failures = search_failures + 1
  end
  if k gt 1
    if decided gt half
      let highest = middle
    else
      let lowest = middle
    end
  end
  destroy $curplot
  let k = k + 1
end
let threshold = (lowest + highest) / 2
let level = agnd + threshold
alter vbase dc = $&level
run

* expected decisions and the 10 uV cycles
compose expect values 1 0 1 0 1 0 0 1 0
compose small values 1 1 1 1 0 1 0 1 1
let cycles = 9
let failures = 0
let gap_min = 1
let delay_min = 1
let gap_p1_min = 1
let gap_p2_min = 1
let delay_p1_min = 1
let delay_p2_min = 1
let phase1_min = 1
let phase2_min = 1
let decision_max = 0
let bit_errors = 0
let kick_max = 0
let drive_errors = 0
let clear_min = 1

let k = 0
while k lt cycles
  let n = k + 1
  let m = k + 2

  * edges of this cycle
  let t_clk = -1
  meas tran t_clk when v(clk)=$&half rise=$&n
  let t_p1r = -1
  meas tran t_p1r when v(p1)=$&half rise=$&n
  let t_p1f = -1
  meas tran t_p1f when v(p1)=$&half fall=$&n
  let t_p2f = -1
  meas tran t_p2f when v(p2)=$&half fall=$&n
  let t_p2r = -1
  meas tran t_p2r when v(p2)=$&half rise=$&n
  let t_p1br = -1
  meas tran t_p1br when v(p1b)=$&half rise=$&n
  let t_p1bf = -1
  meas tran t_p1bf when v(p1b)=$&half fall=$&n
  let t_p1dr = -1
  meas tran t_p1dr when v(p1d)=$&half rise=$&n
  let t_p1df = -1
  meas tran t_p1df when v(p1d)=$&half fall=$&n
  let t_p1dbf = -1
  meas tran t_p1dbf when v(p1db)=$&half fall=$&n
  let t_p2df = -1
  meas tran t_p2df when v(p2d)=$&half fall=$&n
  if t_clk lt 0 | t_p1r lt 0 | t_p1f lt 0 | t_p2f lt 0 | t_p2r lt 0 | t_p1br lt 0 | t_p1bf lt 0 | t_p1dr lt 0 | t_p1df lt 0 | t_p1dbf lt 0 | t_p2df lt 0
    let failures = failures + 1
  end

  * non-overlap in both orders and bottom-plate delays
  let gap = t_p1r - t_p2f
  let gap_p1_min = (gap_p1_min + gap - abs(gap_p1_min - gap)) / 2
  let gap = t_p2r - t_p1f
  let gap_p2_min = (gap_p2_min + gap - abs(gap_p2_min - gap)) / 2
  let lag = t_p1df - t_p1f
  let delay_p1_min = (delay_p1_min + lag - abs(delay_p1_min - lag)) / 2
  let lag = t_p2df - t_p2f
  let delay_p2_min = (delay_p2_min + lag - abs(delay_p2_min - lag)) / 2

  * phase 1 is usable once p1, p1b, p1d and p1db are all on, until p1 or p1b opens
  let on1 = (t_p1r + t_p1bf + abs(t_p1r - t_p1bf)) / 2
  let on1 = (on1 + t_p1dr + abs(on1 - t_p1dr)) / 2
  let on1 = (on1 + t_p1dbf + abs(on1 - t_p1dbf)) / 2
  let off1 = (t_p1f + t_p1br - abs(t_p1f - t_p1br)) / 2
  let width = off1 - on1
  let phase1_min = (phase1_min + width - abs(phase1_min - width)) / 2

  * phase 2 of this cycle ends on the next rising clk edge
  if k lt cycles - 1
    let t_p2bf = -1
    meas tran t_p2bf when v(p2b)=$&half fall=$&n
    let t_p2dr = -1
    meas tran t_p2dr when v(p2d)=$&half rise=$&n
    let t_p2dbf = -1
    meas tran t_p2dbf when v(p2db)=$&half fall=$&n
    let t_p2next = -1
    meas tran t_p2next when v(p2)=$&half fall=$&m
    let t_p2bnext = -1
    meas tran t_p2bnext when v(p2b)=$&half rise=$&m
    if t_p2bf lt 0 | t_p2dr lt 0 | t_p2dbf lt 0 | t_p2next lt 0 | t_p2bnext lt 0
      let failures = failures + 1
    end
    let on2 = (t_p2r + t_p2bf + abs(t_p2r - t_p2bf)) / 2
    let on2 = (on2 + t_p2dr + abs(on2 - t_p2dr)) / 2
    let on2 = (on2 + t_p2dbf + abs(on2 - t_p2dbf)) / 2
    let off2 = (t_p2next + t_p2bnext - abs(t_p2next - t_p2bnext)) / 2
    let width = off2 - on2
    let phase2_min = (phase2_min + width - abs(phase2_min - width)) / 2
  end

  * decision at the end of the cycle
  let t_end = t_clk + 0.9 * per
  let level = -10
  meas tran level find v(bit) at=$&t_end
  if level lt -5
    let failures = failures + 1
  end
  let wanted = expect[$&k]
  let got = level gt half
  if got ne wanted
    let bit_errors = bit_errors + 1
  end

  * settling time of bit for the 10 uV inputs
  if small[$&k] gt 0
    let t_bit = -1
    meas tran t_bit when v(bit)=$&half cross=last from=$&t_clk to=$&t_end
    if t_bit lt 0
      let failures = failures + 1
    else
      let settle = t_bit - t_clk
      let decision_max = (decision_max + settle + abs(decision_max - settle)) / 2
    end
  end

  * feedback drives: both off in phase 1, the chosen pair on in phase 2
  let t_mid1 = t_clk + 0.25 * per
  let t_mid2 = t_clk + 0.75 * per
  foreach drive fp fn fpb fnb
    let drive_1 = -10
    meas tran drive_1 find v($drive) at=$&t_mid1
    let drive_2 = -10
    meas tran drive_2 find v($drive) at=$&t_mid2
    if drive_1 lt -5 | drive_2 lt -5
      let failures = failures + 1
    end
    let high_1 = drive_1 gt half
    let high_2 = drive_2 gt half
    let want_1 = 0
    let want_2 = wanted
    if $drive eq fn | $drive eq fnb
      let want_2 = 1 - wanted
    end
    if $drive eq fpb | $drive eq fnb
      let want_1 = 1
      let want_2 = 1 - want_2
    end
    if high_1 ne want_1 | high_2 ne want_2
      let drive_errors = drive_errors + 1
    end
  end

  * The previous phase's feedback switch must be open before p1d closes the
  * input plate onto vin, so we time fp/fn falling and fpb/fnb rising from p2d.
  if k gt 0
    let prior = expect[$&k - 1]
    let t_from = t_clk - 0.25 * per
    let t_drop = -1
    let t_lift = -1
    if prior gt 0
      meas tran t_drop when v(fp)=$&half fall=last from=$&t_from to=$&t_mid1
      meas tran t_lift when v(fpb)=$&half rise=last from=$&t_from to=$&t_mid1
    else
      meas tran t_drop when v(fn)=$&half fall=last from=$&t_from to=$&t_mid1
      meas tran t_lift when v(fnb)=$&half rise=last from=$&t_from to=$&t_mid1
    end
    if t_drop lt 0 | t_lift lt 0
      let failures = failures + 1
    end
    let t_open = (t_drop + t_lift + abs(t_drop - t_lift)) / 2
    let clear = t_p1dr - t_open
    let clear_min = (clear_min + clear - abs(clear_min - clear)) / 2
  end

  * input disturbance around the evaluation and precharge edges
  let t_from = t_clk
  let t_to = t_p1f + 10n
  let kick = -1
  let deviation = abs(v(inp) - v(inp_source))
  meas tran kick max deviation from=$&t_from to=$&t_to
  if kick lt 0
    let failures = failures + 1
  end
  let kick_max = (kick_max + kick + abs(kick_max - kick)) / 2

  let k = k + 1
end

* reset retiming: rsti and rstib must move only in the first 10 ns of phase 1
* of cycles 3, 6 and 8, and nowhere else
compose rst_cycles values 3 6 8
let rst_ok = 1
let j = 0
while j lt 3
  let n = j + 1
  let c = rst_cycles[$&j]
  let t_open = -1
  meas tran t_open when v(p2)=$&half fall=$&c
  let t_start = -1
  meas tran t_start when v(p1)=$&half rise=$&c
  let t_rsti = -1
  meas tran t_rsti when v(rsti)=$&half cross=$&n
  let t_rstib = -1
  meas tran t_rstib when v(rstib)=$&half cross=$&n
  if t_open lt 0 | t_start lt 0 | t_rsti lt 0 | t_rstib lt 0
    let failures = failures + 1
    let rst_ok = 0
  else
    let t_close = t_start + 10n
    if t_rsti lt t_open | t_rsti gt t_close | t_rstib lt t_open | t_rstib gt t_close
      let rst_ok = 0
    end
  end
  let j = j + 1
end
let t_last = -1
meas tran t_last when v(rsti)=$&half cross=last
if t_last lt 0
  let failures = failures + 1
  let rst_ok = 0
end
if abs(t_last - t_rsti) gt 1p
  let rst_ok = 0
end
let t_last = -1
meas tran t_last when v(rstib)=$&half cross=last
if t_last lt 0
  let failures = failures + 1
  let rst_ok = 0
end
if abs(t_last - t_rstib) gt 1p
  let rst_ok = 0
end

* supply current over seven whole cycles
let t_from = rise1 + per
let t_to = rise1 + 8 * per
let supply = 1
meas tran supply avg i(vdd) from=$&t_from to=$&t_to
if supply gt 0
  let failures = failures + 1
end

let gap_min = (gap_p1_min + gap_p2_min - abs(gap_p1_min - gap_p2_min)) / 2
let delay_min = (delay_p1_min + delay_p2_min - abs(delay_p1_min - delay_p2_min)) / 2
let gap_min_ns = gap_min * 1e9
let delay_min_ns = delay_min * 1e9
let gap_p1_ns = gap_p1_min * 1e9
let gap_p2_ns = gap_p2_min * 1e9
let delay_p1_ns = delay_p1_min * 1e9
let delay_p2_ns = delay_p2_min * 1e9
let phase1_ns = phase1_min * 1e9
let phase2_ns = phase2_min * 1e9
let decision_max_ns = decision_max * 1e9
let idd_ua = -supply * 1e6
let kickback_mv = kick_max * 1e3
let clear_ns = clear_min * 1e9
let threshold_mv = threshold * 1e3
if search_failures gt 0
  echo "error: the comparator did not decide 0 at -5 mV and 1 at +5 mV"
else
  echo "threshold_mv = $&threshold_mv"
end
if failures gt 0
  echo "measurement_failures = $&failures"
  echo "error: $&failures measurements found no edge, figures are not valid"
else
  echo "measurement_failures = 0"
  echo "gap_min_ns = $&gap_min_ns"
  echo "delay_min_ns = $&delay_min_ns"
  echo "gap_p1_ns = $&gap_p1_ns"
  echo "gap_p2_ns = $&gap_p2_ns"
  echo "delay_p1_ns = $&delay_p1_ns"
  echo "delay_p2_ns = $&delay_p2_ns"
  echo "phase1_ns = $&phase1_ns"
  echo "phase2_ns = $&phase2_ns"
  echo "decision_max_ns = $&decision_max_ns"
  echo "bit_errors = $&bit_errors"
  echo "drive_errors = $&drive_errors"
  echo "feedback_clear_ns = $&clear_ns"
  echo "rst_ok = $&rst_ok"
  echo "idd_ua = $&idd_ua"
  echo "kickback_mv = $&kickback_mv"
end

set cycles_run = $&cycles

* Gates are fastest at ff, 1.98 V and 0 C, where the gaps and delays are
* shortest. No corner holds that crossing, so the 1.98 V corner runs again at 0 C.
if rail gt 1.9
  option temp=0
  run

  * The second run opens a plot of its own, so the first run's cycle count comes over in a
  * variable.
  let cycles = $cycles_run
  let cold_failures = 0
  let gap_p1_min = 1
  let gap_p2_min = 1
  let delay_p1_min = 1
  let delay_p2_min = 1
  let k = 0
  while k lt cycles
    let n = k + 1
    let t_p1r = -1
    meas tran t_p1r when v(p1)=$&half rise=$&n
    let t_p1f = -1
    meas tran t_p1f when v(p1)=$&half fall=$&n
    let t_p2f = -1
    meas tran t_p2f when v(p2)=$&half fall=$&n
    let t_p2r = -1
    meas tran t_p2r when v(p2)=$&half rise=$&n
    let t_p1df = -1
    meas tran t_p1df when v(p1d)=$&half fall=$&n
    let t_p2df = -1
    meas tran t_p2df when v(p2d)=$&half fall=$&n
    if t_p1r lt 0 | t_p1f lt 0 | t_p2f lt 0 | t_p2r lt 0 | t_p1df lt 0 | t_p2df lt 0
      let cold_failures = cold_failures + 1
    end
    let gap = t_p1r - t_p2f
    let gap_p1_min = (gap_p1_min + gap - abs(gap_p1_min - gap)) / 2
    let gap = t_p2r - t_p1f
    let gap_p2_min = (gap_p2_min + gap - abs(gap_p2_min - gap)) / 2
    let lag = t_p1df - t_p1f
    let delay_p1_min = (delay_p1_min + lag - abs(delay_p1_min - lag)) / 2
    let lag = t_p2df - t_p2f
    let delay_p2_min = (delay_p2_min + lag - abs(delay_p2_min - lag)) / 2
    let k = k + 1
  end
  if k lt 1
    let cold_failures = cold_failures + 1
  end
  let gap_p1_ns = gap_p1_min * 1e9
  let gap_p2_ns = gap_p2_min * 1e9
  let delay_p1_ns = delay_p1_min * 1e9
  let delay_p2_ns = delay_p2_min * 1e9
  if cold_failures gt 0
    echo "cold_measurement_failures = $&cold_failures"
    echo "error: $&cold_failures measurements at 0 C found no edge, figures are not valid"
  else
    echo "cold_measurement_failures = 0"
    echo "gap_p1_cold_ns = $&gap_p1_ns"
    echo "gap_p2_cold_ns = $&gap_p2_ns"
    echo "delay_p1_cold_ns = $&delay_p1_ns"
    echo "delay_p2_cold_ns = $&delay_p2_ns"
  end
end
.endc

.end
