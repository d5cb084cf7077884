Whole modulator supply current while converting
* Mean vdd current over 20 cycles at zero input, bias current included

.include benches/modulator.inc
* The default reltol moved the corrected mean by up to 0.16 % of span.
* xtrtol keeps trtol, which ngspice otherwise cuts to 1 in a deck with XSPICE devices.
* chgtol stays at its default, as in the other whole-modulator decks (charge-tolerance comparison).
.options reltol=1e-4 trtol=7 xtrtol=7 klu
vsig vin_src vagnd_src dc 0
ven en 0 {vdd}

.save i(vdd) v(rst)
.csparam half_vdd = {vdd/2}
.control
shell python3 $ROOT/benches/cpu_seconds.py load_s
let tclk = 195.3125n
let tstop = 40*tclk
tran $&tclk $&tstop uic

* rst from dsm_ctrl, expected on the falling clk edge of cycle 10
meas tran rst_fall when v(rst)=$&half_vdd fall=1
let rst_fall_cycles = rst_fall/tclk
echo "rst_fall_cycles = $&rst_fall_cycles"

let t0 = 20*tclk
meas tran idd avg i(vdd) from=$&t0 to=$&tstop
let idd_ua = -1e6*idd
echo "idd_ua = $&idd_ua"
let cycles_run = 40
echo "cycles_run = $&cycles_run"
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
