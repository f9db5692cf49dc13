* stretch: ramp on the VCO against the same circuit on a fixed 20 MHz clock
.include ../spice/vpp_gen.spice

.param iload=200e-6
.param cload=1n
* the fixed clock's ramp ends near 2.5 us at tt, so the last 1 us from 3.1 us on is the final value
.param tstop=4.1u
.param final=1u
.param fclk=20e6
.csparam tstop={tstop}
.csparam final={final}
.csparam vdd_level={vdd}

* the generator with a kit buffer in place of the VCO; vcoctl stays so that the bias load is the same
.subckt vpp_gen_fixed vdd vss vref en vpp ready clk_in
xbias vdd vss en vref vref_f ibias_comp ibias_ctl vpp_bias
xdiv vpp vss tap tap_hi vpp_divider
xcomp vdd vss en tap vref_f ibias_comp run ready valid vpp_comp
xctl vdd vss en tap_hi vref_f ibias_ctl vctl vpp_vcoctl
xbuffer clk_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_4
xclk vdd vss valid run clk phi1p phi1n phi2p phi2n vpp_clkgen
xpump vdd vss phi1p phi1n phi2p phi2n vpp s1a s1b s2a s2b vmid nw1a nw1b pw1a pw1b dnw1 nw2a nw2b pw2a pw2b dnw2
+ vpp_pump
xwells vdd vss vmid vpp s1a s1b s2a s2b nw1a nw1b pw1a pw1b dnw1 nw2a nw2b pw2a pw2b dnw2 vpp_pump_wells
.ends vpp_gen_fixed

* supplies and reference
vsupply_vco vdd_vco 0 {vdd}
vsupply_fixed vdd_fixed 0 {vdd}
vlogic vdd_logic 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10k

* enable through a kit inverter, real edge
venable en_b_source 0 pwl(0 {vdd} 99.5n {vdd} 100n 0)
rdrive en_b_source en_b 1k
xenable en_b 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__inv_2

* fixed clock, 0.2 ns edges through 1 kOhm
vclock clock_source 0 pulse(0 {vdd} 0 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})
rclock clock_source clock 1k

xgen vdd_vco 0 vref en vpp_vco ready_vco vpp_gen
xfixed vdd_fixed 0 vref en vpp_fixed ready_fixed clock vpp_gen_fixed

* loads
cload_vco vpp_vco 0 {cload}
bsink_vco vpp_vco 0 i={iload}*(1-exp(-max(v(vpp_vco),0)/0.025))
cload_fixed vpp_fixed 0 {cload}
bsink_fixed vpp_fixed 0 i={iload}*(1-exp(-max(v(vpp_fixed),0)/0.025))
cready_vco ready_vco 0 5f
cready_fixed ready_fixed 0 5f

.ic v(vpp_vco)=0 v(vpp_fixed)=0
* the clock edges set their own steps, as in the ramp bench
.tran 0.1n {tstop} 0 0.5n
.save v(vpp_vco) v(vpp_fixed) v(en) i(vsupply_vco) i(vsupply_fixed) v(vdd_vco)

.control
set wr_singlescale
set wr_vecnames
run
let w_vpp_vco = v(vpp_vco)
let w_vpp_fixed = v(vpp_fixed)
let w_en = v(en)
let w_vdd = v(vdd_vco)
let w_idd_vco = i(vsupply_vco)
let w_idd_fixed = i(vsupply_fixed)
wrdata stretch.dat w_vpp_vco w_vpp_fixed w_en w_vdd w_idd_vco w_idd_fixed
echo "tstop $&tstop vdd $&vdd_level final $&final" > stretch.meta
.endc
.end
