Design notes
============

Each note is a design failure met while the modulator was built, with its cause and the fix. The
figures come from the bench named in the note, on the schematic unless the note says that the
drawn cells were simulated from their extracted layouts.

OTA and bias
------------

Gain of 57 dB with a low-threshold mirror
   The first ota1 used pfet_01v8_lvt for the top pair of the wide-swing mirror. At 0.2 to 0.25 V
   of Vsd its output conductance is 15 to 25 uS, which held ``ota_dc`` to 57 dB at tt. The top
   pair is now pfet_01v8, about 3.5 uS at L = 1 um.

Negative saturation margin at ss_cold
   With pfet_01v8 cascodes, vbpc fell to 0.08 V at ss_cold (Vsg near 1.2 V with body effect) and
   the vbpc branch went into triode; ``ota_dc`` read -8.6 mV. The cascodes and the vbpc diode are
   now pfet_01v8_lvt.

Phase margin of 60.5 degrees at ff_hot
   The top pair's gate capacitance at L = 1 um set the mirror pole too low. L = 0.75 um gave
   67.8 degrees in ``loop1`` for 0.3 dB less gain at tt.

Phase margin under the floorplan's loads
   ``loop1`` had carried 35, 10, 15 and 140 fF on c1a, c1b, vg and the output, estimates made
   before anything was drawn. With the floorplan's wire loads and sw2 itself on the output (its
   y1 switches open in phase 2), ota1's phase margin read 59.4 degrees at ff_hot, because the
   lighter output raised the unity-gain frequency from 35.2 to 37.3 MHz. caps1 now holds a
   0.1 pF MIM from the output to vss outside its dummy ring, which gives 61.2 degrees there;
   settling reads 0.020 % or less at the four corners in the clean-clone CI run on 28bf993.

Thin margin on the NMOS cascode at ss_cold
   The fold node sat at 0.335 V against a mirror node of 0.48 V, 40 mV of margin. A shorter vbnc
   diode (L from 3.3 to 2.5 um) raised it to 108 mV.

Currents off target
   The single-finger bias diode and the 12-finger tail did not match, so the tail ran at
   51.6 uA. The vbp diode was narrowed to 3.4 um against the 4 um tail finger, which gives 59 uA.
   Two bias branches were cut to about 3 uA to bring the bias under its 25 uA budget.

In-band flicker taken as white
   The model took the first integrator's phase-2 noise, integrated from 1 kHz to 10 GHz, as one
   white sample a cycle, so only 1/128 of it fell in band. ota1's flicker is handed to C2 every
   cycle like an input offset and is not shaped. ``.noise`` on the phase-2 network over 20 Hz to
   20 kHz read 12.6 uV rms of flicker at tt and up to 12.9 uV at ss_hot, 80 % of it from the
   folding sinks and 11 % from the top pair, and the model's SNDR fell from 79.1 to 77.9 dB at tt
   once it carried that flicker. The noise bench now prints the in-band flicker and its share by
   gate net, and the model adds it as a 1/f sequence (Noise, in the datasheet).

   Each sink is now three 3 um devices in series, which carry the current of the old single
   45/3 device and still match the 3 um reference diode that ota2's sinks share, while their
   flicker current falls like that of a 9 um device. The wider sink drains cost phase margin at
   ff_hot (58.6 degrees with 1 um cascodes), so the NMOS cascodes are now 0.35 um (61.3 degrees).
   The in-band flicker reads 6.04 uV at ff_hot and 6.69 uV at ss_cold in the clean-clone run on
   ef92563, against the 6 uV aimed at.
   These attempts at the rest were recorded, each on the schematic at the corner named:

   .. list-table::
      :header-rows: 1

      * - Change
        - Outcome
      * - single sinks at L = 6 um, reference diode following
        - 4.1 uV a side from the sinks, but ota2's current fell from 39 to 31 to 33 uA because its
          3 um sinks no longer matched the reference
      * - two-device sink stacks
        - 3.4 uV a side from the sinks
      * - pfet_01v8_lvt top pair
        - its flicker halves, but mcaspa left saturation at ff_hot (-34 mV) and ota1's gain at
          ss_hot fell to 53 to 54 dB
      * - pfet_01v8 top pair at L = 1 um, W = 72 um
        - 59.0 degrees of phase margin at ff_hot
      * - the same at L = 1 um, W = 48 um, and L = 1.2 um, W = 36 um
        - mcasna's margin at ss_cold fell to 51 and 12 mV
      * - the same at L = 1.5 um, W = 72 um
        - mirror pole at 68 MHz, under the 90 MHz kept

   The top pair, the input quad and the stacked sinks now share the flicker about equally (3.9,
   3.6 and 3.5 uV at tt), so a further cut needs the input quad changed, more input-pair current
   or chopping. Degeneration of the sinks was not tried, because vbn is shared with ota2 and ota1
   would need a degenerated reference of its own.

Switches
--------

