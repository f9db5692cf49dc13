vco frequency with vpp at 0 V and at target

* final driver of one flying capacitor, as in the pump
.subckt drvload vdd vss p n out
xp out p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=240 nf=24 ad=34.8 as=37.7 pd=246.96 ps=267.54 nrd=0.001208 nrs=0.001208
xn out n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 nrd=0.002417 nrs=0.002417
xc out vss sky130_fd_pr__cap_mim_m3_1 W=30 L=28 MF=30 m=30
.ends

vsup vdd 0 {vdd}
vgnd vss 0 0
vrefsrc vref_src 0 {vref}
rref vref_src vref 10k

* en rises at 50 ns, run held high
ven en_in 0 pwl 0 {vdd} 50n {vdd} 51n 0
xen en_in vss vss vdd vdd en sky130_fd_sc_hd__inv_2
xrun vss vss vss vdd vdd run sky130_fd_sc_hd__inv_2

* vpp forced to 0 V, then to 3.3 V at 0.7 us
vvpp vpp_src 0 pwl 0 0 0.7u 0 0.71u 3.3
rvpp vpp_src vpp 1k

xbias vdd vss en vref vref_f ibias_comp ibias_ctl vpp_bias
xdiv vpp vss tap tap_hi vpp_divider
xctl vdd vss en tap_hi vref_f ibias_ctl vctl vpp_vcoctl
xvco vdd vss run vctl clk vpp_vco
xclk vdd vss en run clk phi1p phi1n phi2p phi2n vpp_clkgen

* comparator input diode in place of vpp_comp
xcompin ibias_comp ibias_comp vss vss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74

xl1a vdd vss phi1p phi1n d1a drvload
xl1b vdd vss phi1p phi1n d1b drvload
xl2a vdd vss phi2p phi2n d2a drvload
xl2b vdd vss phi2p phi2n d2b drvload

.save v(clk)
.tran 0.1n 2.8u 0 0.2n

* ten periods at each point. With full boost the ring is steady 0.2 us after en. At target the boost mirror's
* diode node and tap_hi lag the step, and the rate comes within 0.05 % of its final value about 1.1 us after it
* at tt and ff, so the window opens 1.3 us after the step
.meas tran t0a when v(clk)='0.5*vdd' rise=1 td=0.3u
.meas tran t0b when v(clk)='0.5*vdd' rise=11 td=0.3u
.meas tran t1a when v(clk)='0.5*vdd' rise=1 td=2.0u
.meas tran t1b when v(clk)='0.5*vdd' rise=11 td=2.0u
.meas tran f_vpp0_mhz param='10/(t0b-t0a)/1e6'
.meas tran f_target_mhz param='10/(t1b-t1a)/1e6'
.end
