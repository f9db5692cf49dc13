Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix.

Bias reference at 1/3 of vdd
   The first vpp_bias forced 1/3 of vdd across the resistor and gave I_ref = 2.3 uA. The tap of the vdd divider
   was on the wrong unit. It was moved to one unit below vdd, so 2/3 of vdd is forced.

Bias kick overshoot
   A kick that pulled the mirror gate line to ground for 20 ns drove both outputs to 62 uA, twelve times the
   target, and the consumers saw the overshoot. The kick is now a transmission gate that ties the mirror gate to
   the resistor node for about 18 ns, so the reference PMOS runs as a diode into its resistor and the current
   starts near (vdd - VSG) / R.

Bias loop without compensation
   The OTA output node alone set the dominant pole too low against the mirror pole, and the loop rang. Miller
   compensation of 0.2 pF with a 30 kOhm zero resistor was added.

Divider lag from resistor capacitance
   Divider units 1 um wide lagged VPP by about 200 mV at a slope of 1 V/us because of the resistors' own
   capacitance. The units were narrowed to 0.35 um (3.2 fF a unit in the kit's model).

Comparator hysteresis of the wrong sign
   Cross-coupled loads in the first stage with a ratio below 1 gave no hysteresis. The ratio must be above 1, and
   5:4 at L = 0.5 um is used.

Comparator current with en low
   The first comparator drew about 45 nA with en low because its ibias and load nodes floated. Pull-downs,
   pull-ups and a source switch in the second stage remove it. What remains at ff and 85 C (about 250 nA) is
   leakage of minimum-length logic gates.

Comparator offset from its loads
   The first comparator's offset spread was 5.5 mV (sigma at the tap) over eight mismatch samples, which left
   vpp_low 4 mV inside its limit at tt. The small pfet_01v8_lvt diode loads and the second pair set most of it,
   not the input pair. A preamp with res_high_po loads (no threshold mismatch in the loads) now leads the old
   first stage, and the sigma fell to 1.6 mV. The hysteresis is a 0.1 uA current steered into the preamp.

Comparator start-up glitch
   With en low the second-stage mirror gate floated to vdd, so at en rising the output stage pulled o2 low for
   about 20 ns and set ready falsely. A pull-down (Md2off) holds that gate low while en is low.

Hysteresis node lifted at en rising
   At en rising both steering switches of the hysteresis current are cut off, because the preamp outputs still
   sit at vdd, and the channel charge of the long (L = 18 um) current source lifted the isolated node hs to 7 V
   at tt and 9 V at ff. A 0.2 pF gate capacitor on hs holds it.

Divider compensation against the new comparator
   The preamp's larger input pair added gate capacitance on tap, and a 40 mV step of VPP reached only 34 mV at
   the tap at first, the rest creeping in over 300 ns. The top MIM of the divider was trimmed (7.69 to 8.7 um
   square) on the divider bench, which now loads the taps with the real comparator and vcoctl. The tap settles
   within 1 % in 9 ns at tt and its error 10 ns after a step is within 5 % at ss and ff.

Boost mirror short at ss
   With the planned 8:1 boost mirror the VCO reached only 41 to 44 MHz at ss with VPP at 0 V, because the ring
   frequency grows more slowly than its current. The mirror is 12:1 (I_boost = 2.4 I_lo), which gives 52 MHz.

Kit's p-well to deep n-well diode stops ngspice
   With the pw2dn diodes in the pump the transient's start hung for over 10 minutes or ended with "Timestep too
   small". Their model's series resistance (900e-12 over the area in um2) leaves about 1e-12 Ohm behind a
   floating anode. The diodes stay drawn in the schematic and are left out of the netlist, and the npn collector
   junctions of the same p-wells stand for that junction in simulation. This is an open item.

Floating wells at the start of a run
   A p-well floats while its flying node equals the stage input, which slowed the first pump runs. Benches that
   start the pump near steady state preset the wells with the flying nodes.

Delay inverters kicked past the rails
   The long-channel (L = 0.5 um) inverters in the dead-time loops of the clock generator were kicked about
   0.2 V past the rails by the fast phase edges. They are minimum length now, and MOS capacitors set the delay.

False stress from a loose charge tolerance
   The first stress run reported 3.2 V across a clock-generator PMOS whose inner stack node rang to -1.2 V. With
   ngspice's default charge tolerance (10 fC) a 0.2 ns step never shrinks on nodes of a few fF, and the
   trapezoidal rule rings there. A run with a 0.02 ns maximum step did not show it. The stress run sets
   chgtol = 1e-16, which removes the ringing at the same step and run time.

Light-load limit cycle longer than the run
   At ss and 10 uA one mismatch sample's limit cycle lasted 8.5 us, so a 26 us run held only one whole cycle
   after settling and the figures could not be taken. The light-load run is 36 us.

Idle run without a whole limit cycle
   With no load a limit cycle lasts about 28 us at tt, so the first 60 us idle run held no whole cycle after the
   preset decayed. The idle run starts VPP just above the trip point and lasts 150 us.

False stress from the trapezoidal rule
   With the charge tolerance tightened, the stress run still reported 2.63 V across the lower NMOS of a
   clock-generator NAND at ff (xclk.xmnn1a), whose inner node rose to 2.58 V in one step while no device could
   drive it there. The same 0.6 us of the ramp, rerun with a 0.02 ns maximum step, gave 1.40 V on that node, and
   so did Gear integration at the 0.2 ns step. Over every saved node Gear stayed within 20 mV of the fine
   trapezoidal run, while the coarse trapezoidal run was up to 1.2 V off. The stress run integrates with Gear
   now. Its run time at ff fell from about 150 s to 115 s.

Driver outputs lifted past the rail in the dead time
   In the first landing's stress run at ff the outputs of the final drivers reached 2.19 V. In the dead time
   both devices of a driver are off and the output floats on about 3 pF. The turn-off charge of the large PMOS
   lifts it, and the other phase's edges reach it through the flying node and the gates of the cross-coupled
   switches. Without a remedy the drawn pump at ff and 200 uA lets d1b and d2a peak at 2.25 and 2.34 V. A
   holding pair now sits on each output, gated by the opposite split gate, and holds the output through the
   dead time (1.996 V peak, 4 mV dip, at a cost of 0.3 points of efficiency at ff). Narrower turn-off
   predrivers, tried first, lengthened the float at start-up and let d1b reach 2.09 V. An interlock that held
   each PMOS turn-on until the other phase's NMOS had turned on was dropped too, because at the first edge after
   en the falling output pushed its flying node, still near 0 V, below ground (d1b at -0.42 V).

Split gates kicked by the holding pair
   The holding pair moves the output a little during the dead time, and that edge reaches the held split gate
   through the large device's gate-drain capacitance. phi1n dipped to -21 mV and phi2p rose to 2.002 V at ff,
   which is 2.00 V across the holding NMOS. The predriver devices that hold the split gates are wider (24 um
   PMOS, 8 um NMOS), and the gates now stay within 20 mV of the rails.

vmid preset stopped the ramp
   After the pump split, vmid became a port, so the benches' 0 V preset of vmid took effect again. On the first
   pump edge the stage-2 p-well fell to -0.8 V, and ngspice either stopped with a step too small (stress) or
   crawled for more than 27 CPU minutes (ramp at tt). The ramp, stress and startup benches leave vmid to the
   operating point, and the ramp at tt runs in 107 s.

Ring corners and the vss rail of the drawn pump
   The first tap rings overlapped at their corners, so their contact arrays met (licon, li, mcon and metal 1
   spacing). Diffusion, li and metal 1 now run through each corner and the contacts stop 0.3 um short. The vss
   rail was placed from the capacitor generator's bounding box, 0.04 um from the real bottom plate (capm.2b_a,
   capm.11, m3.3cd). The edge now comes from the array's outer metal 3.