Input gate over 5 kOhm at ss_cold
   An 8/0.5 nfet_01v8_lvt with a 12 um pfet_01v8 read 6.9 kOhm at 0.9 V at ss_cold in
   ``switches``, where both halves are near threshold. The input and y1 sampling gates are now
   14/0.5 nfet with 16 um pfet, 4.7 kOhm. The longer nfet has the lower threshold.

vrefn gate over 250 Ohm at ss_hot
   An 8 um nfet read 259 Ohm at ss_hot. It is now 11 um, 187 Ohm.

Clock generator and comparator
------------------------------

Comparator repeating its last decision
   The NAND latch loaded the StrongARM outputs directly, and its gate load follows the state it
   holds, so inputs of some tens of microvolts repeated the previous bit. Two minimum inverters a
   side now sit between the StrongARM and the latch.

Small decisions wrong in ngspice
   Regeneration has a time constant of about 40 ps. With time steps of 0.1 ns or more, both trap
   and gear flipped the sign of 10 to 100 uV decisions, and the error control did not see it
   because the common mode is quiet at the metastable point. ``phases`` runs with a 20 ps step.
   The whole-modulator benches run with free steps and resolve about 1 mV; a wrong decision there
   enters at the quantizer, where the loop shapes it like quantization noise.

Latch metastable at the operating point
   The operating point put both decision nodes at 0.80 V. ``phases`` starts the latches with
   ``.ic``. The whole-modulator benches start from zero under a supply ramp, and the first
   StrongARM decision sets the latch.

Feedback drive released late
   fp and fn fell only 0.6 ns before p1d closed at tt. A stronger fpb pull-up and fp/fn
   pull-down give 1.0 ns at tt and 0.76 ns at ff_hot.

Thin non-overlap at ff_hot
   The first phase drivers gave 0.66 ns edges but only 1.06 ns of gap and 0.55 ns of delay at
   ff_hot. Smaller drivers (about 0.9 ns edges at ss_cold) gave 1.35 ns and 0.71 ns in the serial
   chain of that time. The clock generator that replaced it is described under Time steps set by
   the clock generator.

Reset retiming race
   A single latch on clk would race rst, which is launched on the same falling edge. rst now
   passes a master latch open in phase 2 and a slave open in phase 1, so rsti moves only at the
   start of phase 1.

Second integrator kicking the comparator input
   The whole-modulator tone read 74.5 dB against 83 dB for the ideal loop over the same record,
   with the in-band floor 10 to 20 dB above the ideal one. That run used ngspice's default reltol,
   which the study under Simulator settings below shows to be too loose, so the 74.5 dB is partly
   the simulator's. Saving y2 and bit over 200 cycles showed
   about one decision in ten going the wrong way for y2 up to 15 mV from vagnd. When p2 opened,
   the channel charge of the 3 um virtual-ground switch of integrator 2 landed on vg, and y2
   followed vg through C4, dropping about 17 mV just as the StrongARM evaluated; ota2 needed
   about 3 ns to pull it back. The switch is now 1 um, with a half-size dummy on p2b that takes
   the charge back. Its 1.1 kOhm against C3 still settles within a nanosecond, and the wrong
   decisions left are within 3 mV of vagnd, where the loop shapes them like quantisation noise.

Comparator decisions lost to the time step
   Saving y2 and bit over 200 cycles showed decisions wrong for y2 as far as 100 mV from vagnd.
   With ngspice's default trtol of 7, a single 0.46 ns step across the clock edge carried p2, p1,
   the StrongARM, the latch and bit from one state to the next, and the solution landed on either
   stable state of the latch. At reltol = 1e-4 the steps at the edges are near 10 ps, but trtol 7
   still let one decision go wrong 26.6 mV from vagnd in 1,000 cycles of the tone at ff_hot
   with the drawn cells extracted, where trtol = 3 left none beyond 3.1 mV. Each decision was
   compared with the sign of y2 - vagnd 60 ns into its phase 1. ``tone`` keeps trtol = 3.

