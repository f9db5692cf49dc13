* regulation: VPP and the pump preset near target, limit cycles at {iload}
.include ../spice/vpp_gen.spice

.param iload=500e-6
.param cload=1n
* a light load gives limit cycles of 4.5 to 8.5 us, and the window needs two of them after the first decision's
* packet has drained (up to 18 us at ff); above 50 uA the limit cycles are steady by 1.6 us (ss, 500 uA) and one
* lasts about 1 nF times 70 mV over the load, so the window holds twelve of them, and at least 2.4 us, since one
* mismatch sample at ss and 500 uA cycles every 0.21 us; where no cycle forms the last 2 us are read. At a light
* load the first burst comes 2 to 2.6 us after the 3.28 V preset, and its packet, from the preset pump, is up to
* 40 mV larger than a limit cycle's, so that window opens at 4 us
.param settle={iload < 50e-6 ? 4u : 2u}
* above 50 uA VPP starts over every sample's trip point and droops to it within 0.4 us: from 3.28 V at ss and
* 500 uA, where the pump's surplus near the trip point is small, a sample that trips near 3.28 V climbed for 3.7 us
.param vstart={iload < 50e-6 ? 3.28 : 3.32}
.param tstop={iload < 50e-6 ? 36u : settle + max(2.4u, 12*cload*70m/iload)}
* between bursts VPP moves slowly, and the edges set their own steps, so the limit is loose
.param tmax={iload < 50e-6 ? 4n : 1n}
.csparam tstop={tstop}
.csparam settle={settle}
.csparam cload={cload}
.csparam vdd_level={vdd}

* supplies and reference
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10k

* enable through a kit inverter, real edge
venable en_b_source 0 pwl(0 {vdd} 99.5n {vdd} 100n 0)
rdrive en_b_source en_b 1k
xenable en_b 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__inv_2

xgen vdd 0 vref en vpp ready vpp_gen

* load: 1 nF and a sink that loses its current below 0.1 V
cload vpp 0 {cload}
vsense vpp load 0
bsink load 0 i={iload}*(1-exp(-max(v(load),0)/0.025))
cready ready 0 5f

* preset near the steady state with phase 1 high
.ic v(vpp)={vstart} v(xgen.xcore.vmid)={(vdd+vstart)/2}
+ v(xgen.xcore.s1a)={(vdd+vstart)/2} v(xgen.xcore.s1b)={vdd}
+ v(xgen.xcore.s2a)={(vdd+vstart)/2} v(xgen.xcore.s2b)={vstart}
.tran 0.1n {tstop} 0 {tmax}
.save v(vpp) v(xgen.xcore.run) i(vsense) v(vdd) i(vsupply)

.control
set wr_singlescale
set wr_vecnames
run
let w_vpp = v(vpp)
let w_run = v(xgen.xcore.run)
let w_iload = i(vsense)
let w_vdd = v(vdd)
let w_idd = i(vsupply)
wrdata regulation.dat w_vpp w_run w_iload w_vdd w_idd
echo "tstop $&tstop vdd $&vdd_level settle $&settle cload $&cload" > regulation.meta
.endc
.end
