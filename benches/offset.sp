Whole modulator at zero input, input-referred offset
* Supply ramp, four reset cycles, then the corrected mean of 25 cycles

.include benches/modulator.inc
* The default reltol moved the corrected mean by up to 0.16 % of span.
* xtrtol keeps trtol, which ngspice otherwise cuts to 1 in a deck with XSPICE devices.
.options reltol=1e-4 trtol=7 xtrtol=7 klu
vsig vin_src vagnd_src dc 0
ven en 0 {vdd}

.save v(bit) v(xdut.y1) v(vrefp) v(vrefn) v(vagnd) v(vdd) v(rst)
.control
shell python3 $ROOT/benches/cpu_seconds.py load_s
let tclk = 195.3125n
let first = 16
* The corrected mean follows from the first integrator's equation over any window. On the 30
* samples at tt, 25 cycles read within 0.042 mV of 100 cycles. The stop time follows the window.
let cycles = 25
let a1 = 0.25
let tstop = (first + cycles)*tclk + 100n
tran $&tclk $&tstop uic
let cycles_run = first + cycles
echo "cycles_run = $&cycles_run"

let t0 = first*tclk
let t1 = (first + cycles)*tclk
meas tran refp avg v(vrefp) from=$&t0 to=$&t1
meas tran refn avg v(vrefn) from=$&t0 to=$&t1
meas tran agnd avg v(vagnd) from=$&t0 to=$&t1
meas tran supply avg v(vdd) from=$&t0 to=$&t1
let half = supply/2

* rst from dsm_ctrl, expected on the falling clk edge of cycle 10
meas tran rst_fall when v(rst)=$&half fall=1
let rst_fall_cycles = rst_fall/tclk
echo "rst_fall_cycles = $&rst_fall_cycles"

* feedback level of each cycle, read late in phase 2
let total = 0
let ones = 0
let k = 0
while k < cycles
  let ts = (first + k)*tclk + 150n
  meas tran level find v(bit) at=$&ts
  if level > half
    let total = total + refp - agnd
    let ones = ones + 1
  else
    let total = total + refn - agnd
  end
  let k = k + 1
end

* first integrator held in phase 1, at the window's ends
let ta = first*tclk + 90n
let tb = (first + cycles)*tclk + 90n
meas tran y1start find v(xdut.y1) at=$&ta
meas tran y1end find v(xdut.y1) at=$&tb
let offset = 1000*(total/cycles + (y1end - y1start)/(a1*cycles))
echo "ones = $&ones"
echo "offset_mv = $&offset"
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
