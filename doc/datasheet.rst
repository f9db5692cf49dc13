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

The figures below come from the CI run of revision 6f7ae1e (``.ci/run`` on a clean clone, 2026-12-24), at the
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
     - 3.264 (ss)
     - 3.268
     - 3.278 (ff)
     - V
     - 3.168 to 3.432
     - extracted pump
   * - Ramp, 0 V to within 2 % of final
     - 1 nF, 200 uA
     - 0.80 (ff)
     - 1.28
     - 2.95 (ss)
     - us
     - at most 4
     - extracted pump
   * - VPP low, mean less 3 sigma of 8 samples
     - 10 and 500 uA
     - 3.202 (ss)
     - 3.216
     - 3.220 (ff)
     - V
     - at least 3.168
     - extracted pump
   * - VPP high, mean plus 3 sigma of 8 samples
     - 10 and 500 uA
     - 3.306 (ss)
     - 3.307
     - 3.338 (ff)
     - V
     - at most 3.432
     - extracted pump
   * - Ripple, peak to peak
     - 500 uA
     - 28.5 (ss)
     - 65.3
     - 65.3 (tt)
     - mV
     - at most 120
     - extracted pump
   * - Efficiency, all supply current
     - 200 uA
     - 44.4 (ff)
     - 50.9
     - 54.9 (ss)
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
     - 52.2 (ff)
     - 66.0
     - 92.4 (ss)
     - ns
     - at most 100
     - extracted pump
   * - Divider trip point
     - 
     - 3.2571 (ff)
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
     - 1.688 (ss)
     - 1.821
     - 1.994 (ff)
     - V
     - at most 2.0
     - extracted pump
   * - Largest voltage on a 5 V device
     - same run
     - 2.51 (tt)
     - 2.51
     - 3.29 (ff)
     - V
     - at most 5.5
     - extracted pump
   * - Mean substrate current, ramp
     - 10 uA
     - 0.16 (tt)
     - 0.16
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
   * - VPP peak after en rises, project row
     - VPP preset 3.26, 3.28, 3.29 and 3.33 V
     - 3.330 (tt)
     - 3.330
     - 3.330 (ff)
     - V
     - at most 3.36
     - extracted pump
   * - Model ramp against transistors
     - 
     - 4.6 (ff)
     - 7.2
     - 7.6 (ss)
     - %
     - at most 15
     - model
   * - Idle supply current, no load
     - 20 us of limit cycles
     -
     - 61.9
     -
     - uA
     - at most 80 (tt)
     - extracted pump
   * - Stretch: ramp against a fixed 20 MHz clock
     - 
     -
     - 0.536
     -
     - 
     - at most 0.75 (tt)
     - extracted pump
   * - Stretch: ramp energy against a fixed 20 MHz clock
     - 
     -
     - 1.0023 (missed)
     -
     - 
     - at most 1.0 (tt)
     - extracted pump

Every row is met at the three corners but the stretch energy row, which gates nothing and read 1.0023 (1.0004 in
the CI run of 833809c, 0.965 before the clock generator's longer dead time; see the README). stress_1v8 holds at 1.994 V at ff, and at one
crossing of the specification's ranges it is still missed (see Crossings). The pump's locked row runs on the
same netlists in a project row of the generator (the pump current above), since signoff cannot judge a bench
that holds the schematic-only well cell against a drawn configuration.

The limit cycle at tt and 500 uA has two modes, so its ripple depends on numerical detail: the CI run of
revision 6f7ae1e read 65.3 mV, that of 833809c 63.3 mV (64.2 mV in that of 48bf312, the same circuits), that of revision 622a2e7,
before the clock generator was reworked, read 46.6 mV, and a run of revision 461b1e5, whose extraction listed
the same capacitors in another order, read 61.2 mV. Mismatch samples at tt fell in both modes (46 to 64 mV in
the run of 622a2e7). Both are well within the limit, and the ripple row takes its worst corner.

Idle current by block
---------------------

The idle bench reads each block's own supply current through a 0 V source (the top level's cell vpp_core has
one supply port per block, and vpp_gen ties them all to vdd) and averages it over the same whole limit cycle as
the total. The divider draws from VPP, so its current is referred to vdd by the ideal ratio of 3 of the
two-stage pump, and what the pump draws beyond that is its own loss in the bursts. The figures below are from
the idle run of the CI run of revision 6f7ae1e at tt (extracted pump).

