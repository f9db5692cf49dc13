Design review
=============

Before design work the plan was checked against the specification by working concrete cases by hand
(headroom, range, stability, start-up, budgets and CPU time). A second reading of the plan added row 10. Rows
11 to 15 come from the review of the drawn pump and the enable sequence, and the rows after them from the review
of the first landing and from the work that closed it. Every finding below changed the plan, a circuit or a
bench. No limit of the specification was eased.

.. list-table::
   :header-rows: 1
   :widths: 4 34 9 30 23

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A cross-coupled switch is driven by the difference of the two flying nodes, which falls to V' - dV at the
       end of a transfer. At ss, -20 C, 1.62 V each half period moves at most C x 0.4 V, so 40 pF at 15 MHz gives
       about 430 uA, short of 500 uA. A model on N/(2 f C) would also predict the ss ramp three times too fast.
     - serious
     - Flying capacitors of 50 pF, I_lo proportional to vdd so the slow VCO stays near 18 MHz, budgets and model
       on the cut-off law. Four-phase boosted gates stay as the fallback.
     - pump bench at ss with 500 uA at 3.3 V; rows vpp_low and ramp at ss; model_ramp at ss (pending)
   * - 2
     - Well ties at fixed nodes forward-bias the well junctions on every edge and early in a ramp, each the
       emitter of a parasitic bipolar into the substrate. With en low, vdd feeds VPP through two junctions.
     - serious
     - Selector pairs put each n-well at the higher and each p-well at the lower of its two nodes, and each deep
       n-well above its p-wells. The kit's well diodes and parasitic bipolars are in the pump schematic.
     - substrate current of the stress bench; pump_wells bench with en low and 500 uA, and with VPP shorted
   * - 3
     - A both-low gap or park of the two phases turns a PMOS on backwards, so VPP drains into the flying
       capacitors (about a quarter of a packet at ss), and a stop drains about 35 pC.
     - serious
     - Complementary phases crossing near mid-rail, dead time inside each final driver, the phase held through
       a stop, and the next burst started on the other phase.
     - clkgen bench (no both-low or both-high interval); stop_restart bench; vpp_low at ss
   * - 4
     - A packet on 1 nF is 50 to 66 mV at ff, and a 30 ns stop path is longer than the half period, so a burst
       ends two packets above the trip and VPP peaks near 3.43 V at ff and 10 uA.
     - serious
     - A latch in the clock generator holds the phase when run falls (stop path under 15 ns, one packet a burst),
       and the trip is moved to 3.257 V by a 19-unit divider tapped at 7.
     - vpp_high at ff and 10 uA; ripple at ff
   * - 5
     - A 2 us window is shorter than a 4 to 9 us limit cycle at 10 uA, and at 200 uA it holds 3 or 4 bursts, so
       efficiency at ff reads 49 % or 64 % for a true 52 %.
     - serious
     - Figures over whole limit cycles between rising edges of run, at least 8 cycles (2 at 10 uA), inner nodes
       settled, the energy change on the 1 nF counted.
     - measurement tests on synthetic limit cycles cut at three phases; regulation bench
   * - 6
     - With en low the mirror gate line sits at vdd and the 2 uA OTA tail alone slews it in about 100 ns at ss,
       so the 100 ns start-up row fails before the ring moves.
     - serious
     - A one-shot on en rising pulls the line down for about 20 ns.
     - startup row at every corner
   * - 7
     - With f proportional to 1/(R VDD), the crossings span 0.77 to 1.33 of nominal, which leaves the typical
       centre a 19.4 to 21.0 MHz window.
     - moderate
     - I_ref = (2/3) vdd / R, so the frequency follows 1/(R C).
     - vco_target at every corner; crossings run outside CI (pending)
   * - 8
     - CI time of about 160 CPU minutes holds only if the two window rows share runs, faults avoid sampled rows
       and every deck sets its maximum step.
     - moderate
     - vpp_low and vpp_high share one bench and its conditions, faults aim at the vco, bias and startup benches,
       every deck sets its maximum step.
     - CI wall time, printed at the end of each run
   * - 9
     - The idle budget summed to 46 uA and left out I_lo.
     - moderate
     - Budget corrected to 56 uA with I_lo.
     - idle row
   * - 10
     - A vco bench fed from a fixed 5 uA bias reads 22.8 MHz at ss, where the real bias gives about 17.5 MHz and
       a bias that loses headroom gives less, so vco_target could pass on the bench and fail on silicon.
     - serious
     - The vco bench contains vpp_bias, fed from the corner's vdd and from vref through 10 kOhm, and every bias
       current in it comes from that cell.
     - vco bench, rows vco_fast and vco_target at every corner
   * - 11
     - The stage tubs held the PMOS n-wells inside the deep n-well. Magic and silicon join an n-well that
       touches a deep n-well to it, so nw1a, nw1b and dnw1 become one net, LVS fails, and the low selector
       pulls the shared well under the other PMOS drain every half period.
     - serious
     - Each PMOS switch and its two selectors stand in an n-well of their own, at least 4.5 um from every deep
       n-well. The deep n-well holds only the isolated p-wells, their ring and selectors.
     - LVS of vpp_pump; the planted layout fault (PMOS n-wells drawn against the deep n-well) fails it
   * - 12
     - At en rising run reads high at once and never changes with VPP at 0 V, so there was no event to wait for
       before the first pump edge.
     - serious
     - The comparator gives a valid signal, a timer that runs from the bias start (172, 201 and 157 ns after en
       at tt, ss and ff), with a short path when VPP is far below target. valid gates the clock generator's
       latch and the ready set.
     - rows enable_edges, enable_peak, ready_low and startup at every corner
   * - 13
     - Magic extracts one transistor per finger, and per-finger extraction would have brought CI near 50
       minutes.
     - serious
     - make layout merges parallel fingers (layout/merge_fingers.py) and signoff simulates that netlist through
       its extracted key, still matched against the schematic. Whole-generator decks set their step limit to
       their slowest signal (regulation at 10 uA 229 s to 54 s, idle 377 s to 114 s, same figures within 0.1
       %).
     - CI run of revision c21761d: 1057 s wall and 113.5 CPU minutes on 8 cores
   * - 14
     - The well parasitics were sized from estimates, several times the well capacitance that Magic extracts.
     - moderate
     - vpp_pump_wells is sized from the drawn wells: deep n-wells of 1756 um2 and p-wells of 606 um2. Magic
       extracts 77 fF between each p-well and its deep n-well (73 fF of it the 120 aF/um2 area term).
     - efficiency row on the extracted pump
   * - 15
     - en falling forced phase 1, one more packet with the comparator off.
     - moderate
     - en low only closes the latch, so the drivers park in the held phase, and y follows x alone.
     - rows reenable_edges and reenable_peak (a burst ends on phase 2, en low for 1 us, en high again)
   * - 16
     - stress_1v8 was missed at tt and ff, up to 2.33 V in the first landing. Part of it was the trapezoidal
       rule: at a 0.2 ns step it lifted small floating stack nodes up to 0.6 V past the rail.
     - serious
     - The stress run integrates with Gear, which agrees with a 0.02 ns trapezoidal run within 20 mV. The real
       overshoots were mended at their causes: holding pairs on the final drivers, wider predrivers that hold
       the split gates, held or parked stack nodes in the bias, VCO and vcoctl, and a restructured latch and
       timed power-up in the clock generator and comparator.
     - stress bench at every corner and crossing; what is still missed is in the pending list
   * - 17
     - The stress command had no tests.
     - moderate
     - Tests on a hand-written netlist and a synthetic rawfile: a known worst pair, a device node missing from
       the rawfile, and a rawfile cut short.
     - tests/test_stress.py
   * - 18
     - The kit's p-well to deep n-well diode is left out of simulation, because its series resistance (900e-12
       over the area in um2) stops ngspice, so that junction was not known to be covered.
     - moderate
     - Magic extracts its capacitance (77 fF per p-well) and the npn base-collector junctions carry its forward
       current. At ff the stage-2 p-wells rise at most 0.54 V above their deep n-well, for 49 ns of the ramp,
       with 55 uA peak and 0.3 pC per p-well. In the pump_wells runs the largest forward bias is 0.37 V.
     - stress and pump_wells benches at ff, npn collector currents read by hand
   * - 19
     - At ss, 1.98 V and -20 C (a crossing only) the vcoctl load nodes fell before its output device conducted,
       which pulled vctl to -34 mV, and the release of the bias OTA's output hold lifted od to 2.03 V.
     - serious
     - vctl is held at vss until a replica of the output device conducts, and a half-size dummy on od takes
       back the hold's release charge.
     - stress bench at the crossings
   * - 20
     - At en rising the comparator's input pair and the vcoctl input draw channel charge from the divider taps,
       so tap dips about 55 mV for 100 ns and the comparator reads low at valid near the trip.
     - serious
     - A longer valid timer (200 fF) and the short path. VPP preset between 3.27 and 3.31 V still gets one
       packet after valid at ff, up to 3.375 V.
     - rows enable_edges and enable_peak
   * - 21
     - In every dead time both devices of a holding pair conduct together, so the pair starts the coming edge
       rather than holding the output.
     - moderate
     - Kept, because without it the drawn pump's outputs reach 2.25 and 2.34 V at ff. It costs 0.3 points of
       efficiency at ff and 200 uA.
     - stress bench at ff; efficiency row
   * - 22
     - make layout extracts Magic's own database, which can be connected where the GDS is not (via cuts dropped
       on 4 um fingers).
     - moderate
     - Open. LVS in signoff/vpp_pump.toml runs on the GDS and catches it.
     - LVS of vpp_pump
   * - 23
     - When the pump's flying nodes became ports, the benches' presets named nodes that no longer existed and
       every regulation row went unmeasured.
     - serious
     - The presets name the nets of vpp_gen. A vmid preset of 0 V that then took effect again stopped the ramp,
       and was removed.
     - ramp, regulation, idle, startup and stress benches
   * - 24
     - The vcoctl bias detector trips at ibias of 0.70 V against a final 0.76 V at ss, 1.98 V and -20 C. If it
       failed to trip, vctl would stay at 0 and the VCO would not start.
     - moderate
     - Open: a wider detector or a reference that tracks I_ref, checked at that crossing.
     - startup row at the crossings
   * - 25
     - The bias phase margin was read as H/(1 - H) from a follower driven at the OTA's divider input. That
       drive reaches the OTA output without the mirror pole at od, so it read 74.7, 77.0 and 72.7 deg at tt, ss
       and ff where the loop itself gives 68.0, 69.5 and 66.8 deg.
     - moderate
     - The bias bench breaks the loop at the OTA output of a copy of vpp_bias and measures it with Tian's
       voltage and current probes. The copy is compared with the cell by the impedance at the gate line in every
       run, and phase_margin_deg is printed only while the two agree within 1 ppm. The follower figure stays
       beside it as phase_margin_follower_deg.
     - row bias_stability at every corner
   * - 26
     - The divider tap settles within 1 % in 6.8 ns at tt but in 198 ns at ss and 229 ns at ff, because the wire,
       gate and bottom-plate loads on the taps do not follow the MIM corner (about 12 %). The model's detector
       would take a delay of some 200 ns from that figure.
     - moderate
     - Not mended, since it costs nothing. On a ramp through the trip the slow tail acts as a delay of 8.4 ns
       at ss and -5.2 ns at ff (1.4 ns at tt). That delay is the MIM shift times the fixed load and the
       divider's source resistance, so larger capacitors would shorten only the 1 % figure. At the ramp's slope
       near target (0.65 V/us at ss, 2.4 V/us at ff) the trip moves 5.3 mV late at ss and 12.9 mV early at ff,
       against 7.2 and 15.4 mV late from the comparator's own delay (11.1 and 6.4 ns). The model takes the
       divider's delay from ramp_delay_ns of the divider bench.
     - divider bench (ramp_delay_ns, settle_ns) at tt, ss and ff; rows function, vpp_low and vpp_high, which
       simulate the divider itself
   * - 27
     - The four phase tracks of the drawn pump ran side by side on metal 2 with 17.7 fF between neighbours, so
       every dead time pushed a held split gate past its rail (phi1n at -9 mV as phi2n fell, at ff).
     - serious
     - Grounded metal 2 shields between the tracks, tied to vss past the track ends (1.8 fF left).
     - stress bench at every corner and crossing; DRC, LVS and flying_symmetry of vpp_pump
   * - 28
     - In the dead-time gates of the clock generator the late interlock input sat next to the output, so the
       output's edge dragged it past the rail through the conducting device (k1n at -35 mV at ff), and the inner
       stack nodes floated between two off devices (qp1 at 2.04 V at en rising, ss, 1.98 V, -20 C).
     - serious
     - Late inputs at the rail end of each stack, early inputs narrowed next to the output, and a minimum
       holder on each inner node. At ss, 1.98 V and -20 C the holder on qp1 turns on late and the node still
       reaches 2.002 V (listed with row 31).
     - stress bench; rows dead_time, phase_held, other_phase and startup
   * - 29
     - The latch's pass-gate PMOS turned off before the keeper PMOS turned on, so x was lifted to 2.02 V on a
       stop at the fast 1.98 V crossings.
     - moderate
     - The gate inverter is skewed so that the keeper holds x before the pass gate opens, at 0.2 ns more on the
       stop path.
     - stress bench at the crossings; stop_restart bench
   * - 30
     - The comparator's first-stage tail floated near 1 V with en low and drew charge from ob as it fell (ob at
       2.01 V at ff), the ready latch's stack node floated once ready was set, and the power-down holders were
       released one inverter before or after their dummies acted.
     - serious
     - A long diode holds the tail with en low, a keeper holds the latch node, and the dummies are driven by
       inverters timed to each release.
     - stress bench; comp, enable and startup benches; row ready_latch
   * - 31
     - The final drivers' outputs rise above vdd as the 240 um PMOS turns off, because its channel and overlap
       charge go into the 5 pF output node: 13 to 16 mV at the fast corners and up to 29 mV at ss, 1.98 V and
       -20 C.
     - serious
     - Partly mended by a slower turn-off edge at ff. Slower edges still and a wider holding PMOS were measured
       and not kept (design failures). Open at ss, 1.98 V and -20 C.
     - stress bench at ff and at the crossings
   * - 32
     - Row 20 continued. With valid at 192, 231 and 180 ns after en, a VPP preset up to 3.29 V at tt and ff
       (3.28 V at ss) still got one packet after valid, and VPP peaked at 3.337 V at tt and 3.358 V at ff, 2 mV
       under the 3.36 V goal. At valid the tap still stood about 12 mV low against vref_f. With M1 driven from an
       ideal copy of the tap, the dip of the tap at ff fell from 22 to 10 mV, and with the vcoctl input driven the
       same way, to 1 mV.
     - moderate
     - M1's gate (tapin) sits on vref_f while en is low and while the tails start, so the filter's 1.8 pF takes
       the pair's channel charge. It moves onto the tap through a PMOS switch when the timer capacitor passes
       about 1 V, 58 to 65 ns before valid. The step at the switch-over is a share of tap - vref_f and cannot
       change the sign the comparator reads. vref_f now stands 8 to 9 mV low at valid (about 5 mV before), which
       moves the first decision a few millivolts towards above. No preset from 3.26 to 3.33 V gets a packet at
       any corner, and the highest preset that still does is 3.25 V at tt, 3.245 V at ss and 3.255 V at ff.
       valid comes 3 to 4 ns later (196, 234 and 183 ns), the comparator's delay grows by 0.4 to 0.9 ns, the
       divider's ramp delay by about 1 ns, and the comparator's current with en low by 0.41 uA at ff (leakage
       of the lvt PMOS that times the switch-over). On the short path the switch-over chain's refoff dips 73 mV
       below vss at ss and rises 14 mV above vdd at ff. The startup bench reads 66.0 ns at tt and 92.4 ns at ss
       (59.3 and 83.3 ns before), because its operating point now parks d1a low and the first full clock waits
       for the ring's second edge. The ring's first edge comes within 2 ns of where it did.
     - row enable_peak_near at every corner (enable bench of revision 0112a54, presets 3.26, 3.28, 3.29 and 3.33 V:
       3.330 V at tt, ss and ff against 3.337, 3.330 and 3.358 V on revision 1377dfa); rows enable_edges,
       enable_peak, ready_low and startup; stress bench at tt, ss and ff (1.832, 1.693 and 1.994 V)
   * - 33
     - The model's ripple missed the transistors' by up to 55 %, low at nearly every load, and its efficiency at
       ss by 5 points. Its pump law came from a VPP sweep that read the pump 20 % below its settled current at the
       trip, its bursts ended with the packet that crossed the trip, and the clock restarted at once.
     - moderate
     - The pump law is fitted at held VPP levels. Each packet settles with the pump's time constant, the clock
       stops delay + A / overdrive after the crossing (fitted on packets applied to the detector's copies), the
       ring restarts after its measured delay, an edge within one ring stage of run falling is held and lands as
       run rises, and the static currents are measured with the clock stopped.
     - make compare (table in the datasheet); row model_ramp
   * - 34
     - The model's VPP window spread only the trip point, by the sigma of eight detector copies, and came out 33
       to 55 mV narrower than the eight regulation samples.
     - moderate
     - Each detector copy runs its own limit cycle, and the window is taken as the sample rows take it (mean less
       or plus three standard deviations). The detector deck runs with three seeds, 24 copies, since one set of
       eight read a trip sigma of 9.1 mV against 6.3 and 7.5 mV from the others.
     - make compare (window table in the datasheet)
   * - 35
     - CI measured at 208 CPU minutes on 8 cores in the review, over the 180 allowed, with the next work adding
       rows.
     - serious
     - The vco bench reads ten settled periods a point after a step to target (56 % less CPU for the bench and the
       two faults that rerun it). A shorter stress run and a shorter pump-well run were measured and not kept,
       because both substrate figures are means over the whole run (design failures). The model bench grew from
       about 4 to 10 CPU minutes a corner in CI with its held pump levels and three detector runs, so the whole
       run takes 96 CPU minutes on 8 cores (about 164 at a 1.7 times slower hour), over the 150 aimed at.
     - CI wall and CPU time in the closing note of this landing
   * - 36
     - The idle current rose from 60.7 to 68.9 uA at tt with the valid timers, the holding pairs and the held stack
       nodes, against a design target of 56 uA.
     - moderate
     - The idle bench reads each block's supply through vpp_core. The vctl hold's long pull-down drew 7.1 uA for
       as long as en was high; it now sits over a switch that opens once the hold releases. Idle is 61.9 uA at tt
       (CI run of 6f7ae1e).
       The bias block stays over its line of the budget, because it sends two 5.2 uA copies of I_ref that the
       budget counts in neither the comparator's nor the control's line. Smaller VCO and control mirrors slowed
       start-up at ss past 86 ns and were not kept.
     - row idle; idle breakdown in the datasheet; startup, vco and bias rows at every corner
   * - 37
     - The model's pump fit used a hand-written Nelder-Mead simplex.
     - minor
     - scipy's Nelder-Mead in units of the first steps, restarted from its end, gives the same parameters to
       four digits on the block runs of revision 1377dfa at tt, ss and ff.
     - model bench in CI; the model's unit tests
   * - 38
     - Third round, finding 19, as it bears on the built design: CI grows with every new row, so the long benches
       are shortened before rows are added.
     - serious
     - As row 35. The new row enable_peak_near runs in the enable bench, which already held four presets.
     - CI wall and CPU time in the closing note of this landing
   * - 39
     - Third round, finding 20, as it bears on the built design: a switch between a tap and the comparator adds
       delay to the stop path. Row 32 puts a PMOS switch in series with the comparator's tap input.
     - moderate
     - The switch passes the tap with full gate drive once valid has risen; the comparator's delay grew by 0.4 to
       0.9 ns and the regulation figures at 500 uA moved by less than 1 mV. The trim and the setting switches
       still stay out of the taps.
     - comp bench delay; regulation and ripple rows at every corner
   * - 40
     - Row 32's switch-over chain: at the cold 1.98 V crossings settleb's fast edge at en rising pulled refoff
       43 mV under vss (stress 2.023 V at ss, 2.006 V at ff).
     - serious
     - 20 fF on refoff. A wider or longer pull-down made it worse (design failures).
     - stress bench at ss and ff, 1.98 V, -20 C (2.0095 and 1.998 V) and at tt, ss and ff (1.821, 1.689 and
       1.994 V); enable, re-enable, startup and comp benches at tt, ss and ff
