ota_dc: DC gain and saturation margin of ota1 and ota2 over the output range

* supplies, one per block for the currents
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vddb vddb 0 {vdd}

* bias from the bench current
ibias vddb ibias 10u
xbias vddb 0 ibias vbn vbnc vbp vbpc bias

* output target and input common mode
vagnd agnd 0 {vagnd}
voffset target agnd dc 0
vcmi cm 0 {vcmi}

* servo: inn pulls out onto the target at DC
* The inductor closes the servo at DC only, and the capacitor lets the AC source drive inn, so the AC run reads the open-loop gain at the servoed point.
xota1 vdd1 0 cm inn1 out1 vbn vbnc vbp vbpc ota1
eservo1 servo1 cm out1 target 100
lservo1 servo1 inn1 1e9
cac1 drive1 inn1 1e3
vac1 drive1 0 dc 0 ac 1

xota2 vdd2 0 cm inn2 out2 vbn vbnc vbp vbpc ota2
eservo2 servo2 cm out2 target 100
lservo2 servo2 inn2 1e9
cac2 drive2 inn2 1e3
vac2 drive2 0 dc 0 ac 1

* saturation replicas
* Each replica is one finger of the OTA device, held at that device's own vgs, vds and vbs, so its vdsat is read from an instance of the bench and not from a device inside the cell.
* The finger sizes below must follow cells/ota1.spice.
.subckt nrep d g s b w=1 l=1
egate rg 0 g s 1
edrain rd 0 d s 1
ebody rb 0 b s 1
xm rd rg 0 rb sky130_fd_pr__nfet_01v8 w={w} l={l} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends nrep
.subckt prep d g s b w=1 l=1
egate rg 0 g s 1
edrain rd 0 d s 1
ebody rb 0 b s 1
xm rd rg 0 rb sky130_fd_pr__pfet_01v8_lvt w={w} l={l} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends prep
.subckt srep d g s b w=1 l=1
egate rg 0 g s 1
edrain rd 0 d s 1
ebody rb 0 b s 1
xm rd rg 0 rb sky130_fd_pr__pfet_01v8 w={w} l={l} nf=1 ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}
.ends srep

xr1mtail xota1.tail vbp vdd1 vdd1 prep w=4 l=1
xr1ma1 xota1.folda cm xota1.tail xota1.tail prep w=12 l=0.8
xr1ma2 xota1.folda cm xota1.tail xota1.tail prep w=12 l=0.8
xr1mb1 xota1.foldb inn1 xota1.tail xota1.tail prep w=12 l=0.8
xr1mb2 xota1.foldb inn1 xota1.tail xota1.tail prep w=12 l=0.8
* The lower two devices of each ota1 sink stack run in triode as parts of one long device, so
* only the top one is held to saturation.
xr1msinka xota1.folda vbn xota1.sinka1 0 nrep w=11.25 l=3
xr1msinkb xota1.foldb vbn xota1.sinkb1 0 nrep w=11.25 l=3
xr1mcasna xota1.mirror vbnc xota1.folda 0 nrep w=4 l=0.35
xr1mcasnb out1 vbnc xota1.foldb 0 nrep w=4 l=0.35
xr1mtopa xota1.upa xota1.mirror vdd1 vdd1 srep w=12 l=0.75
xr1mtopb xota1.upb xota1.mirror vdd1 vdd1 srep w=12 l=0.75
xr1mcaspa xota1.mirror vbpc xota1.upa vdd1 prep w=16 l=1
xr1mcaspb out1 vbpc xota1.upb vdd1 prep w=16 l=1

