bias loop gain and start-up

vsup vdd 0 {vdd}
vgnd vss 0 0
rref vref_src vref 10k
vref vref_src 0 {vref}

* loop instance, en held high
ven_n en_n 0 0
xdrv en_n vss vss vdd vdd en sky130_fd_sc_hd__inv_2
xbias vdd vss en vref vref_f ibias_comp ibias_ctl vpp_bias
vmc ibias_comp dcomp 0
xdc dcomp dcomp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vml ibias_ctl dctl 0
xdl dctl dctl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgf1 vss vref_f vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgf2 vss vref_f vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* ac current into the OTA reference input; the loop is a unity-gain follower from vx to vr,
* so its gain is T = H/(1-H) with H = vr/vx, the same as at the OTA output while both pair
* inputs see the same transconductance (a few degrees optimistic near the mirror pole)
iinj 0 xbias.vx dc 0 ac 1u

* start-up instance on its own supply, en rises at 100 ns
vsup2 vdd2 0 {vdd}
ven2_n en2_n 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
xdrv2 en2_n vss vss vdd vdd en2 sky130_fd_sc_hd__inv_2
xbias2 vdd2 vss en2 vref vref_f2 ibias_comp2 ibias_ctl2 vpp_bias
vmc2 ibias_comp2 dcomp2 0
xdc2 dcomp2 dcomp2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vml2 ibias_ctl2 dctl2 0
xdl2 dctl2 dctl2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save xbias.vx xbias.vr i(vmc) i(vml) i(vml2) en2 i(vsup2)
op
let iref_ua = i(vmc) * 1e6
let ictl_ua = i(vml) * 1e6
print iref_ua ictl_ua

ac dec 40 1k 1g
let h = v(xbias.vr) / v(xbias.vx)
let t = h / (1 - h)
let tmag = mag(t)
let tph = 180 * cph(t) / pi
meas ac ugf_hz when tmag=1 fall=1
meas ac phase_deg find tph at=ugf_hz
meas ac dc_gain find tmag at=1e3
let ugf_mhz = ugf_hz / 1e6
let phase_margin_deg = 180 + phase_deg
let loop_gain_db = 20 * log10(dc_gain)
print ugf_mhz phase_margin_deg loop_gain_db

tran 0.2n 600n 0 0.2n
let ion = i(vml2)
meas tran ifinal find ion at=590n
let settle = abs(ion / ifinal - 1)
meas tran ten when v(en2)=0.9 rise=1
meas tran tup when ion=0.9*ifinal rise=1 td=101n
meas tran tin when settle=0.1 cross=last
meas tran ioff avg i(vsup2) from=50n to=95n
let ioff_na = -ioff * 1e9
let start_ns = (tup - ten) * 1e9
let settle_ns = (tin - ten) * 1e9
print start_ns settle_ns ioff_na
.endc
.end