Missing via cuts on the holding pairs
   The 4 um fingers of the holding pairs left via 1 areas only 0.24 um tall. Magic's extraction of its own
   database showed them connected, but the GDS had no cuts, and LVS on the GDS found 20 floating source and
   drain nets. The straps move inward on short fingers.

Planted dead-time fault hidden by the gate capacitors
   The first planted fault of the clock generator sensed each split gate at the output of the first predriver
   inverter. Once the dead-time gate outputs carried their 4.5 fF, that early copy lagged enough to keep the dead
   time at 0.43 to 0.80 ns, and the fault was no longer caught. The planted fault now leaves the interlock inputs
   strapped to the rails, which closes the dead time to -0.01 ns at every corner.

Dead-time gates kicked past the rails
   With Gear integration the stress run at ff still showed the outputs of the clock generator's dead-time gates
   20 to 50 mV past the rails (c1n at 2.029 V, k1n at -46 mV), where a stage's own input edge and the Miller
   charge of its load reach the output before it switches, and the latch node x at 2.037 V as the latch closed
   on a stop. 4.5 fF on each gate output and 10 fF on x bring the clock generator to 2.015 V at ff. What remains
   is a few mV on a NOR input and on the inner node of the NOR stack.

VCO stack nodes floating in power-down
   With vctl at 0 the starved stages hold no state, and as vctl and vp rose at start-up n2 was lifted to 2.24 V.
   Holders on the NMOS side alone left p2 at -0.37 V and fought the reset device with en low. The ring is now
   parked in its stop pattern by an idle detector until vctl passes its trip (0.44 V at ff, 0.59 V at ss), below
   the lowest vctl in regulation (0.68 V at ff). The detector's own gate was first taken from vctl, which
   coupled vctl's rise into it (2.23 V), so its pull-up has a fixed gate.

VCO stage-1 order
   In the first order of stage 1, m1 dipped to -0.23 V when run fell. With the starving device moved to the top
   its channel re-formed on a restart and lifted m1 to 2.26 V, and then s1 to 2.01 V. A smaller reset device
   and a 2 x 2 um capacitor from s1 to m1 take back that charge.

Bias OTA tail and output lifted at enable
   The OTA tail floated at 1.7 V with en low and rose to 2.15 V as the tail devices turned on. With the divider
   switch moved to the top the tail rests at vss, but od then floated at vdd and the kick lifted it (2.06 V). A
   hold on od through the kick, and a half-size dummy that takes back the hold's release charge, bring the bias
   below 1.99 V at every corner and crossing.

