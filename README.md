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

Every figure below is from the schematic (xschem netlists with estimated wire and bottom-plate loads); no block
is drawn yet and no model exists yet. Each was printed by `signoff sim signoff/vpp.toml BENCH --corner C`
on the sources of this revision. The whole sign-off run's table is written to
`build/signoff/vpp/spec/table.md` by `make check`.

RESULTS_TABLE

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
