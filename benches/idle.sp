* idle: no external load, supply current over whole limit cycles
.include ../spice/vpp_gen.spice

.param cload=1n
* the first packet drains by about 46 us at tt and a limit cycle lasts about 30 us, so 100 us holds a whole
* cycle after the first trip with 24 us to spare
.param tstop=100u
.param settle=2u
.csparam tstop={tstop}
.csparam settle={settle}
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

* vpp_gen's own body with a 0 V sense source in each block's supply and in the divider's tap on vpp
vbias vdd vdd_bias 0
vcomp vdd vdd_comp 0
vvcoctl vdd vdd_vcoctl 0
vvco vdd vdd_vco 0
vclkgen vdd vdd_clkgen 0
vpump vdd vdd_pump 0
vwells vdd vdd_wells 0
vdivider vpp vpp_divider 0
xgen vdd_bias vdd_comp vdd_vcoctl vdd_vco vdd_clkgen vdd_pump vdd_wells 0 vref en vpp vpp_divider ready vpp_core

cload vpp 0 {cload}
cready ready 0 5f

* with no load a limit cycle lasts tens of us, so VPP starts just above the trip
.ic v(vpp)=3.262 v(xgen.vmid)={(vdd+3.262)/2}
+ v(xgen.s1a)={(vdd+3.262)/2} v(xgen.s1b)={vdd}
+ v(xgen.s2a)={(vdd+3.262)/2} v(xgen.s2b)=3.262
* VPP droops for tens of us between bursts, so a 2 ns step limit is enough
.tran 0.1n {tstop} 0 2n
.save v(xgen.run) v(vdd) i(vsupply) i(vbias) i(vcomp) i(vvcoctl) i(vvco) i(vclkgen) i(vpump) i(vwells) i(vdivider)

.control
set wr_singlescale
set wr_vecnames
run
let w_run = v(xgen.run)
let w_vdd = v(vdd)
let w_idd = i(vsupply)
let w_idd_bias = i(vbias)
let w_idd_comp = i(vcomp)
let w_idd_vcoctl = i(vvcoctl)
let w_idd_vco = i(vvco)
let w_idd_clkgen = i(vclkgen)
let w_idd_pump = i(vpump)
let w_idd_wells = i(vwells)
let w_idivider = i(vdivider)
wrdata idle.dat w_run w_vdd w_idd w_idd_bias w_idd_comp w_idd_vcoctl w_idd_vco w_idd_clkgen w_idd_pump w_idd_wells w_idivider
echo "tstop $&tstop vdd $&vdd_level settle $&settle" > idle.meta
.endc
.end
