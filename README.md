# Atisamp second-order delta-sigma modulator

A second-order, one-bit, single-ended switched-capacitor delta-sigma modulator on SKY130. It is
the audio converter of a cochlear-implant speech processor: it digitises the microphone channel
across a 20 kHz band at a 5.12 MHz clock (OSR 128), targets at least 72 dB SNDR, and draws at most
300 uA from 1.8 V. Both integrators are stray-insensitive SC integrators around folded-cascode
OTAs with a pfet_01v8_lvt input quad in cross-coupled common centroid; transmission gates do the
switching, and a StrongARM comparator drives the one-bit feedback switches.

The whole modulator exists as hand-written transistor-level SPICE, and the first integrator (ota1,
caps1 and sw1) is drawn in Magic from the kit's device generators. The control logic dsm_ctrl is
synthesisable SystemVerilog, taken through the kit's stock OpenROAD flow, and runs in Icarus
inside every whole-modulator bench through ngspice's d_cosim. In ngspice, with the drawn cells
simulated from their extracted layouts, the modulator converts a tone and tracks DC inputs at every
corner. A real-number SystemVerilog model, fed at each corner by block benches, gives the SNDR over
a long record. The datasheet is `doc/datasheet.rst`.

## Block diagram

```
          vrefp/vrefn (fp, fn)                vrefp/vrefn (fp, fn)
                 |                                   |
 vin --> sw1 + caps1 --> ota1 --> y1 --> sw2 + caps2 --> ota2 --> y2 --> comparator --> bit
          C1 = 1.5 pF    C2 = 6 pF         C3 = 0.5 pF    C4 = 1 pF        |
                                           C3d = 0.25 pF                   +--> fp, fn
 clk, rst --> clkgen --> p1, p1d, p2, p2d, rsti (and complements)
 ibias ----> bias ----> vbn, vbnc, vbp, vbpc (both OTAs)
 clk, rst_n, en, bit --> dsm_ctrl --> rst, bit_out, ovl
```

The loop is

    y1[n+1] = y1[n] + a1 (u[n] - d[n])           a1 = C1/C2 = 1/4
    y2[n+1] = y2[n] + a2 (y1[n] - b2 d[n])       a2 = C3/C4 = 1/2, b2 = C3d/C3 = 1/2

with d = +0.4 V (vrefp) when bit is 1 and -0.4 V (vrefn) when it is 0, so the noise transfer
function is (1 - z^-1)^2. Full scale is 0.4 V peak around vagnd = 0.9 V.

## Results

Every figure below was printed by the clean-clone run of `.ci/run` on commit 78996d4 (`signoff run
signoff/dsm.toml` and `signoff run signoff/integrator1.toml`, both ending SIGNOFF PASS). In the whole-modulator and block
benches, ota1, caps1 and sw1 are simulated from their extracted layouts (capacitance only, ota1
and sw1 with their fingers merged), and every other block from its schematic with junction areas
on every device and estimated wire loads between the blocks; dsm_ctrl runs in Icarus through
d_cosim. signoff's own table labels these rows schematic. The model rows come from the
real-number model with the parameters that its block decks measured on those netlists at the same
corner. Only bench sources and loads are ideal. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V,
0 C), ss_hot (1.62 V, 70 C) and ff_hot (1.98 V, 70 C).

