* vpp_gen: the VPP generator, leaf cells only

* one supply port per block, and the divider's own tap on vpp, so the idle bench can read each current
.subckt vpp_core vdd_bias vdd_comp vdd_vcoctl vdd_vco vdd_clkgen vdd_pump vdd_wells vss vref en vpp vpp_divider
+ ready
xbias vdd_bias vss en vref vref_f ibias_comp ibias_ctl vpp_bias
xdiv vpp_divider vss tap tap_hi vpp_divider
xcomp vdd_comp vss en tap vref_f ibias_comp run ready valid vpp_comp
xctl vdd_vcoctl vss en tap_hi vref_f ibias_ctl vctl vpp_vcoctl
xvco vdd_vco vss run vctl clk vpp_vco
xclk vdd_clkgen vss valid run clk phi1p phi1n phi2p phi2n vpp_clkgen
xpump vdd_pump vss phi1p phi1n phi2p phi2n vpp s1a s1b s2a s2b vmid nw1a nw1b pw1a pw1b dnw1 nw2a nw2b pw2a pw2b dnw2
+ vpp_pump
xwells vdd_wells vss vmid vpp s1a s1b s2a s2b nw1a nw1b pw1a pw1b dnw1 nw2a nw2b pw2a pw2b dnw2 vpp_pump_wells
.ends vpp_core

.subckt vpp_gen vdd vss vref en vpp ready
xcore vdd vdd vdd vdd vdd vdd vdd vss vref en vpp vpp ready vpp_core
.ends vpp_gen
