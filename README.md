# retunedpump

retunedpump is the on-chip VPP generator of a CMOS image sensor, on SKY130. It lifts the 1.8 V core supply
(1.62 to 1.98 V) to a regulated 3.3 V rail for the row drivers and pixel transfer-gate lines, into 1 nF and
10 uA to 500 uA. A two-stage cross-coupled charge pump on MIM capacitors is clocked by a current-starved ring
VCO. The VCO runs fast (above 40 MHz) while VPP is low and slows to about 20 MHz as VPP nears target, so the
rail ramps quickly and then holds at good efficiency. A level detector stops the pump clock while VPP is above
its trip point of 3.257 V.

The technique is variable pumping frequency, after An Energy Efficient VPP Generator using a Variable Pumping
Clock Frequency for Mobile DRAM (Kim, Lee, Park and Kim, Journal of the Institute of Electronics Engineers of
Korea, SD, 2010; sections II and III). The original was three stages on 1.2 V. Two
stages suit 1.8 V, and the switches are 5 V devices in isolated wells. After en rises the comparator's own
valid signal, a fixed settle time from the bias start, holds the clock generator and the ready set until the
comparator has decided, so no pump edge comes before the first decision.

```
        vref (1.2 V) ------------------------------------------------+
          |                                                          |
   vpp_bias: I_ref = (2/3) vdd / R     vpp_comp <-- tap (7/19 vpp)  vpp_vcoctl <-- tap_hi (8/19 vpp)
   vref_f, one-shot kick on en          | run, ready, valid           | vctl
                                        v                             v
                    +----------- vpp_vco ------> vpp_clkgen -------> vpp_pump -----+---> vpp
                    |  run stops the ring  clk   holds the phase   phi1p/n phi2p/n |
                    +-------------------------------------- vpp_divider (19 units) +
```

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V, 0 V | core supply and ground |
| vref | input | 1.2 V | reference, gate loads only |
| en | input | 1.8 V logic | high runs the generator; low stops every block with no bias current and parks the drivers in the phase they held |
| vpp | output | 3.3 V | regulated rail |
| ready | output | 1.8 V logic | set at the first detector trip after valid (183 to 234 ns after en rises in the CI run of 6f7ae1e), cleared by en low |

## Drawn pump

The pump core and its four final drivers are drawn by `layout/vpp_pump.tcl`, a Magic script run in batch by
`make layout`. It places the kit's devices with `magic::gencell` and draws the wiring and wells between them, in
two halves mirrored about the vertical centre line. From the bottom: the four phase tracks on metal 2 with
grounded shields between them, the final drivers with their holding pairs and the vdd and vss rails, the four
50 pF MIM flying capacitors, and the two switch stages. Each stage has a deep
n-well that holds only the isolated p-wells of its NMOS switches and selectors, inside an n-tap ring, and each
PMOS switch sits with its two well selectors in an n-well of its own outside every deep n-well. A substrate
guard ring surrounds each stage. The parasitic bipolars and well diodes, which Magic does not extract, are the
schematic-only cell vpp_pump_wells, sized from the drawn wells.

![Layout of the pump core and its final drivers](doc/vpp_pump_layout.png)

`make layout` writes the GDS, Magic's flat extraction (capacitance only) and a copy with parallel fingers
merged, which every bench of the generator simulates. signoff matches that netlist against the schematic.

## Results

The figures below come from the CI run of revision 6f7ae1e (`.ci/run` on a clean clone, 2026-12-24). Every bench
that holds the pump simulates the drawn pump as extracted (capacitance only, parallel fingers merged); the other
blocks are their schematics. The model column gives the model of `vppmodel/`, fitted by the model bench of the
same run at each corner from its own block decks; the VCO figures of the model are its table at 0 and 3.3 V,
read from a sweep. The last column gives the first landing's figures, all on the schematic with estimated loads.
The whole sign-off run writes its own table to `build/signoff/vpp/spec/table.md`. The datasheet,
[doc/datasheet.rst](doc/datasheet.rst), holds the electrical characteristics, the timing, the model against
transistor runs from 10 uA to 2 mA and the curves.

