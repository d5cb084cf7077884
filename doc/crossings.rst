Crossing runs
=============

The four sign-off corners do not cover every crossing that the specification's ranges allow. Each
block's shortest bench was therefore run once outside CI at three more corners, with
``signoff sim`` on a copy of ``signoff/dsm.toml`` that adds them. The figures in the first table
below come from the schematic. The runs were repeated once ota1, caps1 and sw1 were drawn, and the
last section gives those.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - MIM capacitors
   * - fast and hot at low supply
     - ff
     - 1.62 V
     - 70 C
     - high
   * - slow and cold, passives low
     - ss
     - 1.62 V
     - 0 C
     - low
   * - slow and cold at high supply
     - ss
     - 1.98 V
     - 0 C
     - high

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Limit or budget
     - ff, 1.62 V, 70 C
     - ss, 0 C, caps low
     - ss, 1.98 V, 0 C
   * - settle, error_pct
     - at most 0.1 %
     - 0.033
     - 0.046
     - 0.025
   * - ota_dc, gain_min_db
     - at least 60 dB
     - 61.7
     - 65.8
     - 67.2
   * - ota_dc, sat_margin_min_mv
     - at least 50 mV
     - 52.2
     - 108.1
     - 128.4
   * - loop1, pm_deg
     - at least 60 deg
     - 74.1
     - 73.4
     - 76.0
   * - loop2, pm_deg
     - at least 60 deg
     - 87.3
     - 92.2
     - 86.2
   * - phases, gap_min_ns
     - at least 1 ns
     - 1.59
     - 2.15
     - 1.35
   * - phases, delay_min_ns
     - at least 0.5 ns
     - 1.14
     - 1.44
     - 0.91
   * - phases, decision_max_ns
     - within 40 ns
     - 3.01
     - 4.79
     - 3.22
   * - switches, phase2_max_ohm
     - at most 250 Ohm (ss_hot)
     - 174
     - 214
     - 253
   * - switches, midrail_max_kohm
     - at most 5 kOhm (ss_cold)
     - 0.66
     - 4.70
     - 0.62

Every row holds. Two figures sit close to their limits: the OTA gain and the least saturation
margin at fast and hot with 1.62 V, where the output swing reaches the cascodes' headroom. The
vrefp gate reads 253 Ohm at slow and cold with 1.98 V, because its n-well sits at the higher
supply; its 250 Ohm budget is set at ss_hot, where it reads 175 Ohm, and ``settle`` holds at
0.025 % there.

The ``phases`` rows come from the clock generator whose complements switch beside their signals,
run again on the same copy of the configuration. The serial chain it replaced read 1.84, 2.70
and 1.77 ns of gap at these corners. Gates are fastest at ff, 1.98 V and 0 C, which ``phases``
reaches by itself, because at ff_hot it runs its transient a second time at 0 C. There it reads
1.07 ns of gap (p1 rising after p2 falls) and 1.21 ns the other way, with p1d falling 0.90 ns after
p1 and p2d 0.75 ns after p2.

The design review also asks for the whole-modulator ``dc`` bench at slow and cold with 0.05 V
added to its inputs, where the mid-rail input gate is weakest. At ss_cold with inputs of 0.05,
0.21 and -0.11 V the corrected 100-cycle mean tracked within 0.23 % of span (limit 1 %).

Not run: ``phases`` and ``switches`` with the devices in mismatch.

With the first integrator drawn
-------------------------------

The same three corners were run again with ota1, caps1 and sw1 simulated from their extracted
layouts (ota1 and sw1 with their fingers merged), on the same copy of the configuration.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Limit or budget
     - ff, 1.62 V, 70 C
     - ss, 0 C, caps low
     - ss, 1.98 V, 0 C
   * - settle, error_pct
     - at most 0.1 %
     - 0.052
     - 0.058
     - 0.040
   * - settle, e_difference_pct
     - under 0.05 %
     - 0.042
     - 0.046
     - 0.028
   * - loop1, pm_deg
     - at least 60 deg
     - 73.6
     - 73.0
     - 75.0
   * - loop1, ugf_mhz
     -
     - 28.4
     - 37.6
     - 34.1

Every row holds. ``ota_dc`` and ``switches`` are DC benches and read the same figures as on the
schematic, because the merged netlists hold the schematic's devices and only add capacitance.
The difference of the two settling errors is the closest figure to its budget, at 0.046 % with
the capacitors low at slow and cold.

With every cell drawn
---------------------

The three corners were run again with all nine cells simulated from their extracted layouts (the
MOS cells with their fingers merged), the floorplan's wire loads between them and ota1's 0.1 pF
output load in caps1, on the same copy of the configuration.

.. list-table::
   :header-rows: 1

   * - Bench, figure
     - Limit or budget
     - ff, 1.62 V, 70 C
     - ss, 0 C, caps low
     - ss, 1.98 V, 0 C
   * - settle, error_pct
     - at most 0.1 %
     - 0.021
     - 0.015
     - 0.013
   * - settle, e_difference_pct
     - under 0.05 %
     - 0.013
     - 0.013
     - 0.000
   * - loop1, pm_deg
     - at least 60 deg
     - 69.5
     - 71.0
     - 73.9
   * - loop1, ugf_mhz
     -
     - 29.2
     - 39.6
     - 35.2
   * - loop2, pm_deg
     - at least 60 deg
     - 85.7
     - 90.4
     - 84.6
   * - loop2, ugf_mhz
     -
     - 20.6
     - 29.4
     - 24.4

Every row above holds. ``ota_dc`` and ``switches`` are DC benches and were not repeated.
``phases`` was repeated and printed no figure at any of the three corners, nor at tt: the drawn
comparator's decisions on its +-10 uV pattern go wrong, because its threshold moves by 41 uV
with the decision it holds (design notes, Comparator remembering its last decision), and the
bench voids its timing figures when a decision edge is missing. The clock generator's own
margins on its extracted netlist come from the ``phases`` runs made before the comparator was
drawn, 1.36 ns of gap or more at tt, ss_cold and ff_hot with its 0 C rerun, and inside the
modulator from the measurement in ``signoff/pending`` (row clock_margins_in_modulator).
