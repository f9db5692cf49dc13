clkgen phases, dead time and stop path

* final driver of one flying capacitor, as in the pump
.subckt drvload vdd vss p n out
xp out p vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=240 nf=24 ad=34.8 as=38.28 pd=246.96 ps=271.66
xn out n vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=120 nf=12 ad=17.4 as=20.3 pd=126.96 ps=148.12
xc out vss sky130_fd_pr__cap_mim_m3_1 W=158 L=158 MF=1
.ends

vsup vdd 0 {vdd}
vgnd vss 0 0

* inputs through kit cells
ven en_in 0 pwl 0 {vdd} 20n {vdd} 21n 0
xen en_in vss vss vdd vdd en sky130_fd_sc_hd__inv_2
vrun run_in 0 pwl 0 {vdd} 60n {vdd} 61n 0 330n 0 331n {vdd}
xrun run_in vss vss vdd vdd run sky130_fd_sc_hd__inv_2
vclk clk_in 0 pulse(0 {vdd} 5n 1n 1n 19n 40n)
xclkbuf clk_in vss vss vdd vdd clk sky130_fd_sc_hd__buf_2

xclk vdd vss en run clk phi1p phi1n phi2p phi2n vpp_clkgen
xl1a vdd vss phi1p phi1n d1a drvload
xl1b vdd vss phi1p phi1n d1b drvload
xl2a vdd vss phi2p phi2n d2a drvload
xl2b vdd vss phi2p phi2n d2b drvload

.save v(clk) v(run) v(xclk.gate) v(phi1p) v(phi1n) v(phi2p) v(phi2n) v(d1a) v(d2a)
.tran 0.02n 360n 0 0.02n

* dead time: on a rising output phiXn falls before phiXp, on a falling one phiXp rises before phiXn
.meas tran t1nf when v(phi1n)='0.5*vdd' fall=1 td=175n
.meas tran t1pf when v(phi1p)='0.5*vdd' fall=1 td=175n
.meas tran t1pr when v(phi1p)='0.5*vdd' rise=1 td=175n
.meas tran t1nr when v(phi1n)='0.5*vdd' rise=1 td=175n
.meas tran t2nf when v(phi2n)='0.5*vdd' fall=1 td=175n
.meas tran t2pf when v(phi2p)='0.5*vdd' fall=1 td=175n
.meas tran t2pr when v(phi2p)='0.5*vdd' rise=1 td=175n
.meas tran t2nr when v(phi2n)='0.5*vdd' rise=1 td=175n
.meas tran dead_1r_ns param='(t1pf-t1nf)*1e9'
.meas tran dead_1f_ns param='(t1nr-t1pr)*1e9'
.meas tran dead_2r_ns param='(t2pf-t2nf)*1e9'
.meas tran dead_2f_ns param='(t2nr-t2pr)*1e9'
.meas tran dead_min_ns param='min(min(dead_1r_ns,dead_1f_ns),min(dead_2r_ns,dead_2f_ns))'

* gate edges at the driver loads, 10 to 90 percent
.meas tran e1pr trig v(phi1p) val='0.1*vdd' rise=1 td=175n targ v(phi1p) val='0.9*vdd' rise=1 td=175n
.meas tran e1pf trig v(phi1p) val='0.9*vdd' fall=1 td=175n targ v(phi1p) val='0.1*vdd' fall=1 td=175n
.meas tran e1nr trig v(phi1n) val='0.1*vdd' rise=1 td=175n targ v(phi1n) val='0.9*vdd' rise=1 td=175n
.meas tran e1nf trig v(phi1n) val='0.9*vdd' fall=1 td=175n targ v(phi1n) val='0.1*vdd' fall=1 td=175n
.meas tran edge_max_ns param='max(max(e1pr,e1pf),max(e1nr,e1nf))*1e9'

* both phase outputs low or both high, at mid-rail, over both edges
.meas tran td1r when v(d1a)='0.5*vdd' rise=1 td=175n
.meas tran td2f when v(d2a)='0.5*vdd' fall=1 td=175n
.meas tran td1f when v(d1a)='0.5*vdd' fall=1 td=175n
.meas tran td2r when v(d2a)='0.5*vdd' rise=1 td=175n
.meas tran orise trig v(d1a) val='0.1*vdd' rise=1 td=175n targ v(d1a) val='0.9*vdd' rise=1 td=175n
.meas tran ofall trig v(d2a) val='0.9*vdd' fall=1 td=175n targ v(d2a) val='0.1*vdd' fall=1 td=175n
.meas tran out_rise_ns param='orise*1e9'
.meas tran out_fall_ns param='ofall*1e9'
.meas tran same_level_ns param='max(abs(td1r-td2f),abs(td2r-td1f))*1e9'

* clk to phase output, for an edge already in flight when run falls
.meas tran prop trig v(clk) val='0.5*vdd' fall=1 td=175n targ v(d1a) val='0.5*vdd' rise=1 td=175n
.meas tran clk_to_phase_ns param='prop*1e9'

* stop path: run falling until the latch is opaque
.meas tran stop trig v(run) val='0.5*vdd' fall=1 td=300n targ v(xclk.gate) val='0.5*vdd' fall=1 td=300n
.meas tran stop_path_ns param='stop*1e9'
.end
