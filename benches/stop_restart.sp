vco and clkgen stopped mid-cycle and restarted

* final driver of one flying capacitor, as in the pump
.subckt drvload vdd vss p n out
xp out p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=240 nf=24 ad=34.8 as=38.28 pd=246.96 ps=271.66
xn out n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=12 ad=17.4 as=20.3 pd=126.96 ps=148.12
xc out vss sky130_fd_pr__cap_mim_m3_1 W=158 L=158 MF=1
.ends

vsup vdd 0 {vdd}
vgnd vss 0 0
vrefsrc vref_src 0 {vref}
rref vref_src vref 10k

* en rises at 20 ns; run high from 100 ns, stopped over 600-800 ns and 1013-1213 ns
ven en_in 0 pwl 0 {vdd} 20n {vdd} 21n 0
xen en_in vss vss vdd vdd en sky130_fd_sc_hd__inv_2
vrun run_in 0 pwl 0 {vdd} 100n {vdd} 101n 0 600n 0 601n {vdd} 800n {vdd} 801n 0
+ 1013n 0 1014n {vdd} 1213n {vdd} 1214n 0
xrun run_in vss vss vdd vdd run sky130_fd_sc_hd__inv_2

* vpp held at target: the slowest clock
vvpp vpp_src 0 3.3
rvpp vpp_src vpp 1k

xbias vdd vss en vref vref_f ibias_comp ibias_ctl vpp_bias
xdiv vpp vss tap tap_hi vpp_divider
xctl vdd vss en tap_hi vref_f ibias_ctl vctl vpp_vcoctl
xvco vdd vss run vctl clk vpp_vco
xclk vdd vss en run clk phi1p phi1n phi2p phi2n vpp_clkgen
xcompin ibias_comp ibias_comp vss vss sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74

xl1a vdd vss phi1p phi1n d1a drvload
xl1b vdd vss phi1p phi1n d1b drvload
xl2a vdd vss phi2p phi2n d2a drvload
xl2b vdd vss phi2p phi2n d2b drvload

.save v(run) v(d1a) v(d2a)
.tran 0.1n 1.4u 0 0.1n

* held: no phase output moves between 10 ns after run falls and run rising
.meas tran s1max max v(d1a) from=611n to=801n
.meas tran s1min min v(d1a) from=611n to=801n
.meas tran s2max max v(d2a) from=611n to=801n
.meas tran s2min min v(d2a) from=611n to=801n
.meas tran u1max max v(d1a) from=1024n to=1214n
.meas tran u1min min v(d1a) from=1024n to=1214n
.meas tran u2max max v(d2a) from=1024n to=1214n
.meas tran u2min min v(d2a) from=1024n to=1214n
.meas tran swing_max param='max(max(s1max-s1min,s2max-s2min),max(u1max-u1min,u2max-u2min))'

* restart: the first edge after run rises must leave the held level, and no runt may follow
.meas tran hold1 find v(d1a) at=800n
.meas tran hold2 find v(d1a) at=1213n
.meas tran trun1 when v(run)='0.5*vdd' rise=1 td=790n
.meas tran trun2 when v(run)='0.5*vdd' rise=1 td=1200n
.meas tran rise1 when v(d1a)='0.5*vdd' rise=1 td=801n
.meas tran fall1 when v(d1a)='0.5*vdd' fall=1 td=801n
.meas tran rise2 when v(d1a)='0.5*vdd' rise=1 td=1214n
.meas tran fall2 when v(d1a)='0.5*vdd' fall=1 td=1214n
.meas tran restart1_ns param='(min(rise1,fall1)-trun1)*1e9'
.meas tran restart2_ns param='(min(rise2,fall2)-trun2)*1e9'
.meas tran first_half_ns param='min(abs(rise1-fall1),abs(rise2-fall2))*1e9'
.meas tran other_phase_ok param='((hold1 > 0.5*vdd) == (fall1 < rise1)) * ((hold2 > 0.5*vdd) == (fall2 < rise2))'
.meas tran held_ok param='swing_max < 0.1*vdd'
.end
