divider step response and ratio

vsup vdd 0 {vdd}

* vpp from a 3.2 V to 3.3 V step with a 2 ns edge, through the rail's source resistance
vpp_src vpp_s 0 pwl(0 3.2 100n 3.2 102n 3.3)
rpp vpp_s vpp 10
xdiv vpp 0 tap tap_hi vpp_divider

* loads: the comparator and vcoctl themselves, biased and enabled
vreference vref_source 0 {vref}
rreference vref_source vref 10k
ven_b en_b 0 0
xenable en_b 0 0 vdd vdd en sky130_fd_sc_hd__inv_2
xbias vdd 0 en vref vref_f ibias_comp ibias_ctl vpp_bias
xcomp vdd 0 en tap vref_f ibias_comp run ready valid vpp_comp
xctl vdd 0 en tap_hi vref_f ibias_ctl vctl vpp_vcoctl
xrun run 0 0 vdd vdd run_b sky130_fd_sc_hd__inv_2
xvctl vctl vctl 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cready ready 0 5f

* same divider on a 1 V/us ramp through the trip, to read the delay of tap behind vpp
vramp vpr 0 pwl(0 0 3.5u 3.5)
xdiv2 vpr 0 tap2 tap_hi2 vpp_divider
xcomp2 vdd 0 en tap2 vref_f ibias_comp2 run2 ready2 valid2 vpp_comp
xctl2 vdd 0 en tap_hi2 vref_f ibias_ctl2 vctl2 vpp_vcoctl
xbias2 vdd 0 en vref vref_f2 ibias_comp2 ibias_ctl2 vpp_bias
xrun2 run2 0 0 vdd vdd run2_b sky130_fd_sc_hd__inv_2
xvctl2 vctl2 vctl2 0 0 sky130_fd_pr__nfet_01v8 L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
cready2 ready2 0 5f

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
* at 1 V/us the trip error in mV is the delay in ns. The model takes this delay for the divider,
* not settle_ns, whose slow tail is a few percent of a step.
tran 1n 3.4u 0 1n
meas tran t_tap when v(tap2)=1.2 rise=1
meas tran vpp_tap find v(vpr) at=t_tap
let ramp_delay_ns = (vpp_tap - tran1.trip_v) * 1e3
print ramp_delay_ns
.endc
.end
