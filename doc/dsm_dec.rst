Decimation filter dsm_dec
=========================

dsm_dec turns the modulator's bitstream into 20-bit PCM at 80 kS/s for the speech processor. It
sits beside dsm_ctrl in the clk domain and takes dsm_ctrl's retimed bit and its overload flag. A
sinc^4 CIC stage decimates by 16 to 320 kHz, and one 33-tap linear-phase FIR decimates by 4 and
compensates the CIC's droop. The FIR's taps share one 18 by 18 multiplier. Every register changes
on the falling clk edge, as in dsm_ctrl.

The RTL is ``rtl/dsm_dec.sv``. The FIR's coefficients and the word widths live in the generated
package ``rtl/dsm_dec_coefficients.sv``, which ``benches/dec/coefficients.py`` designs and writes
(``python3 benches/dec/coefficients.py``, about 2 s, deterministic: a rerun rewrites the same file,
and a test checks that).

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Width
     - Notes
   * - clk
     - in
     - 1
     - 5.12 MHz, every register on the falling edge
   * - rst_n
     - in
     - 1
     - low clears every register at once
   * - run
     - in
     - 1
     - low while rst_n or en is low or the standby hold lasts; passes a two-stage synchroniser, and
       the filter restarts its word frame when it rises; overload resets leave it high
   * - bit_in
     - in
     - 1
     - bit_out of dsm_ctrl, 1 for the positive reference
   * - ovl
     - in
     - 1
     - ovl of dsm_ctrl
   * - pcm[19:0]
     - out
     - 20
     - two's complement, bit density 0.5 + m/2 gives m (2^19 - 1) exactly, saturated at
       +-(2^19 - 1), held until the next word
   * - pcm_valid
     - out
     - 1
     - high for one cycle with each new word, every 64 cycles while running
   * - pcm_ovl
     - out
     - 1
     - held with its word, high if ovl was seen in the 64 cycles that end with the word

After run rises, the synchroniser takes two falling edges. The first word comes 64 cycles after
that, from the first four CIC samples and zeros before them, and then one every 64 cycles. The
first word's pcm_ovl covers every cycle since the start. While run is low the filter's registers
are held at zero, except the FIR's partial sums, which are cleared as they pass the ring's head in
the first frame after a start (below). The words after a start are therefore those of a filter
that starts from rest.

Structure
---------

CIC stage
~~~~~~~~~

Each bit enters as +1 or -1. Four integrators, pipelined one stage a cycle, and four combs, run
once every 16 cycles, give the sinc^4 response with a gain of 16^4 = 65,536. Their registers are 18
bits, which hold the output range +-65,536, so the integrators wrap and the combs' differences are
exact. CIC sample m is taken on falling edge 16 m + 15 after the start and equals the sum of the
kernel h[k] (16 ones convolved four times, 61 taps) times bit 16 m + 11 - k.

FIR stage
~~~~~~~~~

Word f is the sum over k = 0 to 32 of c[k] times CIC sample 4 f - 1 - k, rounded half up at bit 16
and saturated at +-524,287. The coefficients are symmetric and sum to 2^19 - 1 = 524,287, so a CIC
sample of m x 65,536 held at every tap gives m (2^19 - 1) exactly. The sum is kept exact until
that single rounding, which is the filter's only rounding noise.

We built the FIR transposed. Nine partial sums of 37 bits, one for each word in progress, sit in a
ring that turns every cycle. A 64-cycle frame is seven turns and one slot, so on phase p of frame G
the ring's head holds word G + (p mod 9) with no address logic at all. Each CIC sample is
multiplied into the partial sums of the words it belongs to in the nine cycles after it arrives,
one tap a cycle:

.. list-table::
   :header-rows: 1

   * - Phases of frame G
     - Sample in the register
     - Taps, in phase order
     - Words served
   * - 0 to 8
     - 4 G - 1, from the last frame
     - 0, 4, 8, ..., 32
     - G (ends on phase 0) to G + 8 (starts on phase 8)
   * - 16 to 24
     - 4 G
     - 27, 31, none, 3, 7, ..., 23
     - G + 7, G + 8, G + 1 to G + 6
   * - 32 to 40
     - 4 G + 1
     - 18, 22, 26, 30, none, 2, 6, 10, 14
     - G + 5 to G + 8, G + 1 to G + 4
   * - 48 to 56
     - 4 G + 2
     - 9, 13, 17, 21, 25, 29, none, 1, 5
     - G + 3 to G + 8, G + 1, G + 2

The word that tap 0 ends on phase 0 is rounded and saturated straight into pcm on the same edge.
On the other 31 phases the multiplier is given a zero coefficient. The generator refuses a tap
count for which this schedule does not close (the taps must be 4 (ring - 1) + 1, a frame must be one
more than a multiple of the ring, and a ring must fit between two samples).

