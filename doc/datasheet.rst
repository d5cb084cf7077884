Second-order delta-sigma modulator
==================================

The modulator converts one single-ended audio channel into a one-bit stream at 5.12 MHz. Its
20 kHz band is oversampled 128 times, and a second-order loop shapes the quantisation noise out of
that band, so a decimation filter after it can deliver at least 72 dB SNDR. It is built for the
microphone channel of a cochlear-implant speech processor on SKY130 1.8 V devices and draws about
185 uA.

The analog core ``dsm`` contains two stray-insensitive switched-capacitor integrators around
folded-cascode OTAs, a cascode bias generator, a non-overlapping clock generator and a StrongARM
comparator that selects the feedback reference. The synthesised control logic ``dsm_ctrl``
sequences the reset, retimes the bit and detects overload.

Block diagram
-------------

::

             vrefp/vrefn                  vrefp/vrefn
                  |                            |
   vin --> sw1 + caps1 --> ota1 --y1--> sw2 + caps2 --> ota2 --y2--> comparator --> bit
            C1 1.5 pF      C2 6 pF       C3 0.5 pF      C4 1 pF          |  |
                                         C3d 0.25 pF                    fp fn (feedback select)
   clk ----------------+--> clkgen --> p1, p1d, p2, p2d, rsti
                       |                 ^
                       |                 | rst
   rst_n, en --> dsm_ctrl <------------- bit
                       |
                       +--> bit_out, ovl
   ibias --> bias --> vbn, vbnc, vbp, vbpc

In each clock cycle the comparator decides from y2 at the start of phase 1, and both integrators
take their charge in phase 2. With voltages measured from vagnd, d = +0.4 V when bit is 1 and
-0.4 V when it is 0::

    y1[n+1] = y1[n] + a1 (u[n] - d[n])           a1 = C1/C2 = 1/4
    y2[n+1] = y2[n] + a2 (y1[n] - b2 d[n])       a2 = C3/C4 = 1/2, b2 = C3d/C3 = 1/2

The noise transfer function is (1 - z^-1)^2. The density of ones in the bitstream is
0.5 + (vin - vagnd)/0.8 V, so full scale is 0.4 V peak around vagnd.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - Supply vdd
     - 1.62 to 1.98 V
   * - Temperature
     - 0 to 70 C
   * - Clock clk
     - 5.12 MHz, 50 % duty
   * - vrefp, vrefn, vagnd, vcmi
     - 1.3 V, 0.5 V, 0.9 V, 0.45 V, each through at most 50 Ohm with 100 nF to ground
   * - ibias
     - 10 uA into the pin, from a source that holds its current with the pin up to 0.76 V
   * - Input vin
     - vagnd +-0.4 V full scale, linear to +-0.26 V (-3.5 dBFS), source at most 100 Ohm

Ports
-----

The analog core ``dsm``:

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Level
     - Notes
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     -
   * - vin
     - analog in
     - 0.9 V +-0.4 V
     - sampled on 1.5 pF every cycle
   * - vrefp, vrefn
     - reference in
     - 1.3 V, 0.5 V
     - each draws up to 1.4 pC a cycle
   * - vagnd
     - reference in
     - 0.9 V
     -
   * - vcmi
     - reference in
     - 0.45 V
     - OTA input common mode and the sampling capacitors' top-plate level; takes their charge
       every cycle
   * - ibias
     - bias in
     - 10 uA into the pin
     - NMOS diode, 0.694 to 0.753 V over the corners
   * - clk
     - digital in
     - 5.12 MHz
     - phase 1 follows the rising edge
   * - rst
     - digital in
     - high resets both integrators
     - from dsm_ctrl; retimed inside to the start of phase 1
   * - bit
     - digital out
     - 0 or vdd
     - valid from the decision, at most 40 ns after the rising clk edge, to the next decision

The ibias pin's voltage is the ``ota_dc`` bench's ``v_ibias_v``, read at the OTAs' rest point on
the bias, ota1 and ota2 extractions with their fingers merged: 0.726, 0.753, 0.728 and 0.694 V at
tt, ss_cold, ss_hot and ff_hot (``signoff sim signoff/dsm.toml ota_dc`` at each corner on commit
048eaa5, and the same in the clean-clone run on bb639ed; a scratch copy of the deck with
reltol = 1e-5, abstol = 1e-14 and vntol = 1e-8 printed the same four figures to the fifth digit).