Thin clock margins inside the modulator
   The first clock generator ran each phase as one chain (p1, p1b, p1d, p1db), so every edge
   passed about ten stage transitions in series, and a phase and its delayed phase could be
   ordered by the skew of two drivers. Inside the whole modulator, with its lighter clock loads,
   its chain collapsed to about 2 ns at tt and gave 0.51 and 0.66 ns of gap, 0.31 and 0.24 ns of
   bottom-plate delay and about 0.25 ns between fp or fn opening and p1d closing (10 cycles of
   the modulator's waveforms). Each phase and its complement now come from gates of their own
   (p1 from clkb and p2d, p1b from clk and p2db), the delayed phases follow them through
   long-channel stages, and each phase starts only after the other delayed phase has ended.
   The first parallel version had one small inverter as its delay and gave 0.57 ns of gap and
   0.37 ns of delay at ff, 1.98 V and 0 C, with p1d closing 0.07 ns before fp and fn had
   opened. The long-channel delay stages fixed it. With equal nfet and pfet lengths in the
   delay stages, p2db rose 0.3 ns before p2d fell, so p1 closed while p2d was still on; the
   nfets are now about four times longer than the pfets (2.6 um against 0.65 um).
   With clkgen drawn and the floorplan's loads on the phase lines, the same measurement on 10
   cycles of the modulator (cycles 20 to 29 at an input of 0.1 V, a scratch deck outside CI)
   reads 1.13 and 1.47 ns of gap and 1.29 and 0.94 ns of delay at tt, and 0.84 and 1.11 ns of
   gap and 0.99 and 0.71 ns of delay at ff_hot. The gap with p1 rising after p2 falls stays
   under the 1 ns aimed at in the fast corner, which ``signoff/pending`` lists.

Simulator settings
------------------

Converter figures set by the simulator
   With ngspice's default reltol of 1e-3, the whole-modulator figures were the simulator's. The
   first landing's CI run read 75.7 dB SQDR at tt, and the review of that landing read 52.0 dB at
   ff_hot, with a flat in-band floor and errors in bursts. The cause is Newton convergence, not
   the time step. Each step may leave an error of about reltol times the node voltage, and on the
   first integrator's capacitors that error is stored and enters unshaped, like input noise.

   Each whole-modulator figure was therefore run at tt and ff_hot on the schematic at several
   settings, and against reltol = 1e-5 as the reference. CPU seconds a cycle are from ngspice's
   own count, with six to eight runs sharing the machine.

   .. list-table::
      :header-rows: 1

      * - Settings
        - tone at tt, SQDR and HD2
        - tone at ff_hot
        - dc at ff_hot, +0.16 V
        - CPU a cycle, tone at tt
      * - reltol 1e-3, trtol 3
        - 75.7 dB, -78 dBc
        - 52.0 dB
        - 0.292 %
        - 0.21 s
      * - reltol 1e-4, trtol 7
        - 85.4 dB, -96.6 dBc
        - 91.3 dB, -99.9 dBc
        - 0.448 %
        - 0.38 s
      * - reltol 1e-4, trtol 3
        - 85.9 dB, -99.1 dBc
        - 86.8 dB, -99.1 dBc
        - not run
        - 0.48 s
      * - reltol 1e-5, trtol 3
        - 84.5 dB, -96.0 dBc
        - 82.5 dB, -94.9 dBc
        - 0.449 %
        - 0.90 s

   ``dc`` is settled at reltol = 1e-4. Its corrected means at 0 and +-0.16 V moved by at most
   0.002 % of span from the 1e-5 run at both corners, against 0.16 % at the default reltol. The
   corrected mean holds for any bit sequence, so a rare wrong decision does not move it either,
   and ``dc``, ``offset`` and ``supply`` run at reltol = 1e-4 with trtol = 7. ``supply`` read
   185.17, 185.17 and 185.14 uA at reltol 1e-3, 1e-4 and 1e-5.

   With the first integrator drawn, ``tclsh benches/convergence.tcl -j 4 tt,ff_hot dc offset
   supply`` (what ``make convergence`` runs, less the tone) compared the decks' settings with
   reltol = 1e-5 and trtol = 3 at tt and ff_hot, nominal and two mismatch samples each. The
   largest differences were 0.0005 % of span for ``dc``, 0.004 mV for ``offset`` and 0.019 uA
   for ``supply``.

SQDR of one record is a draw
   The tone's SQDR did not settle within 0.5 dB at any setting, and it can't. The loop is
   chaotic: a perturbation of 0.1 uV rms a cycle on y1 changes the bit sequence, and the ideal
   loop's SQDR over the same 5,120-cycle record then reads 84.8 dB mean with 1.2 dB standard
   deviation, 82.0 to 88.8 dB over 200 draws (``python3 benches/ideal_spread.py``). A change of settings is such a perturbation, so
   single records of the same circuit differ by that spread whether or not the simulator has
   converged. We judge the tone by whether it falls inside the ideal loop's spread. At the default
   reltol it fell 7 to 27 standard deviations below. At reltol = 1e-4 with trtol = 3 and at 1e-5
   every record lies inside it, while trtol 7 read 91.3 dB at ff_hot, above every ideal draw,
   and made the wrong decision noted above. ``tone`` runs at reltol = 1e-4 with trtol = 3. Its
   HD2, near -95 to -99 dBc, is a distortion level close to the in-band noise of one bin, so it
   moves by a few dB from record to record as well.

CPU time of the tone record
   reltol = 1e-4 costs about twice the CPU of the default, and trtol = 3 another quarter.
   ``.options klu`` took 12 % off in a side-by-side run of ``supply``, so every whole-modulator
   deck uses it. The clock generator and comparator hold 83 of the 142 MOS devices left after
   the finger merge described below, and every clock edge costs about 130 steps of 10 to 20 ps,
   which is where the time goes. In the CI run the tone record cost 0.42 to 0.44 s a cycle, 36 to
   38 minutes on one core, and CI took 40 minutes on 8 cores, over the 30 minutes aimed at.
   The first run on the CI machine failed after 2,723 s, and the part of its output on record
   does not name the failing item. The tone takes 38 minutes here, so a machine 15 % slower
   reaches the 45-minute time-out, and the bench now has 80 minutes.

Time steps set by the clock generator
   The tone deck that ``signoff sim signoff/dsm.toml tone --corner tt`` writes, with the drawn
   first integrator, was cut to 316 cycles and run with ngspice's ``rusage everything``. A cycle
   took 328 accepted and 125 rejected time points at 3.5 Newton iterations each, and 58 % of the
   time went to evaluating the devices and loading the matrix (ngspice's load time). The clock
   generator alone, from its schematic in a deck of its own with its wire loads and 20 to 100 fF
   more on each of its outputs for the switch gates, took 271 accepted and 109 rejected time points
   a cycle, 82 % and 87 % of the whole modulator's. Each clock edge runs a serial chain of about
   ten stage transitions (the inverted clock, the ending phase's start node and its four signals
   one after another, then the other phase's start node and its four signals), each resolved in
   steps of 10 to 20 ps, and every device of the modulator is evaluated at each of those steps.

   A clock generator whose signals switch together did not help. On its own deck the old chain
   took 302 time points a cycle, a fully parallel version 281 and the adopted one 270, against 91
   for a single inverter: at reltol = 1e-4 the step is 30 to 40 ps while any node moves, and
   parallel transitions share those steps only in part. In the whole modulator the old chain is
   cheap because its delays collapse to about 2 ns under the light clock loads, and a generator
   whose delays hold whatever the load keeps its nodes moving longer. On the 316-cycle deck, run
   side by side with the old generator, the adopted one took 353 accepted and 133 rejected points
   a cycle against 330 and 124 at ss_cold (163.1 s against 142.7 s of CPU, 14 % more), and 347
   and 136 against 329 and 125 at tt (0.48 s against 0.42 s a cycle). The best version that
   still met the gap, delay and clearance figures took 3.5 % more accepted points at tt, and the
   fastest one, which did not meet them, 4 % fewer. The margins were kept and the CPU paid.

   Beside ``klu`` above, the 316-cycle deck was run with these changes. The first and the last
   each ran side by side with the deck as it stands, and Gear beside the bypass run:

   .. list-table::
      :header-rows: 1

      * - Change
        - Time points
        - CPU
        - Outcome
      * - ``d_cosim`` and its bridges removed, rst from a source
        - 2 % fewer
        - no change
        - the control logic costs nothing measurable
      * - ``.options method=gear``
        - 36 % more
        - about 30 % more
        - not used
      * - ``.options bypass=1``
        - the same
        - 13 % less
        - tone records inside the ideal loop's spread, not adopted yet

   With ``bypass=1`` the whole 5,120-cycle tone record read 85.7 dB SQDR and -106 dBc HD2 at tt
   and 84.8 dB and -97.1 dBc at ff_hot, both inside the ideal loop's spread, at 0.44 s a cycle
   against 0.51 s for the deck as it stands in the CI run on commit 31efd5c that shared the
   machine with them. It is not in the decks yet: the ``dc``, ``offset`` and ``supply`` comparison
   of ``make convergence`` has not been run with it, and it would move every whole-modulator
   figure that the README and the datasheet quote.

Charge tolerance, not adopted
   ngspice's ``chgtol`` (default 1e-14 C) is the charge below which the truncation-error test
   stops scaling its tolerance with a device's charge, so raising it lengthens the steps at the
   clock edges, where a whole-modulator run spends most of its time. A value is adopted only if
   every whole-modulator figure stays within 1 % of its limit of the reltol = 1e-5 reference at tt
   and ff_hot (dc 0.01 % of span, offset 0.15 mV, supply 3 uA), the tone lies inside the ideal
   loop's spread (82.05 to 88.80 dB over 200 draws of ``benches/ideal_spread.py``), and no
   decision in 1,000 cycles at ff_hot is wrong by more than 3 mV of y2. ``benches/convergence.tcl
   -chgtol VALUE`` runs the comparison (dc and supply nominal and with two mismatch samples, offset
   with two samples, the tone nominal, ``benches/decisions.sp`` at ff_hot). The largest difference
   from the reference:

   .. list-table::
      :header-rows: 1

      * - Figure
        - Corner
        - Decks as they stand
        - chgtol 1e-13
        - chgtol 1e-12
      * - dc, % of span
        - tt, ff_hot
        - +0.0040, +0.0045
        - +0.0045, +0.0269 (fails)
        - +0.0502, -0.0396 (fails)
      * - offset, mV
        - tt, ff_hot
        - -0.017, -0.020
        - -0.007, -0.135
        - -0.602, -0.373 (fails)
      * - supply, uA
        - tt, ff_hot
        - +0.024, +0.046
        - +0.065, +0.522
        - +0.534, +0.803
      * - tone SQDR, HD2
        - tt
        - not run
        - 84.33 dB, -97.6 dBc
        - 76.88 dB, -88.5 dBc (fails)
      * - tone SQDR, HD2
        - ff_hot
        - not run
        - 85.06 dB, -107.5 dBc
        - 72.39 dB, -74.0 dBc (fails)
      * - wrong decisions, largest abs(y2 - vagnd)
        - ff_hot
        - 20, 7.53 mV (fails)
        - 16, 5.61 mV (fails)
        - 9, 4.85 mV (fails)
      * - CPU a cycle: tone, decisions
        - tt, ff_hot
        - 0.625 s (decisions)
        - 0.370, 0.378 s
        - 0.157, 0.161 s

   1e-12 puts the tone records 6.5 and 10.1 standard deviations under the ideal loop's mean, and
   1e-13 moves dc at ff_hot by up to 0.027 % of span in seven of its nine readings, so neither is
   adopted and the decks keep the default. 1e-11 was not run. The decision check fails at every
   setting, the decks' own included, so it does not tell the candidates apart (the comparator's
   note below). Three slips cost runs on the way. ``let high = level > half_vdd`` writes ``level``
   into a file named ``half_vdd``, because ngspice reads ``>`` as a redirection outside ``if``, so
   the decision deck compares with ``gt``. The offset window changed between the reference and
   the first candidate, so the reference was rerun at 25 cycles, and the comparison now refuses
   decks that differ in anything but their options. ``--samples 2`` also ran mismatch samples of
   the tone, whose row has no corner list, so the tone runs with ``--samples 0``.

ngspice's own times are elapsed
   ``rusage`` prints its "Total analysis time" from the wall clock in this OpenMP build: a deck
   sharing its core with another process read 8.08 s where it used 4.04 s of CPU. The CPU a cycle
   that the tone printed before came from that count, and so did the figures of the note above on
   the default reltol. Every deck now calls ``benches/cpu_seconds.py`` through ``shell`` at the
   start and the end of its control section. The script prints the CPU of the ngspice process
   that called it from /proc, first as ``load_s`` and then as ``cpu_s``. A command bench prints
   its own and its children's CPU from /proc through ``benches/cpu.tcl``. ngspice substitutes
   ``$NAME`` in a ``shell`` line and strips the spaces around ``=``, so the script does the work
   and the deck only names it through signoff's ``$ROOT``.

Benches
-------

Offset over 25 cycles
   The corrected mean follows from the first integrator's equation over any window, so ``offset``
   now averages 25 cycles after its 16 start-up cycles. The 30 fixed-seed samples at tt were run at
   100 and at 25 cycles (mV, the difference in brackets): -2.922, -2.938 (-0.017); -4.456, -4.416
   (+0.040); -1.192, -1.216 (-0.025); -7.882, -7.840 (+0.042); -1.119, -1.086 (+0.032); -0.831,
   -0.844 (-0.013); -3.732, -3.694 (+0.039); -4.196, -4.209 (-0.013); -4.876, -4.888 (-0.012);
   -5.489, -5.504 (-0.015); -2.690, -2.651 (+0.039); -2.679, -2.695 (-0.016); -5.501, -5.465
   (+0.036); -5.308, -5.324 (-0.015); -4.737, -4.750 (-0.014); -4.257, -4.220 (+0.037); -4.618,
   -4.583 (+0.035); -3.189, -3.201 (-0.012); -1.585, -1.553 (+0.031); -1.401, -1.371 (+0.030);
   -2.269, -2.233 (+0.036); -4.503, -4.465 (+0.038); -4.126, -4.137 (-0.011); -4.623, -4.637
   (-0.014); -7.291, -7.249 (+0.042); -3.109, -3.125 (-0.016); -2.833, -2.858 (-0.025); -4.962,
   -4.921 (+0.041); -3.947, -3.958 (-0.011); -5.978, -5.944 (+0.034). Every sample agrees within
   0.042 mV against the 0.15 mV allowed, and mean +-3 sigma reads -9.116 to 1.363 mV at 100 cycles
   and -9.086 to 1.355 mV at 25. A sample costs 20.9 s of CPU instead of 67.2 s. With chgtol =
   1e-12 added, the same 25-cycle samples moved by up to 0.91 mV, all but three the same way, so a
   charge error and not the window.

Supply ramp discharging the references
   The first whole-modulator decks ramped vdd from an operating point at vdd = 0. With vrefp at
   1.3 V, the pfet wells of the feedback switches were forward biased and drew 5 mA through the
   50 Ohm source, and the 100 nF capacitor needed about 5 us (25 cycles) to recover, so ``dc``
   read the references 36 mV low. The decks now start from zero with ``uic``, the reference
   capacitors already charged, and a 200 ns supply ramp.

A generated deck run outside signoff
   The first tolerance check of ``ota_dc``'s ``v_ibias_v`` ran the run folder's ``run.sp`` in
   ngspice by hand. That run lacks the simulator set-up that signoff gives its runs (its log shows
   no compatibility mode, where signoff's shows "hs a" and the kit's scale of 1e-6), and at tt it
   read 0.7198 V, 64.12 dB of least gain and 21.44 uA of bias current against signoff's 0.7261 V,
   65.19 dB and 22.24 uA, with any tolerance. The check now runs as ``benches/convergence.tcl``
   does: a scratch configuration points signoff at a copy of the deck with tighter ``.options``,
   and with reltol = 1e-5 it prints signoff's figures to the fifth digit at every corner.

Control logic in the benches
   dsm_ctrl runs in Icarus inside ngspice through d_cosim, and four things broke on the way. Any
   deck with an XSPICE device runs at trtol = 1 unless ``xtrtol`` is set, which cost 73 % more CPU
   a cycle in ``supply`` (0.60 s against 0.35 s), so every whole-modulator deck repeats its trtol
   as xtrtol. Icarus runs only once in an ngspice process ("This VVP simulation has already run"),
   so ``dc`` converts its three inputs in one transient, each after a reset of its own through en.
   Without a timescale in the module, Icarus took its time unit as 1 s, the logic never advanced
   and rst never fell; ``rtl/dsm_ctrl.sv`` now carries its timescale. ngspice lowers the case of a
   quoted model string, so the image's path reaches d_cosim through a link in the run folder and
   never as the project's own path. Every whole-modulator deck checks that the logic ran: ``dc``,
   ``offset`` and ``supply`` measure the fall of rst, and ``tone`` compares bit_out with bit at
   every sample. With a missing or broken image each of them fails.

Model
-----

Comparator deck at 20 ps everywhere
   The model's comparator deck halved its bracket in 18 three-cycle runs with the step held at
   20 ps throughout, 250 s of the bench's 433 s at tt. Only the latch's regeneration needs short
   steps, so the deck now places breakpoints 18 ps apart from 1.5 to 6.5 ns after each clock edge
   that decides, with a 0.5 ns maximum step and reltol = 1e-4 elsewhere. ngspice merges
   breakpoints closer than 1e-10 of the maximum step in a deck with XSPICE devices, so with a
   large maximum step the bursts did nothing. Breakpoints 36 ps apart read the offset at ff_hot
   0.9 uV off, and a finer run at reltol = 1e-5 read the same offsets as the deck. The offset trial
   keeps its old start, because a shorter form read the threshold after a forced 0, 11 uV off at
   ss_hot, which moved ``sndr`` there by 0.07 dB. In the same runs the deck now forces a 1 and a 0
   with the input 0.3 V away and tries the threshold after each, and prints the hysteresis: 54.0,
   53.1, 95.5 and -15.9 uV at tt, ss_cold, ss_hot and ff_hot. At tt and ss_cold the bench printed
   its 65 figures unchanged, ``sndr`` 78.983 and 79.693 dB, in 271 and 279 s of CPU instead of 433
   and 444 s. ``agreement`` at tt went from 627 to 439 s with the same figures.

Comparator's decisions inside the modulator
   ``benches/decisions.sp`` converts the tone's input for 1,000 cycles at ff_hot and compares each
   bit with the sign of y2 - vagnd at the instant p1, which switches the comparator's tail on,
   crosses half the supply. At the tone deck's settings 20 bits disagree, every one with y2 below
   vagnd, down to -7.53 mV. In the same cycles y2 reads -4.97 mV 1 ns before that instant and
   -4.42 mV 60 ns after it, so y2 jumps by up to 3.5 mV as p1 rises, and the comparator inside the
   modulator decides high down to about -4.5 mV, where the comparator deck reads its threshold at
   -1.67 mV with its bench's own source impedance. The earlier settings study found no wrong
   decision beyond 3.1 mV because it read y2 60 ns into phase 1. The kickback at p1 and the
   threshold's memory of the previous input (the comparator's tail node floats in phase 2 and keeps
   a level set by the last input, 0.669 V after a cycle 0.3 V above vagnd and 0.459 V after one
   below) are open and listed under ``comparator_resolution``.

Servo resonance at the band edge
   The in-band run of the noise bench first kept the 1e9 H inductor through which the servo sets
   the phase-2 network's operating point. With the capacitors around the virtual ground it
   resonates near 20 Hz, so the density at the band's lower edge read 2.5 to 3.6 % high. The
   in-band run now raises it to 1e15 H, where the figure moves by less than 0.1 % above 25 Hz. That
   run starts at 20 Hz, because ngspice integrates the noise from the first analysed frequency.

Settling fit dividing by zero
   With the bias_vbnc_source fault planted, the first integrator settled at ff_hot to exactly
   the level that the model's settling block takes as final, so the tail's time constant came out
   as a logarithm over zero and ngspice stopped the deck. signoff counts such a crash as no catch.
   A tail that leaves exactly nothing now keeps the 1 us time constant, as one below the
   simulator's resolution already did, and the fault reads 62.5 dB at ff_hot.

Second harmonic from the first integrator's settling
   The first model took e+ and e- of the first integrator as fixed fractions of every step, and
   read the tone record 4.5 dB below the transistors at ss_cold, with its HD2 3 to 8 dB above
   theirs. Setting e- equal to e+ in the model took its HD2 to -117 dBc, so the asymmetry of the two
   feedback paths set it. The parameter deck now reads each path at the full and the half reference
   step and fits the error as a fraction that follows the step (slewing, then linear settling) plus
   a fixed charge, which shifts that path's feedback level and makes no harmonic. The first
   integrator's vrefn path then keeps almost nothing of its step, and the vrefp path about 0.02 to
   0.04 %. The record SQDR now lands within 2.4 dB of the transistors at every corner, and the
   model's HD2 is still 3 to 6 dB above theirs. Whether the vrefp error follows the step size or
   the level that y1 starts from needs a third point in the deck, which it does not have yet.

Record gap at ff_hot
   In the CI run the transistor tone record read 85.4 dB at ff_hot and the model's record 81.7 dB,
   3.7 dB apart, against the 3 dB that the comparison allows. Both are single draws. ``make spread``
   runs the model on 30 nearby records, each with a 0.1 uV Gaussian added to the input, far below
   the circuit's noise, and at ff_hot they read 84.3 +- 1.9 dB (81.0 to 87.4 dB), with the plain
   record among the lowest. The transistor record lies 1.1 dB above that mean, and at the other
   corners the gap is 1.3 dB or less. ff_hot has the widest spread of the four corners (0.4 to
   0.8 dB elsewhere) and the largest integrator offset (-4.2 mV). A DC offset of a few millivolts
   moves the loop's idle tones near the band edge, which may be why, but that was not checked
   further. No mechanism was found missing from the model for this gap, and the transistor record
   was not repeated with other draws, which costs 40 to 47 minutes of CPU each.

First integrator's model deck stopping at ss_hot
   With the drawn core's phase-line loads (45 to 76 fF where the decks had none), the model's
   first-integrator deck stopped at ss_hot in the clean-clone run on 24cc048 with a time step too
   small at p1, 1.67 us into its first run, so the model and agreement benches gave no value at
   that corner. The same deck with KLU taken out ran all three runs and read e+ = 0.0149 % and an
   offset of -2.463 mV, against 0.0147 % and -2.464 mV from the runs that KLU did finish, so the
   deck now uses ngspice's default solver. With it the model bench printed 78.7, 79.9, 79.0 and
   78.5 dB at the four corners.

Decimation filter
-----------------

Unsigned zero and a flow over its budget
   The first version of the planted fault narrowed dsm_dec's ring of partial sums by one bit and
   exposed that ``clear ? '0 : ring[0]`` is unsigned in SystemVerilog: the narrower element was
   zero-extended, every negative partial sum turned positive, and the 65 kHz record's words all
   saturated. The check then took the logarithm of zero and stopped with a traceback, which would
   not count as a catch. The RTL now writes signed zeros (``ACCUMULATOR_WIDTH'(0)``), and the
   check refuses a record with no power with its own message. The check also refused the trace's
   first edges at first, because dsm_ctrl's outputs are unknown until its own reset acts on the
   first falling edge; unknown inputs are now accepted only while the filter is not running. The
   first, direct-form FIR held a 36-sample buffer, 876 flip-flops and 5,697 cells, and its flow
   took 1,161 s of CPU. The transposed form's ring of nine partial sums (64 is 1 modulo 9, so each
   frame moves the sums one slot with no address logic) gives the same words with 527 flip-flops
   and 3,189 cells, and 707 to 729 s. That is still over the few minutes aimed at: pin access runs
   three times at about 110 s each, and the first routing pass leaves about 1,000 violations that
   four more passes clear. A floorplan at 35 % and density 0.45 saved 5 % of the CPU for 28 % more
   die, and was not kept.

Layout
------

Kit generators drawing at the origin
   Every ``sky130::*_draw`` procedure resets the box before drawing, so a device always lands at
   the origin, and each leaves its outline as a FIXED_BBOX property that Magic writes into the
   GDS as a boundary. ``place_device`` draws in a scratch cell and places that by the centre of
   its diffusion, and ``end_cell`` clears the property.

A device a finger after extraction
   Magic writes every finger as a device of its own, which made ota1 100 devices for the
   schematic's 13 and cost the whole-modulator runs about 60 % more CPU (``supply`` at tt read
   0.38 s a cycle against 0.24 s). ``layout/merge_fingers.tcl`` merges parallel fingers of
   Magic's netlist into one device with nf fingers, and the modulator configuration simulates
   that netlist. A first version merged the fingers into one wide device without nf and moved
   the supply current from 185.4 to 196.8 uA, because the kit's models are binned on the width of
   one finger. With nf kept it reads 185.37 uA against 185.39 uA for Magic's own netlist. The
   settle bench at ss_hot and reltol 1e-4, on the first drawn layout, read 0.0475 % on Magic's
   netlist and 0.0507 % on the merged one, because the kit's corner shifts of the threshold scale with the inverse of the
   device width, and the merged device has the schematic's total width. ``integrator1`` signs off
   on Magic's netlist as it is.

