# Atisamp second-order delta-sigma modulator

A second-order, one-bit, single-ended switched-capacitor delta-sigma modulator on SKY130. It is
the audio converter of a cochlear-implant speech processor: it digitises the microphone channel
across a 20 kHz band at a 5.12 MHz clock (OSR 128), targets at least 72 dB SNDR, and draws at most
300 uA from 1.8 V. Both integrators are stray-insensitive SC integrators around folded-cascode
OTAs with a pfet_01v8_lvt input quad in cross-coupled common centroid; transmission gates do the
switching, and a StrongARM comparator drives the one-bit feedback switches.

The whole modulator exists as hand-written transistor-level SPICE, and all nine of its leaf cells
are drawn in Magic from the kit's device generators and wired into one drawn core, `dsm`. The control logic dsm_ctrl is
synthesisable SystemVerilog, taken through the kit's stock OpenROAD flow, and runs in Icarus
inside every whole-modulator bench through ngspice's d_cosim. In ngspice, with the drawn cells
simulated from their extracted layouts, the modulator converts a tone and tracks DC inputs at every
corner. A real-number SystemVerilog model, fed at each corner by block benches, gives the SNDR over
a long record. The decimation filter dsm_dec turns the bitstream into 20-bit PCM at 80 kS/s. The
datasheet is `doc/datasheet.rst`.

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

The whole-modulator rows below come from the drawn core's extraction, with its fingers merged,
and the block rows from the leaf cells' extractions with the core's wire loads
(`benches/wire_loads.inc`). Every figure was printed by the clean-clone run of `.ci/run` on commit
24cc048 with an empty HOME, except the model rows and the agreement at ss_hot. In that run the
model's first-integrator deck stopped at ss_hot on a time step too small, so the model and
agreement benches gave no value there and `dsm.toml` ended SIGNOFF FAIL. The next commit runs that
deck on ngspice's default solver, and `signoff sim signoff/dsm.toml model` at the four corners and
`agreement` at ss_hot on it printed the model figures below. dsm_ctrl runs in Icarus through
d_cosim. Only bench sources and loads are ideal. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V,
0 C), ss_hot (1.62 V, 70 C) and ff_hot (1.98 V, 70 C).

| Row or figure | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| sndr, SNDR at -6 dBFS, 2 kHz, 81,920 cycles with noise and ota1's flicker | >= 72 dB | 78.7 dB | 79.9 dB | 79.0 dB | 78.5 dB | model |
| sndr_typical (stretch) | >= 80 dB at tt | 78.7 dB, missed | | | | model |
| conversion and conversion_corners, SQDR at -6 dBFS, 2 kHz | >= 72 dB | 85.1 dB | 78.2 dB | 78.3 dB | 87.0 dB | tone |
| the same record in the model, noise off | | 83.4 dB | 84.2 dB | 81.5 dB | 83.1 dB | model |
| second harmonic at -6 dBFS, transistors and model | | -107.0, -88.5 dBc | -82.1, -95.6 dBc | -80.0, -90.0 dBc | -106.5, -89.5 dBc | tone, model |
| DC tracking, worst of 0 and +-40 % | <= 1 % of span | 0.49 % | 0.34 % | 0.34 % | 0.71 % | dc |
| model_agreement on the same DC means | <= 0.5 % of span | 0.014 % | 0.012 % | 0.009 % | 0.019 % | agreement |
| offset, mean +-3 sigma of 30 samples at each corner, corrected mean of 25 cycles | +-15 mV | -8.3 to 1.2 mV | -7.5 to 2.6 mV | -7.1 to 2.4 mV | -9.7 to -0.8 mV | offset |
| settling after a full reference step | <= 0.1 % | 0.019 % | 0.015 % | 0.021 % | 0.021 % | settle |
| e+ and e- (vrefp and vrefn steps) | | 0.019, 0.006 % | 0.015, 0.007 % | 0.021, 0.006 % | 0.021, 0.004 % | settle |
| OTA DC gain over +-0.3 V | >= 60 dB | 65.2 dB | 64.7 dB | 62.7 dB | 63.8 dB | ota_dc |
| least saturation margin | | 134 mV | 108 mV | 63 mV | 141 mV | ota_dc |
| ota1 phase margin | >= 60 deg | 70.1 | 76.3 | 73.9 | 62.2 | loop1 |
| ota1 unity-gain frequency | | 33.9 MHz | 32.3 MHz | 28.9 MHz | 34.1 MHz | loop1 |
| ota2 phase margin | >= 60 deg | 83.8 | 94.3 | 91.2 | 79.0 | loop2 |
| comparator threshold, for the model | | -1.50 mV | -1.33 mV | -1.62 mV | -1.67 mV | model |
| latest change of bit after the clk edge, zero input | | 3.8 ns | 6.3 ns | 5.1 ns | 2.8 ns | dc |
| supply current | <= 300 uA (tt) | 189.4 uA | | | | supply |

