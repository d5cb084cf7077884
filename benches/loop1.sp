loop1: ota1 loop gain in the integration-phase network
* Real caps1 and sw1 with the phase-2 switches held closed by DC gate levels (vrefp path),
* with the drawn core's wire loads.

* wire loads between the cells, from the drawn core's extraction
.include benches/wire_loads.inc

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vbn vbnc vbp vbpc bias

* references through 50 Ohm with 100 nF
vrefp refp 0 {vrefp}
rrefp refp vrefp 50
crefp vrefp 0 100n
vrefn refn 0 {vrefn}
rrefn refn vrefn 50
crefn vrefn 0 100n
vagnd agnd 0 {vagnd}
ragnd agnd vagnd 50
cagnd vagnd 0 100n
vcmi cmi 0 {vcmi}
rcmi cmi vcmi 50
ccmi vcmi 0 100n
vin vin 0 {vagnd}

* phase 2 with the vrefp level selected
xsw vdd 0 vin vrefp vrefn vcmi vagnd c1a c1b vg out 0 vdd 0 vdd vdd 0 vdd 0 0 vdd 0 vdd sw1
xcap c1a c1b vg out 0 caps1
xota vdd 0 vcmi inn out vbn vbnc vbp vbpc ota1
cw_c1a c1a 0 {wire_xint1_c1a}
cw_c1b c1b 0 {wire_xint1_c1b}
cw_vg vg 0 {wire_xint1_vg}
* y1's wiring, and sw2 in phase 2, whose y1 switches are open
cw_out out 0 {wire_y1}
xsw2 vdd 0 out vrefp vrefn vcmi vagnd vagnd vrefp vcmi vcmi vagnd 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd 0 vdd sw2

* AC break at the inverting input
* The servo holds out at vagnd through the inductor, so the OTA sits at its rest point, and vg takes its DC from vcmi the same way.
eservo servo vcmi out vagnd 100
lservo servo inn 1e9
lvg vg vcmi 1e9
cinject drive inn 1e3
vinject drive 0 dc 0 ac 1

* input load on the return node
* The break leaves vg without the OTA's own input capacitance, so a second ota1 with its inp held at AC ground puts it back.
xload vdd 0 loadinp vg loadout vbn vbnc vbp vbpc ota1
eload loadservo vcmi vagnd loadout 100
lload loadservo loadinp 1e9
cload loadinp vcmi 1e3

.control
shell python3 $ROOT/benches/cpu_seconds.py load_s
ac dec 40 10 2g
let loop = -v(vg)/v(inn)
let loopmag = mag(loop)
let loopphase = cph(loop)*180/pi
meas ac lowgain find vdb(loop) at=100
meas ac unity when loopmag=1 fall=1
meas ac unityphase find loopphase at=unity
let pm_deg = 180 + unityphase
let ugf_mhz = unity/1e6
echo "gain_db = $&lowgain"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
* curve for the datasheet
wrdata loop1.txt loopmag loopphase
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