vcoctl loads lifted by the rising bias
   The PMOS diode loads plo and pb carried no current while ibias rose, and were lifted to 2.03 V. A bias
   detector holds them until ibias is up and then releases them slowly. An L = 20 um device in the replica made
   the operating point fail at ss, 1.98 V and -20 C, and L = 8 um is used.

valid too early
   The first valid timer (50 fF) fired 44 to 76 ns after en, before the comparator had decided, and a VPP preset
   of 3.33 V got one packet (3.40 V at ff). The comparator's tails now start over about 30 ns to keep its output
   below the rail, and the timer is 200 fF (valid at 157 to 201 ns in the CI run) with a short path that empties it when VPP is
   far below target, so the startup row is unchanged (82 ns at ss).

Latch hold keeper at L = 0.5 um
   The long-channel keeper inverter of the clock generator's latch let the y edge couple hold to -0.29 V and
   2.22 V at ff. It is minimum length with 5 fF on hold.

Re-enable bench load
   The re-enable bench's load expression {200u-iload} was pasted in as text, so the product bound only to the
   second term, the load stayed near 200 uA with en low, and VPP fell 200 mV. It is bracketed now.

Last millivolts of stress at ff
   After the gate capacitors the CI run at ff still reads 2.015 V: the NOR input k1n of the clock generator is
   pulled to -35 mV through the NOR's gate-drain capacitance when its output falls, a driver output is lifted
   20 mV past vdd by the turn-off charge of its large PMOS while its NMOS gate sits 9 mV below vss, and the
   comparator's preamp output reaches 2.006 V at power-up. Four further trials were each measured at ff and not
   kept. A 2.5 times wider holder on k1n and k2n, 12 um holding PMOS and 10 fF on the preamp output gave 2.014 V
   (the latch node x at 2.014 V and the driver outputs at 2.005 V). The same with a 3 um holding NMOS let a driver
   output reach 2.08 V at start-up. 18 fF on k1n and k2n gave 2.013 V (the NOR's inner node), and the 12 um holding
   PMOS alone gave 2.015 V. The row stays open at ff.

Bias phase margin from a follower
   The bias bench read the loop gain as H/(1 - H) from a follower driven at the OTA's divider input, which skips
   the mirror pole at od and read 6 to 7 degrees high. The loop is now broken at the OTA output of a copy of the
   cell. A first copy left out the enable logic and differed from the cell by 210 ppm in the impedance at the
   gate line, so the whole cell is copied, and the two now agree to about 1e-6 ppm.

Divider tap settling at the corners
   At ss and ff the tap took about 200 ns to settle within 1 %, against 7 ns at tt, because its fixed loads do
   not follow the MIM corner. The error is a 4.4 % tail that acts on a ramp as a delay of 8.4 ns at ss and
   -5.2 ns at ff, and larger MIM capacitors would not change that delay. The divider was left as it is, and its
   bench prints the delay on a ramp through the trip for the model.

Pump fit on the transistor sweeps
   The first fit of the pump sorted the points of each sweep into a flat cut-off part and a line past the knee,
   and failed on the tt sweeps: on the slowest clock the charge per half period falls by about 10 % from 0.5 V
   to 3 V before the knee, so the sorting put the knee below 0 V and left no point in cut-off. The law now has a
   body term in the cut-off charge, and all five parameters are fitted together by least squares of the current
   from several starting values of tau, with no sorting. The fit error is 1.5 to 4.3 % of each sweep's largest
   current.

Detector deck run time
   The model's detector deck first held twelve mismatched copies over 4.2 us and took 265 s at tt, longer than
   the rest of the model bench. It now holds eight copies, as many as the specification's mismatch rows use,
   over 2.1 us, with the VPP slopes chosen so that the trip read on the slow rise moves by less than a
   millivolt, and the remaining slope error is taken out with each copy's own delay.

CI over its time on a slower machine
   The CI run of revision 1dd5f8e, the first with the model bench, took 2503 s and 288 CPU minutes on 8 cores,
   against 1057 s and 114 CPU minutes for revision c21761d. The model bench cost 32 CPU minutes, but most of the
   rise came from the machine: the ramp bench at tt took 171 s alone against 96 to 107 s on the machine of the
   earlier run, and up to 295 s with eight runs side by side. The regulation runs, 54 of them with the mismatch
   samples, took 139 CPU minutes. They now stop at 6 us above 50 uA (8 whole limit cycles still fit with room,
   the slowest needing 4.9 us) with a 1 ns step limit, and at 10 uA the step limit is 4 ns, since between bursts
   VPP moves slowly and the pump edges set their own steps. At tt the figures moved by at most 0.4 mV and 0.4
   points of efficiency, at a third of the run time at 10 uA and a little over half at 500 uA. The stretch run
   stops at 5.1 us. The model's pump and VCO sweeps were shortened too, but that CI run (revision 63aa4aa,
   1726 s) failed model_ramp at ss with 16.8 %, so they went back to their earlier length.

