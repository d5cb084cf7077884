Whole modulator converting a -6 dBFS 2 kHz tone
* 5,120 cycles recorded after the supply ramp and reset

.include benches/modulator.inc
* The default reltol left the SQDR to the simulator, and at trtol 7 a decision went wrong
* 27 mV from vagnd.
.options reltol=1e-4 trtol=3 klu
vsig vin_src vagnd_src sin(0 0.2 2k)

.save v(bit)
.control
* record from cycle 16, 150 ns after each rising clk edge
let tclk = 195.3125n
let cycles = 5120
let tstart = 16*tclk + 150n
let tstop = (16 + cycles)*tclk
tran $&tclk $&tstop $&tstart uic
let cycles_run = 16 + cycles
echo "cycles_run = $&cycles_run"
rusage time
linearize v(bit)
wrdata bits.txt v(bit)
.endc
.end
