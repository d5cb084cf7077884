# Atisamp second-order delta-sigma modulator

A second-order, one-bit, single-ended switched-capacitor delta-sigma modulator on SKY130. It is
the audio converter of a cochlear-implant speech processor: it digitises the microphone channel
across a 20 kHz band at a 5.12 MHz clock (OSR 128), targets at least 72 dB SNDR, and draws at most
300 uA from 1.8 V. Both integrators are stray-insensitive SC integrators around folded-cascode
OTAs with a pfet_01v8_lvt input quad in cross-coupled common centroid; transmission gates do the
switching, and a StrongARM comparator drives the one-bit feedback switches.

The whole modulator exists as hand-written transistor-level SPICE. In ngspice it converts a tone
at tt and tracks DC inputs at every corner. Layout, the real-number model, the control logic and the datasheet are still to
come (see `signoff/pending`).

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

All figures below come from the schematic: transistors and MIM capacitors of the kit, junction
areas on every device and estimated wire loads between the blocks, with only bench sources and
loads ideal. They were printed by `signoff run signoff/dsm.toml` in a clean-clone CI run of this
revision's cells and benches. Corners are tt (1.8 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot
(1.62 V, 70 C) and ff_hot (1.98 V, 70 C).

| Row or figure | Limit | tt | ss_cold | ss_hot | ff_hot | Bench |
|---|---|---|---|---|---|---|
| conversion, SQDR at -6 dBFS, 2 kHz | >= 72 dB (tt) | 75.7 dB | | | | tone |
| second harmonic at -6 dBFS | | -78.2 dBc | | | | tone |
| DC tracking, worst of 0 and +-40 % | <= 1 % of span | 0.33 % | 0.24 % | 0.25 % | 0.46 % | dc |
| offset, mean +-3 sigma of 30 samples | +-15 mV | -7.6 mV | -7.0 mV | -6.9 mV | -8.6 mV | offset |
| settling after a full reference step | <= 0.1 % | 0.029 % | 0.041 % | 0.035 % | 0.025 % | settle |
| e+ and e- (vrefp and vrefn steps) | | 0.029, 0.007 % | 0.041, 0.004 % | 0.035, 0.013 % | 0.025, 0.016 % | settle |
| OTA DC gain over +-0.3 V | >= 60 dB | 66.4 dB | 65.8 dB | 62.7 dB | 65.1 dB | ota_dc |
| least saturation margin | | 134 mV | 108 mV | 65 mV | 141 mV | ota_dc |
| ota1 phase margin | >= 60 deg | 72.9 | 77.6 | 76.7 | 67.8 | loop1 |
| ota1 unity-gain frequency | | 38.9 MHz | 36.8 MHz | 33.2 MHz | 40.0 MHz | loop1 |
| ota2 phase margin | >= 60 deg | 85.1 | 96.9 | 93.5 | 80.0 | loop2 |
| latest change of bit after the clk edge, zero input | | 1.8 ns | 2.7 ns | 2.5 ns | 1.5 ns | dc |
| supply current | <= 300 uA (tt) | 185.2 uA | | | | supply |

The offset row itself runs its 30 samples at tt; the project's own row `offset_corners` runs
them at each corner, which is what the corner columns show. The signal band is read from a
5,120-cycle record after start-up. ngspice's devices are silent in a transient, so SQDR holds
quantisation noise and distortion only; thermal noise is not in it. The SNDR row over the corners
comes from the real-number model, which is not built yet. A whole-modulator run costs about
0.21 s of CPU a clock cycle at tt (the tone run, 18 minutes), so CI takes about 20 minutes on
8 cores.

## Using it

The project needs ngspice, the SKY130 PDK under `$PDK_ROOT`, Python 3 with numpy and pytest,
tclsh, make, and `signoff`, the sign-off tool that judges every row. Only a run whose last line
is `SIGNOFF PASS` is signed off; `SIGNOFF OPEN` means that every failure is on the pending list.

On a fresh machine:

    bash .ci/run        # installs what the project uses, then runs make test
    make                # the whole modulator at typical, printing its figures

`make test` runs the pytest tests, `signoff run` on every configuration in `signoff/`, and prints
`signoff/pending`. `make design` runs the two design benches with no row, `switches` and
`phases`, at every corner.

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
| `benches/` | ngspice decks, `modulator.inc` (the whole-modulator fixture), the spectrum measurement and the CPU-time script |
| `signoff/` | the locked limits, the project's configuration `dsm.toml` and the pending list |
| `tests/` | pytest tests of the spectrum measurement |
| `doc/` | the design review table and the design notes |
