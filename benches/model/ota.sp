Model parameters: OTA gain over the output range, swing and offset
* The servo of ota_dc holds each output on the target, and an AC run reads the open-loop gain there.

* supplies and bias
vdd vdd 0 {vdd}
ibias vdd ibias 10u
xbias vdd 0 ibias vbn vbnc vbp vbpc bias

* output target and input common mode
vagnd agnd 0 {vagnd}
voffset target agnd dc 0
vcmi cm 0 {vcmi}

* servo loops
xota1 vdd 0 cm inn1 out1 vbn vbnc vbp vbpc ota1
eservo1 servo1 cm out1 target 100
lservo1 servo1 inn1 1e9
cac1 drive1 inn1 1e3
vac1 drive1 0 dc 0 ac 1

xota2 vdd 0 cm inn2 out2 vbn vbnc vbp vbpc ota2
eservo2 servo2 cm out2 target 100
lservo2 servo2 inn2 1e9
cac2 drive2 inn2 1e3
vac2 drive2 0 dc 0 ac 1

.control
let span = 0.3
let floor_db = 40

* offset at rest, inp minus inn for the output on vagnd
alter voffset dc = 0
op
let offset1 = 1000*(v(cm) - v(inn1))
let offset2 = 1000*(v(cm) - v(inn2))
echo "ota1_offset_mv = $&offset1"
echo "ota2_offset_mv = $&offset2"

* gain at rest and at the ends of the +-0.3 V range
alter voffset dc = 0
ac lin 1 1 1
let gain1 = db(mag(v(out1))/mag(v(inn1)))
let gain2 = db(mag(v(out2))/mag(v(inn2)))
echo "ota1_gain_db = $&gain1"
echo "ota2_gain_db = $&gain2"
destroy all
alter voffset dc = $&span
ac lin 1 1 1
let gain1 = db(mag(v(out1))/mag(v(inn1)))
let gain2 = db(mag(v(out2))/mag(v(inn2)))
echo "ota1_gain_high_db = $&gain1"
echo "ota2_gain_high_db = $&gain2"
destroy all
alter voffset dc = -$&span
ac lin 1 1 1
let gain1 = db(mag(v(out1))/mag(v(inn1)))
let gain2 = db(mag(v(out2))/mag(v(inn2)))
echo "ota1_gain_low_db = $&gain1"
echo "ota2_gain_low_db = $&gain2"
destroy all

* Swing: the output beyond 0.3 V where the gain falls through 40 dB, 5 mV steps up to 1.1 V away.
* A side that never gets there prints no figure.
* At 40 dB a first-integrator step loses about 1 %, so we clip there.
foreach side 1 -1
  let swing1 = 0
  let swing2 = 0
  let k = 0
  while k < 160
    let level = $side*(span + 0.005*k)
    alter voffset dc = $&level
    ac lin 1 1 1
    let gain1 = db(mag(v(out1))/mag(v(inn1)))
    let gain2 = db(mag(v(out2))/mag(v(inn2)))
    if swing1 = 0
      if gain1 < floor_db
        let swing1 = level
      end
    end
    if swing2 = 0
      if gain2 < floor_db
        let swing2 = level
      end
    end
    destroy all
    if swing1 ne 0
      if swing2 ne 0
        let k = 160
      end
    end
    let k = k + 1
  end
  if $side > 0
    if swing1 ne 0
      echo "ota1_swing_high_v = $&swing1"
    end
    if swing2 ne 0
      echo "ota2_swing_high_v = $&swing2"
    end
  else
    if swing1 ne 0
      echo "ota1_swing_low_v = $&swing1"
    end
    if swing2 ne 0
      echo "ota2_swing_low_v = $&swing2"
    end
  end
end
.endc
.end