| Row | Limit | tt | ss | ff | model, tt / ss / ff | first landing, tt / ss / ff |
|---|---|---|---|---|---|---|
| function (VPP after the ramp) | 3.168 to 3.432 V | 3.268 | 3.264 | 3.278 | 3.262 / 3.257 / 3.272 | 3.269 / 3.262 / 3.278 |
| ramp, 0 V to within 2 %, 1 nF and 200 uA | at most 4 us | 1.28 | 2.95 | 0.80 | 1.19 / 2.72 / 0.76 | 1.21 / 2.68 / 0.74 |
| vpp_low, mean less 3 sigma of 8 samples, 10 and 500 uA | at least 3.168 V | 3.216 | 3.202 | 3.220 | 3.211 / 3.199 / 3.213 | 3.223 / 3.216 / 3.224 |
| vpp_high, mean plus 3 sigma of 8 samples, 10 and 500 uA | at most 3.432 V | 3.307 | 3.306 | 3.338 | 3.308 / 3.314 / 3.329 | 3.310 / 3.310 / 3.332 |
| ripple at 500 uA | at most 120 mV | 65.3 | 28.5 | 60.8 | 56.3 / 20.0 / 46.6 | 42.5 / 28.9 / 57.3 |
| efficiency at 200 uA | at least 35 % | 50.9 | 54.9 | 44.4 | 52.2 / 54.4 / 45.9 | 52.8 / 58.4 / 45.9 |
| vco_fast, VPP at 0 V | at least 40 MHz | 58.3 | 47.3 | 65.9 | 58.3 / 47.3 / 65.9 | 62.9 / 51.9 / 70.4 |
| vco_target, VPP at 3.3 V | 15 to 28 MHz | 20.3 | 16.8 | 21.2 | 20.9 / 17.4 / 21.7 | 22.1 / 18.6 / 22.8 |
| idle supply current, no load | at most 80 uA (tt) | 61.9 |  |  |  | 60.7 |
| stress_1v8, largest voltage on a 1.8 V device | at most 2.0 V | 1.821 | 1.688 | 1.994 |  | 2.07 / 1.97 / 2.33 |
| bias_stability, phase margin by loop break | at least 45 deg | 68.0 | 69.5 | 66.8 |  | 75.8 / 77.9 / 73.8 (follower) |
| startup, en to the first full pump clock | at most 100 ns | 66.0 | 92.4 | 52.2 |  | 56.0 / 82.5 / 37.8 |
| model_ramp, model ramp against transistors | at most 15 % | 7.2 | 7.6 | 4.6 | (this row) | no model |
| stretch: ramp against a fixed 20 MHz clock | at most 0.75 (tt) | 0.536 |  |  |  | 0.472 |
| stretch: ramp energy against a fixed 20 MHz clock | at most 1.0 (tt) | 1.0023 (missed) |  |  |  | 0.946 |

The stretch energy row, which gates nothing, read 0.999 in the CI run of 48bf312, 1.0004 in that of 833809c and
1.0023 in that of 6f7ae1e. It stood at 0.965 before the clock generator was reworked against device stress: the longer
dead time (1.34 against 0.79 ns at tt) lets both halves of each driver's holding pair conduct longer on every
edge, which costs more on the fast VCO's ramp than on the fixed 20 MHz clock's. signoff prints it as a missed
stretch row, and a pending row cannot hold it, since signoff removes pending rows under which nothing fails.

The project's own rows hold too, in the same run.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| pump current at 3.3 V on an 18 MHz clock | at least 500 uA | 1508 | 879 | 2135 |
| largest voltage on a 5 V device | at most 5.5 V | 2.51 | 2.64 | 3.29 |
| mean substrate current, ramp at 10 uA | at most 5 uA | 0.16 | 0.18 | 0.49 |
| mean substrate current, parked with 500 uA | at most 1 uA | 0.015 | 0.022 | 0.010 |
| mean substrate current, clocked into a shorted VPP | at most 10 uA | 0.22 | 0.036 | 1.70 |
| divider trip point | 3.25 to 3.265 V | 3.2572 | 3.2572 | 3.2571 |
| smallest dead time of a final driver | at least 0.3 ns | 1.34 | 1.89 | 1.09 |
| driver edges from en rising to valid | none | 0 | 0 | 0 |
| VPP peak after en rises, preset at 3.26 and 3.33 V | at most 3.432 V | 3.330 | 3.330 | 3.330 |
| VPP peak after en rises, preset at 3.26, 3.28, 3.29 and 3.33 V | at most 3.36 V | 3.330 | 3.330 | 3.330 |
| driver edges from en falling to valid after en rises again | none | 0 | 0 | 0 |
| VPP peak over a stop on phase 2, 1 us with en low, en high again | at most 3.432 V | 3.284 | 3.264 | 3.312 |