CI still over its time with the model sweeps restored
   The whole CI run of revision 053c35a, with the model sweeps restored, took 2035 s, still over 30 minutes, and an
   estimate from the run times of its benches gave about 210 CPU minutes. Three findings shaped the cuts. First,
   this machine slows each run when the cores fill: one regulation run at ss and 500 uA took 41 CPU seconds alone,
   44 with four side by side, 50 with six and 58 with eight, so the generator's configuration now takes three
   quarters of the cores. Second, the regulation window above 50 uA held 30 or more limit cycles where twelve
   suffice: it now lasts twelve limit cycles of about 1 nF times 70 mV over the load, at least 2.4 us. Third, the
   ramp, stretch and pump-well decks held a 0.2 ns step limit where their clock edges set their own steps: at 0.5
   ns the ramp lengthened by 0.2 % at ss and 1.1 % at tt and ff, the stretch ratio moved by 1 % and the shorted
   pump's substrate current by 4 % at tt. The ramp now stops at 5.1 us, the stretch run at 4.1 us, the pump-well
   run at 5.5 us (the shorted pump's substrate current settles with a tail of about 1 us) and the idle run at 100
   us, each with a whole window left after its slowest corner. The pump's configuration (DRC, LVS, extraction, the
   pump bench) now runs on one core beside the generator's. The first whole CI run with these cuts (revision
   97397ea, 1292 s for the generator's rows) failed vpp_low and vpp_high: at ss and 500 uA mismatch sample 8 trips
   near 3.28 V, the preset, and the pump, whose surplus over 500 uA is small there at ss, took 3.7 us to climb to
   it, so a 3.2 us run held no limit cycle. Above 50 uA VPP now starts at 3.32 V, over every sample's trip point,
   and droops to it within 0.4 us. From there the limit cycles are steady by 1.6 us in every sample (ss, 500 uA),
   so the window opens at 2 us again, and it lasts at least 2.4 us, since another ss sample cycles every 0.21 us
   and gave only 8 whole cycles in 2 us. Five other cuts were tried and dropped. A 10 ns step limit at 10 uA halved
   the droop between bursts and doubled the limit cycle, and Gear integration at 4 ns gave a 5.0 us cycle against
   4.6 us from the trapezoidal rule at both 4 ns and 2 ns, so the light-load runs keep the trapezoidal rule at 4
   ns. A light-load preset 80 mV lower did not shorten the wait for the first trip, since the first decision's
   packet lifts VPP to the same height. A load pulse that drained that packet at 0.6 us left some mismatch samples
   with a 13 us limit cycle (one packet about twice the usual); the dip drives the VCO control towards its fast
   end, and its slow return is the likely cause, which was not traced further. Last, KLU in place of ngspice's
   default sparse solver gave the same run time. The CI run of revision 461b1e5 then passed with only stress_1v8
   open, in 1631 s and 157 CPU minutes on 8 cores; a reference run (regulation at ss and 500 uA, alone) took 57 CPU
   seconds just before it and 40 just after, and 70 a few minutes before it, so this machine's speed itself varies
   by up to 1.7 times. A second whole run of the same circuits and benches (revision 6e9556e, documents only
   changed) took 2118 s and 208 CPU minutes, while the reference run read 41 CPU seconds just after it. In that run
   the pump's configuration took about 30 CPU minutes, since its pump bench simulated signoff's own extraction, one
   transistor a finger (600 s a corner); it now simulates make layout's merged extraction through signoff's
   extracted key, as the generator's benches do, and the whole configuration takes under 5 CPU minutes with the
   same pump current (880 uA at ss). The CI run of revision 622a2e7, with that change, passed with only stress_1v8
   open in 1765 s and 167 CPU minutes on 8 cores, the reference run reading 53 CPU seconds just before it and 41
   just after.

Split gates kicked by the neighbouring phase tracks
   In the drawn pump the four phase tracks ran side by side on metal 2, and each coupled 17.7 fF to its
   neighbours. When phi2n fell in a dead time it pulled the held phi1n to -9 mV, and phi1p's rise lifted phi2p
   to 1.990 V, so a final driver NMOS read 2.007 V at ff. Grounded metal 2 shields between the tracks, tied to
   the vss rail past the track ends, bring the coupling to 1.8 fF and the pump's stress at ff to 1.998 V (stress
   run of revision 9c68580 at ff).

Dead-time gate inputs pulled past the rails
   The late interlock input of each NOR and NAND of the clock generator sat next to the output. When the early
   input switched the output, the still conducting late-input device coupled that edge into its own gate: k1n
   reached -35 mV and k1p +27 mV at ff. The late inputs now sit at the rail end of each stack with the early
   input, narrowed, next to the output, and k1n stays within 5 mV of vss.

Floating inner stack nodes of the dead-time gates
   The inner node of the NOR's PMOS stack was lifted to 2.04 V by a1 at en rising (ss, 1.98 V, -20 C), and after
   the reorder the inner nodes floated while the late input was off and were kicked up to 160 mV past the rail.
   Minimum holders keep each at a rail: an NMOS gated by k for qp1 and qp2, and a PMOS gated by the next stage's
   output for rn1 and rn2, since one gated by k lifted rn1 20 mV as it turned off.

Latch node lifted on a stop
   The pass-gate PMOS of the clock generator's latch released its channel charge into x before the keeper PMOS,
   driven one inverter later, turned on, and x reached 2.01 to 2.02 V at the fast 1.98 V crossings. The gate
   inverter is skewed so that gate falls while gate_n is still low and the keeper holds x first, and x, gate and
   gate_n carry 40 fF. The stop path grew from 0.2 to 0.4 ns at ff.