The control logic ``dsm_ctrl`` (standard cells of sky130_fd_sc_hd):

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Notes
   * - clk
     - in
     - the modulator clock; every register changes on its falling edge
   * - rst_n
     - in
     - low resets the logic at once and holds the modulator in reset; release it away from the
       falling clk edge
   * - en
     - in
     - low holds the modulator in reset, sampled on the falling edge
   * - bit_in
     - in
     - ``bit`` of dsm
   * - rst
     - out
     - to ``rst`` of dsm
   * - bit_out
     - out
     - the bitstream, ``bit`` retimed on the falling clk edge
   * - ovl
     - out
     - one-cycle pulse on overload

Operation
---------

rst is high while rst_n or en is low and for four clock cycles after both are high. It falls on a
falling clk edge, and the clock generator then releases the integrators at the start of the next
phase 1. The first bits after the release carry the start-up of the loop. In the benches, rst_n rises
at 6.25 cycles, rst falls at 10.5 cycles and the bitstream is used from cycle 16.

bit_out follows bit by half a clock cycle. A receiver that samples it on the rising clk edge gets
the decision of the cycle before.

An input beyond full scale saturates the integrators, and the bitstream then holds one value. After
64 identical bits dsm_ctrl raises rst for two cycles, which empties both integrators, and pulses
ovl. The run counter restarts four cycles after rst falls, so a reset never counts as overload. The
threshold was set with the model and its clipping integrators. At 0.9 of full scale the longest run
is 29 bits for a positive DC input, 30 for a negative one and 27 for a tone, and at 1.05 of full
scale every bit is equal (``make sweep`` at tt). The logic testbench runs dsm_ctrl around the
model and checks that ovl stays low at 0.9 of full scale, DC of either sign and a tone, and fires
every 70 cycles at 1.05.

Performance
-----------

Every figure below comes from one run of ``signoff run signoff/dsm.toml`` in the clean-clone
run of ``.ci/run`` on commit 28bf993, which passed it (SIGNOFF PASS). "Transistors" means the
whole modulator in ngspice with all nine cells simulated from their extracted layouts
(capacitance only, the MOS cells with their fingers merged) and the floorplan's wire loads
between them, with dsm_ctrl in Icarus through d_cosim. "Model" means the real-number model with the
parameters that the block decks measured at that corner, on the same netlists. Corners are tt
(1.8 V, 27 C), ss_cold (1.62 V, 0 C), ss_hot (1.62 V, 70 C) and ff_hot (1.98 V, 70 C).