MIM capacitance counted twice
   The kit's Magic rules extract the top plate's metal 4 over the metal 3 bottom plate as wiring
   capacitance on top of the MIM model, about 17.8 fF a unit, so C1 and C2 both read 4.7 % high.
   The ratio C2/C1 reads 4.0010, and the settling figures err on the slow side.

Quad without end rows
   The first ota1 had one dummy finger at each end of the quad's rows but none above or below.
   A dummy row of 14 fingers now sits above and below, in the quad's tail-tied well, which took
   the cell from 2,033 to 3,060 um2.

Sink fingers far from a tap
   The stacked sinks were first drawn as rows of 15 um fingers paired around their gate gap, and
   the middle fingers lay more than 15 um from a p-tap (LU.2). The sinks are now rows of 11.25 um
   fingers with a p-tap between each pair of rows, which took ota1 from 3,060 to 5,817 um2. In the
   same script a half width written as ``15 / 2`` was 7 in Tcl's integer arithmetic and put a rail
   0.125 um from a strip's metal (m1.2); it now divides by 2.0.

A failed cell script kept its old layout
   Magic exits with status 0 after a Tcl error in a script, and the layout rule checked only
   that a GDS existed, so a broken script left the last good cell in ``build/layout`` and make
   reported success. The rule now deletes the cell's GDS and .mag before Magic runs.

