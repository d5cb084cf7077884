# Atisamp second-order delta-sigma modulator

A second-order, one-bit, single-ended switched-capacitor delta-sigma modulator on SKY130. It is
the audio converter of a cochlear-implant speech processor: it digitises the microphone channel
across a 20 kHz band at a 5.12 MHz clock (OSR 128), targets at least 72 dB SNDR, and draws at most
300 uA from 1.8 V. Both integrators are stray-insensitive SC integrators around folded-cascode
OTAs with a pfet_01v8_lvt input quad in cross-coupled common centroid; transmission gates do the
switching, and a StrongARM comparator drives the one-bit feedback switches.

The whole modulator exists as hand-written transistor-level SPICE, and the first integrator (ota1,
caps1 and sw1) is drawn in Magic from the kit's device generators. In ngspice, with the drawn cells
simulated from their extracted layouts, it converts a tone and tracks DC inputs at every corner.
The real-number model, the control logic and the datasheet are still to come (see
`signoff/pending`).

## Block diagram

```
          vrefp/vrefn (fp, fn)                vrefp/vrefn (fp, fn)
                 |                                   |
 vin --> sw1 + caps1 --> ota1 --> y1 --> sw2 + caps2 --> ota2 --> y2 --> comparator --> bit
          C1 = 1.5 pF    C2 = 6 pF         C3 = 0.5 pF    C4 = 1 pF        |
                                           C3d = 0.25 pF                   +--> fp, fn
 clk, rst --> clkgen --> p1, p1d, p2, p2d, rsti (and complements)
 ibias ----> bias ----> vbn, vbnc, vbp, vbpc (both OTAs)
```

The loop is

    y1[n+1] = y1[n] + a1 (u[n] - d[n])           a1 = C1/C2 = 1/4
    y2[n+1] = y2[n] + a2 (y1[n] - b2 d[n])       a2 = C3/C4 = 1/2, b2 = C3d/C3 = 1/2

with d = +0.4 V (vrefp) when bit is 1 and -0.4 V (vrefn) when it is 0, so the noise transfer
function is (1 - z^-1)^2. Full scale is 0.4 V peak around vagnd = 0.9 V.

## Results

Every figure below was printed by the clean-clone run of `.ci/run` on this revision (`signoff run
signoff/dsm.toml`, ending SIGNOFF OPEN on the model and logic rows alone, and `signoff run
signoff/integrator1.toml`, ending SIGNOFF PASS). In the whole-modulator and block benches, ota1,
caps1 and sw1 are simulated from their extracted layouts (capacitance only, ota1 and sw1 with
their fingers merged), and every other block from its schematic with junction areas on every
device and estimated wire loads between the blocks. signoff's own table labels these rows
schematic. Only bench sources and loads are ideal. Corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 70 C) and ff_hot (1.98 V, 70 C).

| Row or figure | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| conversion and conversion_corners, SQDR at -6 dBFS, 2 kHz | >= 72 dB | 84.5 dB | 85.2 dB | 82.5 dB | 84.1 dB | tone |
| second harmonic at -6 dBFS | | -97.7 dBc | -90.5 dBc | -94.4 dBc | -97.5 dBc | tone |
| DC tracking, worst of 0 and +-40 % | <= 1 % of span | 0.41 % | 0.31 % | 0.31 % | 0.55 % | dc |
| offset, mean +-3 sigma of 30 samples at each corner | +-15 mV | -8.3 to 1.3 mV | -7.7 to 2.3 mV | -7.4 to 2.1 mV | -9.2 to 0.0 mV | offset |
| settling after a full reference step | <= 0.1 % | 0.044 % | 0.053 % | 0.048 % | 0.042 % | settle |
| e+ and e- (vrefp and vrefn steps) | | 0.044, 0.013 % | 0.053, 0.011 % | 0.048, 0.009 % | 0.042, 0.011 % | settle |
| OTA DC gain over +-0.3 V | >= 60 dB | 66.4 dB | 65.8 dB | 62.7 dB | 65.1 dB | ota_dc |
| least saturation margin | | 134 mV | 108 mV | 65 mV | 141 mV | ota_dc |
| ota1 phase margin | >= 60 deg | 72.5 | 76.6 | 75.8 | 67.9 | loop1 |
| ota1 unity-gain frequency | | 33.7 MHz | 32.3 MHz | 29.2 MHz | 34.3 MHz | loop1 |
| ota2 phase margin | >= 60 deg | 85.1 | 96.9 | 93.5 | 80.0 | loop2 |
| latest change of bit after the clk edge, zero input | | 1.9 ns | 3.0 ns | 2.6 ns | 1.5 ns | dc |
| supply current | <= 300 uA (tt) | 185.3 uA | | | | supply |

