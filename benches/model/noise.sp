Model parameters: sampled noise of C1 and C3 in each phase, and the first integrator's in-band noise
* Each network is one phase of one integrator with its switches held by DC gate levels: the
* sampling phase with the input on an ideal source, and the integration phase (vrefp path) with
* the OTA closed through its integrating capacitor. The noise on the sampling capacitor, integrated
* over frequency, is what the capacitor holds when its switches open. There is no periodic noise
* analysis in ngspice, so this is an estimate. The last run takes the first integrator's phase-2
* network over the audio band, where v(c1a_i,c1b_i) is ota1's input noise at the virtual ground.
* Its flicker is handed on every cycle like an offset, so it is the in-band noise at the
* integrator's input with gain 1, and noise_inband1.txt holds every device's part of it.

* wire loads between the cells, from the drawn core's extraction
.include benches/wire_loads.inc

* supplies, bias and references
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vbn vbnc vbp vbpc bias
vrp vrefp_src 0 {vrefp}
rrp vrefp_src vrefp 50
crp vrefp 0 100n
vrn vrefn_src 0 {vrefn}
rrn vrefn_src vrefn 50
crn vrefn 0 100n
vag vagnd_src 0 {vagnd}
rag vagnd_src vagnd 50
cag vagnd 0 100n
vcm vcmi_src 0 {vcmi}
rcm vcmi_src vcmi 50
ccm vcmi 0 100n
vin vin 0 dc {vagnd} ac 1
vy1 y1 0 {vagnd}

* C1 sampling vin in phase 1
xsw1a vdd 0 vin vrefp vrefn vcmi vagnd c1a_s c1b_s vg_s out_s vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd sw1
xcap1a c1a_s c1b_s vg_s out_s 0 caps1
lvg1a vg_s vcmi 1e9
lout1a out_s vagnd 1e9

* C1 into ota1 in phase 2
xsw1b vdd 0 vin vrefp vrefn vcmi vagnd c1a_i c1b_i vg_i out_i 0 vdd 0 vdd vdd 0 vdd 0 0 vdd 0 vdd sw1
xcap1b c1a_i c1b_i vg_i out_i 0 caps1
xota1 vdd 0 vcmi vg_i out_i vbn vbnc vbp vbpc ota1
* wiring of the network and y1's
cw1a c1a_i 0 {wire_xint1_c1a}
cw1b c1b_i 0 {wire_xint1_c1b}
cw1g vg_i 0 {wire_xint1_vg}
cw1 out_i 0 {wire_y1}
* The servo sets the operating point through the inductor and is open at every analysed frequency
* (1e15 H in the in-band run).
eservo1 servo1 vcmi out_i vagnd 100
lservo1 servo1 vg_i 1e9

* C3 and C3d sampling in phase 1
xsw2a vdd 0 y1 vrefp vrefn vcmi vagnd c3a_s c3da_s c3b_s vg2_s out2_s vdd 0 vdd 0 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd sw2
xcap2a c3a_s c3da_s c3b_s vg2_s out2_s 0 caps2
lvg2a vg2_s vcmi 1e9
lout2a out2_s vagnd 1e9

* C3 and C3d into ota2 in phase 2
xsw2b vdd 0 y1 vrefp vrefn vcmi vagnd c3a_i c3da_i c3b_i vg2_i out2_i 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd 0 vdd sw2
xcap2b c3a_i c3da_i c3b_i vg2_i out2_i 0 caps2
xota2 vdd 0 vcmi vg2_i out2_i vbn vbnc vbp vbpc ota2
* wiring of the network, y2's and the comparator's input pair (2 fF)
cw3a c3a_i 0 {wire_xint2_c3a}
cw3da c3da_i 0 {wire_xint2_c3da}
cw3b c3b_i 0 {wire_xint2_c3b}
cw3g vg2_i 0 {wire_xint2_vg}
cw2 out2_i 0 {wire_y2+2e-15}
eservo2 servo2 vcmi out2_i vagnd 100
lservo2 servo2 vg2_i 1e9

* charge on the shared plate of C3 and C3d, in volts on C3 (C3d = C3/2)
eq3s q3s 0 poly(2) c3a_s c3b_s c3da_s c3b_s 0 1 0.5
eq3i q3i 0 poly(2) c3a_i c3b_i c3da_i c3b_i 0 1 0.5

.control
let band = 0
let c1_sample = 0
let c1_integrate = 0
let c3_sample = 0
let c3_integrate = 0

noise v(c1a_s,c1b_s) vin dec 10 1k 10g
let c1_sample = noise2.onoise_total
noise v(c1a_i,c1b_i) vin dec 10 1k 10g
let c1_integrate = noise4.onoise_total
noise v(q3s) vin dec 10 1k 10g
let c3_sample = noise6.onoise_total
noise v(q3i) vin dec 10 1k 10g
let c3_integrate = noise8.onoise_total

let noise1 = 1e6*sqrt(c1_sample^2 + c1_integrate^2)
let noise2 = 1e6*sqrt(c3_sample^2 + c3_integrate^2)
let part = 1e6*c1_sample
echo "c1_sample_uv_rms = $&part"
let part = 1e6*c1_integrate
echo "c1_integrate_uv_rms = $&part"
let part = 1e6*c3_sample
echo "c3_sample_uv_rms = $&part"
let part = 1e6*c3_integrate
echo "c3_integrate_uv_rms = $&part"
echo "noise1_uv_rms = $&noise1"
echo "noise2_uv_rms = $&noise2"

* in band, first integrator
* At 1e9 H the servo loop resonates near 20 Hz, on the band edge, so the in-band run raises the
* inductor. The run starts at 20 Hz because noise2 integrates from the first frequency.
alter lservo1 = 1e15
let inband1 = 0
noise v(c1a_i,c1b_i) vin dec 10 20 20k 1
let inband1 = 1e6*noise10.onoise_total
echo "inband1_uv_rms = $&inband1"
set filetype=ascii
write noise_inband1.txt all
.endc
.end