Predriver nodes kicked by their own input edges
   A stage's fast input edge dumped the channel charge of its turning-off device onto the small nodes of the
   predriver chain, 20 to 50 mV past the rails at ss, 1.98 V and -20 C. Those nodes now carry 18 to 32 fF. The
   k nodes keep 4.5 fF, because 18 fF there lengthened the dead time from 1.09 to 1.18 ns at ff and let the
   holding pairs move the released driver outputs further.

Slow turn-off edges of the final drivers
   The driver outputs still rise 13 to 16 mV above vdd at the fast corners and 23 to 29 mV at ss, 1.98 V and
   -20 C, as the 240 um PMOS turns off and its channel and overlap charge go into the 5 pF output node. A weaker
   pull-down in the stage before the last PMOS predriver slows phi1p and phi2p from 0.22 to 0.29 ns at ff and
   took off 4 mV. Two stronger cuts were measured and not kept. The last PMOS predriver at 12 um and at 8 um
   (from 24 um) slowed the turn-off so far that at start-up the released outputs floated on their holding pairs
   while the stage's flying nodes moved, and the pump pushed them to 2.11 and 2.41 V at ss, 1.98 V and -20 C and
   2.33 V at ff. Holding PMOS of 16 um (from 8 um) left the outputs where they were (2.012 V at ss, 1.98 V and
   -20 C, 1.997 V at ff). At ss, 1.98 V and -20 C this mechanism holds the row at about 2.01 V.

Comparator first stage lifted past vdd at en rising
   With en low the first-stage tail had nothing to hold it and floated up to about 1 V. As it fell at en rising,
   M2, still off, drew charge out of its drain, and ob, whose only return path is its 125 kOhm load, went 24 to
   28 mV over vdd at every corner. A long diode (L = 10 um) now holds the tail near M2's turn-on with en low, at a
   cost of 70 to 190 nA with en low. L = 20 um made the operating point fail at ss, 1.98 V and -20 C.

Ready latch stack node lifted by each trip
   Once ready was set, both ends of the inner node rqbm of the latch's PMOS stack were off whenever above was
   high, so each rising edge of above lifted it about 30 mV past vdd. A keeper gated by qb holds it at vdd. The
   faster qb edge that followed pushed q 36 mV below vss, and was taken back by resizing the latch devices rather
   than with capacitance.

Comparator power-down holders released before their dummies
   The dummies of the holders on o2, pa and pb were gated by enb, one inverter before the holders let go, so
   their charge was absorbed and the nodes floated about 20 mV high until the second stage took over. d2 and far
   had the opposite fault: their dummies acted one edge late, and a fast enb edge drew charge through holders
   that still conducted (d2 at -23 mV at ss, 1.98 V and -20 C). Overlap-only dummies now sit on two small
   inverters timed to each release, and enb carries 80 fF. P-type late dummies over-cancelled o2 by about 80 mV.

enb pulled down as run falls
   As run fell, runm discharged through the enb-gated device of the run stage, and its channel charge pulled enb
   19 mV below vss against the enable inverter alone. That device is halved (W = 1 um), and the dip is about
   8 mV.

validb lifted on the short timer path
   When the short path emptied the valid timer, tq rose fast and its Miller charge lifted validb 17 mV above vdd
   at ss. The tq pull-up is 0.5 um long. valid now comes about 20 ns later (192, 231 and 180 ns after en at tt,
   ss and ff in the enable bench). A first version also loaded en with dummies, which raised the en-rise
   overshoot of the bias and vcoctl inverters at ss by 4 mV, so en keeps its earlier load.

First full clock read from a bounce
   With the longer dead time of the reordered clock generator, the phase-1 output sags towards mid-rail while
   both halves of its holding pair conduct, and the other phase's edge lifts it back by up to 0.1 V before its
   NMOS pulls it down. The startup bench counted mid-rail crossings and read that bounce as a whole clock (8.6 ns
   at ss). Edges taken at 20 and 80 % of vdd still read a bounce at ff, 1.98 V, 85 C with high resistors and low
   capacitors (4.4 ns, from a sag to 1.52 V and a lift to 1.61 V). The bench now takes each edge at 10 or 90 %
   of vdd and reads 83.3 ns at ss and 50.9 ns at that crossing.

Ramp energy against the fixed clock
   The stretch row on ramp energy against a fixed 20 MHz clock read 0.965 before the clock generator was reworked
   against device stress, and 0.999 and 1.0004 in two CI runs of the same circuits after it (revisions 48bf312
   and 833809c), against at most 1.0. The dead time grew from 0.79 to 1.34 ns at tt, and in every dead time both
   halves of each driver's holding pair conduct, which costs more over the fast VCO's many ramp cycles than on
   the fixed clock. The row gates nothing and is left as measured. Shortening the dead time again would undo the
   capacitors that keep the predriver nodes within the rails.

