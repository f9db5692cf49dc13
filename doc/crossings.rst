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

All rows come from one ``make crossings`` run on revision c00bba7 (``signoff run -j 6``, 523 s wall, 49 CPU
minutes, run beside other simulations), except stress_1v8 at the two crossings at 1.98 V and -20 C, which was run
again on the circuits of revision 6f7ae1e with ``signoff sim crossings/vpp_crossings.toml stress`` once 20 fF held
the comparator's refoff node (design failures). Revision 6f7ae1e differs from c00bba7 in that capacitor and in the
regulation bench's light-load window, which opens at 4 us since then; the highest VPP at 10 uA below comes from
the 2 us window and can hold the first burst after the preset. ready_latch, phase_held and other_phase hold at
every crossing.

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
     - 3.265
     - 3.267
     - 3.266
     - 3.274
     - 3.262
     - 3.270
   * - ramp, us (at most 4)
     - 1.19
     - 2.09
     - 1.41
     - 0.83
     - 2.71
     - 0.85
   * - VPP lowest, V, 10 / 200 / 500 uA (at least 3.168)
     - 3.252 / 3.242 / 3.229
     - 3.252 / 3.240 / 3.240
     - 3.251 / 3.243 / 3.230
     - 3.252 / 3.244 / 3.233
     - 3.252 / 3.242 / 3.227
     - 3.251 / 3.241 / 3.230
   * - VPP highest, V, 10 / 200 / 500 uA (at most 3.432)
     - 3.323 / 3.284 / 3.298
     - 3.305 / 3.288 / 3.275
     - 3.341 / 3.283 / 3.284
     - 3.360 / 3.306 / 3.296
     - 3.334 / 3.277 / 3.268
     - 3.337 / 3.293 / 3.301
   * - ripple at 500 uA, mV (at most 120)
     - 69.3
     - 35.4
     - 53.4
     - 62.8
     - 40.7
     - 71.3
   * - efficiency at 200 uA, % (at least 35)
     - 45.7
     - 55.6
     - 55.4
     - 45.8
     - 54.9
     - 45.2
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
     - **2.010**
     - 1.665
     - 1.639
     - 1.998
     - 1.691
     - 1.998
   * - v5_stress, V (at most 5.5)
     - 4.07
     - 3.27
     - 3.08
     - 3.45
     - 2.68
     - 3.32
   * - bias_stability, deg (at least 45)
     - 70.0
     - 65.9
     - 66.6
     - 70.1
     - 71.9
     - 63.8
   * - startup, ns (at most 100)
     - 67.0
     - 76.9
     - 63.5
     - 51.7
     - 85.0
     - 51.0
   * - pump_current, uA (at least 500)
     - 1576
     - 1001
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
     - 1.25
     - 1.83
     - 1.44
     - 1.04
     - 2.20
     - 0.94

Findings
--------

Every row but stress_1v8 is met at every crossing. The slowest ramp (2.71 us) and the lowest VCO frequencies
(43.3 and 16.3 MHz) come with low resistors and high capacitors at ss, 1.62 V and -20 C, as the VCO current
follows 1/R and its period follows C. The highest VPP (3.360 V) comes at ff, 1.98 V and -20 C at 10 uA, and the
lowest dead time (0.94 ns) at ff, 1.98 V and 85 C with high resistors and low capacitors.

stress_1v8 is met at five crossings (at most 1.998 V) and missed at ss, 1.98 V and -20 C (2.0095 V). There the
final driver outputs rise up to 29 mV above vdd as the 240 um PMOS of each driver turns off, since at that
crossing its channel charge goes into the output node rather than back to vdd. Slower turn-off edges let the
outputs float at start-up (up to 2.41 V) and a wider holding PMOS changed nothing, so the case is listed in
``signoff/pending`` (design review, row 31). At the same crossing the comparator's second-stage output o2
reaches 2.009 V at a trip, and the inner node of the clock generator's NOR stack 2.003 V, because its holder,
gated by k1n, turns on late when the transistors are slow. The comparator's switch-over node refoff, added with
design review row 32, was pulled 43 mV under vss at en rising here (2.023 V) and 26 mV at ff, 1.98 V and -20 C
(2.006 V) until it got 20 fF (row 40). The vcoctl bias detector was found earlier to have only 60 mV of margin at
this crossing (design review, row 24); that was not measured again.