.. list-table::
   :header-rows: 1
   :widths: 34 12 10 10 10 10 14

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
     - Run
   * - SNDR in 20 kHz, -6 dBFS 2 kHz tone, 81,920 cycles with noise and ota1's flicker
     - at least 72 dB
     - 79.0
     - 79.7
     - 78.9
     - 78.0
     - model
   * - SQDR on the 5,120-cycle tone record
     - at least 72 dB
     - 83.8
     - 82.9
     - 82.8
     - 84.4
     - tone, transistors
   * - SQDR on the same record, noise off
     -
     - 82.6
     - 86.5
     - 81.0
     - 82.8
     - model
   * - SQDR over 30 nearby records, mean +- sigma
     -
     - 82.7 +- 0.3
     - 84.9 +- 1.5
     - 80.7 +- 0.6
     - 83.8 +- 0.5
     - model (``make spread``)
   * - second harmonic on the record (dBc)
     -
     - -99.0
     - -89.4
     - -90.8
     - -99.1
     - tone, transistors
   * - second harmonic on the record, noise off (dBc)
     -
     - -90.1
     - -96.9
     - -90.3
     - -92.4
     - model
   * - DC tracking at 0 and +-40 % of full scale, % of span
     - at most 1 %
     - 0.41
     - 0.30
     - 0.30
     - 0.58
     - dc, transistors
   * - model against transistors on the same DC means, % of span
     - at most 0.5 %
     - 0.006
     - 0.006
     - 0.004
     - 0.011
     - agreement
   * - input-referred offset, mean +-3 sigma of 30 mismatch samples (mV)
     - +-15 mV
     - -9.1 to 1.4
     - -8.5 to 2.6
     - -8.2 to 2.3
     - -10.1 to -0.2
     - offset, transistors
   * - first integrator settling after a full reference step, % of the step
     - at most 0.1 %
     - 0.017
     - 0.013
     - 0.019
     - 0.020
     - settle, transistors
   * - e+ and e- (vrefp and vrefn steps), %
     -
     - 0.017, 0.007
     - 0.013, 0.009
     - 0.019, 0.008
     - 0.020, 0.005
     - settle, transistors
   * - OTA DC gain over +-0.3 V, least of both OTAs (dB)
     - at least 60 dB
     - 65.2
     - 64.7
     - 62.7
     - 63.8
     - ota_dc, transistors
   * - ota1 phase margin (deg) and unity-gain frequency (MHz)
     - at least 60 deg
     - 69.4, 35.1
     - 75.9, 33.3
     - 73.4, 29.8
     - 61.2, 35.3
     - loop1, transistors
   * - ota2 phase margin (deg)
     - at least 60 deg
     - 83.5
     - 95.2
     - 91.8
     - 78.0
     - loop2, transistors
   * - noise estimate at the first integrator's input, rms a cycle (uV)
     -
     - 141.7
     - 125.0
     - 141.1
     - 163.7
     - model
   * - ota1's in-band flicker at the first integrator's input, 20 Hz to 20 kHz (uV rms)
     -
     - 6.38
     - 6.69
     - 6.53
     - 6.04
     - model
   * - latest change of bit after the rising clk edge, zero input (ns)
     -
     - 3.4
     - 5.3
     - 4.8
     - 2.5
     - dc, transistors
   * - supply current while converting (uA)
     - at most 300 uA
     - 185.5
     -
     -
     -
     - supply, transistors

The SNDR row of the specification is read from the model at every corner, with ota1's flicker in
band, and the stretch target of 80 dB at tt is missed by 1.0 dB. The model's SNDR lies under its
noise-off record because the estimated noise, most of it ota1's in phase 2, costs 2 to 7 dB.

The curves below are drawn by ``doc/plots.py`` from the benches' outputs, and ``make plots``
runs them all again. The spectrum, the loop gain and the settling waveform come from the
``tone``, ``model``, ``loop1`` and ``settle`` (integrator1) outputs of the CI run at tt. The level
sweep is ``benches/model_sweep.tcl`` with that run's tt parameters.

One 5,120-cycle record's SQDR is a draw from a spread of about 1.2 dB, because the loop is chaotic
(84.8 +- 1.2 dB for the ideal loop over the same record), so transistor and model records can
differ by that much with nothing missing from the model. The model's second harmonic, which comes
from the first integrator's settling as its block deck measures it, reads 7 to 9 dB above the
transistors' at tt and ff_hot, within 0.5 dB of it at ss_hot and 7.5 dB under at ss_cold. The
transistors' records lie inside the model's 30-record range at ss_cold and ff_hot, and 0.2 and
1.0 dB over its greatest draw at tt and ss_hot.

.. image:: spectrum_tt.png

The model's record above runs with its noise off, on the tone bench's timing (rst falls on the
falling clk edge of cycle 10, the record starts at cycle 16). ngspice's devices are silent in a
transient, so the transistor record holds quantisation noise and distortion only.

.. image:: sndr_level.png

SNDR against input level comes from the model at tt with noise (81,920 cycles, a 2 kHz tone in
bin 32). It peaks at 80.3 dB at -2 dBFS. Above about -1 dBFS the integrators clip and the SNDR
collapses, and at full scale the bitstream holds runs of hundreds of equal bits.

Noise
~~~~~

ngspice has no periodic noise analysis, so the model's noise is an estimate from ``.noise`` on each
phase network of each integrator, with its switches held by DC gate levels. The noise voltage on
the sampling capacitor, integrated from 1 kHz to 10 GHz, is taken as what the capacitor holds when
its switches open, and the model adds it as a Gaussian sample every cycle at the integrator's
input (fixed seed). At tt the first integrator adds 141.7 uV rms a cycle, most of it from ota1
in the integration phase. Taken as white, 1/128 of that power falls in the band, 12.5 uV rms. The
second integrator's 297 uV rms is shaped by the first and costs little.