Long VCO, stress and pump-well runs in CI
   The vco bench held VPP at 0 V for 2.5 us and at target for 3.1 us and counted 30 and 20 periods, although with
   full boost the ring is steady 0.2 us after en. It runs three times at each corner, once for its rows and once for
   each planted fault aimed at them. VPP now steps to 3.3 V at 0.7 us, each point counts ten periods, and the run
   stops at 2.8 us. At target the boost mirror's diode node and tap_hi lag the step, and the rate comes within 0.05 %
   of its final value about 1.1 us after it at tt and ff, so the target window opens 1.3 us after the step. Against
   revision 1377dfa, f_vpp0_mhz moved by -0.005, -0.009 and -0.003 MHz at tt, ss and ff (58.263, 47.334 and 65.883
   MHz in the runs of revision c0d8cfd) and f_target_mhz by at most 0.0003 MHz (20.311, 16.849 and 21.224 MHz). At
   the six crossings of the specification's ranges both figures stayed within 0.004 MHz. One run took 25, 24 and 27
   CPU seconds at tt, ss and ff against 63, 56 and 65, and the bench with its two faults took 244 CPU seconds over
   the three corners against 551. Both faults are still caught at every corner. The unity boost mirror reads 23.2,
   18.8 and 23.4 MHz at VPP = 0 V (23.5, 19.0 and 24.0 MHz before), since its ten slow periods now run past the step,
   and the half-width vctl diode reads 41.2, 35.8 and 43.2 MHz at target, as before. The first order tried held VPP
   at 3.3 V from the start and stepped it to 0 V later. It was dropped because the diode node of the boost mirror is
   then held at vdd until the bias detector releases it, and only the small current of the pair's off side pulls it
   down, so at ss the rate at target stayed near 16.61 MHz for 1.5 us and reached its final 16.85 MHz only 4.5 us
   after en.

   A shorter stress run was measured and not kept. The worst 5 V stress comes within 0.4 us of the start at every
   corner, and so does the worst 1.8 V stress at ff. At ss the worst 1.8 V stress comes where the ramp ends (2.74
   us), and at tt it comes from the first burst after the ramp (1.8261 V at 5.63 us, against 1.8257 V during the
   ramp). The first burst at ss comes at 7.35 us, so a run that keeps a burst at every corner must last about 8 us.
   An 8 us run named the same worst devices as the 10 us run at tt, ss and ff, with stress_1v8 at 1.8261, 1.6881 and
   1.9944 V and v5_stress at 3.2086, 3.6526 and 3.2883 V, each within 0.2 mV, and it took 133, 213 and 100 CPU
   seconds against 198, 270 and 141. The row substrate_ramp, however, is the mean over the whole run of a current
   whose charge is delivered during the ramp (the charge at 6 us is within 1 % of that at 10 us at every corner), so
   it rose with the shorter run from 0.149, 0.180 and 0.488 uA to 0.185, 0.224 and 0.608 uA.

   The pump-well run was not cut either. Its parked figure is a mean over the whole run while VPP falls from 3.3 V to
   0.56 V, and the shorted pump's substrate current still falls after 4.5 us (its mean over 3.5 to 4.5 us is 2.1 %
   above that over 4.5 to 5.5 us at tt and 7.8 % at ss). A 4.5 us run would raise substrate_parked by about a fifth
   (0.0155 to 0.0187 uA at tt) and save about a fifth of the 57 to 64 CPU seconds that a corner takes.

Idle figure moved by the supply sense sources
   The idle bench averages one whole limit cycle. With a 0 V sense source in each block's supply, the same circuits
   read 66.2 uA at tt against 68.9 uA through vpp_gen alone (runs ``/tmp/runs/idle/split_idle_tt`` of revision
   e463354 and ``/tmp/runs/idle/base_idle_tt`` of 1377dfa). The first decision after en came at 194 against 304 ns,
   and the cycle that followed lasted 39 against 28 us. In the 39 us cycle the pump drew 3.5 uA, less than the
   divider's 6.0 uA through it, so over that one cycle the pump was not in its steady state. The block ports alone
   change nothing: vpp_gen over vpp_core read 68.935 uA, as before. The later runs fell in the 28 us cycle, in
   which the pump draws 6.2 to 6.7 uA.

Static current of the vctl hold
   The hold that keeps vctl at vss until MPlo conducts is a ratioed detector, and its long pull-down drew 7.1 uA at
   tt for as long as en was high, against a budget of 2 uA for the whole of vcoctl beyond I_lo. Gating that
   device's gate by loff put its gate (about 30 fF) on loff, and lon's rise lifted loff to 2.00 V at ff (1.998 V
   across the device). The switch now sits in its source, at minimum size, so the pull-down opens once lon is up,
   and a reset device driven by en_n rearms the hold. That device alone pulled lon 19 mV below vss as en rose
   (1.999 V on MPlon at ff), and lon carries 18 fF. stress_1v8 reads 1.994 V at ff, in the clock generator as
   before, and the idle current fell from 68.9 to 61.9 uA at tt in the same 28 us cycle.

VCO bias branch at a quarter
   The VCO's vp branch runs at half a starving device (5.3 uA at tt). At a quarter (MNb 1 um, MPb 2 um) it saved
   3.0 uA of idle current at tt, but vp then fell more slowly after en rose, and the first full pump clock at ss
   came at 96.0 ns against 86.9 ns (limit 100, both with the control mirror below). The branch stays at half.