On the drawn core the tone's second harmonic rose at the slow corners, from -89.4 and -90.8 dBc
with the floorplan's estimated wires to -82.1 and -80.0 dBc, and their SQDR fell from 82.9 and
82.8 dB to 78.2 and 78.3 dB, under the ideal loop's spread of 82.05 to 88.80 dB over the same
record. The drawn wires load the phase lines about three times as heavily as the estimates did,
which slows their edges most at the slow corners; the cause has not been separated yet
(`core_tone_slow_corners` in `signoff/pending`). The model does not show it, because its block
decks find no such loss in their own settling and offset runs. The supply current rose from
185.5 to 189.4 uA at tt with the heavier lines.

A check of the merged netlists against Magic's own, on the commit that adds the core:

| Figure | Corner | Fingers merged | Magic's netlists |
|---|---|---|---|
| supply current | ss_hot | 181.28 uA | 181.43 uA |
| supply, CPU a cycle | ss_hot | 0.62 s | 1.27 s |
| settling (e+ and e-) | ss_hot | 0.0207 % (0.0207, 0.0065) | 0.0205 % (0.0205, 0.0069) |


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
transistors on the same record. On the nine cells with the floorplan's estimated wires (run on
28bf993), the model's record over 30 nearby draws read 82.7 +- 0.3, 84.9 +- 1.5, 80.7 +- 0.6 and
83.8 +- 0.5 dB at the four corners (`make spread`), and the transistors' records lay inside that
spread's range at ss_cold and ff_hot, 0.2 dB over its greatest draw at tt and 1.0 dB over it at
ss_hot. The spread has not been run again on the drawn core. ngspice's devices are silent in a transient, so SQDR holds
quantisation noise and distortion only, and the SNDR row comes from the model with its
.noise-based estimate of the sampled noise and of ota1's flicker. The datasheet
(`doc/datasheet.rst`) gives the curves and how the noise was estimated, and the design notes give
the convergence study and the model's comparison with the transistors.

## CI time

