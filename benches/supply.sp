Whole modulator supply current while converting
* Mean vdd current over 20 cycles at zero input, bias current included

.include benches/modulator.inc
* The default reltol moved the corrected mean by up to 0.16 % of span.
.options reltol=1e-4 trtol=7 klu
vsig vin_src vagnd_src dc 0

.save i(vdd)
.control
let tclk = 195.3125n
let tstop = 40*tclk
tran $&tclk $&tstop uic
let t0 = 20*tclk
meas tran idd avg i(vdd) from=$&t0 to=$&tstop
let idd_ua = -1e6*idd
echo "idd_ua = $&idd_ua"
let cycles_run = 40
echo "cycles_run = $&cycles_run"
rusage time
.endc
.end
