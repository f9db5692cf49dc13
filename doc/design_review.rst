Design review
=============

Before design work the plan was checked against the specification by working concrete cases by hand
(headroom, range, stability, start-up, budgets and CPU time). A second reading of the plan added the last row.
Every finding below changed the plan or a bench. No limit of the specification was eased.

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