Notched gate bars in sw2
   The first sw2 had 74 errors in Magic's rules and 15 in KLayout's, all metal 1 spacing. The
   half-size dummy has both strips on vg, so two via pads landed 0.44 um apart on one track, and
   0.24 um gate bars left notches where they met the kit's gate-contact metal on the single
   0.15 um fingers. Metal 1 now fills the space between neighbouring strips of one net, and the
   gate bars are 0.4 um wide.

Metal 3 of one net too close in clkgen
   In the delay columns the nfet and pfet have different lengths, so two metal 3 lines of the
   same net landed 0.2 to 0.3 um apart (met3.2). Such lines are now joined along their track.

Comparator outputs loaded unequally by p1
   In the first comparator, p1's track ran beside outp's cross-axis track, and the precharge
   gate stubs crossed only outn's, so outp had 0.83 fF to p1 and outn 0.44 fF. p1 now has a
   track of its own above the channel, and each output has exactly one decision line beside it
   (0.18 fF to p1 on both, 6.65 and 6.61 fF in all). midn's track was 4 % lighter than midp's,
   because the A fingers of the input pair reach 2.02 um further out; it is now carried on to
   the same length, and the two are within 0.6 %.

Comparator remembering its last decision
   Extracted, the drawn comparator decides from a threshold of -1.50 mV at tt (model bench in the
   clean-clone CI run), where its schematic reads 0.5 uV, and its threshold depends on the decision it holds: -1530.5 uV after
   a 1 and -1489.5 uV after a 0 (a scratch deck outside CI, which halves the second cycle's input
   after a first cycle of +-0.3 V). The 41 uV of hysteresis is above the 10 uV that the
   comparator is to resolve, and the ``phases`` bench, whose +-10 uV pattern now sits about the
   threshold that it finds first, still gets decisions wrong. The held decision lines ran beside
   outp and outn (0.94 fF on the side that the decision favours, 0.27 fF on the other). Moving
   them into a channel of their own, with ground shields in their place, took those couplings
   under 0.01 fF but turned the memory into 115 uV of the opposite sign, so that layout was not
   kept; the drivers of fp and fn, which move 0.5 ns before p1 rises and couple unequally to
   outp and outn, are the next suspect. At the quantizer the offset and the hysteresis are
   shaped by both integrators like quantization error, and the whole-modulator rows are met
   with them; the resolution stays pending.