======================================================== ================ ================
Block                                                    Current at tt    Budget
======================================================== ================ ================
vpp_bias, with the copies of I_ref it sources            20.1 uA          7 uA
vpp_comp, with its valid timer                           14.3 uA          15 uA
vpp_vcoctl                                               15.4 uA          12 uA (vcoctl 2, I_lo 10)
vpp_vco                                                  5.9 uA           5 uA
vpp_divider through the pump (3 x 1.99 uA)               6.0 uA           6 uA
vpp_pump beyond the divider, vpp_clkgen, vpp_pump_wells  0.2 uA           11 uA (bursts and leakage)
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

The figures below are from the enable, re-enable and startup benches of the CI run of revision 6f7ae1e (extracted
pump). The startup figure depends on the phase in which the operating point parks the latch: with d1a parked
low, as now, the first full clock waits for the ring's second edge (59.3 and 83.3 ns at tt and ss in the CI run of
833809c).

================================================ ============ ============ ============
Event                                            tt           ss           ff
================================================ ============ ============ ============
en rising to valid, VPP preset at 3.26 or 3.33 V 196 ns       234 ns       183 ns
en rising to valid, VPP at 0 V                   2.6 ns       3.8 ns       2.2 ns
driver edges from en rising to valid             0            0            0
driver edges from en falling to valid again      0            0            0
VPP peak after en rises, preset 3.26 to 3.33 V   3.330 V      3.330 V      3.330 V
en rising to the first full pump clock           66.0 ns      92.4 ns      52.2 ns
================================================ ============ ============ ============

ready stays low after en rises with VPP at 0 V until the first trip, and is set at that trip at every corner.

The model
---------

The model in ``vppmodel/`` is a few equations whose parameters are fitted, at each corner, to block decks that
the model bench (``benches/model/``) runs on the same netlists. It steps the generator in time and measures its
ramp, limit cycles and efficiency with the same code as the transistor runs.

Pump
   Each clock edge starts a packet of the lesser of the cut-off charge c_fly (v_drive - body x VPP), the law
   C (V' - Vth - 0.1 V) with c_fly the 50 pF flying capacitor, and the linear charge C_eff (V_oc - VPP). The
   packet flows into VPP with the pump's time constant tau until the next edge turns the switches, so a half
   period T/2 delivers 1 - exp(-T/2 tau) of it, and the last packet of a burst settles fully. The supply gives a
   ratio of the output charge and a charge per cycle for the bottom plates and drivers, and the drivers and the
   clock generator draw a static current while the pump is parked. The law is fitted at eleven held levels of
   VPP, at the VCO's two ends and their geometric mean, and the parked current over the last 0.1 us of a
   0.3 us park at the trip.
VCO
   A table of frequency against VPP from a slow sweep. After run rises the ring's first edge comes a fitted
   number of half periods later (1.0 to 1.14), measured with run toggled at target. run stops the ring at its
   first stage, so an edge that is past it when run falls still reaches the clock generator up to one stage
   delay (a fifth of a half period) later. The clock generator holds that edge and passes it as run rises, so
   that burst starts with an immediate packet.
Detector
   Trip and release points from a slow rise and fall of VPP, each less the slope times the delay at large
   overdrive. After VPP crosses the trip the clock stops delay + A / overdrive later, where the overdrive is the
   level past the trip that the packet in flight will reach; if VPP falls back under the trip before the
   comparator decides, it does not stop. delay and A are fitted on four packets of 5 to 63 mV past the mean trip,
   shaped as the pump's, applied to each mismatched copy. VPP falling through the release starts the clock
   after the delay. The deck holds eight mismatched copies and runs with three seeds, 24 copies in all.
Overhead
   Bias, comparator, VCO control and VCO draw a static current with the clock stopped, measured with run low,
   and a line on the clock frequency while it runs; the divider loads VPP.

The fitted parameters of the CI run of revision 6f7ae1e:

================================================  ==========  ==========  ==========
Parameter                                         tt          ss          ff
================================================  ==========  ==========  ==========
pump: cut-off charge c_fly v_drive (pC)           42.7        22.2        64.8
pump: body                                        0.0044      -0.0141     0.0169
pump: C_eff (pF)                                  18.3        16.6        19.8
pump: V_oc (V)                                    5.77        4.98        6.62
pump: tau (ns)                                    8.12        9.16        8.30
pump: supply ratio                                2.973       2.971       3.051
pump: charge lost a cycle (pC)                    20.7        19.2        18.4
pump: parked supply (uA)                          9.8         7.1         36.3
pump: fit error (%)                               3.2         4.8         1.7
VCO: at 0 V / 3.3 V (MHz)                         58.3/20.9   47.3/17.4   65.9/21.7
VCO: first edge after run rises (half periods)    1.114       1.128       1.028
detector: trip (V)                                3.2501      3.2494      3.2502
detector: hysteresis (mV)                         4.0         3.7         2.8
detector: delay (ns)                              3.49        8.34        5.47
detector: A (mV ns)                               447         451         274
detector: trip sigma, 24 copies (mV)              8.34        8.59        8.39
detector: en to first clock (ns)                  64          89          50
overhead: static, clock stopped (uA)              51.7        40.8        67.2
overhead: running less stopped (uA)               -19.4       -17.4       -13.4
overhead: charge a cycle (pC)                     8.60        7.25        10.36
================================================  ==========  ==========  ==========

The model's ramp is compared with a transistor ramp in every CI run (row model_ramp, at most 15 %). In the CI run
of revision 6f7ae1e it was 1.193 us at tt against 1.285 us on transistors (-7.2 %), 2.722 us at ss against 2.945
us on transistors (-7.6 %), 0.759 us at ff against 0.796 us on transistors (-4.6 %). The model ramps 4 to 8 % fast
because the law takes the pump settled at every VPP, while in a ramp the pump's inner nodes lag VPP (a 1.5 V/us
sweep reads the pump 20 % below its settled current at ss). The law also cannot follow a step of about 14 % in the
pump current between 2.9 and 3.1 V that every corner's runs show, and reads 5 % low at 3.25 V.

