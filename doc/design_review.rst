Design review
=============

Before design work, readers who had no part in the plan worked concrete
cases through it by hand and with the plan's loop equations; no circuit was simulated in the review.
Each finding below was fixed in the plan. The last column says which test or run covers it and
whether that test exists yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - The slew budget used the load times the 0.2 V output step. The OTA must deliver C1 x 0.8 V,
       and the virtual ground kicks about 0.6 V when p2d closes. With 2 pF and 40 uA the step took
       93 ns to 0.1 % against 88 ns.
     - high
     - C1 = 1.5 pF, C2 = 6 pF, ota1 tail 60 uA with sinks at the tail current.
     - ``settle`` at every corner, both step directions, prints the virtual-ground kick and the
       output's extremes. Exists.
   * - R2
     - Switches in the phase-2 loop were allowed 2 kOhm a gate, which added 6 to 8 ns to a 9 ns
       time constant. Their resistance peaks at ss_hot.
     - high
     - Phase-2 path (virtual ground, vrefp, vrefn) at most 250 Ohm a gate at ss_hot.
     - ``switches`` at ss_hot and ss_cold, ``settle`` at ss_hot. Both exist.
   * - R3
     - OTA bandwidth was budgeted at typical, but settling is judged at ss_hot with the MIM
       capacitors high. Measured against the ideal step, 60 dB of gain alone reads 0.13 %.
     - high
     - beta GBW of 23 MHz at typical and at least 20 MHz at ss_hot. The settled value comes from
       the same run, with one long phase.
     - ``loop1`` prints the unity-gain frequency at each corner, ``settle`` reads the settled value
       from a stretched phase 2 of the same run. Both exist.
   * - R4
     - The vrefp path conducts through its pfet and the vrefn path through its nfet. Unequal
       settling errors scale the two feedback levels differently and give a second harmonic near
       -71 dBc, which the model could not see.
     - high
     - abs(e+ - e-) under 0.05 % at every corner. The model takes e+ and e- as separate step
       scalings.
     - ``settle`` prints e+, e- and their difference, ``tone`` prints its second-harmonic level,
       and ``model`` reads each feedback path's settling from its own deck at two step sizes and
       prints the model's second harmonic beside its SNDR. All three exist.
   * - R5
     - At ss_cold and 1.62 V both halves of a mid-rail transmission gate are near or below
       threshold, so a 2 kOhm budget there can't be met.
     - high
     - Mid-rail gates at most 5 kOhm over 0.45 to 1.3 V at ss_cold, with longer nfet_01v8_lvt
       devices.
     - ``switches`` sweeps every gate at each corner, and the slow-and-cold crossing run of ``dc``
       with 0.05 V added to its inputs is recorded in the crossing runs (within 0.23 % of span).
       Both exist.
   * - R6
     - A pfet_01v8 quad of 0.5 um or longer leaves the tail in triode at ss_cold and 1.62 V, and
       the wide-swing mirror's diode side is short of headroom the same way.
     - high at 1.62 V
     - pfet_01v8_lvt quad; every stacked device keeps 50 mV above Vdsat at ss_cold over the output
       range.
     - ``ota_dc`` prints the least saturation margin and the device that sets it. Exists.
   * - R7
     - Overload was set at 32 identical bits, but the loop still tracks DC to 0.94 of full scale
       with runs of 32 to 36, so inputs that convert correctly would be reset.
     - medium
     - Linear range +-0.26 V; threshold 64 from the model with clipping integrators.
     - ``logic`` runs dsm_ctrl around the model with clipping integrators: no ovl at 0.9 of full
       scale, DC of either sign and a tone, and one ovl with a two-cycle rst every 70 cycles at
       1.05 of full scale. ``make sweep`` records the longest run against input level. Both
       exist.
   * - R8
     - During reset the comparator returns the same bit every cycle, so a long reset raised ovl,
       and a counter not cleared kept rst high for good. rst launched on the rising edge had
       about 1 ns of setup at ff_hot.
     - medium
     - Run counter held at zero while rst is high and for four cycles after; rst launched on the
       falling clk edge.
     - ``logic``: rst_n low for 64 cycles with a constant bit gives no ovl and rst falls four
       cycles after release, 70 identical bits while converting give one two-cycle rst and one ovl
       pulse, and every register changes on the falling edge only. The clock generator retimes rst
       through a master latch open in phase 2 and a slave open in phase 1; ``phases`` checks that
       rsti moves only at the start of phase 1. Both exist.
   * - R9
     - About 220 devices and 300 or more steps a cycle make the 5,120-cycle tone run 22 to 39
       minutes. A shorter record reads 6 dB low on the ideal loop.
     - medium
     - At most 0.2 s of CPU a cycle, a shallow clock generator, tone first, Hann window on a
       coherent tone.
     - ``supply`` and ``tone`` print their CPU seconds a cycle. Exists. Since the simulator
       settings were tightened (D1 below) and dsm_ctrl joined the benches they read 0.35 s
       (``supply``) and 0.46 to 0.55 s (``tone``), so the 0.2 s aim is missed, the tone record sets
       CI's length, and both stand on the pending list.
   * - R10
     - bit was said to be valid 10 ns after the rising clk edge, but p1 starts only after the
       non-overlap gap, and at zero input y2 returns to zero every fourth cycle.
     - low
     - bit valid at most 40 ns after the rising edge; the comparator resolves 10 uV within the
       phase.
     - ``dc`` logs the time from each rising clk edge to a change of bit at zero input, at every
       corner, and ``phases`` prints the decision time for 10 uV inputs. Both exist.

