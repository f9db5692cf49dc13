pump well and substrate currents, drivers parked with a load and vpp shorted

.param fclk=18e6 iload=500e-6
.param period={1/fclk} half={0.5/fclk} dead=1n edge=0.2n
.param vmid_ic={0.5*(vdd+3.3)+0.1}

* supplies
vdd_pump vdd 0 {vdd}
vdd_clock vclk 0 {vdd}

* parked: phase 1 output high, as left by a stop
vpark1 park1 0 0
vpark2 park2 0 {vdd}
xa1p1 park1 0 0 vclk vclk a1p sky130_fd_sc_hd__inv_4
xa1p2 a1p 0 0 vclk vclk pa1p sky130_fd_sc_hd__inv_16
xa1n1 park1 0 0 vclk vclk a1n sky130_fd_sc_hd__inv_4
xa1n2 a1n 0 0 vclk vclk pa1n sky130_fd_sc_hd__inv_16
xa2p1 park2 0 0 vclk vclk a2p sky130_fd_sc_hd__inv_4
xa2p2 a2p 0 0 vclk vclk pa2p sky130_fd_sc_hd__inv_16
xa2n1 park2 0 0 vclk vclk a2n sky130_fd_sc_hd__inv_4
xa2n2 a2n 0 0 vclk vclk pa2n sky130_fd_sc_hd__inv_16
xa vdd 0 pa1p pa1n pa2p pa2n vppa as1a as1b as2a as2b avmid anw1a anw1b apw1a apw1b adnw1 anw2a anw2b apw2a apw2b adnw2
+ vpp_pump
xaw vdd 0 avmid vppa as1a as1b as2a as2b anw1a anw1b apw1a apw1b adnw1 anw2a anw2b apw2a apw2b adnw2 vpp_pump_wells
cvppa vppa 0 1n
* the sink fades out below 0.1 V
bsink vppa 0 i={iload}*min(1, max(v(vppa), 0)/0.1)

* clocked into a shorted output
vs1p s1p 0 pwl(0 {vdd} {dead} {vdd} {dead+edge} 0 {half} 0 {half+edge} {vdd} {period} {vdd}) r=0
vs1n s1n 0 pwl(0 {vdd} {edge} 0 {half+dead} 0 {half+dead+edge} {vdd} {period} {vdd}) r=0
vs2p s2p 0 pwl(0 0 {edge} {vdd} {half+dead} {vdd} {half+dead+edge} 0 {period} 0) r=0
vs2n s2n 0 pwl(0 0 {dead} 0 {dead+edge} {vdd} {half} {vdd} {half+edge} 0 {period} 0) r=0
xb1p1 s1p 0 0 vclk vclk b1p sky130_fd_sc_hd__inv_4
xb1p2 b1p 0 0 vclk vclk pb1p sky130_fd_sc_hd__inv_16
xb1n1 s1n 0 0 vclk vclk b1n sky130_fd_sc_hd__inv_4
xb1n2 b1n 0 0 vclk vclk pb1n sky130_fd_sc_hd__inv_16
xb2p1 s2p 0 0 vclk vclk b2p sky130_fd_sc_hd__inv_4
xb2p2 b2p 0 0 vclk vclk pb2p sky130_fd_sc_hd__inv_16
xb2n1 s2n 0 0 vclk vclk b2n sky130_fd_sc_hd__inv_4
xb2n2 b2n 0 0 vclk vclk pb2n sky130_fd_sc_hd__inv_16
xb vdd 0 pb1p pb1n pb2p pb2n vppb bs1a bs1b bs2a bs2b bvmid bnw1a bnw1b bpw1a bpw1b bdnw1 bnw2a bnw2b bpw2a bpw2b bdnw2
+ vpp_pump
xbw vdd 0 bvmid vppb bs1a bs1b bs2a bs2b bnw1a bnw1b bpw1a bpw1b bdnw1 bnw2a bnw2b bpw2a bpw2b bdnw2 vpp_pump_wells
vshort vppb short 0
rshort short 0 10