ota1's flicker noise is different. At the virtual ground it is handed to C2 every cycle like an
input offset, so it is not shaped, and its in-band power is the integral of its density over the
band. The noise bench therefore also runs ``.noise`` on the phase-2 network from 20 Hz to 20 kHz,
where the voltage across C1 is ota1's input noise, and sums each device's flicker part. The model
adds that figure at the first integrator's input as a seeded 1/f sequence, a sum of eleven
first-order sections with poles from 2 Hz to 200 kHz scaled to the measured in-band power. The
budget below combines the figures measured at each corner. Its white part is the sample a cycle
over sqrt(128), and its second harmonic and quantisation noise come from the model's noise-off
record.

.. list-table::
   :header-rows: 1

   * - uV rms in band
     - tt
     - ss_cold
     - ss_hot
     - ff_hot
   * - white
     - 12.5
     - 11.0
     - 12.5
     - 14.5
   * - ota1's flicker
     - 6.38
     - 6.69
     - 6.53
     - 6.04
   * - second harmonic
     - 4.4
     - 2.0
     - 4.3
     - 3.4
   * - quantisation
     - 9.5
     - 6.4
     - 11.9
     - 9.6
   * - root-sum-square
     - 17.5
     - 14.5
     - 18.9
     - 18.7
   * - SNDR it gives (dB)
     - 78.1
     - 79.8
     - 77.5
     - 77.6

The flicker comes from ota1's top pair (37 % of it at tt), its stacked folding sinks (30 %) and
its input quad (32 %), and under 2 % from everything else. Before the sinks were stacked it read
12.6 uV at tt, 80 % of it from the sinks. The budget lies 0.9, 1.4 and 0.4 dB under the model's
SNDR at tt, ss_hot and ff_hot, because the 81,920-cycle record has no bin below about 94 Hz, where
22 % of the flicker power lies, and 0.1 dB over it at ss_cold.

.. image:: ota1_loop.png

ota1's loop gain at tt is broken at its inverting input inside the phase-2 network, with the real
switches, capacitors and wire loads.

.. image:: integrator1_settling.png

The drawn first integrator, simulated from Magic's extracted netlist at tt, takes a full reference
step in each direction with one phase 2 stretched. The virtual ground kicks by about 0.6 V when
p2d closes, and y1 follows it through C2 before ota1 pulls it back.

Layout
------

.. image:: core.png

Every leaf cell is drawn from the kit's device generators by a Magic Tcl script, with
hand-placed wires, and the nine cells are wired into one drawn core of 342.3 by 187.7 um inside
its supply ring (64,632 um2 with its pins). The second integrator sits over the first, each switch
row beside its capacitor array, and the bias generator, ota2, the comparator and the clock
generator stack east of ota1. vss and vdd run as 3 um rings on metal 4 and metal 5, the analog
pins leave at the south edge and the digital ones at the east edge. Every reference and signal
track stays under 5 Ohm. The drawn wires load the phase lines with 45 to 76 fF each, y1 with
63 fF and y2 with 53 fF, two to four times the floorplan's estimates.

.. list-table::
   :header-rows: 1

   * - Cell
     - Area
     - Wiring capacitance
   * - ota1
     - 5,817 um2
     - 852 fF
   * - caps1
     - 14,264 um2
     - 523 fF
   * - sw1
     - 800 um2
     - 140 fF
   * - ota2
     - 1,396 um2
     - 221 fF
   * - caps2
     - 5,407 um2
     - 185 fF
   * - sw2
     - 917 um2
     - 157 fF
   * - comparator
     - 775 um2
     - 111 fF
   * - clkgen
     - 2,225 um2
     - 349 fF
   * - bias
     - 455 um2
     - 44 fF
   * - the nine cells' areas added
     - 32,056 um2
     -

Each group of cells signs off on its own with no DRC error in Magic's or KLayout's rules and
every cell matched in LVS: the first integrator with its settling, the second with its OTA's
phase margin, and the comparator, clock generator and bias with the whole modulator's DC
tracking, each on its extracted cells at every corner. The extraction counts the MIM top plate's
metal over its bottom plate again, so every capacitor reads about 5 % high while the ratios hold.

Control logic
-------------

dsm_ctrl synthesises to 17 flip-flops and 60 other cells, 857 um2 of sky130_fd_sc_hd before
placement. The stock OpenROAD flow (``benches/flow.tcl``) places and routes it on a 60 um by 60 um
die in about 1.2 minutes, with both library corners in one session, and OpenSTA then times the
routed block one corner at a time with a 5 % derate.