Outside CI, ``make -j3 compare`` runs the model bench and the regulation bench from 10 uA to 2 mA on nominal
devices at each corner, and ``python3 -m vppmodel.compare`` writes the tables below and the plots. The figures
come from the runs of that target on revisions 28b1d5b (tt and ss) and c00bba7 (ff), whose circuits are the
same, with the 10 uA runs made again with the light-load window of 63ffb63, and from the mismatch samples of the
CI run of revision 6f7ae1e, which adds 20 fF to one comparator node. Each cell gives the transistors, then the
model.

======  =======  ===============  ===============  ===============  ===============  =========
corner  load     VPP min (V)      VPP max (V)      ripple (mV)      efficiency (%)   no cycle
======  =======  ===============  ===============  ===============  ===============  =========
tt      10   uA  3.250 / 3.245    3.303 / 3.287    52.9 / 41.3      19.4 / 18.3      -
tt      200  uA  3.242 / 3.239    3.288 / 3.279    45.2 / 40.3      50.8 / 52.2      -
tt      500  uA  3.230 / 3.229    3.295 / 3.286    64.9 / 56.4      53.1 / 53.8      -
tt      1000 uA  3.210 / 3.213    3.281 / 3.267    70.6 / 53.5      53.8 / 54.1      -
tt      2000 uA  3.078 / 3.058    3.105 / 3.068    26.6 / 10.3      51.4 / 50.4      tm
ss      10   uA  3.252 / 3.243    3.287 / 3.290    34.5 / 46.9      24.6 / 22.8      -
ss      200  uA  3.240 / 3.236    3.283 / 3.272    42.8 / 35.6      55.0 / 54.4      -
ss      500  uA  3.241 / 3.225    3.270 / 3.265    28.3 / 39.9      57.0 / 56.1      -
ss      1000 uA  3.069 / 3.015    3.085 / 3.022    16.3 / 6.2       54.1 / 51.8      tm
ss      2000 uA  0.556 / 0.030    1.558 / 0.033    1002.4 / 2.2     16.8 / 0.5       tm
ff      10   uA  3.252 / 3.246    3.324 / 3.307    72.8 / 61.3      12.4 / 11.8      -
ff      200  uA  3.243 / 3.241    3.306 / 3.295    62.6 / 54.3      44.4 / 45.9      -
ff      500  uA  3.232 / 3.232    3.293 / 3.279    60.8 / 46.6      48.2 / 50.5      -
ff      1000 uA  3.214 / 3.218    3.296 / 3.291    82.1 / 72.8      49.1 / 50.2      -
ff      2000 uA  3.183 / 3.194    3.275 / 3.261    91.9 / 67.1      49.8 / 49.8      -
======  =======  ===============  ===============  ===============  ===============  =========

Where a load is past the pump's reach at the trip point (tt at 2 mA, ss at 1 and 2 mA) neither the transistors
nor the model hold a limit cycle, and the figures are those of the last 2 us of the run.

Wherever the generator regulates, the model gets the efficiency within 2.3 points. At 200 uA, 500 uA and 1 mA
its ripple is within 25 % of the transistors' at every corner but two:

