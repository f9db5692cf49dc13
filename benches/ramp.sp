* ramp: VPP from 0 V into 1 nF and 200 uA, en rising at 100 ns
.include ../spice/vpp_gen.spice

.param iload=200e-6
.param cload=1n
* the slowest ramp (ss) ends near 2.8 us, so the last 1 us from 4.1 us on is the final value
.param tstop=5.1u
.param final=1u
.csparam tstop={tstop}
.csparam final={final}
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

* vmid follows the operating point; a 0 V preset left the stage-2 p-well at -0.8 V on the first edge and stopped the run
.ic v(vpp)=0
* the clock edges set their own steps; 0.5 ns against 0.2 ns lengthened the ramp by 0.2 % at ss and 1.1 % at tt
* and ff (CI runs of 63aa4aa and 97397ea)
.tran 0.1n {tstop} 0 0.5n
.save v(vpp) v(en)

.control
set wr_singlescale
set wr_vecnames
run
let w_vpp = v(vpp)
let w_en = v(en)
wrdata ramp.dat w_vpp w_en
echo "tstop $&tstop vdd $&vdd_level final $&final" > ramp.meta
.endc
.end