Control mirror at 0.6 I_ref
   The bias sends a full copy of I_ref into vcoctl, which needs only 0.8 I_ref for its tail and its I_lo diode.
   Mctl at 0.6 of Mref's width gave 0.66 I_ref, most likely from its larger drain-source voltage, and vcoctl drew
   1.4 uA more. At W = 2.2 um with MNref at three fingers it saved 1.7 uA at tt, but the slower start of the vcoctl
   mirrors moved the first full pump clock at ss from 83.3 to 86.9 ns. With the clock generator's latch resting in
   the slower phase the start-up at ss is already 92.4 ns (see below), so the copy stays at I_ref.

Start-up figure set by the latch's resting phase
   The startup bench leaves the clock generator's latch to the operating point. When it rests in the phase that the
   stopped ring also holds, valid moves no driver and the first full clock needs two ring edges. At tt the revision
   38b3865 fell in that phase and read 66.0 ns against 59.3 ns. With the latch preset to that phase the unchanged
   circuits of revision 1377dfa read 92.4 ns at ss and 66.0 ns at tt (run ``/tmp/runs/idle/base_su_slow``), against
   83.3 and 59.3 ns in the other phase. The row still holds, with 7.6 ns to spare at ss.

Pump law fitted on a moving VPP
   The model's pump deck swept VPP from 0 to 4.6 V in 3 us, 1.5 V/us, and the pump's inner nodes lag such a
   sweep: at ss, 17.4 MHz and 3.25 V it delivered 666 uA against 862 uA with VPP held, and drew 4.0 times its
   output from vdd against 3.3 times. Fitted on the sweep, the model's packet at the trip was 18.7 pC against about
   25 pC in the transistors' bursts, so its ripple at ss was one 19 mV packet against 43 mV and its efficiency at
   200 uA 49.4 % against 54.5 % (CI run of 1377dfa). The deck now holds VPP at eleven levels, 0.3 us each, and
   the law is fitted on the last 0.15 us of every level (block runs in ``/tmp/m/blk`` on the circuits of 1377dfa).
   The law cannot follow a step of about 14 % in the current between 2.9 and 3.1 V, which is in every corner's
   runs; it reads 5 % low at 3.25 V and 5 to 9 % high below 2.9 V, so the model's ramp is 5 to 7 % fast.

One packet a burst in the model
   The model moved each packet at the edge that started it, took the comparator's delay from a 120 mV step (13 ns
   at ss) and started the clock 1 ps after run rose. Its bursts therefore stopped after the packet that crossed
   the trip. The transistors at ss and 200 uA let two packets through: run falls 24 ns after VPP crosses the trip,
   since the packet ends only 8 mV past it, and the ring's first edge comes 33 ns after run rises, so VPP droops
   8 mV before the first packet (``/tmp/m/r_ss``, regulation with the clock, tap and phases saved). The model now
   lets each packet settle with the pump's time constant, stops the clock at delay + A / overdrive after the
   crossing, from packets of 5 to 63 mV applied to the detector's copies, and restarts the ring after the delay
   that the VCO deck measures with run toggled.

Comparator law on the slow sweeps
   A first fit applied the same delay + A / overdrive law to the slow sweeps, solving for the overdrive that a
   0.2 mV/ns ramp reaches by the time the comparator decides. The fit did not settle: the trips moved 12 mV down,
   the delay at large overdrive went to -4.9 ns, and the packet residuals grew from 4 to 10 ns rms (ss). The
   comparator decides on a slow ramp far sooner than the law at that small overdrive gives, so the sweeps are now
   corrected with the delay of large overdrive only, and the packets within 5 mV of a trip are left out of the
   fit (at 3 mV one copy took 89 ns).

Static current of the stopped ring
   The model took the VCO side's static current from the intercept of its supply current against frequency, 29
   uA at tt, but with run low the stopped ring, the control and the bias draw 48 uA. The pump's drivers and the
   clock generator also draw about 34 uA at ff with the pump parked (at 85 C). The model's idle current was 77
   against 101 uA at tt and 10 uA, and its efficiency at ff 3.2 to 3.4 points high at 200 and 500 uA. Both
   currents are now measured with run low, the first on the VCO deck, the second over the last 0.1 us of a
   0.3 us park in the pump deck. The first 0.2 us of the park hold the tail of the last packet (186 uA into VPP
   in the first 50 ns at tt, 5 uA after 0.25 us), which the law already counts.

Spread from eight detector copies
   Spread over the eight copies of one detector deck, each run through its own limit cycle, the model's window at
   10 uA reached 15 to 21 mV below the samples' at its low end: the copies' trips spread by 9.1 mV at tt, against
   about 2.4 mV in the lowest VPP of the eight regulation samples. The same deck with seeds 2 and 3 gave 6.3 and
   7.5 mV, and the 24 copies together 7.4 mV, which brought every end at tt within 13 mV. One deck of 24 copies
   took 370 s a corner against 60 s for eight, so the model bench runs the eight-copy deck with three seeds.