.. list-table::
   :header-rows: 1

   * - Check
     - Result
   * - self-checking testbench around dsm_ctrl and the model (``logic``)
     - 0 failed checks
   * - reset test in Icarus, unknown outputs after reset
     - 0
   * - violations after detailed routing
     - 0
   * - worst slack at ss, 100 C, 1.60 V (setup or hold)
     - 0.852 ns (hold)
   * - worst slack at ff, -40 C, 1.95 V (setup or hold)
     - 0.225 ns (hold)

The kit's Liberty corners lie near the modulator's range without matching it (ss at 1.60 V and
100 C, ff at 1.95 V and -40 C), because the kit has no library at 1.62 V and 70 C or at 1.98 V
and 0 C. rst_n and en are not synchronised inside the block, so their release
may land a cycle early or late, which moves the start of conversion by one cycle and nothing
else.

Decimation filter
-----------------

dsm_dec turns bit_out of dsm_ctrl into 20-bit two's-complement PCM at 80 kS/s, one word every 64
clock cycles. A sinc^4 stage decimates by 16 and one 33-tap FIR, whose taps share one multiplier,
decimates by 4 and corrects the sinc stage's droop. A bit density of 0.5 + m/2 gives the word
m (2^19 - 1), and the word saturates at +-(2^19 - 1) instead of wrapping. ``doc/dsm_dec.rst``
describes it in full. Its configuration is run by ``make dec`` and is not yet part of CI.

.. list-table::
   :header-rows: 1

   * - Figure (``make dec`` run on commit 0726d8f)
     - Value
   * - passband ripple, 0 to 20 kHz
     - 0.0145 dB
   * - least attenuation of any band that folds into 0 to 20 kHz
     - 90.97 dB (60 kHz)
   * - group delay
     - 56.85 us (291 clock cycles)
   * - SNDR in 20 kHz, bitstream and PCM, -6 dBFS 2 kHz tone from the model at tt
     - 79.045 dB, 79.052 dB
   * - -6 dBFS tones at 65 kHz and 305 kHz, level at 15 kHz in the PCM
     - -95.3 dBFS, -103.5 dBFS
   * - rounding noise under the modulator's in-band noise
     - 40.9 dB
   * - die and cell area on sky130_fd_sc_hd
     - 79,245 um2, 38,630 um2
   * - power at typical, 5.12 MHz, bit_in toggling in half the cycles
     - 315 uW
   * - worst slack at the slow and fast corners, 5 % derate
     - 0.478 ns, 0.106 ns (hold)

.. image:: dsm_dec_response.png

.. image:: dsm_dec_spectrum.png

Limitations
-----------

- The transistor figures come from ngspice transients, where devices are silent, so the whole
  modulator's SNDR is known only through the model and its .noise estimate.
- The model's second harmonic differs from the transistors' by up to 11 dB, in either direction.
- ota1's in-band flicker reads 6.04 to 6.69 uV, above the 6 uV aimed at.
- A whole-modulator run on the nine extracted cells costs 0.50 s (``supply``) and 0.62 to 0.67 s
  (``tone``) of CPU a cycle, above the 0.2 s aimed at, and CI takes 370 CPU minutes against a
  budget of 200 (clean-clone run on cbc6684).
- Inside the modulator, with clkgen drawn and the floorplan's loads, the clock generator's gap
  reads 0.84 ns at ff_hot with p1 rising after p2 falls (1.11 ns the other way, bottom-plate
  delays 0.99 and 0.71 ns; 10 cycles of the whole modulator's waveforms in a scratch deck
  outside CI), against the 1 ns aimed at.
- The drawn comparator decides from a threshold of -1.50 mV at tt and moves it by 54 uV with the
  decision it holds (-16 to 96 uV over the corners), against the 10 uV that it is to resolve.
  Inside the modulator at ff_hot it decides high with y2 down to about 4.5 mV below vagnd.
- dsm_dec's configuration runs in ``make dec`` and not yet in CI.
- The floorplan places the cells without wiring, so the wire loads between cells are estimates
  from their ports' half perimeters. dsm_ctrl's placement beside the core is a flow result.