* parked pump starts regulated, shorted pump starts discharged
.ic v(vppa)=3.3 v(avmid)={vmid_ic} v(as1a)={vmid_ic+0.3} v(as1b)={vdd}
+ v(as2a)={vmid_ic} v(as2b)=3.6
+ v(xa.d1a)={vdd} v(xa.d2b)={vdd} v(xa.d1b)=0 v(xa.d2a)=0
+ v(apw1a)={vdd} v(apw1b)={vdd} v(apw2a)={vmid_ic} v(apw2b)={vmid_ic}
+ v(anw1a)={vmid_ic+0.3} v(anw1b)={vmid_ic} v(anw2a)=3.3 v(anw2b)=3.6
+ v(adnw1)={vmid_ic} v(adnw2)=3.3
.ic v(bvmid)={vdd} v(bs1a)={vdd} v(bs1b)={vdd} v(bs2a)={vdd} v(bs2b)={vdd}
+ v(xb.d1a)=0 v(xb.d2b)=0 v(xb.d1b)={vdd} v(xb.d2a)={vdd}
+ v(bpw1a)={vdd} v(bpw1b)={vdd} v(bpw2a)=0 v(bpw2b)=0
+ v(bnw1a)={vdd} v(bnw1b)={vdd} v(bnw2a)={vdd} v(bnw2b)={vdd}
+ v(bdnw1)={vdd} v(bdnw2)={vdd}

* the source edges set their own steps; 0.5 ns against 0.2 ns moved isub_short by 4 % at tt. The shorted pump's
* substrate current settles with a tail of about 1 us: at tt its mean over 4.5 to 5.5 us is within 1 % of its
* mean over 7.5 to 8 us, and by 5.5 us the parked pump's load has taken VPP from 3.3 V to 0.56 V
.tran 0.1n 5.5u 0 0.5n

.control
save v(vppa) i(vshort)
+ @d.xaw.xddn1.dsky130_fd_pr__model__parasitic__diode_ps2dn[id] @d.xaw.xddn2.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
+ @q.xaw.xqp1a.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] @q.xaw.xqp1b.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
+ @q.xaw.xqp2a.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] @q.xaw.xqp2b.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
+ @q.xaw.xqo1a.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] @q.xaw.xqo1b.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] @q.xaw.xqo2a.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] @q.xaw.xqo2b.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
+ @d.xbw.xddn1.dsky130_fd_pr__model__parasitic__diode_ps2dn[id] @d.xbw.xddn2.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
+ @q.xbw.xqp1a.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] @q.xbw.xqp1b.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
+ @q.xbw.xqp2a.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] @q.xbw.xqp2b.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
+ @q.xbw.xqo1a.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] @q.xbw.xqo1b.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] @q.xbw.xqo2a.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] @q.xbw.xqo2b.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
run

* current into the substrate: pnp collectors and deep n-well junctions
let isub_parked = -(@d.xaw.xddn1.dsky130_fd_pr__model__parasitic__diode_ps2dn[id] + @d.xaw.xddn2.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
+ + @q.xaw.xqp1a.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xaw.xqp1b.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
+ + @q.xaw.xqp2a.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xaw.xqp2b.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
+ + @q.xaw.xqo1a.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xaw.xqo1b.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
+ + @q.xaw.xqo2a.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xaw.xqo2b.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic])
let isub_short = -(@d.xbw.xddn1.dsky130_fd_pr__model__parasitic__diode_ps2dn[id] + @d.xbw.xddn2.dsky130_fd_pr__model__parasitic__diode_ps2dn[id]
+ + @q.xbw.xqp1a.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xbw.xqp1b.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
+ + @q.xbw.xqp2a.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xbw.xqp2b.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
+ + @q.xbw.xqo1a.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xbw.xqo1b.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic]
+ + @q.xbw.xqo2a.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic] + @q.xbw.xqo2b.qsky130_fd_pr__pnp_05v5_w3p40l3p40[ic])
meas tran isub_parked_a avg isub_parked from=0 to=5.5u
meas tran isub_parked_max_a max isub_parked from=0 to=5.5u
meas tran isub_short_a avg isub_short from=4.5u to=5.5u
meas tran isub_short_max_a max isub_short from=4.5u to=5.5u
meas tran ishort_a avg i(vshort) from=4.5u to=5.5u
meas tran vpp_parked_v find v(vppa) at=5.5u
let isub_parked_ua = abs(isub_parked_a)*1e6
let isub_parked_max_ua = isub_parked_max_a*1e6
let isub_short_ua = abs(isub_short_a)*1e6
let isub_short_max_ua = isub_short_max_a*1e6
let ishort_ua = ishort_a*1e6
echo "isub_parked_ua = $&isub_parked_ua"
echo "isub_parked_max_ua = $&isub_parked_max_ua"
echo "isub_short_ua = $&isub_short_ua"
echo "isub_short_max_ua = $&isub_short_max_ua"
echo "ishort_ua = $&ishort_ua"
.endc
.end
