comparator trip points, hysteresis, delay and ready

vsup vdd 0 {vdd}
rref vref_src vref 10k
vref vref_src 0 {vref}

* en rises at 100 ns and falls at 10.5 us
ven_n en_n 0 pwl(0 {vdd} 100n {vdd} 100.5n 0 10.5u 0 10.5005u {vdd})
xdrv en_n 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

xbias vdd 0 en vref vref_f ibias_comp ibias_ctl vpp_bias
xctl ibias_ctl ibias_ctl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctlg 0 vref_f 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vpp: ramp up through the trip, down through the release, then a step to 20 mV of
* overdrive at the tap; tap comes from the divider itself
vpp_src vpp_s 0 pwl(0 3.15 0.5u 3.15 4.5u 3.35 5u 3.35 9u 3.15 9.5u 3.2029 10u 3.2029 10.002u 3.3114)
rpp vpp_s vpp 10
xdiv vpp 0 tap tap_hi vpp_divider

vsupc vddc 0 {vdd}
xcomp vddc 0 en tap vref_f ibias_comp run ready valid vpp_comp

* run and ready loads: a few gates
xl1 run 0 0 vdd vdd runl1 sky130_fd_sc_hd__inv_2
xl2 run 0 0 vdd vdd runl2 sky130_fd_sc_hd__inv_2
xl3 run 0 0 vdd vdd runl3 sky130_fd_sc_hd__inv_2
xl4 ready 0 0 vdd vdd readyl sky130_fd_sc_hd__inv_1

.control
save tap vref_f run ready en vpp i(vsupc)
tran 0.1n 11u 0 0.2n
meas tran t_rise when v(run)=0.9 fall=1 td=0.4u
meas tran t_fall when v(run)=0.9 rise=1 td=5u
meas tran trip_rise_v find v(tap) at=t_rise
meas tran trip_fall_v find v(tap) at=t_fall
meas tran ref_v find v(vref_f) at=t_rise
let hyst_mv = (trip_rise_v - trip_fall_v) * 1e3
let offset_mv = ((trip_rise_v + trip_fall_v) / 2 - ref_v) * 1e3
let vpp_trip_v = trip_rise_v * 19 / 7

meas tran t_step when v(vpp)=3.257 rise=2
meas tran t_out when v(run)=0.9 fall=1 td=9.9u
let delay_ns = (t_out - t_step) * 1e9

meas tran t_ready when v(ready)=0.9 rise=1
meas tran ready_before find v(ready) at=400n
meas tran run_before find v(run) at=400n
meas tran ready_after find v(ready) at=10.9u
meas tran run_after find v(run) at=10.9u
let ready_ok = (t_ready gt t_rise - 5n) * (t_ready lt t_rise + 20n) * (ready_before lt 0.2) * (run_before gt 1.4) * (ready_after lt 0.2) * (run_after lt 0.2)

meas tran idd avg i(vsupc) from=1u to=2u
meas tran ioff avg i(vsupc) from=10.7u to=10.95u
let idd_ua = -idd * 1e6
let ioff_na = -ioff * 1e9
print trip_rise_v trip_fall_v hyst_mv offset_mv vpp_trip_v delay_ns ready_ok idd_ua ioff_na
.endc
.end
