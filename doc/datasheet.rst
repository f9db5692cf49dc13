retunedpump VPP generator
=========================

retunedpump lifts the 1.8 V core supply of a CMOS image sensor on SKY130 to a regulated 3.3 V rail (VPP) for
the row drivers and the pixel transfer-gate lines. The rail is switched on for each readout burst, so it is
built to ramp fast: a two-stage cross-coupled charge pump on MIM capacitors is clocked by a current-starved
ring VCO that runs above 40 MHz while VPP is low and slows to about 20 MHz as VPP nears target, where the pump
is most efficient. A level detector stops the pump clock while VPP is above its trip point of 3.257 V. The
technique is variable pumping frequency, after An Energy Efficient VPP Generator using a Variable Pumping Clock
Frequency for Mobile DRAM (Kim, Lee, Park and Kim, Journal of the Institute of Electronics Engineers of Korea,
SD, 2010; sections II and III).

Block diagram
-------------

::

           vref (1.2 V) -------------------------------------------------+
             |                                                           |
   vpp_bias: I_ref = (2/3) vdd / R     vpp_comp <-- tap (7/19 vpp)   vpp_vcoctl <-- tap_hi (8/19 vpp)
   vref_f, one-shot kick on en          | run, ready, valid            | vctl
                                        v                              v
                    +----------- vpp_vco ------> vpp_clkgen -------> vpp_pump ------+---> vpp
                    |  run stops the ring  clk   holds the phase   phi1p/n phi2p/n  |
                    +---------------------------------------- vpp_divider (19 units) +

=========== ============================================================================================
Cell        Function
=========== ============================================================================================
vpp_bias    V-to-I converter, I_ref = (2/3) vdd / R (about 5 uA), so the VCO current follows vdd; the
            filtered reference vref_f; a one-shot kick of the mirror gate line on en rising
vpp_divider nineteen res_high_po units with MIM compensation; tap at 7/19 (trip at VPP = 3.257 V) and
            tap_hi at 8/19 for the VCO control
