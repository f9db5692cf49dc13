* vpp_gen: the VPP generator, leaf cells only
.subckt vpp_gen vdd vss vref en vpp ready
xbias vdd vss en vref vref_f ibias_comp ibias_ctl vpp_bias
xdiv vpp vss tap tap_hi vpp_divider
xcomp vdd vss en tap vref_f ibias_comp run ready valid vpp_comp
xctl vdd vss en tap_hi vref_f ibias_ctl vctl vpp_vcoctl
xvco vdd vss run vctl clk vpp_vco
xclk vdd vss valid run clk phi1p phi1n phi2p phi2n vpp_clkgen
xpump vdd vss phi1p phi1n phi2p phi2n vpp s1a s1b s2a s2b vmid nw1a nw1b pw1a pw1b dnw1 nw2a nw2b pw2a pw2b dnw2
+ vpp_pump
xwells vdd vss vmid vpp s1a s1b s2a s2b nw1a nw1b pw1a pw1b dnw1 nw2a nw2b pw2a pw2b dnw2 vpp_pump_wells
.ends vpp_gen