xr2mtail xota2.tail vbp vdd2 vdd2 prep w=4 l=1
xr2ma1 xota2.folda cm xota2.tail xota2.tail prep w=12 l=0.8
xr2ma2 xota2.folda cm xota2.tail xota2.tail prep w=12 l=0.8
xr2mb1 xota2.foldb inn2 xota2.tail xota2.tail prep w=12 l=0.8
xr2mb2 xota2.foldb inn2 xota2.tail xota2.tail prep w=12 l=0.8
xr2msinka xota2.folda vbn 0 0 nrep w=3.75 l=3
xr2msinkb xota2.foldb vbn 0 0 nrep w=3.75 l=3
xr2mcasna xota2.mirror vbnc xota2.folda 0 nrep w=4 l=1
xr2mcasnb out2 vbnc xota2.foldb 0 nrep w=4 l=1
xr2mtopa xota2.upa xota2.mirror vdd2 vdd2 srep w=12 l=0.75
xr2mtopb xota2.upb xota2.mirror vdd2 vdd2 srep w=12 l=0.75
xr2mcaspa xota2.mirror vbpc xota2.upa vdd2 prep w=16 l=1
xr2mcaspb out2 vbpc xota2.upb vdd2 prep w=16 l=1

.control
shell python3 $ROOT/benches/cpu_seconds.py load_s
set gmin1 = 1000
set gmin2 = 1000
set mmin = 10
set mdev = none
foreach offset -0.3 -0.25 -0.2 -0.15 -0.1 -0.05 0 0.05 0.1 0.15 0.2 0.25 0.3
  alter voffset dc = $offset
  op

  * replicas by model; xr1 mirrors ota1 and xr2 ota2
  foreach dev xr1mtail xr1ma1 xr1ma2 xr1mb1 xr1mb2 xr1mcaspa xr1mcaspb xr2mtail xr2ma1 xr2ma2 xr2mb1 xr2mb2 xr2mcaspa xr2mcaspb
    let margin = abs(v({$dev}.rd)) - abs(@m.{$dev}.xm.msky130_fd_pr__pfet_01v8_lvt[vdsat])
    if margin < $mmin
      set mmin = $&margin
      set mdev = "$dev at $offset"
    end
  end
  foreach dev xr1msinka xr1msinkb xr1mcasna xr1mcasnb xr2msinka xr2msinkb xr2mcasna xr2mcasnb
    let margin = abs(v({$dev}.rd)) - abs(@m.{$dev}.xm.msky130_fd_pr__nfet_01v8[vdsat])
    if margin < $mmin
      set mmin = $&margin
      set mdev = "$dev at $offset"
    end
  end
  foreach dev xr1mtopa xr1mtopb xr2mtopa xr2mtopb
    let margin = abs(v({$dev}.rd)) - abs(@m.{$dev}.xm.msky130_fd_pr__pfet_01v8[vdsat])
    if margin < $mmin
      set mmin = $&margin
      set mdev = "$dev at $offset"
    end
  end

  ac lin 1 1 1
  let gain = db(mag(v(out1))/mag(v(inn1)))
  if gain < $gmin1
    set gmin1 = $&gain
  end
  let gain = db(mag(v(out2))/mag(v(inn2)))
  if gain < $gmin2
    set gmin2 = $&gain
  end
end

alter voffset dc = 0
op
let idd1 = -i(vdd1)*1e6
let idd2 = -i(vdd2)*1e6
let iddb = -i(vddb)*1e6
* the pin's voltage with 10 uA in: the compliance that the user's bias source needs
let vibias = v(ibias)
let gmin = $gmin1
if $gmin2 < $gmin1
  let gmin = $gmin2
end
let mmv = $mmin*1000
echo "least saturation margin at $mdev"
echo "gain_min_db = $&gmin"
echo "sat_margin_min_mv = $&mmv"
echo "gain_ota1_db = $gmin1"
echo "gain_ota2_db = $gmin2"
echo "idd_ota1_ua = $&idd1"
echo "idd_ota2_ua = $&idd2"
echo "idd_bias_ua = $&iddb"
echo "v_ibias_v = $&vibias"
shell python3 $ROOT/benches/cpu_seconds.py
.endc
.end