An earlier form of the same arithmetic, direct form with a circular buffer of 36 CIC samples read
through a 36-to-1 multiplexer, passed the same bench with identical words, 33 cycles later. It
needed 876 flip-flops against 527 and took 1,160 s of CPU in the flow against 706 to 729 s (Flow,
below), so it was replaced.

Word widths
~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Register
     - Bits
     - Holds
   * - CIC integrators, combs, sample register
     - 18
     - +-65,536, the CIC's sum of abs(h) (integrators wrap by design)
   * - coefficients
     - 18
     - up to 124,251
   * - FIR partial sums (ring of 9)
     - 37
     - +-65,536 x 758,335 = +-4.97e10, the CIC's full scale times the FIR's sum of abs(c)
   * - pcm
     - 20
     - +-524,287

The FIR's sum of abs(c) is 1.446 times its sum. A full-scale step of the bitstream overshoots by
8.1 % in the FIR, so the word saturates and never wraps. The package's widths are computed by the
generator from the coefficients, and the bench's reference refuses a package whose widths can't
hold its arithmetic.

Response
--------

From the integer coefficients with the CIC, computed by ``benches/dec/decimation.py`` (the bench
prints the same figures from the package):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - passband 0 to 20 kHz, largest deviation from DC
     - 0.0145 dB
   * - least attenuation over every band that folds into 0 to 20 kHz, up to 2.56 MHz
     - 90.97 dB, at 60 kHz
   * - 65 kHz, 100 kHz, 140 kHz
     - 92.4, 93.7, 103.9 dB
   * - 300 kHz, 305 kHz, 340 kHz (the CIC's own bands)
     - 93.9, 104.5, 98.2 dB (the CIC alone: 94.1, 104.6, 98.4 dB)
   * - CIC droop at 20 kHz, compensated by the FIR
     - 0.223 dB
   * - group delay, bit to the word centred on it
     - 291 cycles, 56.84 us

The FIR was designed by a weighted minimax fit (Lawson's iteration on a least-squares fit): the
passband target is the inverse of the CIC's droop with a tolerance of 0.01 dB, and every alias
band is taken at 90 dB with the tolerance scaled by what the CIC leaves there. Bands around
multiples of 320 kHz fall on the FIR's own passband and are the CIC's alone. A sweep of the tap
count with the same targets gave, after rounding to integers:

.. list-table::
   :header-rows: 1

   * - Taps
     - Ripple (dB)
     - Least alias attenuation (dB)
   * - 27
     - 0.040
     - 83.7
   * - 29
     - 0.070
     - 84.8
   * - 31
     - 0.038
     - 83.9
   * - 33
     - 0.015
     - 91.4 (90.97 on the final, finer grid)
   * - 35
     - 0.010
     - 93.9

33 taps is the shortest length with margin on both rows. Past it, the CIC's 94.1 dB at 300 kHz
bounds the figure. The response between 100 and 140 kHz rises to -37 dB, which is allowed: that
band folds into 20 to 40 kHz at the output, outside the passband.

Bench
-----

``tclsh benches/dec.tcl`` is a command bench with no corner, in the configuration
``benches/dec/dec.toml`` that ``make dec`` runs. It runs two Icarus simulations and one Python check:

- ``benches/dec/dsm_dec_tb.sv``: ``model/dsm_model.sv`` with the parameters that its block decks
  measured at tt (``tests/cases/model_tt_parameters.txt``, written by the model bench) and seed 1, dsm_ctrl between the model and dsm_dec as in the chip, run = rst_n
  and en. It logs every falling edge (inputs as dsm_dec sampled them, outputs 1 ns later) and
  counts outputs that move off the falling edge. Its stimulus, 157,635 cycles: a -6 dBFS 2 kHz tone
  (81,920-cycle record after 4,096), -6 dBFS tones at 65 kHz and 305 kHz (20,480-cycle records),
  the model's input stepping from -0.5 to 1.05 of full scale for 1 ms and back, full-scale steps
  of the bitstream itself (zeros, ones, zeros, 2,048 cycles each, forced at dsm_dec's input), en
  low for 100 cycles and rst_n pulsed low between two clock edges.
- ``benches/dec/check.py`` computes every output of every edge from the coefficient package with
  its own arithmetic (``benches/dec/decimation.py``: the CIC as a convolution with its 61-tap
  kernel, the FIR as a direct-form sum, Python integers, the RTL's timing as stated above) and
  counts each edge whose pcm, pcm_valid or pcm_ovl differs. It checks that words come exactly 64
  cycles apart except across a restart, measures the SNDR of the bits and of the words over the
  same 2 kHz record with ``benches/spectrum.py``, the group delay from the tone's phase in both,
  the rounding error of each word against its exact value, the level at 15 kHz of the two alias
  tones, and the sign of every settled word in the steps. It counts a failure for every edge that
  differs, every word that breaks the 64-cycle period, every word of the wrong sign, an alias tone
  above -86 dBFS, a rounding margin under 20 dB, and a step that flagged no overload or a forced
  step that saturated no word (either would leave a check untested).
- ``benches/dec/dsm_dec_reset_tb.sv`` counts unknown outputs from power-up with unknown inputs,
  through rst_n asserted with the clock stopped, random bits with a drop of run, and rst_n again
  off the clock edges. It stops with an error if fewer than 50 words came out.

``failures`` is the testbench's count plus the check's. A simulation that does not finish, a log
that is garbled or missing, or a record with no power ends the bench with a non-zero exit.

Figures of the ``make dec`` run on commit 0726d8f (23.8 s of CPU, one core):

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - failures
     - 0
     - dec_bench, 0
   * - unknown_outputs
     - 0
     - dec_reset, 0
   * - words compared with the reference, mismatched
     - 2,459, 0
     -
   * - sndr_bits_db, sndr_pcm_db
     - 79.045, 79.052 dB
     -
   * - sndr_loss_db
     - -0.0068 dB
     - dec_sndr_loss, within +-0.2 dB
   * - ripple_db
     - 0.0145 dB
     - dec_ripple, at most 0.05 dB
   * - alias_db
     - 90.97 dB (at 60 kHz)
     - dec_alias, at least 80 dB
   * - tone_65k_dbfs, tone_305k_dbfs
     - -95.25, -103.46 dBFS
     - held by failures, at most -86
   * - rounding_margin_db
     - 40.87 dB
     - held by failures, at least 20
   * - group_delay_us (measured), group_delay_design_us
     - 56.85, 56.84 us
     -
   * - words flagged by pcm_ovl from the 1 ms step's start to a filter delay after its end
     - 73
     -
   * - largest word in the model's step
     - 1.0000 of full scale
     -
   * - saturated words in the steps
     - 14
     -

The PCM's SNDR sits within 0.007 dB of the bitstream's, so neither the alias bands nor the
rounding (40.9 dB under the modulator's in-band noise) costs anything measurable. The alias tones
are read on records of 320 words, where the modulator's own noise in the three bins of a 15 kHz
lobe comes to about -98 dBFS. The 305 kHz tone, -110.5 dBFS by the response, reads at that
noise, and the 65 kHz tone, -98.4 dBFS by the response, reads 1.9 dB above it. In the model's step,
dsm_ctrl's overload resets every 70 cycles keep the bit density near 0.95, so the words stay
under full scale, and the forced steps are what drive saturation.

The SNDR of 79.05 dB is the model with its parameters at tt and seed 1 on this bench's record.
Only the difference between bits and words is judged here.

Flow
----

``tclsh benches/flow.tcl dsm_dec`` (the script now takes the design as its argument, dsm_ctrl by
default) runs the stock ORFS flow on sky130hd with ``flow/dsm_dec.mk`` and ``flow/dsm_dec.sdc``,
then OpenSTA on the routed block at the slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V)
libraries with a 5 % derate, and power at typical (tt, 25 C, 1.80 V) with the clock at 5.12 MHz.
For power, bit_in is taken to toggle in half the cycles, as a converting modulator's bit does, and
every other input to be held; OpenSTA carries that activity through the logic and registers. The
ring of partial sums shifts every cycle, so the sequential part is a third of the power.

dsm_dec's flow reads the RTL through slang (``SYNTH_HDL_FRONTEND = slang``), for its package. bit_in
and ovl are constrained as launched by dsm_ctrl on the falling edge and taken on the next one, run
and rst_n as asynchronous (20 ns bound, no hold), and the outputs as sampled on the next rising
edge.

Figures of the same ``make dec`` run:

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
     - Row
   * - route_violations
     - 0
     - dec_route, 0
   * - slack_slow_ns, worst setup or hold, 5 % derate
     - 0.478 ns
     - dec_slack_slow, at least 0
   * - slack_fast_ns
     - 0.106 ns
     - dec_slack_fast, at least 0
   * - die_area_um2 (45 % utilisation)
     - 79,245 um^2 (281.5 um square)
     -
   * - cell_area_um2, every instance but fillers
     - 38,630 um^2
     -
   * - power_uw at typical, 5.12 MHz
     - 315.2 uW (sequential 38 %, clock tree 32 %, logic 30 %)
     -
   * - power_bit_in_activity
     - 0.5 transitions a cycle on bit_in, 0 on the other inputs
     -
   * - CPU of the bench (user + system)
     - 728.6 s, 7.5 minutes of wall time with NUM_CORES = 2
     -

Synthesis gives 3,189 cells, 527 of them flip-flops (dfrtn_1) and 750 full and half adders. The
slack is a hold figure at both corners, between neighbours in the ring of partial sums, which
shift every cycle. The worst setup slack is 13.7 ns at the slow corner, on the 20 ns bound of
rst_n to the registers' resets. The worst clocked path, 84.8 ns, is pcm's half cycle to the
rising edge; the multiplier's path between falling edges has more.

The CPU is far over the few minutes aimed at. Pin access runs three times (global route, detailed
route, and the detailed route again after one antenna repair), about 110 s each, and the first
detailed-route pass leaves about 1,000 violations, mostly met1 shorts, which four more passes
clear.
What was tried, each a whole flow run:

.. list-table::
   :header-rows: 1

   * - Run
     - Cells after synthesis
     - CPU (user + system)
     - Die
     - Slack slow, fast
   * - direct-form FIR, 45 % utilisation, density 0.6
     - 5,697
     - 1,128 + 33 s
     - 130,588 um^2
     - 0.541, 0.131 ns
   * - transposed FIR, 45 %, 0.6
     - 3,189
     - 686 + 20 s
     - 79,225 um^2
     - 0.468, 0.101 ns
   * - transposed FIR, 35 %, 0.45
     - 3,189
     - 650 + 21 s
     - 101,690 um^2
     - 0.469, 0.101 ns

Synthesis alone was also tried with ABC's area script (3,313 cells, 2 % less area) and without
the platform's full and half adder cells (4,254 cells, 16 % more area); neither was taken to a flow
run. The floorplan stays at 45 % and 0.6: more room saved 5 % of the CPU for 28 % more die.

dsm_ctrl through the generalised script (``signoff sim signoff/dsm.toml flow --corner tt``, 84 s of
CPU) prints the same figures as before: 0 route violations,
0.852 ns slow and 0.225 ns fast, and now also a die of 3,600 um^2, 1,008.5 um^2 of cells and
6.947 uW.

Planted fault
-------------

``tests/faults/dsm_dec_accumulator_short.patch`` declares the ring of partial sums one bit
narrower than ACCUMULATOR_WIDTH. A partial sum of a full-scale input then passes 2^35 and wraps to
the opposite sign (the largest partial sum of a steady full-scale input is 1.081 of full scale).
In ``benches/dec/dec.toml`` it fails ``spec:dec_bench``. In the ``make dec`` run above signoff's
fault check applied it to a copy and the bench read 5,576 failures (22.3 s of CPU). On an earlier
parameter set, applied by hand, 84 words differed from the reference and 72 settled words of the
forced steps had the wrong sign, while the other rows read as in the clean run.

The first version of this fault, on the same line, exposed that ``clear ? '0 : ring[0]`` is an
unsigned expression in SystemVerilog: the narrower ring element was zero-extended, every negative
partial sum turned positive, and the 65 kHz record's words all saturated, so that ``check.py``
took the logarithm of zero and stopped with a traceback, which is no catch. The RTL now writes
signed zeros (``ACCUMULATOR_WIDTH'(0)``), harmless at the real widths but no longer fragile, and
``check.py`` refuses a record with no power with its own message and exit status 2.

Datasheet curves
----------------

``doc/plots_dec.py`` draws the response (whole range with the alias bands shaded, and the
passband) and the PCM spectrum of the 2 kHz record beside the bitstream's, from the files that the
bench writes into its run folder (``response.txt``, ``spectrum.txt``). It needs matplotlib, which
``doc/plots.py`` uses too and which ``.ci/run`` does not install. ``make dec`` redraws them after
its run, and the committed ``doc/dsm_dec_response.png`` and ``doc/dsm_dec_spectrum.png`` come from
the ``make dec`` run on commit 0726d8f.

Tests
-----

``tests/test_dec.py`` (44 tests, about 7 s) covers the package reader (each kind of damaged package
refused), the design script (it rewrites the committed package exactly, and refuses tap counts
the ring can't schedule), known answers of the reference (steady densities of 1, 0, 0.5, 0.75 and
0.25 giving +-524,287, 0, 262,144 and -262,143, the word timing after the synchroniser, saturation
without wrap, the group delay of a flipped bit, the overload flag's word, a restart from rest), the
check's measurements (a tone's phase delay, a -6 dBFS lobe, white noise in band, silent words
refused) and a whole synthetic run: the ideal loop's bits through the reference, judged clean,
then with one word negated (one mismatch), one unknown output, and each kind of garbled log or
record list refused.

