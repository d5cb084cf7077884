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