ready_latch, ready_low, phase_held and other_phase hold at every corner. In `signoff/vpp_pump.toml` the drawn
pump passes DRC in the kit's KLayout deck and in Magic's rules, LVS matches, and the extracted capacitance of the
mirrored nodes agrees within 0.018 % (d1a and d1b 2766.2 fF, d2a and d2b 2767.4 fF, s1a 2499.4 and s1b
2499.0 fF, s2a 2521.6 and s2b 2521.2 fF). Its area is 290,750 um2. Corners are tt (1.8 V, 27 C), ss (1.62 V,
-20 C, resistors high, capacitors low) and ff (1.98 V, 85 C, resistors low, capacitors high). The six crossings
of the specification's ranges are in `doc/crossings.rst`. What is still open, with its reason, is listed in
`signoff/pending`.

## Planted faults

Each is a patch in `tests/faults/` that signoff's faults check applies to a copy of the project. The check passes
only if the named row or check fails on the copy.

| Patch | The slip | Caught by |
|---|---|---|
| boost_mirror_unity | the vcoctl boost mirror drawn 1:1 with its diode | vco_fast |
| interlock_strapped | the interlock inputs of the clock generator's dead-time gates left strapped to the rails | dead_time |
| vctl_diode_half_width | the vctl diode entered with the width of one finger (W=2 at nf=2), so the VCO runs at about twice its frequency (41.2 MHz at target in the vco bench at tt, on a patched copy of revision dba8b0e) | vco_target |
| pmos_well_touches_tub | the PMOS switch n-wells of the drawn pump placed 1 um from the deep n-well | LVS of vpp_pump |

The vctl fault also moves the model: the model bench on the patched circuit fits a VCO of 42.2 MHz at target and
gives a ramp of 1.015 us at tt, against 1.232 us clean (datasheet, section The model).

## Use

Set up (Python packages) and test:

```
python3 -m pip install -r requirements.txt
make check
```

`make check` netlists the xschem schematics, draws and extracts the pump (`make layout`), runs
`signoff run signoff/vpp.toml` and, beside it on one core, `signoff run signoff/vpp_pump.toml`, both whole,
and then the measurement tests under pytest. Above four cores the generator's configuration takes three
quarters of them (`SIGNOFF_CORES` sets another count), since on this machine eight ngspice runs side by side
each took 40 % more CPU time than one alone. The CI run of revision 6f7ae1e took 1067 s and 96 CPU minutes on
8 cores, while a reference run (regulation at ss and 500 uA, alone) took 35 CPU seconds just after it. The same
reference has taken up to 70 CPU seconds at other times of day; at 1.7 times slower the run would take about
30 minutes and 164 CPU minutes. `signoff` is a tool this project needs: it is installed on the
development machines and is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`, with its reason. `.ci/run` runs the
same command in a clean home and prints the pending list first.

While working, one bench at one corner:

```
make sim BENCH=ramp CORNER=ss
```

The model is compared with transistor runs from 10 uA to 2 mA at each corner by `make -j3 compare`, outside CI
(its run on revision 28b1d5b took 12 minutes and 34 CPU minutes on 8 cores); it writes `build/compare/table.rst` and the plots in `doc/`, and takes the VPP spread of
the mismatch samples from the last whole sign-off run.

The crossings of the specification's ranges run outside CI with `make crossings` (49 CPU minutes on revision
c00bba7); their
figures are in `doc/crossings.rst`.

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each; vpp_pump_wells holds the kit's parasitic well devices of the drawn pump, which Magic does not extract |
| `layout/` | the Magic Tcl script that draws the pump core and its final drivers, the finger merge of its extraction, and the render of the layout picture |
| `spice/vpp_gen.spice` | top level, leaf instances only: vpp_core with a supply port per block, and vpp_gen over it on one vdd |
| `benches/` | ngspice testbenches, one per figure group |
| `vppmeas/` | measurement code: ramp, limit cycles, efficiency, idle current, device stress |
| `vppmodel/` | the model of the generator: pump, VCO, detector and overhead fitted to the block decks of `benches/model/`, the model bench and the comparison with transistor runs |
| `signoff/` | sign-off configurations of the generator and of the drawn pump, the locked limits and the pending list |
| `crossings/` | the configuration of the crossings run, outside CI |
| `tests/` | tests of the measurement code and the model on synthetic waveforms and known answers (`tests/cases/`), and planted faults (`tests/faults/`) |
| `doc/` | datasheet, design review, failure log, crossings, plots and layout picture |