The tone runs at reltol = 1e-4 with trtol = 3, and `dc`, `offset` and `supply` at reltol = 1e-4
with trtol = 7, all with KLU. At ngspice's default reltol the converter figures are the
simulator's: the tone read 75.7 dB at tt and 52.0 dB at ff_hot. One 5,120-cycle record's SQDR is
a draw from a spread of about 1.2 dB (84.8 dB mean for the ideal loop over the same record, from `benches/ideal_spread.py`), so
the four corners above differ by about that much. The design notes give the study. ngspice's
devices are silent in a transient, so SQDR holds quantisation noise and distortion only; the
SNDR row over the corners comes from the real-number model, which is not built yet.

A tone record costs 0.42 to 0.44 s of CPU a clock cycle, 36 to 38 minutes on one core, and sets
the length of CI, which took 40 minutes on 8 cores. That is over the 30 minutes aimed at; the
clock generator and comparator, which hold 83 of the 142 MOS devices, are where CPU can still be
won.

## First integrator layout

ota1, caps1 and sw1 are drawn by `layout/ota1.tcl`, `layout/caps1.tcl` and `layout/sw1.tcl` from
the kit's device generators, with hand-placed wires. They sit side by side as caps1, sw1 and ota1,
with the virtual-ground switch at the end of sw1 next to caps1's top-plate ports.

| Cell | Area | Wiring capacitance | Matching |
|---|---|---|---|
| ota1 | 3,060 um2 | 499 fF | input quad in 2x2 cross-coupled common centroid (ma1 mb1 over mb2 ma2) inside a ring of dummy fingers and rows; folding sinks and mirror pair interdigitated |
| caps1 | 13,192 um2 | 513 fF | 48 equal units on one pitch: C1's four at the centre of C2's sixteen, with 28 dummies around them |
| sw1 | 800 um2 | 140 fF | one row of switches, nfets over pfets, phase lines along the row |
| core | 17,051 um2 | | the three cells' own areas added |

`signoff run signoff/integrator1.toml` finds no DRC error in Magic's or KLayout's rules, matches
all three cells in LVS and judges settling on Magic's extracted netlists at every corner: 0.039 %
at tt, 0.053 % at ss_cold, 0.048 % at ss_hot and 0.041 % at ff_hot (limit 0.1 %). These differ
from the whole-modulator configuration's settle row by up to 0.005 %, because that one takes the
netlists with their fingers merged (design notes, under Layout). The extraction counts the MIM
top plate's metal over its bottom plate again, so C1 and C2 both read 4.7 % high while their
ratio holds.

![First integrator core](doc/integrator1_layout.png)

The picture is drawn by `layout/core_png.py` from the built GDS.

## Using it

The project needs ngspice, Magic, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy and
pytest, tclsh, make, and `signoff`, the sign-off tool that judges every row. Only a run whose last
line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending
list. KLayout's Python module is needed only to redraw the core picture.

On a fresh machine:

    bash .ci/run        # installs what the project uses, then runs make test
    make                # the whole modulator at typical, printing its figures

`make test` runs the pytest tests, draws ota1, caps1 and sw1 into `build/layout/` (`make layout`),
merges the fingers of their extracted netlists (`make merged`), runs `signoff run` on every
configuration in `signoff/` and prints `signoff/pending`. `make design` runs the two design benches
with no row, `switches` and `phases`, at every corner. `make convergence` compares the
whole-modulator figures at tt and ff_hot with a run at reltol = 1e-5; it takes hours, mostly in
the two tight tone runs. `klayout -zz -r layout/core_png.py` redraws `doc/integrator1_layout.png`
from the built GDS.

## Ports of dsm

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | |
| vin | analog in | 0.9 V +-0.4 V | sampled on 1.5 pF every cycle, linear to +-0.26 V |
| vrefp, vrefn | reference in | 1.3 V, 0.5 V | each draws up to 1.4 pC a cycle |
| vagnd | reference in | 0.9 V | |
| vcmi | reference in | 0.45 V | OTA input common mode |
| ibias | bias in | 10 uA into the pin | NMOS diode, about 0.6 V |
| clk | digital in | 5.12 MHz | 50 % duty; phase 1 follows the rising edge |
| rst | digital in | high resets both integrators | change it on the falling clk edge |
| bit | digital out | | valid from the decision in phase 1 to the next decision |

## Files

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file: leaf cells, then `integrator1`, `integrator2` and `dsm` with wire loads |
| `benches/` | ngspice decks, `modulator.inc` (the whole-modulator fixture), the spectrum measurement, the CPU-time script, the convergence comparison and the ideal loop's SQDR spread |
| `layout/` | Magic Tcl scripts of ota1, caps1 and sw1 with their shared procedures, the finger merge of extracted netlists and the script of the core picture |
| `signoff/` | the locked limits, the configurations `dsm.toml` (whole modulator) and `integrator1.toml` (drawn first integrator), and the pending list |
| `tests/` | pytest tests of the spectrum measurement and the spread script; `tests/faults/` holds the planted faults |
| `doc/` | the design review table, the design notes, the crossing runs and the core picture |
