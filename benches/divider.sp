divider step response and ratio

vsup vdd 0 {vdd}

* vpp from a 3.2 V to 3.3 V step with a 2 ns edge, through the rail's source resistance
vpp_src vpp_s 0 pwl(0 3.2 100n 3.2 102n 3.3)
rpp vpp_s vpp 10
xdiv vpp 0 tap tap_hi vpp_divider

* comparator and vcoctl input pairs, the other side at the reference
vr12 r12 0 1.2
xgt vdd tap vcm 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgtr vdd r12 vcm 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibt vcm 0 5u
xgh vdd tap_hi vch 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xghr vdd r12 vch 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibh vch 0 2u

* same divider on a 1 V/us ramp, to read the lag of tap behind vpp
vramp vpr 0 pwl(0 0 3u 3 4u 3)
xdiv2 vpr 0 tap2 tap_hi2 vpp_divider
xgt2 vdd tap2 vcm2 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgtr2 vdd r12 vcm2 0 sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
ibt2 vcm2 0 5u
xgh2 vdd tap_hi2 vch2 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xghr2 vdd r12 vch2 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
ibh2 vch2 0 2u

.control
save vpp tap tap_hi vpr tap2
tran 0.2n 1.2u 0 0.5n
meas tran tap0 find v(tap) at=99n
meas tran tap1 find v(tap) at=1.19u
meas tran hi0 find v(tap_hi) at=99n
meas tran hi1 find v(tap_hi) at=1.19u
meas tran vpp1 find v(vpp) at=1.19u
let etap = abs((v(tap) - tap1) / (tap1 - tap0))
let ehi = abs((v(tap_hi) - hi1) / (hi1 - hi0))
meas tran ttap when etap=0.01 cross=last
meas tran thi when ehi=0.01 cross=last
meas tran e10 find etap at=111n
let err10ns_pct = 100 * e10
let settle_ns = (ttap - 101n) * 1e9
let settle_hi_ns = (thi - 101n) * 1e9
let ratio_tap = tap1 / vpp1
let ratio_tap_hi = hi1 / vpp1
let trip_v = 1.2 / ratio_tap
print settle_ns settle_hi_ns err10ns_pct ratio_tap ratio_tap_hi trip_v
tran 1n 3u 0 1n
meas tran lagv find v(tap2) at=2.9u
let lag_mv = (2.9 - lagv * 19 / 7) * 1e3
print lag_mv
.endc
.end
