Switch resistance over each gate's node range
* Each instance has one gate on; its two ends sit at the swept level a and a + 1 mV.

vdd vdd 0 {vdd}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm vcmi 0 {vcmi}
vag vagnd 0 {vagnd}
va a 0 0.9
von on 0 {vdd}

* first integrator: input, vrefp, vrefn, vcmi, virtual ground, reset output, reset virtual ground
xin  vdd 0 a vrefp vrefn vcmi vagnd b_in vcmi vcmi vagnd 0 on on 0 0 on 0 on 0 on 0 on sw1
vtin b_in a 1m
xrp  vdd 0 vagnd a vrefn vcmi vagnd b_rp vcmi vcmi vagnd 0 on 0 on 0 on on 0 0 on 0 on sw1
vtrp b_rp a 1m
xrn  vdd 0 vagnd vrefp a vcmi vagnd b_rn vcmi vcmi vagnd 0 on 0 on 0 on 0 on on 0 0 on sw1
vtrn b_rn a 1m
xcm  vdd 0 vagnd vrefp vrefn a vagnd vagnd b_cm vcmi vagnd on 0 0 on 0 on 0 on 0 on 0 on sw1
vtcm b_cm a 1m
xvg  vdd 0 vagnd vrefp vrefn vcmi vagnd vagnd a b_vg vagnd 0 on 0 on on 0 0 on 0 on 0 on sw1
vtvg b_vg a 1m
xro  vdd 0 vagnd vrefp vrefn vcmi a vagnd vcmi vcmi b_ro 0 on 0 on 0 on 0 on 0 on on 0 sw1
vtro b_ro a 1m

* second integrator: y1 sampling, vagnd on p2d, vrefp, vrefn, virtual ground
xy   vdd 0 a vrefp vrefn vcmi vagnd b_y vagnd vcmi vcmi vagnd 0 on on 0 0 on 0 on 0 on 0 on 0 on sw2
vty  b_y a 1m
xag  vdd 0 vagnd vrefp vrefn vcmi a b_ag vagnd vcmi vcmi vagnd 0 on 0 on 0 on on 0 0 on 0 on 0 on sw2
vtag b_ag a 1m
xrp2 vdd 0 vagnd a vrefn vcmi vagnd vagnd b_rp2 vcmi vcmi vagnd 0 on 0 on 0 on 0 on on 0 0 on 0 on sw2
vtrp2 b_rp2 a 1m
xrn2 vdd 0 vagnd vrefp a vcmi vagnd vagnd b_rn2 vcmi vcmi vagnd 0 on 0 on 0 on 0 on 0 on on 0 0 on sw2
vtrn2 b_rn2 a 1m
xvg2 vdd 0 vagnd vrefp vrefn vcmi vagnd vagnd vagnd a b_vg2 vagnd 0 on 0 on on 0 0 on 0 on 0 on 0 on sw2
vtvg2 b_vg2 a 1m

.control
dc va 0.4 1.4 0.01
let r_in = 1m/abs(i(vtin))
let r_rp = 1m/abs(i(vtrp))
let r_rn = 1m/abs(i(vtrn))
let r_cm = 1m/abs(i(vtcm))
let r_vg = 1m/abs(i(vtvg))
let r_ro = 1m/abs(i(vtro))
let r_y = 1m/abs(i(vty))
let r_ag = 1m/abs(i(vtag))
let r_rp2 = 1m/abs(i(vtrp2))
let r_rn2 = 1m/abs(i(vtrn2))
let r_vg2 = 1m/abs(i(vtvg2))

* phase-2 path of the first integrator, at its own levels
meas dc rp_ohm max r_rp from=1.25 to=1.35
meas dc rn_ohm max r_rn from=0.45 to=0.55
meas dc vg_ohm max r_vg from=0.4 to=0.5
let phase2_max_ohm = max(max(rp_ohm, rn_ohm), vg_ohm)

* mid-rail gates over 0.45 to 1.3 V
meas dc in_ohm max r_in from=0.45 to=1.3
meas dc y1_ohm max r_y from=0.45 to=1.3
let midrail_max_kohm = max(in_ohm, y1_ohm)/1k

meas dc cm_ohm max r_cm from=0.4 to=0.5
meas dc reset_out_ohm max r_ro from=0.6 to=1.2
meas dc ag_ohm max r_ag from=0.85 to=0.95
meas dc rp2_ohm max r_rp2 from=1.25 to=1.35
meas dc rn2_ohm max r_rn2 from=0.45 to=0.55
meas dc vg2_ohm max r_vg2 from=0.4 to=0.5

echo "sw1_vrefp_ohm = $&rp_ohm"
echo "sw1_vrefn_ohm = $&rn_ohm"
echo "sw1_vg_ohm = $&vg_ohm"
echo "sw1_vcmi_ohm = $&cm_ohm"
echo "sw1_vin_ohm = $&in_ohm"
echo "sw1_reset_out_ohm = $&reset_out_ohm"
echo "sw2_y1_ohm = $&y1_ohm"
echo "sw2_vagnd_ohm = $&ag_ohm"
echo "sw2_vrefp_ohm = $&rp2_ohm"
echo "sw2_vrefn_ohm = $&rn2_ohm"
echo "sw2_vg_ohm = $&vg2_ohm"
echo "phase2_max_ohm = $&phase2_max_ohm"
echo "midrail_max_kohm = $&midrail_max_kohm"
.endc
.end
