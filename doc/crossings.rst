Crossings
=========

The locked corners pair the slow process with low supply and cold, and the fast process with high supply and
heat. The crossings take the other pairings of the specification's ranges, and pair the passives against the
transistors. They are run by ``make crossings`` (``signoff run crossings/vpp_crossings.toml``), outside CI, with
the pump extracted as in CI. Each row holds the specification's limit or the project's own. Regulation is run
at 10, 200 and 500 uA on nominal devices, without mismatch samples.

.. list-table::
   :header-rows: 1

   * - Crossing
     - Process
     - vdd
     - Temperature
     - Resistors
     - Capacitors
   * - ss_1v98_m20
     - ss
     - 1.98 V
     - -20 C
     - high
     - low
   * - ss_1v62_85
     - ss
     - 1.62 V
     - 85 C
     - high
     - low
   * - ff_1v62_85
     - ff
     - 1.62 V
     - 85 C
     - low
     - high
   * - ff_1v98_m20
     - ff
     - 1.98 V
     - -20 C
     - low
     - high
   * - ss_1v62_m20_rlow_chigh
     - ss
     - 1.62 V
     - -20 C
     - low
     - high
   * - ff_1v98_85_rhigh_clow
     - ff
     - 1.98 V
     - 85 C
     - high
     - low

Results
-------

All rows but stress_1v8 come from one ``make crossings`` run on revision fe230f1 (934 s wall, 61 CPU minutes
with ``-j 4``). The stress row was run again on revision 3d4b58c, which adds the clock generator's gate
capacitors, with ``signoff sim crossings/vpp_crossings.toml stress`` at all six crossings; the first run's
figures are in brackets.

.. list-table::
   :header-rows: 1

   * - Row (limit)
     - ss 1.98 V -20 C
     - ss 1.62 V 85 C
     - ff 1.62 V 85 C
     - ff 1.98 V -20 C
     - ss 1.62 V -20 C R low C high
     - ff 1.98 V 85 C R high C low
   * - function, V (3.168 to 3.432)
     - 3.266
     - 3.267
     - 3.266
     - 3.279
     - 3.263
     - 3.270
   * - ramp, us (at most 4)
     - 1.15
     - 1.98
     - 1.31
     - 0.81
     - 2.49
     - 0.83
   * - VPP lowest, V, 10 / 200 / 500 uA (at least 3.168)
     - 3.253 / 3.243 / 3.231
     - 3.252 / 3.242 / 3.230
     - 3.252 / 3.243 / 3.232
     - 3.252 / 3.245 / 3.234
     - 3.253 / 3.243 / 3.230
     - 3.251 / 3.242 / 3.231
   * - VPP highest, V, 10 / 200 / 500 uA (at most 3.432)
     - 3.309 / 3.291 / 3.295
     - 3.286 / 3.289 / 3.267
     - 3.295 / 3.283 / 3.285
     - 3.318 / 3.306 / 3.297
     - 3.292 / 3.277 / 3.269
     - 3.309 / 3.293 / 3.283
   * - ripple at 500 uA, mV (at most 120)
     - 63.4
     - 36.4
     - 53.4
     - 62.6
     - 39.0
     - 52.5
   * - efficiency at 200 uA, % (at least 35)
     - 47.3
     - 56.9
     - 56.3
     - 45.8
     - 56.2
     - 45.3
   * - vco_fast, MHz (at least 40)
     - 62.5
     - 51.9
     - 56.3
     - 65.6
     - 43.3
     - 69.0
   * - vco_target, MHz (15 to 28)
     - 21.1
     - 19.5
     - 20.4
     - 21.4
     - 16.3
     - 20.9
   * - stress_1v8, V (at most 2.0)
     - **2.043** (2.074)
     - 1.720 (1.724)
     - 1.655 (1.679)
     - **2.014** (2.049)
     - 1.668 (1.708)
     - **2.022** (2.042)
   * - v5_stress, V (at most 5.5)
     - 4.13
     - 3.28
     - 3.01
     - 3.31
     - 3.53
     - 3.19
   * - bias_stability, deg (at least 45)
     - 78.7
     - 72.3
     - 71.6
     - 77.0
     - 77.6
     - 71.4
   * - startup, ns (at most 100)
     - 65.5
     - 82.6
     - 53.5
     - 50.2
     - 71.4
     - 56.9
   * - pump_current, uA (at least 500)
     - 1576
     - 1002
     - 1349
     - 2107
     - 1070
     - 1772
   * - divider_trip, V (3.25 to 3.265)
     - 3.2572
     - 3.2572
     - 3.2571
     - 3.2572
     - 3.2571
     - 3.2572
   * - dead_time, ns (at least 0.3)
     - 0.65
     - 0.94
     - 0.63
     - 0.45
     - 0.94
     - 0.51

ready_latch, phase_held and other_phase hold at every crossing.

Findings
--------

Every row but stress_1v8 is met at every crossing. The slowest ramp (2.49 us) and the lowest VCO frequencies
(43.3 and 16.3 MHz) come with low resistors and high capacitors at ss, 1.62 V and -20 C, as the VCO current
follows 1/R and its period follows C. The highest VPP (3.318 V) and the lowest dead time (0.45 ns) come at ff,
1.98 V and -20 C.

stress_1v8 is missed at the three crossings at 1.98 V, by 14 to 43 mV. At ss, 1.98 V and -20 C the inner node
of a NOR stack in the clock generator's dead-time logic rises to 2.04 V on the first pump edge, the comparator's
ready latch stack node reaches 2.01 V, and the driver outputs rise 30 mV past vdd while their split gates dip
7 mV below vss. The same mechanisms show at ff, the locked corner at 1.98 V, where the row is listed as
unmet. The crossing at ss, 1.98 V and -20 C also showed two mechanisms that no locked corner shows: the vcoctl
load nodes fell before its output device conducted and pulled vctl to -34 mV, and the release of the bias OTA's
output hold lifted od to 2.03 V. Both were mended (a vctl hold and a dummy on od), and this crossing's stress run
is their cover. The vcoctl bias detector has only 60 mV of margin at the same crossing (design review, row 24).

Not run at the crossings: the idle current (a typical-corner row), the stretch rows, the pump_wells, enable and
re-enable benches, and mismatch samples.
