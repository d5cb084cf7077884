Design notes
============

Each note is a design failure met while the modulator was built, with its cause and the fix. The
figures come from the schematic, from the bench named in the note.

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

Thin margin on the NMOS cascode at ss_cold
   The fold node sat at 0.335 V against a mirror node of 0.48 V, 40 mV of margin. A shorter vbnc
   diode (L from 3.3 to 2.5 um) raised it to 108 mV.

Currents off target
   The single-finger bias diode and the 12-finger tail did not match, so the tail ran at
   51.6 uA. The vbp diode was narrowed to 3.4 um against the 4 um tail finger, which gives 59 uA.
   Two bias branches were cut to about 3 uA to bring the bias under its 25 uA budget.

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
   ff_hot. Smaller drivers (about 0.9 ns edges at ss_cold) give 1.35 ns and 0.71 ns.

Reset retiming race
   A single latch on clk would race rst, which is launched on the same falling edge. rst now
   passes a master latch open in phase 2 and a slave open in phase 1, so rsti moves only at the
   start of phase 1.

Second integrator kicking the comparator input
   The whole-modulator tone read 74.5 dB against 83 dB for the ideal loop over the same record,
   with the in-band floor 10 to 20 dB above the ideal one. Saving y2 and bit over 200 cycles showed
   about one decision in ten going the wrong way for y2 up to 15 mV from vagnd. When p2 opened,
   the channel charge of the 3 um virtual-ground switch of integrator 2 landed on vg, and y2
   followed vg through C4, dropping about 17 mV just as the StrongARM evaluated; ota2 needed
   about 3 ns to pull it back. The switch is now 1 um, with a half-size dummy on p2b that takes
   the charge back. Its 1.1 kOhm against C3 still settles within a nanosecond, and the wrong
   decisions left are within 3 mV of vagnd, where the loop shapes them like quantisation noise.

Comparator decisions lost to the time step
   The same 200 cycles also showed decisions wrong for y2 as far as 100 mV from vagnd. With
   ngspice's default trtol of 7, a single 0.46 ns step across the clock edge carried p2, p1, the
   StrongARM, the latch and bit from one state to the next, and the solution landed on either
   stable state of the latch. trtol = 3 in the whole-modulator fixture removed these errors over
   the 184 cycles checked (trtol = 5 did not). It costs about 1.5 times the time steps.

CPU time of a whole-modulator run over its budget
   A whole-modulator run is held to 0.2 s of CPU a clock cycle at tt on one core. With the default
   trtol it cost 0.13 s (``supply``) to 0.15 s (``tone``); with trtol = 3 it costs 0.21 s in the
   CI run of ``tone`` and ``supply``, so the 5,120-cycle tone record takes about 18 minutes and CI
   about 20 minutes on 8 cores. We keep trtol = 3, because the decisions it saves are worth more
   than the 5 % over budget. The clock generator and comparator hold 83 of the 144 MOS devices,
   so a leaner comparator latch and fewer driver stages are the next place to look.

Benches
-------

Supply ramp discharging the references
   The first whole-modulator decks ramped vdd from an operating point at vdd = 0. With vrefp at
   1.3 V, the pfet wells of the feedback switches were forward biased and drew 5 mA through the
   50 Ohm source, and the 100 nF capacitor needed about 5 us (25 cycles) to recover, so ``dc``
   read the references 36 mV low. The decks now start from zero with ``uic``, the reference
   capacitors already charged, and a 200 ns supply ramp.