Input select on one skewed inverter
   The first input select drove both switches of M1's gate from one skewed inverter on the timer capacitor. Its
   output rose over some 60 ns, so the vref_f switch weakened while the tails were still starting, tapin fell
   9 mV below vref_f, the tap took that step at the switch-over, and a preset of 3.26 V still got a packet at ff
   (3.328 V). Three minimum inverters now sharpen the edge, and the vref_f switch opens one gate before the tap
   switch closes.

Input select late at ss
   With a standard PMOS in the first inverter, the switch-over at ss (1.62 V, -20 C) waited until the timer
   capacitor was a PMOS threshold below vdd, and came only 36 to 40 ns before valid for NMOS lengths of 0.5 to
   2 um. An lvt PMOS of W 1 and L 0.35 moves it to 66 ns before valid at ss (67 ns at ff, 59 ns at tt). The same
   lvt PMOS at L 1, tried against its leakage, left only 30 to 43 ns.

tapselb lifted on the short path
   With VPP at 0 V the short path empties the timer within a few nanoseconds, the switch-over chain switches
   fast, and the refoff edge lifted tapselb to 2.063 V at ff in the stress bench, the only device of the
   generator past 2.0 V. In the first 400 ns of that bench a 10 fF capacitor on tapselb left 1.995 V and 20 fF
   left 1.989 V, so tapselb carries 20 fF.

ob lifted as tapin steps onto a low tap
   With VPP at 0 V the switch-over comes a few nanoseconds after en, and tapin fell from vref_f towards the tap
   by 0.4 V in half a nanosecond. That edge, through M1 and the second stage, lifted ob to 2.049 V at ff (29 mV
   past vdd at ss). A long MNsel4 (L 4 or 8 um) slowed tapselb but coupled the refoff edge into it through its
   own gate, 130 to 290 mV past vdd. A minimum MNsel4 over a long NMOS (L 16 um, gate at vdd) lets tapselb fall
   over a few nanoseconds, and ob stays within 2 mV of vdd at ff and 7 mV at ss in the first 250 ns of the
   stress bench.

Model bursts at ss and 500 uA
   At ss and 500 uA the transistors run every burst from the edge that the clock generator held at the end of
   the last one: the ring's last edge reaches clk 2 ns after run falls, so the next burst starts with a packet as
   run rises and VPP droops only 3 mV (``/tmp/m/r_ss5``). The model's bursts end 6.6 ns before the ring's next
   edge would come, just past its stage delay of 5.7 ns, so it waits 32 ns for the ring, VPP droops 16 mV and
   four packets follow; its ripple is 40 mV against 28 mV. Taking the ring's stop as 0.3, 0.4 or 0.5 of a half
   period in place of a fifth (one stage of five) gave 61 % at ss and 500 uA and moved tt at 1 mA to -76 % and
   ff at 1 mA to -55 %, since each corner and load then falls into another mode, so the stage delay stays at a
   fifth. The transistors at tt and 1 mA mix bursts of one to four packets with no fixed pattern.

Light-load window opened on the preset's burst
   In the CI run of revision c00bba7 vpp_high at 10 uA read 3.375 V at tt and ff, against 3.323 and 3.362 V
   before. The regulation window at 10 uA opened at the first rise of run after 2 us, and VPP, preset at 3.28 V,
   now reaches the release 2 to 2.6 us after the start, later than before (the comparator's input held on vref_f
   moves the first decision a few millivolts). That first burst draws its packet from the preset pump, up to
   40 mV larger than a limit cycle's, and six of the eight samples at tt put it in the window (ripple 89 against
   52 to 67 mV). The light-load window now opens at 4 us; on the same waveforms (``/tmp/m/r10``) vpp_high at tt
   reads 3.319 V and vpp_low 3.241 V, where the 2 us window gave 3.375 and 3.241 V.

Comparator switch-over node under vss at the cold 1.98 V crossings
   The crossings run of revision c00bba7 read stress_1v8 at 2.023 V at ss, 1.98 V, -20 C and at 2.006 V at ff,
   1.98 V, -20 C, both on the PMOS of the inverter that drives refoff: as en rises, settleb's fast edge and the
   gates that refoff drives pulled refoff 43 and 26 mV under vss. A wider pull-down (W 1) made it 56 mV, since
   its gate couples more of the edge, and a longer one (L 1 and 2) let it reach -0.34 and -0.59 V. 20 fF on
   refoff holds it: 2.0095 V at ss, 1.98 V, -20 C, where the worst device is again the final driver of the
   open item, and 1.998 V at ff, 1.98 V, -20 C (``/tmp/m/refoffc``, ``/tmp/m/v``); 40 fF gave the same.

Detector trips read low since the comparator's input switch-over
   With the comparator's input held on vref_f until shortly before valid, the model's detector deck reads the
   mean trip 7 to 9 mV below the divider's 3.2572 V and a hysteresis of 2.5 to 5 mV, against 3.2568 V and 6.6
   to 8.2 mV on revision 1377dfa, while the comparator bench reads its trip and hysteresis unchanged. vref_f in
   the deck still stands 4 mV low 0.8 us after en, but starting every copy's filter settled moved the trips by
   less than 2 mV, so that is not the cause, which was not found in this landing. The model's lowest and highest
   VPP at 200 uA to 1 mA stay within 16 mV of the transistors' (table in the datasheet).
