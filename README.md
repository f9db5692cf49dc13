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
stages suit 1.8 V, and the switches are 5 V devices in isolated wells.

```
        vref (1.2 V) ------------------------------------------------+
          |                                                          |
   vpp_bias: I_ref = (2/3) vdd / R     vpp_comp <-- tap (7/19 vpp)  vpp_vcoctl <-- tap_hi (8/19 vpp)
   vref_f, one-shot kick on en          | run, ready                  | vctl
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
| en | input | 1.8 V logic | high runs the generator, low stops every block with no bias current |
| vpp | output | 3.3 V | regulated rail |
| ready | output | 1.8 V logic | set at the first detector trip after en rises, cleared by en low |

## Results

Every figure below is from the schematic (xschem netlists with estimated wire and bottom-plate loads). No block
is drawn yet and the model is not built yet. The whole sign-off run writes its own table to
`build/signoff/vpp/spec/table.md`.

| Row | Limit | tt | ss | ff |
|---|---|---|---|---|
| function (VPP after the ramp) | 3.168 to 3.432 V | 3.269 | 3.262 | 3.278 |
| ramp, 0 V to within 2 %, 1 nF and 200 uA | at most 4 us | 1.21 | 2.68 | 0.74 |
| vpp_low, mean less 3 sigma of 8 samples, 10 and 500 uA | at least 3.168 V | 3.223 | 3.216 | 3.224 |
| vpp_high, mean plus 3 sigma of 8 samples, 10 and 500 uA | at most 3.432 V | 3.310 | 3.310 | 3.332 |
| ripple at 500 uA | at most 120 mV | 42.5 | 28.9 | 57.3 |
| efficiency at 200 uA | at least 35 % | 52.8 | 58.4 | 45.9 |
| vco_fast, VPP at 0 V | at least 40 MHz | 62.9 | 51.9 | 70.4 |
| vco_target, VPP at 3.3 V | 15 to 28 MHz | 22.1 | 18.6 | 22.8 |
| idle supply current, no load | at most 80 uA (tt) | 60.7 | | |
| stress_1v8, largest voltage on a 1.8 V device | at most 2.0 V | 2.07 (missed) | 1.97 | 2.33 (missed) |
| bias_stability, phase margin | at least 45 deg | 75.8 | 77.9 | 73.8 |
| startup, en to the first full pump clock | at most 100 ns | 56.0 | 82.5 | 37.8 |
| model_ramp | at most 15 % | no model yet | | |
| stretch: ramp against a fixed 20 MHz clock | at most 0.75 (tt) | 0.472 | | |
| stretch: ramp energy against a fixed 20 MHz clock | at most 1.0 (tt) | 0.946 | | |

The project's own rows hold too: the pump alone gives 872, 1465 and 2042 uA at 3.3 V on an 18 MHz clock
(ss, tt, ff), the largest voltage on a 5 V switch is 3.80 V, the mean substrate current is at most 0.36 uA on a
ramp and 1.6 uA with VPP shorted, and the dead time of the final drivers is at least 0.52 ns.

Corners are tt (1.8 V, 27 C), ss (1.62 V, -20 C, resistors high, capacitors low) and ff (1.98 V, 85 C,
resistors low, capacitors high). The figures came from `signoff sim signoff/vpp.toml BENCH --corner C`, one
bench and corner at a time (regulation with `--samples 8`), on the sources of the revision that added this
table. What is still open, with its reason, is listed in `signoff/pending`.

## Use

Set up (Python packages) and test:

```
python3 -m pip install -r requirements.txt
make check
```

`make check` netlists the xschem schematics, runs `signoff run signoff/vpp.toml` whole and then the
measurement tests under pytest. `signoff` is a tool this project needs: it is installed on the
development machines and is the project's sign-off. Only a last line of SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is listed in `signoff/pending`, with its reason. `.ci/run` runs the
same command in a clean home and prints the pending list first.

While working, one bench at one corner:

```
make sim BENCH=ramp CORNER=ss
```

## Layout of the repository

| Path | Contents |
|---|---|
| `xschem/` | leaf cells, one xschem schematic each |
| `spice/vpp_gen.spice` | top level, leaf instances only |
| `benches/` | ngspice testbenches, one per figure group |
| `vppmeas/` | measurement code: ramp, limit cycles, efficiency, idle current, device stress |
| `signoff/` | sign-off configuration, the locked limits and the pending list |
| `tests/` | tests of the measurement code on synthetic waveforms (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | design review, failure log |