- ss at 500 uA, 39.9 against 28.3 mV (+41 %). The transistors there start every burst with the edge that the
  clock generator held at the end of the last one, so VPP droops only 3 mV before the first packet. The model's
  bursts end just too early for the ring's last edge to be held (6.6 ns before it, one stage delay being
  5.7 ns), so it waits for the ring's restart and droops 16 mV. Three attempts are recorded in the design
  failures; the model takes the mode in which the ring restarts. The mode turns on a few nanoseconds of the fitted
  stop delay: in the CI run of revision 6f7ae1e the model's bursts there ended late enough for the held edge, and
  its ripple was 20.0 mV (-30 %).
- ss at 1 mA, where neither holds VPP at the trip. The figures are those of a rail held below target (3.07 V on
  transistors, 3.02 V in the model, whose pump law reads 5 % low near the trip), and the ripple there is the
  clock's, 16.3 against 6.2 mV.

At tt and 500 uA the transistors show two limit-cycle modes, two packets a burst, or one with the second edge
held and passed as run rises; the model takes the first. At tt and 1 mA they mix bursts of one to four packets;
the model's bursts all hold three, and its ripple is 24 % low. At 10 uA, outside the comparison's loads, the
model's ripple is 22 and 16 % low at tt and ff and 36 % high at ss. There a stop lasts microseconds, and in the
transistors the first packet after a long stop is larger (in the pump deck, 32 against 27 pC after a 0.3 us stop
at ss), which the model leaves out.

Since the comparator's input is held on vref_f until shortly before valid, the detector deck reads the copies'
mean trip 7 to 9 mV below the divider's 3.2572 V and a hysteresis of 2.5 to 5 mV, where the comparator bench
reads both unchanged (design failures). The model's lowest and highest VPP at 200 uA to 1 mA stay within 16 mV
of the transistors'.

The model's VPP window spreads the detector's 24 mismatched copies (comparator offset, divider ratio and bias,
each copy with its own hysteresis), each through its own limit cycle, so that a copy whose trip lets another
packet through widens the window as it does in the transistor samples. The pump's own mismatch is not spread
(its devices are wide), nor the VCO's, which no deck samples. The valid timer sets only the first decision after
en, which the regulation windows leave out, so it moves neither window. The window is the mean of the copies'
lowest VPP less three standard deviations and the mean of their highest plus three, as the rows vpp_low and
vpp_high take the eight samples.

======  ======  ==================  ==================
corner  load    low, samples/model  high, samples/model
======  ======  ==================  ==================
tt      10 uA   3.235 / 3.230       3.307 / 3.301
tt      500 uA  3.216 / 3.215       3.303 / 3.300
ss      10 uA   3.235 / 3.228       3.306 / 3.305
ss      500 uA  3.202 / 3.210       3.281 / 3.280
ff      10 uA   3.241 / 3.231       3.338 / 3.322
ff      500 uA  3.220 / 3.217       3.301 / 3.294
======  ======  ==================  ==================

The low end of the window is within 10 mV of the samples' at every corner and load, and the high end within 7 mV
but at ff and 10 uA, where it is 16 mV low: there two of the eight samples add a packet to some bursts (ripple 83
and 84 mV against 73 to 77 mV for the other six), which no copy in the model does. Three attempts are recorded
in the design failures: the trip's sigma alone (a window 33 to 55 mV narrower than the samples'), eight copies
through their limit cycles (its low end 15 to 21 mV under the samples' at 10 uA), and the 24 copies of the
table. The eight samples' own sigma is uncertain by about a quarter, some 5 mV on a window end.

The planted circuit fault of the VCO control (its diode MNctl drawn at half width, caught by vco_target) moves the
model as it moves the transistors. In the model bench of revision bc9cf0b, before this model's burst laws, at tt
on the patched circuit the fitted VCO runs at 42.2 MHz at 3.3 V and 95.1 MHz at 0 V, against 20.9 and 58.3 MHz,
and the model's ramp falls from 1.232 us to 1.015 us, against 1.245 us and 1.027 us on transistors (1.1 % apart in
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
- stress_1v8 is met at the three corners (1.994 V at ff) and missed by 9.5 mV at one crossing, ss at 1.98 V and
  -20 C (see ``signoff/pending`` and Crossings). No reliability or ageing analysis was made beyond that check.
- The model is compared with transistors on the ramp at every corner in CI and, outside CI, on regulation
  from 10 uA to 2 mA at the nominal corners (table above), on the circuits before the 20 fF on the comparator's
  refoff node; that comparison was not run again on revision 6f7ae1e. It was not compared at the crossings.
- The crossings were run on revision c00bba7; on revision 6f7ae1e only stress_1v8 at the two crossings at
  1.98 V and -20 C was run again.