CI is to take at most 40 minutes on 8 cores and 200 CPU minutes, so that a machine with 2 cores
still finishes in 120 minutes, with 30 minutes as the goal. It misses both. The clean-clone run of
`.ci/run` on 4a07b6f, with an empty HOME and every configuration ending SIGNOFF PASS on the drawn
core's and the leaf cells' extractions, took 67.6 minutes of wall time on 8 cores and 343.0 CPU
minutes, 338.5 of them in the bench runs. The table below is that run's last step as it printed it
(`benches/run_table.tcl` on the configurations' run folders). The clean-clone run on bb639ed, whose
decks are the same, took 75.5 minutes and 390.7 CPU minutes, its tone records at 0.620 to 0.654 s a
cycle, so the same work cost 14 % more in one run than in the other. Every deck logs its own CPU
through `benches/cpu_seconds.py` and every command bench through `benches/cpu.tcl`, since ngspice's
own timers count elapsed time.

| runs of | bench | runs | corners | cycles a run | CPU s a cycle | load s | CPU s |
|---|---|---:|---|---:|---:|---:|---:|
| core | dc | 4 | ff_hot ss_cold ss_hot tt | 356 | 0.453 to 0.468 | 0.8 to 0.9 | 659.8 |
| dsm | agreement | 4 | ff_hot ss_cold ss_hot tt | - | - | - | 1698.7 |
| dsm | dc | 4 | ff_hot ss_cold ss_hot tt | 356 | 0.434 to 0.454 | 0.5 to 0.6 | 634.5 |
| dsm | flow | 1 | tt | - | - | - | 90.1 |
| dsm | logic | 1 | tt | - | - | - | 3.9 |
| dsm | loop1 | 4 | ff_hot ss_cold ss_hot tt | - | - | 0.3 to 0.5 | 2.9 |
| dsm | loop2 | 4 | ff_hot ss_cold ss_hot tt | - | - | 0.2 to 0.3 | 1.4 |
| dsm | model | 4 | ff_hot ss_cold ss_hot tt | - | - | - | 1147.8 |
| dsm | offset | 120 | ff_hot ss_cold ss_hot tt | 41 | 0.388 to 0.596 | 0.4 to 0.8 | 2191.1 |
| dsm | ota_dc | 4 | ff_hot ss_cold ss_hot tt | - | - | 0.3 to 0.5 | 14.6 |
| dsm | settle | 4 | ff_hot ss_cold ss_hot tt | - | - | 0.4 to 0.7 | 188.1 |
| dsm | supply | 1 | tt | 40 | 0.483 | 0.8 | 20.1 |
| dsm | tone | 4 | ff_hot ss_cold ss_hot tt | 5136 | 0.556 to 0.580 | 0.7 to 0.8 | 11659.8 |
| dsm, fault bias_vbnc_source | model | 4 | ff_hot ss_cold ss_hot tt | - | - | - | 1087.9 |
| dsm, fault dsm_ctrl_quiet_reload | logic | 1 | tt | - | - | - | 4.7 |
| dsm, fault ota2_sink_bias | ota_dc | 4 | ff_hot ss_cold ss_hot tt | - | - | 0.5 | 11.8 |
| integrator1 | settle | 4 | ff_hot ss_cold ss_hot tt | - | - | 0.8 | 335.2 |
| integrator2 | loop2 | 4 | ff_hot ss_cold ss_hot tt | - | - | 0.3 to 0.5 | 2.1 |
| loop | dc | 4 | ff_hot ss_cold ss_hot tt | 356 | 0.381 to 0.401 | 0.5 | 557.8 |
| all bench runs | | | | | | | 20312 |

The builds, the layout checks, pytest and the installs took the other 4.5 CPU minutes. The four
tone records are 194 CPU minutes alone, nearly the whole budget, and they set the wall time too (48
to 50 minutes each on a core of their own, from their run folders' file times, with the planted
faults after them). The drawn core's own dc row adds 660 CPU s. The offset row's window was cut
from 100 to 25 cycles (a sample took 21 s instead of 67 s when it was cut; 18 s in this run), and
the model bench's comparator deck now holds short steps only while the latch decides (the bench
takes 4.5 to 4.8 CPU minutes a corner instead of 7.2). A charge tolerance of 1e-13 would have cut
the tone to 0.37 s a cycle, but it moved dc at ff_hot by 0.027 % of span against the 0.01 % that
the convergence rule allows, so it is not in the decks (design notes, Charge tolerance, not
adopted). The next lever is the clock generator's share of the time steps. `signoff/pending` lists
the budget as `ci_time`, and no new row comes into CI until the table is within it, so dsm_dec's
configuration stays out of CI for now. The configurations still run one after another, and running
them side by side was not tried.

## Layout

Every leaf cell is drawn by a Magic Tcl script in `layout/` from the kit's device generators,
with hand-placed wires and no router. `make layout` builds them into `build/layout/`, and `make
merged` merges the fingers of the MOS cells' extracted netlists, which every whole-modulator and
block bench simulates. Three configurations sign the cells off on their own and a fourth the
drawn core, each with one row on the extracted cells at every corner:

