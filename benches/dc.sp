Whole modulator at DC inputs of zero and +-40 % of full scale
* Each input follows its own reset and is judged by the corrected bitstream mean of 100 cycles

* leaf cells of both integrators, for a configuration that lists only the loop's own cells
.include cells/ota1.spice
.include cells/caps1.spice
.include cells/sw1.spice
.include cells/ota2.spice
.include cells/caps2.spice
.include cells/sw2.spice
.include benches/modulator.inc
* The default reltol moved the corrected mean by up to 0.16 % of span.
* xtrtol keeps trtol, which ngspice otherwise cuts to 1 in a deck with XSPICE devices.
* chgtol stays at its default: in the charge-tolerance comparison 1e-13 moved the corrected means
* at ff_hot by up to 0.027 % of span against the reltol = 1e-5 run.
.options reltol=1e-4 trtol=7 xtrtol=7 klu

* inputs of 0, +0.16 and -0.16 V in turn, a segment of 120 cycles each
* The three share one transient because Icarus runs only once in an ngspice process. en drops for
* six cycles at the start of every segment, and rst falls on the falling clk edge of its cycle 10.
.param segment_length={120*tclk}
vsig vin_src vagnd_src pwl(0 0 {segment_length+2.25*tclk} 0 {segment_length+2.25*tclk+0.5n} 0.16
+ {2*segment_length+2.25*tclk} 0.16 {2*segment_length+2.25*tclk+0.5n} -0.16)
ven en 0 pulse({vdd} 0 {0.25*tclk} 0.5n 0.5n {6*tclk-0.5n} {segment_length})

.save v(bit) v(xdut.y1) v(vrefp) v(vrefn) v(vagnd) v(vdd) v(rst)
.control
shell python3 $ROOT/benches/cpu_seconds.py load_s
let tclk = 195.3125n
let period = 120
let first = 16
let cycles = 100
let a1 = 0.25
let span = 0.8
let tstop = (2*period + first + cycles)*tclk + 100n
let worst = 0
tran $&tclk $&tstop uic
let cycles_run = 2*period + first + cycles
echo "cycles_run = $&cycles_run"

let segment = 0
foreach u 0 0.16 -0.16
  let base = segment*period*tclk

  * references as the modulator sees them
  let t0 = base + first*tclk
  let t1 = base + (first + cycles)*tclk
  meas tran refp avg v(vrefp) from=$&t0 to=$&t1
  meas tran refn avg v(vrefn) from=$&t0 to=$&t1
  meas tran agnd avg v(vagnd) from=$&t0 to=$&t1
  meas tran supply avg v(vdd) from=$&t0 to=$&t1
  let half = supply/2

  * rst from dsm_ctrl, expected on the falling clk edge of cycle 10 of the segment
  meas tran rst_fall when v(rst)=$&half fall=1 from=$&base
  let rst_fall_cycles = (rst_fall - base)/tclk
  echo "rst_fall_cycles = $&rst_fall_cycles"

  * feedback level of each cycle, read late in phase 2
  * At zero input, the time from each rising clk edge to a change of bit is logged too.
  let total = 0
  let latest = 0
  let k = 0
  while k < cycles
    let tk = base + (first + k)*tclk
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
  let ta = base + first*tclk + 90n
  let tb = base + (first + cycles)*tclk + 90n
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
  let segment = segment + 1
end
echo "worst_error_pct = $&worst"
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
