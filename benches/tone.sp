Whole modulator converting a -6 dBFS 2 kHz tone
* 5,120 cycles recorded after the supply ramp and reset

.include benches/modulator.inc
* The default reltol left the SQDR to the simulator, and at trtol 7 a decision went wrong
* 27 mV from vagnd.
* xtrtol keeps trtol, which ngspice otherwise cuts to 1 in a deck with XSPICE devices.
* chgtol stays at its default: in the charge-tolerance comparison 1e-12 put the record below the
* ideal loop's spread, and 1e-13 moved dc at ff_hot by 0.027 % of span.
.options reltol=1e-4 trtol=3 xtrtol=3 klu
vsig vin_src vagnd_src sin(0 0.2 2k)
ven en 0 {vdd}

.save v(bit) v(bit_out)
.csparam half_vdd = {vdd/2}
.control
shell python3 $ROOT/benches/cpu_seconds.py load_s
* record from cycle 16, 150 ns after each rising clk edge
let tclk = 195.3125n
let cycles = 5120
let tstart = 16*tclk + 150n
let tstop = (16 + cycles)*tclk
tran $&tclk $&tstop $&tstart uic
let cycles_run = 16 + cycles
echo "cycles_run = $&cycles_run"
linearize v(bit) v(bit_out)

* bit_out is bit retimed on the falling clk edge and must equal it at every sample
let differs = (v(bit) gt half_vdd) ne (v(bit_out) gt half_vdd)
let retime_errors = mean(differs)*length(differs)
echo "retime_errors = $&retime_errors"
if retime_errors gt 0
  echo "Error: bit_out differs from bit in $&retime_errors cycles"
  quit 1
end

wrdata bits.txt v(bit)
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