| Row or figure | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| sndr, SNDR at -6 dBFS, 2 kHz, 81,920 cycles with noise | >= 72 dB | 79.1 dB | 78.8 dB | 78.6 dB | 78.0 dB | model |
| sndr_typical (stretch) | >= 80 dB at tt | 79.1 dB, missed | | | | model |
| conversion and conversion_corners, SQDR at -6 dBFS, 2 kHz | >= 72 dB | 83.8 dB | 83.6 dB | 85.3 dB | 85.4 dB | tone |
| the same record in the model, noise off | | 82.5 dB | 83.6 dB | 84.1 dB | 81.7 dB | model |
| second harmonic at -6 dBFS, transistors and model | | -96.2, -94.3 dBc | -90.5, -85.5 dBc | -94.7, -88.4 dBc | -98.4, -95.1 dBc | tone, model |
| DC tracking, worst of 0 and +-40 % | <= 1 % of span | 0.41 % | 0.31 % | 0.32 % | 0.56 % | dc |
| model_agreement on the same DC means | <= 0.5 % of span | 0.015 % | 0.009 % | 0.004 % | 0.030 % | agreement |
| offset, mean +-3 sigma of 30 samples at each corner | +-15 mV | -8.3 to 1.3 mV | -7.7 to 2.3 mV | -7.4 to 2.1 mV | -9.2 to 0.0 mV | offset |
| settling after a full reference step | <= 0.1 % | 0.044 % | 0.053 % | 0.048 % | 0.042 % | settle |
| e+ and e- (vrefp and vrefn steps) | | 0.044, 0.013 % | 0.053, 0.011 % | 0.048, 0.009 % | 0.042, 0.011 % | settle |
| OTA DC gain over +-0.3 V | >= 60 dB | 66.4 dB | 65.8 dB | 62.7 dB | 65.1 dB | ota_dc |
| least saturation margin | | 134 mV | 108 mV | 65 mV | 141 mV | ota_dc |
| ota1 phase margin | >= 60 deg | 72.5 | 76.6 | 75.8 | 67.9 | loop1 |
| ota1 unity-gain frequency | | 33.7 MHz | 32.3 MHz | 29.2 MHz | 34.3 MHz | loop1 |
| ota2 phase margin | >= 60 deg | 85.1 | 96.9 | 93.5 | 80.0 | loop2 |
| latest change of bit after the clk edge, zero input | | 1.9 ns | 2.9 ns | 2.6 ns | 1.7 ns | dc |
| supply current | <= 300 uA (tt) | 185.3 uA | | | | supply |

| Logic row | Limit | Result | Bench |
|---|---|---|---|
| logic_bench, failed checks of the testbench around dsm_ctrl and the model | 0 | 0 | logic |
| logic_reset, unknown outputs after reset in Icarus | 0 | 0 | logic |
| logic_route, violations after detailed routing | 0 | 0 | flow |
| logic_slack_slow, worst setup or hold slack, 5 % derate | >= 0 ns | 0.852 ns | flow |
| logic_slack_fast, worst setup or hold slack, 5 % derate | >= 0 ns | 0.225 ns | flow |

The tone runs at reltol = 1e-4 with trtol = 3, and `dc`, `offset` and `supply` at reltol = 1e-4
with trtol = 7, all with KLU and with xtrtol equal to trtol, because ngspice otherwise runs a deck
with XSPICE devices at trtol = 1. At ngspice's default reltol the converter figures are the
simulator's: the tone read 75.7 dB at tt and 52.0 dB at ff_hot. One 5,120-cycle record's SQDR is a
draw from a spread of about 1.2 dB (84.8 dB mean for the ideal loop over the same record, from
`benches/ideal_spread.py`), so the corners above differ by about that much, and so do model and
transistors on the same record: the model's record over 30 nearby draws reads 82.9 +- 0.8,
83.6 +- 0.4, 84.3 +- 0.6 and 84.3 +- 1.9 dB at the four corners (`make spread`). ngspice's devices
are silent in a transient, so SQDR holds quantisation noise and distortion only, and the SNDR row
comes from the model with its .noise-based estimate of the sampled noise. The datasheet
(`doc/datasheet.rst`) gives the curves and how the noise was estimated, and the design notes give
the convergence study and the model's comparison with the transistors.

A tone record costs 0.46 to 0.55 s of CPU a clock cycle (the same deck in two CI runs on a shared
machine), 40 to 47 minutes on one core, and sets the length of CI, which took 50 minutes (3,016 s)
on 8 cores in the run above, and 53 minutes (3,191 s) in a clean-clone run on commit 31efd5c that
shared the machine with two other tone records, and 46 minutes (2,757 s) on commit 0644a06 with the
machine to itself. That is over the 30 minutes aimed at. In a 316-cycle tone run at tt with the
first integrator extracted, the clock generator alone (from its schematic) sets 82 % of the time
steps, through the serial chain of stage transitions at each clock edge; device bypass in ngspice
took 13 % off a shortened tone run and is not in the decks yet. The design notes list what was
measured and tried.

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

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and the
fault check passes only if the named check goes from pass to fail on that copy.