Second review
-------------

A second reading of the plan and the specification added the case below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - S1
     - The offset limit holds at the worst corner, but the offset row's 30 mismatch samples run at
       typical only. A design with 14 mV at typical and 16 mV at ss_cold would pass.
     - medium
     - The 30 fixed-seed samples run with each corner's process, supply and temperature.
     - The locked row ``offset`` now runs its samples at all four corners, which covers the case,
       so the project's own row ``offset_corners`` was removed. Exists.

Review of the first landing
---------------------------

A review of the first landed modulator added the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The tone figures were the simulator's. At the default reltol the tone read 75.7 dB at tt
       and 52.0 dB at ff_hot with a flat in-band floor, where reltol = 1e-4 read 85.9 and
       86.8 dB.
     - high
     - Every whole-modulator figure was run at tt and ff_hot against reltol = 1e-5. ``dc``,
       ``offset`` and ``supply`` run at reltol = 1e-4 with trtol = 7, within 0.002 % of span of
       the reference. One tone record's SQDR is a draw with 1.2 dB of spread, so the 0.5 dB test
       can't be met at any setting; the tone runs at reltol = 1e-4 with trtol = 3, where its
       records fall inside the ideal loop's spread and no decision went wrong beyond 3.1 mV. The
       study is in the design notes, under Simulator settings.
     - ``conversion`` and ``conversion_corners`` at all four corners. ``make convergence`` repeats
       the comparison for ``dc``, ``offset`` and ``supply`` (and ``tone``, at hours of CPU).
       Both exist.
   * - D2
     - At reltol = 1e-4 a tone run costs twice the CPU, and it now runs at four corners beside
       120 offset samples, so CI would pass 30 minutes.
     - medium
     - KLU in every whole-modulator deck, trtol = 7 outside ``tone``, and the drawn cells
       simulated with their fingers merged (Magic's netlist has a device a finger, 60 % more CPU).
     - ``tone`` and ``supply`` print their CPU seconds a cycle. Exists. The tone record still
       sets CI's length, which the README gives.
   * - D3
     - ``ota_dc`` repeated one saturation-margin block 26 times.
     - low
     - One loop a device model over the replicas.
     - ``ota_dc`` reads the same figures as before the change (62.707 dB and 65.3 mV at ss_hot).
       Exists.

Review of the second landing
----------------------------

A review of the second landed modulator added the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - F1
     - The model added the first integrator's phase-2 noise, 1 kHz to 10 GHz, as one white sample a
       cycle, so 1/128 of its power fell in band. The first OTA's flicker is handed to C2 every
       cycle like an input offset and is not shaped. In band it was 15.1 uV rms at tt and up to
       15.8 uV at ss_hot, 97 % of it flicker, which takes the SNDR from the 79.1 dB printed to
       about 76 dB.
     - high
     - The noise bench prints ota1's in-band flicker and the rest of its in-band noise at the first
       integrator's input, and each gate net's share, at every corner. The model adds the flicker
       as a seeded 1/f sequence of that in-band power and the rest as the white sample a cycle.
       ota1's sinks are stacked three 3 um devices deep, which halved the flicker; it reads 6.04
       to 6.69 uV against the 6 uV aimed at, which stays pending with the attempts in the design
       notes.
     - ``sndr`` at every corner with the flicker in band, and ``tests/test_flicker.py``, which runs
       the model's flicker source alone and reads its in-band power within 1 dB and its density
       falling 10 +- 1.5 dB a decade. Both exist.
   * - F2
     - CI took 45 minutes on a clean clone against the 30 aimed at. The clock generator set 82 %
       of the whole modulator's time steps through a serial chain of about ten stage transitions
       at each clock edge.
     - medium
     - The clock generator was redrawn with each phase and its complement from gates of their
       own (G1). It took 14 % more CPU a cycle, not less, because its delays no longer collapse
       under light loads (design notes, Time steps set by the clock generator). Device bypass
       was not adopted, because the ``make convergence`` comparison was not run with it. CI time
       and the CPU a cycle stay pending with their figures.
     - The CI run's own time, and ``tone`` and ``supply`` print their CPU a cycle. Both exist.
   * - F3
     - ``benches/cpu_per_cycle.tcl`` divided in Tcl's integer arithmetic when ngspice printed a
       whole number of seconds, so a tone run timed at 2,327 s over 5,136 cycles printed
       ``cpu_s_per_cycle = 0``.
     - low
     - The division is done in reals, and a count or time that does not read as a number fails
       the script.
     - ``tests/test_cpu_per_cycle.py`` gives a known answer with whole and with fractional
       seconds, and four broken logs and a missing log that must fail. Exists.
   * - F4
     - ``benches/model/comparator.sp`` read the comparator's offset from an input that climbed
       0.1 mV a cycle, so its figure could only fall on that grid: it printed 0.00544588 mV at
       tt, ss_cold and ff_hot alike, a point of the grid rather than a measurement.
     - low
     - The deck halves a bracket of +-10 mV sixteen times, each trial a three-cycle run at a
       steady input that moves the upper or lower bound by its last decision, and prints the
       middle of the 0.3 uV bracket left. Both bounds are tried first, and a comparator that
       decides alike at both gives no figure.
     - The model bench's ``comparator_offset_mv`` on the drawn comparator's extraction, in the
       clean-clone CI run: -1.502 mV at tt, -1.333 mV at ss_cold, -1.619 mV at ss_hot and
       -1.669 mV at ff_hot. On the schematic at tt, outside CI, it read 0.0005 mV. Exists.

Third review of the plan
------------------------

A third reading of the plan, after the second landing, added the cases below.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - G1
     - A clock generator whose phase and delayed phase switch from one node leaves their order to
       the skew of two drivers, tens of ps of either sign at ff and 1.98 V, so C1 can finish
       sampling on its vin-side gate. Without the cross-coupled feedback the gap is a difference
       of open-loop delays, shortest at ff, 1.98 V and 0 C.
     - high
     - p1 starts only after p2d has fallen and p1b only after p2db has risen (and the same for
       phase 2). The delayed phases follow their phases through long-channel stages, and no phase
       and its delayed phase switch from one node.
     - ``phases`` prints the gap and the delay of both edges at every corner, and reruns at 0 C on
       the 1.98 V corner (ff), printing them again. The crossing runs repeat it. Both exist.
   * - G2
     - The plan offered lower sink gm by a higher overdrive and more area as flicker levers. A
       current source's flicker current at a fixed current goes as Id/L^2, so width and overdrive
       buy nothing. With the sinks at zero the worst corner still keeps 7 uV from the top pair,
       whose longer L lowers the mirror pole as 1/L^2.
     - medium
     - The sinks were cut by length (three 3 um devices in series, so the reference diode still
       matches). Longer top pairs were tried and lost phase margin, headroom or the 90 MHz mirror
       pole, which reads 137 MHz at ff_hot on the redrawn ota1. The top pair, the quad and the
       sinks now share the flicker about equally.
     - The noise bench prints the flicker share of each gate net at every corner, and ``loop1``
       and ``settle`` run at every corner. Both exist.
   * - G3
     - The plan sized C1 for 3.2 kT/C1 of white noise, and the drawn integrator measures 150 uV
       rms a cycle at tt (8.1 kT/C1). With 7 uV of flicker, the second harmonic from 0.05 % of
       abs(e+ - e-) and the quantisation noise, the root-sum-square gives 76.6 dB at ff_hot.
       White noise and quantisation alone give about 79 dB at tt, so 80 dB needs less white noise.
     - medium
     - The model bench prints a root-sum-square budget at every corner from the figures measured
       there: the white part in band, the flicker, the second harmonic and the quantisation
       noise of the noise-off record. abs(e+ - e-) reads 0.016 % or less on the redrawn ota1. The
       stretch row stays pending.
     - ``model`` prints the budget, ``sndr`` runs at every corner, ``settle`` prints e+ and e-.
       All exist.
   * - G4
     - If the first OTA were chopped at fs/2, a settling difference between the chopper states
       would fold the bitstream's content near fs/2 into the band, and .noise would see one
       chopper state only.
     - medium, if chopping is chosen
     - Chopping was not chosen, so the case does not arise.
     - None needed while ota1 is not chopped.
   * - G5
     - At 0.3 s a cycle one 5,120-cycle tone record costs about 26 minutes on one core, and nine
       extracted cells with unmerged fingers would add instances, so CI near 30 minutes is not
       assured. A 2,560-cycle record was proposed and not taken, because the ideal loop itself
       reads about 74 dB on 2,560 cycles.
     - medium
     - The CPU a cycle was measured on the modulator with the first integrator extracted at
       ss_cold first, then at tt. ota1 and sw1 keep their fingers merged. The record stays at
       5,120 cycles.
     - The CI run's time, and ``tone`` prints its CPU a cycle. Both exist.

Review of the plan beyond the specification
-------------------------------------------

A reading of the plan's last part (CI budget, decimation filter, drawn core, modes) added the cases
below. H4 (standby) comes with parts that are not built yet, and ``signoff/pending`` lists them
under ``modes``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 25 34

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - H1
     - The PCM word mapped a bit density of 1 to 2^19 - 1 with no headroom and no saturation. A
       half-band that reaches 80 dB has negative taps and overshoots a step by about 6 %, so a
       step from -0.5 to 1.05 of full scale would peak near 1.09 and wrap to about -0.91, a
       full-scale click. run also fell with every overload reset, so under a lasting overload
       the word phase restarted every 70 cycles.
     - high
     - Every accumulator of dsm_dec is sized for full scale times its stage's sum of abs(h), and
       the word is rounded once and saturated at +-(2^19 - 1). run follows rst_n and en only, so
       overload resets keep the word phase, and pcm_ovl marks the words during which ovl fired.
     - The ``dec`` bench steps the model's input from -0.5 to 1.05 of full scale for 1 ms and
       back, and counts a word of the opposite sign to the saturated level and any pcm_valid
       that is not exactly 64 cycles after the one before as failures. Exists, in ``make dec``,
       which CI does not run yet (``dec`` in ``signoff/pending``).
   * - H2
     - The CI budget did not close. Four tone records of 5,136 cycles at 0.6 s a cycle are 205
       CPU minutes, the offset row's 120 runs of 116 cycles about 140 more, the model bench and
       the sndr fault that reruns it about 120, and agreement, dc, the small benches and the flow
       about 80, so CI needs well over 500 CPU minutes.
     - high
     - CI prints a CPU table of every run. A charge tolerance is adopted only through a
       convergence comparison against the reltol = 1e-5 reference, the offset row's window
       shortens once its 30 samples agree with 100 cycles within 0.15 mV, the model bench's
       comparator deck holds its 20 ps step only around the decisions, and a new row is
       admitted only while the table's total stays within the budget.
     - CI's run table (``benches/run_table.tcl``), in the README from the clean-clone run. The
       charge-tolerance comparison (``benches/convergence.tcl`` with ``benches/decisions.sp``) at
       tt and ff_hot, and the offset samples at both windows, in the design notes. All exist.
       The budget is still missed, and ``ci_time`` in ``signoff/pending`` gives the figures.
   * - H5
     - A sinc^3 stage decimating by 16 attenuates 300 kHz by 70.6 dB and 340 kHz by 73.8 dB,
       and both lie within 20 kHz of 320 kHz, so the decimation by 16 itself folds them into
       the band, where no later stage can remove them. The bench's tone at 65 kHz tested only
       the last stage's stopband.
     - medium
     - dsm_dec is a sinc^4 stage decimating by 16 and one 33-tap FIR decimating by 4 that also
       corrects the sinc stage's droop.
     - The ``dec`` bench computes the integer coefficients' response over every band that folds
       into 0 to 20 kHz up to 2.56 MHz (row ``dec_alias``, at least 80 dB), and puts -6 dBFS
       tones at 65 kHz and 305 kHz into the model's input, each to read at least 86 dB under
       full scale in the PCM. Exists, in ``make dec``.
   * - H3
     - The drawn core would have timed out the tone and failed LVS: signoff's extraction of the
       core is flat with a device a finger, and the levels above the leaf cells hold ideal wire
       loads that the layout does not have.
     - high
     - The core's simulation netlist is its extraction with fingers merged, and the levels above
       the leaf cells hold only instances.
     - LVS of the core in ``signoff/core.toml``, with the planted fault
       ``core_reset_lines_exchanged`` that LVS catches. Settle and supply at ss_hot on the merged
       netlists and on Magic's read 0.0207 and 0.0205 % and 181.28 and 181.43 uA (README, Results).
       The block decks include ``benches/wire_loads.inc`` and say so in their comments. All exist.
   * - H4
     - A pd input that dsm_ctrl samples on the falling clk edge is lost when the clock stops with
       pd, and after standby the loop resumed with no reset while vbn was still charging.
     - medium
     - pd clears dsm_ctrl at once, its release is synchronised, and the wake-up count is set by
       a wake-up bench that measures the bias lines and ota1's currents directly.
     - Logic bench with clk stopped in both states of pd, and a wake-up bench at every corner.
       Not built yet (``modes``).

Extracted cells in the sign-off runs
------------------------------------

Each configuration hands its listed cells to the decks from their layouts and drops the decks'
own includes of them. In the run folder that ``signoff run`` leaves, the file below holds each
drawn cell under a header line naming its extraction, and the deck beside it (``run.sp``) holds
only the levels above the leaf cells (integrator1, integrator2, dsm) and the leaf schematics that
the configuration does not list. The files named were read in the clean-clone CI run on 28bf993.

.. list-table::
   :header-rows: 1
   :widths: 14 40 23 23

   * - Configuration
     - File
     - From the layout
     - From the schematic
   * - integrator1
     - ``build/signoff/integrator1/spec/settle/tt/cells.spice``
     - ota1, caps1, sw1, as Magic extracted them
     - bias, clkgen, comparator, ota2, caps2, sw2
   * - integrator2
     - ``build/signoff/integrator2/spec/loop2/tt/cells.spice``
     - ota2, caps2, sw2, as Magic extracted them
     - bias
   * - loop
     - ``build/signoff/loop/spec/dc/tt/cells.spice``
     - comparator, clkgen, bias, as Magic extracted them
     - ota1, caps1, sw1, ota2, caps2, sw2
   * - dsm
     - ``build/signoff/dsm/spec/tone/tt/cells.spice``
     - all nine; the seven MOS cells with their fingers merged by ``layout/merge_fingers.tcl``
       (header "extracted by the project"), caps1 and caps2 as Magic extracted them
     - none