vpp_comp    two-stage comparator with an NMOS pair at 1.2 V, hysteresis, the valid delay and the ready latch
            (the pair's tap input is held on vref_f until the tails have started)
vpp_vcoctl  maps tap_hi to the VCO control: full boost below about 2.5 V, none above about 3.2 V
vpp_vco     five current-starved stages, one a NAND on run, so the ring stops in a fixed state
vpp_clkgen  latch that holds the pump phase while run or valid is low, non-overlap and tapered predrivers
vpp_pump    four final drivers, four 50 pF MIM flying capacitors, two cross-coupled stages of 5 V switches in
            isolated wells with well selectors (drawn in Magic)
=========== ============================================================================================

Ports
-----

========= ========= ================ =======================================================================
Port      Direction Level            Function
========= ========= ================ =======================================================================
vdd, vss  supply    1.62 to 1.98 V   core supply and ground
vref      input     1.2 V            reference, MOS gates and the vref_f filter only, no DC current
en        input     1.8 V logic      high runs the generator; low stops every block with no bias current and
                                     parks the final drivers in the phase they held
vpp       output    3.3 V            regulated rail
ready     output    1.8 V logic      set at the first detector trip after valid, cleared by en low
========= ========= ================ =======================================================================

Operating conditions
--------------------

=========================== ======================== ======================================================
Quantity                    Range                    Note
=========================== ======================== ======================================================
Supply vdd                  1.62 to 1.98 V
Temperature                 -20 to 85 C
Reference vref              1.2 V                    benches feed it through 10 kOhm
Load on VPP                 1 nF and 10 to 500 uA    up to 2 mA in the model, and in the comparison below
=========================== ======================== ======================================================

The corners of the sign-off run are tt (1.8 V, 27 C), ss (1.62 V, -20 C, resistors high, capacitors low) and ff
(1.98 V, 85 C, resistors low, capacitors high). The other pairings of the ranges are the crossings, run outside
CI (see Crossings).

Electrical characteristics
--------------------------

The figures below come from the CI run of revision 833809c (``.ci/run`` on a clean clone, 2026-12-24), at the
three corners. Every bench that holds the pump simulates the drawn pump as extracted (capacitance only, parallel
fingers merged) beside the other blocks' schematics; a figure marked schematic comes from a block bench without
the pump. min and max are the extremes over the corners, with the corner that gave them. The VPP window rows
take the worst of their two loads at each corner.

.. list-table::
   :header-rows: 1
   :widths: 30 16 10 8 10 6 12 10

   * - Parameter
     - Conditions
     - min
     - typ (tt)
     - max
     - Unit
     - Limit
     - Source
   * - VPP after the ramp (function)
     - 1 nF, 200 uA
     - 3.265 (ss)
     - 3.268
     - 3.278 (ff)
     - V
     - 3.168 to 3.432
     - extracted pump
   * - Ramp, 0 V to within 2 % of final
     - 1 nF, 200 uA
     - 0.80 (ff)
     - 1.27
     - 2.94 (ss)
     - us
     - at most 4
     - extracted pump
   * - VPP low, mean less 3 sigma of 8 samples
     - 10 and 500 uA
     - 3.210 (ss)
     - 3.216
     - 3.220 (ff)
     - V
     - at least 3.168
     - extracted pump
   * - VPP high, mean plus 3 sigma of 8 samples
     - 10 and 500 uA
     - 3.322 (ss)
     - 3.322
     - 3.362 (ff)
     - V
     - at most 3.432
     - extracted pump
   * - Ripple, peak to peak
     - 500 uA
     - 28.1 (ss)
     - 63.3
     - 63.3 (tt)
     - mV
     - at most 120
     - extracted pump
   * - Efficiency, all supply current
     - 200 uA
     - 44.1 (ff)
     - 50.4
     - 54.5 (ss)
     - %
     - at least 35
     - extracted pump
   * - Pump current at 3.3 V
     - 18 MHz clock
     - 879 (ss)
     - 1508
     - 2135 (ff)
     - uA
     - at least 500
     - extracted pump
   * - VCO frequency, VPP at 0 V
     - 
     - 47.3 (ss)
     - 58.3
     - 65.9 (ff)
     - MHz
     - at least 40
     - schematic
   * - VCO frequency, VPP at 3.3 V
     - 
     - 16.8 (ss)
     - 20.3
     - 21.2 (ff)
     - MHz
     - 15 to 28
     - schematic
   * - Start-up, en to the first full pump clock
     - VPP at 0 V
     - 52.1 (ff)
     - 59.3
     - 83.3 (ss)
     - ns
     - at most 100
     - extracted pump
   * - Divider trip point
     - 
     - 3.2572 (ff)
     - 3.2572
     - 3.2572 (ss)
     - V
     - 3.25 to 3.265
     - schematic
   * - Bias loop phase margin
     - loop break (Tian)
     - 66.8 (ff)
     - 68.0
     - 69.5 (ss)
     - deg
     - at least 45
     - schematic
   * - Dead time of a final driver
     - 
     - 1.09 (ff)
     - 1.34
     - 1.89 (ss)
     - ns
     - at least 0.3
     - schematic
   * - Largest voltage on a 1.8 V device
     - ramp at 10 uA into regulation
     - 1.689 (ss)
     - 1.826
     - 1.994 (ff)
     - V
     - at most 2.0
     - extracted pump
   * - Largest voltage on a 5 V device
     - same run
     - 3.21 (tt)
     - 3.21
     - 3.65 (ss)
     - V
     - at most 5.5
     - extracted pump
   * - Mean substrate current, ramp
     - 10 uA
     - 0.15 (tt)
     - 0.15
     - 0.49 (ff)
     - uA
     - at most 5
     - extracted pump
   * - VPP peak after en rises
     - VPP preset 3.26 and 3.33 V
     - 3.330 (tt)
     - 3.330
     - 3.330 (ff)
     - V
     - at most 3.432
     - extracted pump
   * - Model ramp against transistors
     - 
     - 0.3 (tt)
     - 0.3
     - 8.2 (ss)
     - %
     - at most 15
     - model
   * - Idle supply current, no load
     - 20 us of limit cycles
     -
     - 68.9
     -
     - uA
     - at most 80 (tt)
     - extracted pump
   * - Stretch: ramp against a fixed 20 MHz clock
     - 
     -
     - 0.530
     -
     - 
     - at most 0.75 (tt)
     - extracted pump
   * - Stretch: ramp energy against a fixed 20 MHz clock
     - 
     -
     - 1.0004 (missed)
     -
     - 
     - at most 1.0 (tt)
     - extracted pump

Every row is met at the three corners but the stretch energy row, which gates nothing and read 1.0004 (0.965
before the clock generator's longer dead time; see the README). stress_1v8 holds at 1.994 V at ff, and at one
crossing of the specification's ranges it is still missed (see Crossings). The pump's locked row runs on the
same netlists in a project row of the generator (the pump current above), since signoff cannot judge a bench
that holds the schematic-only well cell against a drawn configuration.

The limit cycle at tt and 500 uA has two modes, so its ripple depends on numerical detail: the CI run of
revision 833809c read 63.3 mV (64.2 mV in that of 48bf312, the same circuits), that of revision 622a2e7,
before the clock generator was reworked, read 46.6 mV, and a run of revision 461b1e5, whose extraction listed
the same capacitors in another order, read 61.2 mV. Mismatch samples at tt fell in both modes (46 to 64 mV in
the run of 622a2e7). Both are well within the limit, and the ripple row takes its worst corner.

Idle current by block
---------------------

The idle bench reads each block's own supply current through a 0 V source (the top level's cell vpp_core has
one supply port per block, and vpp_gen ties them all to vdd) and averages it over the same whole limit cycle as
the total. The divider draws from VPP, so its current is referred to vdd by the ideal ratio of 3 of the
two-stage pump, and what the pump draws beyond that is its own loss in the bursts. The figures below are from
the idle run of revision 38b3865 at tt (run folder ``/tmp/runs/idle/c1/idle``, extracted pump), which removed the
static current of the vcoctl's vctl hold. The CI run above predates that change.

======================================================== ================ ================
Block                                                    Current at tt    Budget
======================================================== ================ ================
vpp_bias, with the copies of I_ref it sources            20.1 uA          7 uA
vpp_comp, with its valid timer                           14.0 uA          15 uA
vpp_vcoctl                                               15.5 uA          12 uA (vcoctl 2, I_lo 10)
vpp_vco                                                  5.9 uA           5 uA
vpp_divider through the pump (3 x 1.99 uA)               6.0 uA           6 uA
vpp_pump beyond the divider, vpp_clkgen, vpp_pump_wells  0.5 uA           11 uA (bursts and leakage)
Total                                                    61.9 uA          56 uA
======================================================== ================ ================

vpp_bias sources one copy of I_ref (5.2 uA at tt in the bias bench) into the comparator and one into vcoctl,
which the budget counts in neither, so its own reference, divider and OTA draw about 9.8 uA. vcoctl carries
I_lo (10.3 uA), the 2 uA diode that mirrors it, the 2 uA input pair and its bias detector. The valid timer's
mirror conducts only while it empties its capacitor after en rises, so the timer adds nothing in the limit
cycle. Without a load a burst lasts 10 to 40 ns, one or two pump half periods every 28 us, so the bursts cost
little.

The bench averages one limit cycle, whose length depends on numerical detail (28 or 39 us at tt), so the total
moves by a few uA with it while the static blocks agree within 0.2 uA (see the failure notes).

Enable and ready timing
-----------------------

en rising starts the bias with a kick of its mirror gate line. The comparator's own valid signal, a fixed settle
time after the bias start, holds the clock generator's latch and the ready set until the comparator has made its
first decision, so no pump edge comes before it, and VPP preset at target does not overshoot. While the
comparator's tails start, its tap input sits on vref_f, whose filter capacitor takes the input pair's channel
charge, and it moves onto the tap shortly before valid, so the tap is not pulled low at the first decision. With
VPP at 0 V the first pump clock comes one ring period after valid. ready is set at the first trip after valid
and stays set while en is high. en falling closes the latch, so the final drivers park in the phase they held
and no packet is delivered.

The figures below are from the enable and re-enable benches of the same CI run (extracted pump).

================================================ ============ ============ ============
Event                                            tt           ss           ff
================================================ ============ ============ ============
en rising to valid, VPP preset at 3.26 or 3.33 V 192 ns       231 ns       180 ns
en rising to valid, VPP at 0 V                   2.6 ns       3.8 ns       2.2 ns
driver edges from en rising to valid             0            0            0
driver edges from en falling to valid again      0            0            0
VPP peak after en rises, preset 3.26 and 3.33 V  3.330 V      3.330 V      3.330 V
en rising to the first full pump clock           59.3 ns      83.3 ns      52.1 ns
================================================ ============ ============ ============

ready stays low after en rises with VPP at 0 V until the first trip, and is set at that trip at every corner.

The model
---------

The model in ``vppmodel/`` is a few equations with parameters fitted to block decks run at the same corner by
the model bench (``benches/model/``). The pump delivers per half period the lesser of the cut-off law
C (V' - |Vth| - 0.1 V), written as c_fly (v_drive - body x VPP) with c_fly the 50 pF flying capacitor, and
C_eff (V_oc - VPP), both times the settled fraction 1 - exp(-T/2 tau) of the half period. Its supply current is a
ratio of its output current plus a charge per cycle for the bottom plates and drivers. The VCO is a table of
frequency against VPP from a slow sweep, the detector has a trip point, a release, a delay and a sigma from eight
mismatched copies, and the overhead is a static current plus a charge per clock cycle. The model steps the
generator edge by edge, so its ramp, ripple and efficiency are measured by the same code as the transistor
runs.

Every parameter is fitted at the corner by the model bench in each CI run, and the bench compares the model's ramp
with a transistor ramp in the same run (row model_ramp, at most 15 %). In the CI run of revision 833809c the
model's ramp was 1.266, 3.178 and 0.751 us at tt, ss and ff against 1.270, 2.936 and 0.796 us on transistors
(errors of -0.3, +8.2 and -5.6 %). A run of revision 63aa4aa with shorter pump and VCO sweeps in the
model's decks read 16.8 % at ss, so the decks keep their longer sweeps.

Outside CI, ``make -j3 compare`` runs the model bench and the regulation bench at 10 uA to 2 mA on nominal devices
at each corner, and ``python3 -m vppmodel.compare`` writes the table below and the plots. The figures come from the
simulations of that target at revision 8d94ec1 and the table of revision ffb6480 (the same circuits as the CI run;
the regulation deck then ran 8 us at a 0.5 ns step limit from a 3.28 V preset above 10 uA, and the model decks were
those of the CI run). Each cell gives the transistors, then the model.

.. list-table::
   :header-rows: 1

   * - Corner, load
     - VPP min (V)
     - VPP max (V)
     - Ripple (mV)
     - Efficiency (%)
   * - tt, 10 uA
     - 3.252 / 3.249
     - 3.307 / 3.286
     - 54.6 / 37.0
     - 18.3 / 22.8
   * - tt, 200 uA
     - 3.243 / 3.247
     - 3.288 / 3.284
     - 45.1 / 37.0
     - 51.3 / 50.6
   * - tt, 500 uA
     - 3.232 / 3.245
     - 3.293 / 3.282
     - 61.7 / 37.0
     - 54.1 / 52.6
   * - tt, 1000 uA
     - 3.215 / 3.240
     - 3.278 / 3.277
     - 63.6 / 37.0
     - 54.8 / 53.3
   * - tt, 2000 uA
     - 3.084 / 3.015
     - 3.110 / 3.050
     - 25.4 / 35.2
     - 52.6 / 49.6
   * - ss, 10 uA
     - 3.252 / 3.249
     - 3.284 / 3.267
     - 31.9 / 18.9
     - 23.2 / 27.5
   * - ss, 200 uA
     - 3.241 / 3.246
     - 3.283 / 3.265
     - 41.9 / 18.9
     - 55.8 / 51.1
   * - ss, 500 uA
     - 3.243 / 3.243
     - 3.270 / 3.262
     - 27.1 / 18.9
     - 58.2 / 52.5
   * - ss, 1000 uA
     - 3.063 / 2.907
     - 3.081 / 2.925
     - 18.2 / 17.7
     - 55.4 / 47.0
   * - ss, 2000 uA
     - 0.037 / 0.015
     - 0.108 / 0.029
     - 71.6 / 14.5
     - 0.8 / 0.3
   * - ff, 10 uA
     - 3.252 / 3.249
     - 3.328 / 3.305
     - 75.9 / 56.3
     - 11.7 / 16.2
   * - ff, 200 uA
     - 3.244 / 3.247
     - 3.306 / 3.304
     - 62.1 / 56.3
     - 44.6 / 45.7
   * - ff, 500 uA
     - 3.233 / 3.245
     - 3.294 / 3.302
     - 60.7 / 56.3
     - 48.7 / 48.4
   * - ff, 1000 uA
     - 3.216 / 3.242
     - 3.298 / 3.298
     - 82.3 / 56.3
     - 50.0 / 49.4
   * - ff, 2000 uA
     - 3.230 / 3.235
     - 3.278 / 3.291
     - 47.3 / 56.2
     - 50.7 / 49.8

Where a load is past the pump's reach at the trip point (tt at 2 mA, ss at 1 and 2 mA) neither the transistors
nor the model hold a limit cycle, and the figures are those of the last 2 us of the run. At ss and 2 mA the pump
cannot hold VPP at all and the rail collapses in both. Wherever the generator regulates, the model gets the
efficiency within 6 points (5.7 points low at ss and 500 uA) and reads 4 to 5 points high at 10 uA. It misses
the ripple by up to 55 % (ss, 200 uA), low at every load but ff at 2 mA, because it moves each packet at the
edge that starts it and takes the packet from VPP and the clock alone: in the transistors the first packet
after a long stop is larger (about 50 mV against 37 mV at tt and 10 uA, since vmid has recovered) and the ring's
first edge after run rises comes up to 27 ns late. The ripple row (at most 120 mV at 500 uA) is judged on transistors only.

The model's VPP spread is its limit cycle less or plus three times the sigma of its eight detector copies. The
table below sets it beside the 8-sample mismatch rows of the CI run of revision 622a2e7 (the worse of 10 and
500 uA at each corner), with the model fitted from the ``make compare`` runs of revision 8d94ec1, whose circuits
are those of that CI run (the clock generator and the comparator changed afterwards, and the comparison was not
run again on revision 833809c); ``python3 -m vppmodel.compare build/compare --ci build/signoff/vpp/spec/values.csv``
wrote it.

======  ==================  ===================
corner  low, samples/model  high, samples/model
======  ==================  ===================
tt      3.219 / 3.238       3.325 / 3.293
ss      3.214 / 3.236       3.307 / 3.274
ff      3.222 / 3.238       3.329 / 3.312
======  ==================  ===================

This is a miss of the model: its window is 16 to 22 mV too high at the low end and 17 to 33 mV too low at the
high end, narrower than the samples' by 33 to 55 mV. Two causes are likely. The model's ripple is low (above),
and the samples' 3 sigma holds the spread of each sample's ripple as well as of its trip point, while the model
spreads only the trip point. The sigma of eight samples is itself uncertain by about a quarter. The rows
vpp_low and vpp_high are judged on the transistor samples only.

The planted circuit fault of the VCO control (its diode MNctl drawn at half width, caught by vco_target) moves
the model as it moves the transistors. In the model bench at tt on the patched circuit (revision bc9cf0b with
the fault's patch) the fitted VCO runs at 42.2 MHz at 3.3 V and 95.1 MHz at 0 V, against 20.9 and 58.3 MHz, and
the model's ramp falls from 1.232 us to 1.015 us, against 1.245 us and 1.027 us on transistors (1.1 % apart in
both cases).

Typical curves
--------------

The plots are made by ``python3 -m vppmodel.compare`` from the runs of ``make -j3 compare`` named above. The
transistor ramps are those of the model bench in the same runs.

.. figure:: ramp.png

   VPP from 0 V into 1 nF and 200 uA at the three corners, transistors (pump extracted) and model.

.. figure:: load.png

   Ripple and efficiency against load, model curves and transistor points (nominal devices, pump extracted).

.. figure:: vco.png

   VCO frequency against VPP from the model's vco deck at each corner, binned by 50 mV, and the model's table.

Layout
------

The pump core and its four final drivers are drawn by one Magic script (``layout/vpp_pump.tcl``) in two halves
mirrored about the vertical centre line. From the bottom: the drivers with their holding pairs and the vdd and
vss rails, the four 50 pF flying capacitors, and the two switch stages, each in a deep n-well that holds only the
isolated p-wells of its NMOS switches, with each PMOS switch and its two well selectors in an n-well of its own
outside every deep n-well. The phase tracks under the drivers are shielded from each other by grounded metal 2. The area is 290,750 um2. In the drawn pump's sign-off the extracted capacitance of the mirrored nodes
agrees within 0.018 %, DRC is clean in the kit's KLayout deck and in Magic's rules, and LVS matches.

.. figure:: vpp_pump_layout.png

   The drawn pump core and final drivers.

Changes from the original design
--------------------------------

The original generator (An Energy Efficient VPP Generator using a Variable Pumping Clock Frequency for Mobile
DRAM, sections II to IV) pumps a 1.2 V supply to 3.0 V in 0.13 um CMOS with three cross-coupled stages on
240 pF of pumping capacitance, and its VCO falls from 50 to 20 MHz as VPP rises. This design keeps the
cross-coupled pump and the variable clock and changes the rest for 1.8 V, for SKY130 and for an image sensor.

Two stages on 1.8 V
   Two stages give an unloaded output of 3 VDD, 4.9 V at 1.62 V, which holds 3.3 V with margin for the cut-off
   law at the slow corner. An ideal N-stage pump draws (N + 1) times its output current from the supply, so its
   efficiency is at most VPP / ((N + 1) VDD): 61 % for two stages at 1.8 V against 46 % for three. A third stage
   would also add a capacitor's bottom-plate loss per cycle.

5 V switches in isolated wells with well selectors
   A switch of the second stage sees up to about 2 VDD while VPP ramps into 1 nF, more than a 1.8 V device
   holds, so the switches are nfet_g5v0d10v5 and pfet_g5v0d10v5. The NMOS switches sit in isolated p-wells over
   deep n-well, each p-well held at the lower of its node and the stage input and each n-well at the higher of
   its node and the stage output by small selector pairs. Wells tied to fixed nodes would forward-bias their
   junctions on every edge and inject into the substrate through the parasitic bipolars.

Trip point and hold latch
   The original stops its VCO at target. Here the detector's trip point is set by a divider tap against the
   1.2 V reference, and the clock generator's latch holds the pump phase the moment run falls, so a burst ends
   without a half packet and the next starts on the other phase. The comparator's valid signal keeps the latch
   closed after en rises until the first decision, since the rail is switched on for each readout burst and en
   often rises with VPP near target.

VCO current proportional to vdd
   The VCO's starving current comes from I_ref = (2/3) vdd / R. The stage delay goes as C vdd / I, so the
   frequency follows 1/(R C) and not vdd, which keeps the target frequency within 15 to 28 MHz over the supply
   range.

Flying capacitors of 50 pF
   A cross-coupled switch cuts off when the difference of its two flying nodes falls to its threshold, so each
   half period moves at most C (V' - Vth - 0.1 V) whatever the switch width. At ss, -20 C and 1.62 V that is
   about 0.4 V, and 500 uA at 3.3 V on an 18 MHz clock needs about 35 pF at the low capacitor corner. Four
   50 pF capacitors (200 pF in all, against 240 pF in the original) hold the slow corner with margin, and set
   the packet, and so the ripple, at the fast corner.

What was not verified
---------------------

- ngspice has no periodic steady-state or periodic noise analysis, and its devices are silent in transient, so
  no noise figure of VPP is given. The ripple figures are deterministic limit cycles.
- The extraction of the drawn pump holds capacitance only: no resistance and no inductance of the wiring, the
  supply rails or the bond wires. The supply is an ideal source at each corner, so supply bounce from the
  drivers' edges is not in any figure.
- Magic extracts no parasitic bipolar or well diode. These are the schematic cell vpp_pump_wells, sized from
  the drawn wells, and the pump's locked row on the extracted pump stays open for a tool reason (see
  ``signoff/pending``).
- Every block but the pump is simulated as a schematic with estimated wire loads.
- Mismatch is sampled eight times with a fixed seed at each corner, and only in the rows that carry samples
  (vpp_low and vpp_high). The crossings are run on nominal devices. The crossings leave out the idle current,
  the stretch rows, the pump_wells, enable and re-enable benches and mismatch.
- stress_1v8 is met at the three corners (1.994 V at ff) and missed by 9 mV at one crossing, ss at 1.98 V and
  -20 C (see ``signoff/pending`` and Crossings). No reliability or ageing analysis was made beyond that check.
- The model is compared with transistors on the ramp at every corner in CI and, outside CI, on regulation
  from 10 uA to 2 mA at the nominal corners (table above). It was not compared at the crossings.
