loop2: ota2 loop gain in the integration-phase network
* Real caps2 and sw2 with the phase-2 switches held closed by DC gate levels (vrefp path),
* with the drawn core's wire loads.

* wire loads between the cells, from the drawn core's extraction
.include benches/wire_loads.inc
.include cells/bias.spice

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
vy1 y1 0 {vagnd}

* phase 2 with the vrefp level selected
xsw vdd 0 y1 vrefp vrefn vcmi vagnd c3a c3da c3b vg out 0 vdd 0 vdd vdd 0 vdd 0 vdd 0 0 vdd 0 vdd sw2
xcap c3a c3da c3b vg out 0 caps2
xota vdd 0 vcmi inn out vbn vbnc vbp vbpc ota2
cw_c3a c3a 0 {wire_xint2_c3a}
cw_c3da c3da 0 {wire_xint2_c3da}
cw_c3b c3b 0 {wire_xint2_c3b}
cw_vg vg 0 {wire_xint2_vg}
* y2's wiring and the comparator's input pair (2 fF)
cw_out out 0 {wire_y2+2e-15}

* AC break at the inverting input
* The servo holds out at vagnd through the inductor, so the OTA sits at its rest point, and vg takes its DC from vcmi the same way.
eservo servo vcmi out vagnd 100
lservo servo inn 1e9
lvg vg vcmi 1e9
cinject drive inn 1e3
vinject drive 0 dc 0 ac 1

* input load on the return node
* The break leaves vg without the OTA's own input capacitance, so a second ota2 with its inp held at AC ground puts it back.
xload vdd 0 loadinp vg loadout vbn vbnc vbp vbpc ota2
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
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
