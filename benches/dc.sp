Whole modulator at DC inputs of zero and +-40 % of full scale
* Supply ramp, four reset cycles, then 100 cycles judged by the corrected bitstream mean

.include benches/modulator.inc
* The default reltol moved the corrected mean by up to 0.16 % of span.
.options reltol=1e-4 trtol=7 klu
vsig vin_src vagnd_src dc 0

.save v(bit) v(xdut.y1) v(vrefp) v(vrefn) v(vagnd) v(vdd)
.control
let tclk = 195.3125n
let first = 16
let cycles = 100
let a1 = 0.25
let span = 0.8
let tstop = (first + cycles)*tclk + 100n
let worst = 0

foreach u 0 0.16 -0.16
  alter vsig dc = $u
  tran $&tclk $&tstop uic

  * references as the modulator sees them
  let t0 = first*tclk
  let t1 = (first + cycles)*tclk
  meas tran refp avg v(vrefp) from=$&t0 to=$&t1
  meas tran refn avg v(vrefn) from=$&t0 to=$&t1
  meas tran agnd avg v(vagnd) from=$&t0 to=$&t1
  meas tran supply avg v(vdd) from=$&t0 to=$&t1

  * feedback level of each cycle, read late in phase 2
  * At zero input, the time from each rising clk edge to a change of bit is logged too.
  let half = supply/2
  let total = 0
  let latest = 0
  let k = 0
  while k < cycles
    let tk = (first + k)*tclk
    let ts = tk + 150n
    meas tran level find v(bit) at=$&ts
    if level > half
      let total = total + refp - agnd
    else
      let total = total + refn - agnd
    end
    if $u = 0
      let te = tk + tclk/2
      let tcross = 1
      meas tran tcross when v(bit)=$&half cross=1 from=$&tk to=$&te
      if tcross < 1
        let decision = 1e9*(tcross - tk)
        echo "decision_ns = $&decision"
        let latest = max(latest, decision)
      end
    end
    let k = k + 1
  end
  if $u = 0
    echo "decision_max_ns = $&latest"
  end

  * first integrator held in phase 1, at the window's ends
  let ta = first*tclk + 90n
  let tb = (first + cycles)*tclk + 90n
  meas tran y1start find v(xdut.y1) at=$&ta
  meas tran y1end find v(xdut.y1) at=$&tb
  let estimate = total/cycles + (y1end - y1start)/(a1*cycles)
  let error = 100*abs(estimate - $u)/span
  echo "input_v = $u"
  echo "estimate_v = $&estimate"
  echo "track_error_pct = $&error"
  if error > worst
    let worst = error
  end
  destroy all
end
echo "worst_error_pct = $&worst"
.endc
.end