| Configuration | Cells | Row |
|---|---|---|
| `signoff/integrator1.toml` | ota1, caps1, sw1 | settling |
| `signoff/integrator2.toml` | ota2, caps2, sw2 | ota2_phase_margin |
| `signoff/loop.toml` | comparator, clkgen, bias | dc_tracking (the whole modulator, integrators from their schematics) |
| `signoff/core.toml` | dsm, the drawn core | dc_tracking (the whole modulator from the core's extraction) |

| Cell | Area | Wiring capacitance | Matching |
|---|---|---|---|
| ota1 | 5,817 um2 | 852 fF | input quad in 2x2 cross-coupled common centroid (ma1 mb1 over mb2 ma2) inside a ring of dummy fingers and rows; mirror pair interdigitated; each folding sink a stack of three devices, in rows that alternate the two sides with a p-tap between row pairs |
| caps1 | 14,264 um2 | 523 fF | 48 equal units on one pitch: C1's four at the centre of C2's sixteen, with 28 dummies around them; ota1's 0.1 pF output load outside the ring |
| sw1 | 800 um2 | 140 fF | one row of switches, nfets over pfets, phase lines along the row |
| ota2 | 1,396 um2 | 221 fF | input quad as single fingers, ABBA over BAAB, with end dummies in its own tail-tied well; sinks interdigitated A B B A A B B A; mirror pair A B B A |
| caps2 | 5,407 um2 | 185 fF | 27 units of 0.25 pF on one pitch and in one orientation: C4 C4 C3 C3d C3 C4 C4 in the middle row, 20 dummies around them |
| sw2 | 917 um2 | 157 fF | one row beside caps2, nfets over pfets, the virtual-ground switch and its dummy next to the top-plate ports |
| comparator | 775 um2 | 111 fF | mirror image about one axis; input pair A B B A between dummies; outp and outn within 0.5 % of each other in extracted capacitance |
| clkgen | 2,225 um2 | 349 fF | the p1 and p2 chains mirror images about the clock inverter; each phase line within 2 % of its twin |
| bias | 455 um2 | 44 fF | reference diode and mirror nfets as 3.75/3 unit fingers of the OTA sinks, every device in one orientation |

The nine cells are wired into one drawn core, `dsm`, of 342.3 by 187.7 um inside its supply ring
(64,632 um2 with the pins that stand out of it). `tclsh layout/floorplan.tcl` places them, 12 um
apart and 12 um in from the edge, and `layout/dsm.tcl` draws every net between them with
hand-placed metal and vias and no router. The second integrator sits over the first, each switch
row beside its capacitor array, and the bias generator, ota2, the comparator and the clock
generator stack east of ota1. vss is a metal 4 ring and vdd a metal 5 ring, each 3 um wide, with
straps into every cell. vin, vrefp, vrefn, vagnd and vcmi leave on metal 3 at the south edge, and
ibias, clk, rst and bit on metal 2 at the east edge. The phase lines run west from the clock
generator on metal 4 over ota1 and sw2 to a column of metal 3 lines between caps1 and the switch
rows. vin, y1 and y2 run nowhere alongside a phase line and cross them only at right angles, so
there is no grounded shield track. vrefp and vrefn run as separate wide tracks from their pins to
sw1 and sw2. Extraction takes capacitance only, so the script prints the resistance of each
reference and signal track, with every segment in series and branches included, and writes no
cell if one reaches 5 Ohm: vin 0.56, y1 4.73, y2 4.62, vrefp 2.54, vrefn 2.75, vagnd 4.86 and vcmi
4.55 Ohm. Magic's DRC in the script and the kit's DRC, LVS and extraction in `signoff/core.toml`
pass on the core (`signoff run signoff/core.toml --only drc,lvs,pex`, run on the working tree of
the commit that adds the core).

![Drawn core](doc/core.png)

The levels above the leaf cells (`cells/integrator1.spice`, `cells/integrator2.spice` and
`cells/dsm.spice`) hold only instances, so LVS meets no ideal capacitor. The whole-modulator
benches simulate the core's flat extraction with its fingers merged (`make merged` turns 321
fingers into 152 devices and drops 86 dummies). The block decks (settle, loop1, loop2 and the
model's decks) build the integrators from their leaf cells and take the wire load of every net
between cells from `benches/wire_loads.inc`. `make wire-loads` generates that file through
`layout/wire_loads.tcl`, as the net's capacitance in the core's extraction less what each cell's
own extraction puts on its pins, all taken to ground. The floorplan had estimated each net as a
0.4 um metal 2 track as long as the half perimeter of its ports. The drawn wires come to two to
four times that, because the phase lines cross the whole core past the other cells and y1, y2,
vrefp and vrefn are wide.

| Net | Floorplan estimate (fF) | Drawn core (fF) |
|---|---:|---:|
| bit | - | 6.3 |
| clk | - | 1.4 |
| fn | 19.0 | 53.6 |
| fnb | 19.0 | 45.6 |
| fp | 17.3 | 43.6 |
| fpb | 17.2 | 45.7 |
| ibias | - | 5.7 |
| p1 | 24.7 | 70.5 |
| p1b | 24.9 | 76.5 |
| p1d | 24.7 | 67.2 |
| p1db | 24.7 | 65.3 |
| p2 | 24.6 | 66.2 |
| p2b | 24.8 | 66.9 |
| p2d | 16.7 | 51.3 |
| p2db | 17.6 | 54.0 |
| rst | - | 1.7 |
| rsti | 24.3 | 68.0 |
| rstib | 24.7 | 48.6 |
| vagnd | - | 62.1 |
| vbn | 7.9 | 22.3 |
| vbnc | 9.1 | 19.4 |
| vbp | 17.1 | 32.9 |
| vbpc | 9.7 | 22.9 |
| vcmi | - | 65.8 |
| vin | - | 3.0 |
| vrefn | - | 33.8 |
| vrefp | - | 34.9 |
| xint1/c1a | 5.5 | 5.7 |
| xint1/c1b | 3.5 | 6.5 |
| xint1/vg | 10.7 | 22.4 |
| xint2/c3a | 3.8 | 6.5 |
| xint2/c3b | 2.0 | 3.9 |
| xint2/c3da | 4.5 | 8.7 |
| xint2/vg | 18.0 | 33.5 |
| y1 | 14.9 | 63.3 |
| y2 | 19.0 | 53.0 |

The loop configuration's dc bench still builds the whole modulator from `cells/dsm.spice` with
both integrators' schematics, so it now runs with no wire loads between cells. The core
configuration runs the same deck on the drawn core.

The extraction counts the MIM top plate's metal over its bottom plate again, so every capacitor
reads about 5 % high while the ratios hold.

## Planted faults

Each fault is a patch in `tests/faults/` that signoff applies to a copy of the project, and the
fault check passes only if the named check goes from pass to fail on that copy.

| Fault | Slip | Caught by |
|---|---|---|
| ota2_sink_bias | ota2's folding sinks on the cascode bias line vbnc instead of vbn, drawn and in the schematic | ota_gain (dsm) |
| bias_vbnc_source | the pfet feeding the vbnc diode at the reference diode's width, drawn and in the schematic | sndr, through the model's block decks (dsm) |
| dsm_ctrl_quiet_reload | overload and en resets no longer reload the run counter's quiet count | logic_bench (dsm) |
| caps1_c1b_strap_row | C1's top-plate strap drawn in the wrong row gap of caps1 | LVS (integrator1) |
| comparator_input_drains | the input pair's drains exchanged in the comparator's layout | LVS (loop) |
| core_reset_lines_exchanged | the two reset lines exchanged at the switch cells in the core's wiring | LVS (core) |
| dsm_dec_accumulator_short | dsm_dec's ring of partial sums one bit short, so a full-scale sum wraps | dec_bench (dec, in `make dec`, not in CI) |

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

`make test` runs the pytest tests, draws the nine leaf cells and the core into `build/layout/`
(`make layout`), merges the fingers of the core's and the MOS cells' extracted netlists (`make
merged`), checks that the core still gives the committed `benches/wire_loads.inc` (`make
wire-loads` writes it again after a change of the core), builds the Icarus image of dsm_ctrl
that the whole-modulator benches load (`make cosim`), runs `signoff run` on every configuration in
`signoff/` and prints `signoff/pending`. `make logic` runs the logic bench and the flow alone. `make dec` runs the
decimator's configuration (bench, flow and planted fault, about 13 CPU minutes) and redraws its two
curves.
`make sweep` runs the model's input-level sweep and the longest run of equal bits against DC level
(about 2 minutes). `make plots` runs the benches behind the datasheet curves at tt and redraws them
with `doc/plots.py` (about 45 minutes, mostly the tone record). `make design` runs the two design
benches with no row, `switches` and `phases`, at every corner. `phases` fails on the drawn comparator,
whose decisions on its +-10 uV pattern go wrong (`signoff/pending`, row comparator_resolution). `make convergence` compares the
whole-modulator figures at tt and ff_hot with a run at reltol = 1e-5, the tone records with the
ideal loop's spread, and the decisions of 1,000 cycles at ff_hot with y2 (about 3 CPU hours);
`tclsh benches/convergence.tcl -chgtol VALUE` does the same with a charge tolerance added to the
decks. It fails today on the decision check (design notes, Comparator's decisions inside the
modulator). `make core-png` redraws `doc/core.png` from the built core.

## Ports of dsm

| Port | Direction | Level | Notes |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | |
| vin | analog in | 0.9 V +-0.4 V | sampled on 1.5 pF every cycle, linear to +-0.26 V |
| vrefp, vrefn | reference in | 1.3 V, 0.5 V | each draws up to 1.4 pC a cycle |
| vagnd | reference in | 0.9 V | |
| vcmi | reference in | 0.45 V | OTA input common mode and the sampling capacitors' top-plate level; takes their charge every cycle |
| ibias | bias in | 10 uA into the pin | NMOS diode, 0.694 to 0.753 V over the corners |
| clk | digital in | 5.12 MHz | 50 % duty; phase 1 follows the rising edge |
| rst | digital in | high resets both integrators | from dsm_ctrl, which changes it on the falling clk edge |
| bit | digital out | | valid from the decision in phase 1 to the next decision |

The datasheet's Operating conditions give the sources that these pins need. The ibias range is
the `ota_dc` bench's `v_ibias_v` at the OTAs' rest point, on the bias, ota1 and ota2 extractions
with their fingers merged: 0.726, 0.753, 0.728 and 0.694 V at tt, ss_cold, ss_hot and ff_hot
(`signoff sim signoff/dsm.toml ota_dc` at each corner on commit 048eaa5, and the same in the
clean-clone run on bb639ed; a scratch copy of the deck with reltol = 1e-5, abstol = 1e-14 and
vntol = 1e-8 printed the same four figures to the fifth digit).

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

## Decimation filter dsm_dec

dsm_dec (`rtl/dsm_dec.sv`) turns the bitstream into 20-bit PCM at 80 kS/s for the speech
processor. A sinc^4 stage decimates by 16, and one 33-tap FIR decimates by 4 and corrects the
sinc stage's 0.22 dB droop at 20 kHz; its taps share one 18 by 18 multiplier, and its nine partial
sums turn in a ring. Every accumulator holds full scale times its stage's sum of abs(h), and the
word is rounded once and saturated at +-(2^19 - 1). `benches/dec/coefficients.py` designs the
coefficients and writes the generated package `rtl/dsm_dec_coefficients.sv`. `doc/dsm_dec.rst`
gives the structure, the schedule of the taps and the word widths.

| Port | Direction | Notes |
|---|---|---|
| clk | in | every register changes on the falling edge |
| rst_n | in | low clears every register at once |
| run | in | low while rst_n or en is low; two-stage synchroniser; the word frame restarts when it rises, and overload resets leave it high |
| bit_in | in | `bit_out` of dsm_ctrl |
| ovl | in | `ovl` of dsm_ctrl |
| pcm[19:0] | out | two's complement; a bit density of 0.5 + m/2 gives m (2^19 - 1); saturated at +-(2^19 - 1) |
| pcm_valid | out | one cycle high with each new word, every 64 cycles |
| pcm_ovl | out | high with each word during whose 64 cycles ovl fired |

Its bench (`benches/dec.tcl`) runs the model with its parameters at tt, dsm_ctrl and dsm_dec in
Icarus, and compares every output on every edge with an integer reference computed from the
coefficient package in Python (`benches/dec/decimation.py`). Its flow script is
`benches/flow.tcl dsm_dec`. The figures below are from the `make dec` run on commit 0726d8f.

| Row (project's own) | Limit | Result |
|---|---|---|
| dec_bench, failed checks (words, pcm_valid period, wrong-sign words in a step from -0.5 to 1.05 of full scale, alias tones, rounding) | 0 | 0 of 2,459 words |
| dec_reset, unknown outputs after reset | 0 | 0 |
| dec_sndr_loss, bitstream SNDR less PCM SNDR, 81,920 cycles | +-0.2 dB | -0.0068 dB (79.045 and 79.052 dB) |
| dec_ripple, 0 to 20 kHz | <= 0.05 dB | 0.0145 dB |
| dec_alias, every band that folds into 0 to 20 kHz | >= 80 dB | 90.97 dB (60 kHz) |
| -6 dBFS tones at 65 and 305 kHz, at 15 kHz in the PCM (in dec_bench) | <= -86 dBFS | -95.3, -103.5 dBFS |
| rounding noise under the modulator's in-band noise (in dec_bench) | >= 20 dB | 40.9 dB |
| dec_route, violations after detailed routing | 0 | 0 |
| dec_slack_slow, dec_slack_fast, 5 % derate | >= 0 ns | 0.478, 0.106 ns |

The group delay is 56.85 us (291 cycles). The block takes 79,245 um2 of die on sky130_fd_sc_hd
(38,630 um2 of cells, 527 flip-flops) and 315 uW at typical and 5.12 MHz, with bit_in toggling in
half the cycles. Its configuration `benches/dec/dec.toml` is run by `make dec` and not by CI: a
new row is admitted only while CI's run table is within its budget, which it is not (below), and
the flow alone costs about 12 CPU minutes. `signoff/pending` lists it as `dec`.

## Files

| Path | Contents |
|---|---|
| `cells/` | one subcircuit a file: leaf cells, then `integrator1`, `integrator2` and `dsm`, which hold only instances |
| `rtl/` | the control logic `dsm_ctrl.sv`, the decimation filter `dsm_dec.sv` and its generated coefficient package |
| `model/` | the real-number model `dsm_model.sv`, with its 1/f source of ota1's flicker, and the testbench that runs it on the benches' records |
| `benches/` | ngspice decks, `modulator.inc` (the whole-modulator fixture) with `dsm_ctrl.inc` (d_cosim and bridges), the model's parameter decks in `benches/model/`, the command benches `model.tcl`, `agreement.tcl`, `logic.tcl`, `dec.tcl` and `flow.tcl`, the logic testbenches in `benches/logic/`, the decimator's testbenches, coefficient design, integer reference and configuration in `benches/dec/`, the spectrum measurement, the CPU scripts (`cpu_seconds.py` for a deck, `cpu.tcl` for a command bench, `cpu_per_cycle.tcl`, and `run_table.tcl`, CI's table), the convergence comparison with its decision deck and the ideal loop's SQDR spread |
| `flow/` | the stock flow's design configurations and constraints for dsm_ctrl and dsm_dec |
| `layout/` | Magic Tcl scripts of the nine leaf cells with their shared procedures, the floorplan script, the drawn core `dsm.tcl` with its netlist procedures, wire-load generator, extraction configuration and picture script, and the finger merge of extracted netlists |
| `signoff/` | the locked limits, the configurations `dsm.toml` (whole modulator, model and logic), `integrator1.toml`, `integrator2.toml` and `loop.toml` (the drawn cells in three groups), `core.toml` (the drawn core), the decimator's limits `dec.limits.toml`, and the pending list |
| `tests/` | pytest tests of the spectrum measurement, the spread script, the CPU scripts, the decimator's reference and check, and the model's flicker source (run alone in Icarus by `dsm_flicker_tb.sv`); `tests/cases/` holds the logs that the CPU-time tests read and the model's parameters at tt for the decimator bench, `tests/faults/` the planted faults |
| `doc/` | the datasheet with its curves and their scripts, dsm_dec's description, the design review table, the design notes, the crossing runs and the core's picture |
