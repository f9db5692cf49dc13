pump output current at a fixed clock, vpp held

.param fclk=18e6 vpp_hold=3.3
.param period={1/fclk} half={0.5/fclk} dead=1n edge=0.2n
.param vmid_ic={0.5*(vdd+vpp_hold)+0.1}

* supplies
vdd_pump vdd 0 {vdd}
vdd_clock vclk 0 {vdd}
vhold hold 0 {vpp_hold}
rhold vpp hold 10

* phases with dead time, repeated every period
vs1p s1p 0 pwl(0 {vdd} {dead} {vdd} {dead+edge} 0 {half} 0 {half+edge} {vdd} {period} {vdd}) r=0
vs1n s1n 0 pwl(0 {vdd} {edge} 0 {half+dead} 0 {half+dead+edge} {vdd} {period} {vdd}) r=0
vs2p s2p 0 pwl(0 0 {edge} {vdd} {half+dead} {vdd} {half+dead+edge} 0 {period} 0) r=0
vs2n s2n 0 pwl(0 0 {dead} 0 {dead+edge} {vdd} {half} {vdd} {half+edge} 0 {period} 0) r=0

* predrivers
x1p1 s1p 0 0 vclk vclk b1p sky130_fd_sc_hd__inv_4
x1p2 b1p 0 0 vclk vclk phi1p sky130_fd_sc_hd__inv_16
x1n1 s1n 0 0 vclk vclk b1n sky130_fd_sc_hd__inv_4
x1n2 b1n 0 0 vclk vclk phi1n sky130_fd_sc_hd__inv_16
x2p1 s2p 0 0 vclk vclk b2p sky130_fd_sc_hd__inv_4
x2p2 b2p 0 0 vclk vclk phi2p sky130_fd_sc_hd__inv_16
x2n1 s2n 0 0 vclk vclk b2n sky130_fd_sc_hd__inv_4
x2n2 b2n 0 0 vclk vclk phi2n sky130_fd_sc_hd__inv_16

xpump vdd 0 phi1p phi1n phi2p phi2n vpp s1a s1b s2a s2b vmid nw1a nw1b pw1a pw1b dnw1 nw2a nw2b pw2a pw2b dnw2
+ vpp_pump
xwells vdd 0 vmid vpp s1a s1b s2a s2b nw1a nw1b pw1a pw1b dnw1 nw2a nw2b pw2a pw2b dnw2 vpp_pump_wells

* start near steady state, phase 2 driven high
.ic v(vmid)={vmid_ic} v(s1a)={vdd} v(s1b)={vmid_ic+0.3}
+ v(s2a)={vpp_hold+0.3} v(s2b)={vmid_ic}
+ v(xpump.d1a)=0 v(xpump.d2b)=0 v(xpump.d1b)={vdd} v(xpump.d2a)={vdd}
+ v(pw1a)={vdd} v(pw1b)={vdd} v(pw2a)={vmid_ic} v(pw2b)={vmid_ic}
+ v(nw1a)={vmid_ic} v(nw1b)={vmid_ic+0.3} v(nw2a)={vpp_hold+0.3} v(nw2b)={vpp_hold}
+ v(dnw1)={vmid_ic} v(dnw2)={vpp_hold}

.tran 0.1n {60*period} 0 0.2n

.control
save i(vhold) i(vdd_pump) v(hold) v(vclk)
run
let tend = time[length(time)-1]
let tbeg = tend*50/60
meas tran ipump_a avg i(vhold) from=$&tbeg to=$&tend
meas tran idd_a avg i(vdd_pump) from=$&tbeg to=$&tend
let ipump_ua = ipump_a*1e6
let idd_ua = -idd_a*1e6
let ratio = idd_ua/ipump_ua
let efficiency_pct = 100*ipump_ua*v(hold)[0]/(idd_ua*v(vclk)[0])
echo "ipump_ua = $&ipump_ua"
echo "idd_ua = $&idd_ua"
echo "idd_ratio = $&ratio"
echo "efficiency_pct = $&efficiency_pct"
.endc
.end