caps2 without a ground port
   The schematic of caps2 had no ground port, so its dummy units and substrate ring were drawn
   on an unlabelled net, which Magic extracts as an untied substrate. caps2 now has a vss port on
   its ring, as caps1 has.


y2 over 5 Ohm in the first drawn core
   The first wiring of the core gave y2 7.30 Ohm, with every segment in series, mostly from
   1.5 to 2 um metal 4 runs over ota1 and towards ota2. Widening its metal 4 run at y = 148.8 um
   to 3 um shorted y2 to vdd: the run reached a via landing of a vdd strap that climbs from
   metal 4 to the metal 5 ring, and Magic's DRC passed, since the two shapes merged into one.
   LVS found it (port vdd also had y2's devices). The run is now 2.6 um wide and moved down by
   0.4 um, clear of that landing, and the metal 5 and metal 4 legs towards ota2 are 3 um wide,
   which brings y2 to 4.62 Ohm. `layout/dsm.tcl` now writes no cell when a measured track
   reaches 5 Ohm.

ota2's vbpc label on no metal
   ota2's vbpc port label lies 1.6 um below the metal 1 gate bar that carries vbpc, on no
   shape, so the first LVS of the core found vbpc open between bias and ota2. The core now
   connects to the bar itself. The label in `layout/ota2.tcl` is still to be moved
   (``ota2_vbpc_label`` in the pending list).

The core's merged netlist needed before its configuration could extract it
   `signoff/core.toml` names the merged netlist with `extracted`, and signoff refuses a
   configuration whose file is missing, so `make merged` could not extract the core through it.
   The core is extracted through `layout/core_extract.toml`, which lists dsm alone with no
   benches, and the merge follows from that.