| Fault | Slip | Caught by |
|---|---|---|
| ota2_sink_bias | ota2's folding sinks on the cascode bias line vbnc instead of vbn | ota_gain (dsm) |
| bias_vbnc_source | the pfet feeding the vbnc diode drawn at the reference diode's width | sndr, through the model's block decks (dsm) |
| dsm_ctrl_quiet_reload | overload and en resets no longer reload the run counter's quiet count | logic_bench (dsm) |
| caps1_c1b_strap_row | C1's top-plate strap drawn in the wrong row gap of caps1 | LVS (integrator1) |

## Using it

The project needs ngspice 45 with its XSPICE code models and the ivlng library for d_cosim, Icarus
Verilog 13, Magic, Yosys, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, the SKY130 PDK
under `$PDK_ROOT`, Python 3 with numpy and pytest, tclsh, make, and `signoff`, the sign-off tool
that judges every row. Only a run whose last line is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN`
means that every failure is on the pending list. KLayout's Python module is needed only to redraw
the core picture, and matplotlib only for the datasheet curves.

On a fresh machine:

    bash .ci/run        # installs what the project uses, then runs make test
    make                # the whole modulator at typical, printing its figures

`make test` runs the pytest tests, draws ota1, caps1 and sw1 into `build/layout/` (`make layout`),
merges the fingers of their extracted netlists (`make merged`), builds the Icarus image of dsm_ctrl
that the whole-modulator benches load (`make cosim`), runs `signoff run` on every configuration in
`signoff/` and prints `signoff/pending`. `make logic` runs the logic bench and the flow alone.
`make sweep` runs the model's input-level sweep and the longest run of equal bits against DC level
(about 2 minutes). `make plots` runs the benches behind the datasheet curves at tt and redraws them
with `doc/plots.py` (about 45 minutes, mostly the tone record). `make design` runs the two design
benches with no row, `switches` and `phases`, at every corner. `make convergence` compares the
whole-modulator figures at tt and ff_hot with a run at reltol = 1e-5; it takes hours, mostly in the
two tight tone runs. `klayout -zz -r layout/core_png.py` redraws `doc/integrator1_layout.png` from
the built GDS.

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
| rst | digital in | high resets both integrators | from dsm_ctrl, which changes it on the falling clk edge |
| bit | digital out | | valid from the decision in phase 1 to the next decision |

## Ports of dsm_ctrl

| Port | Direction | Notes |
|---|---|---|
| clk | in | every register changes on the falling edge |
| rst_n | in | low resets the logic at once; release it away from the falling clk edge |
| en | in | low holds the modulator in reset; sampled on the falling edge |
| bit_in | in | `bit` of dsm |
| rst | out | to `rst` of dsm: high while rst_n or en is low and four cycles after, two cycles on overload |
| bit_out | out | `bit` retimed on the falling clk edge |
| ovl | out | one-cycle pulse after 64 identical bits |

## Files

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file: leaf cells, then `integrator1`, `integrator2` and `dsm` with wire loads |
| `rtl/` | the control logic `dsm_ctrl.sv` |
| `model/` | the real-number model `dsm_model.sv` and the testbench that runs it on the benches' records |
| `benches/` | ngspice decks, `modulator.inc` (the whole-modulator fixture) with `dsm_ctrl.inc` (d_cosim and bridges), the model's parameter decks in `benches/model/`, the command benches `model.tcl`, `agreement.tcl`, `logic.tcl` and `flow.tcl`, the logic testbenches in `benches/logic/`, the spectrum measurement, the CPU-time script, the convergence comparison and the ideal loop's SQDR spread |
| `flow/` | the stock flow's design configuration and constraints for dsm_ctrl |
| `layout/` | Magic Tcl scripts of ota1, caps1 and sw1 with their shared procedures, the finger merge of extracted netlists and the script of the core picture |
| `signoff/` | the locked limits, the configurations `dsm.toml` (whole modulator, model and logic) and `integrator1.toml` (drawn first integrator), and the pending list |
| `tests/` | pytest tests of the spectrum measurement and the spread script; `tests/faults/` holds the planted faults |
| `doc/` | the datasheet with its curves and their script, the design review table, the design notes, the crossing runs and the core picture |
