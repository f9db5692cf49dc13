* model: trip, release, stop delay and mismatch of divider and comparator, and the start after en
* eight detectors with mismatch on a common vpp; the model bench runs the deck with three seeds and reads
* detector.dat

.param MC_MM_SWITCH=1

* one detector: its own bias, divider and comparator, loaded as in the generator
.subckt detector vdd vddc en vref vpp run valid
xbias vdd 0 en vref vref_f ibias_comp ibias_ctl vpp_bias
xdiv vpp 0 tap tap_hi vpp_divider
xcomp vddc 0 en tap vref_f ibias_comp run ready valid vpp_comp
xctl ibias_ctl ibias_ctl 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xclk_valid valid 0 0 vdd vdd valid_b sky130_fd_sc_hd__inv_2
xvco_run run 0 0 vdd vdd run_b sky130_fd_sc_hd__inv_2
xclk_run run 0 0 vdd vdd run_c sky130_fd_sc_hd__inv_2
cready ready 0 5f
.ends

* supplies; the comparators on their own
vsup vdd 0 {vdd}
vsup_comp vddc 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10k

* en rises at 100 ns
venable en_b 0 pwl(0 {vdd} 100n {vdd} 100.5n 0)
xenable en_b 0 0 vdd vdd en sky130_fd_sc_hd__inv_2

* vpp: settled below the trip, a slow rise through the trips and a slow fall through the releases, then four
* packets shaped as the pump's (1 - exp(-t / 8 ns)) from below every release to final levels 5 to 63 mV past
* the mean trip, for the stop delay against overdrive as the limit cycle meets it
.param tsettle=0.5u tfall=1.2u tpacket=2.0u tevery=0.25u tau=8n vpre=3.225
.param vp1=3.262 vp2=3.272 vp3=3.29 vp4=3.32
.csparam tsettle={tsettle}
.csparam tfall={tfall}
.csparam tpacket={tpacket}
.csparam tevery={tevery}
.csparam tau={tau}
.csparam vpre={vpre}
.csparam vp1={vp1}
.csparam vp2={vp2}
.csparam vp3={vp3}
.csparam vp4={vp4}
vsweep sweep 0 pwl(0 3.2 {tsettle} 3.2 1.1u 3.32 {tfall} 3.32 1.8u 3.18 1.9u {vpre})
bpacket vpp_source sweep v={(vp1-vpre)*(1-exp(-(time-tpacket)/tau))*u(time-tpacket)*u(tpacket+0.5*tevery-time)
+ + (vp2-vpre)*(1-exp(-(time-tpacket-tevery)/tau))*u(time-tpacket-tevery)*u(tpacket+1.5*tevery-time)
+ + (vp3-vpre)*(1-exp(-(time-tpacket-2*tevery)/tau))*u(time-tpacket-2*tevery)*u(tpacket+2.5*tevery-time)
+ + (vp4-vpre)*(1-exp(-(time-tpacket-3*tevery)/tau))*u(time-tpacket-3*tevery)*u(tpacket+3.5*tevery-time)}
rvpp vpp_source vpp 10

x1 vdd vddc en vref vpp run1 valid1 detector
x2 vdd vddc en vref vpp run2 valid2 detector
x3 vdd vddc en vref vpp run3 valid3 detector
x4 vdd vddc en vref vpp run4 valid4 detector
x5 vdd vddc en vref vpp run5 valid5 detector
x6 vdd vddc en vref vpp run6 valid6 detector
x7 vdd vddc en vref vpp run7 valid7 detector
x8 vdd vddc en vref vpp run8 valid8 detector

* one more with vpp at 0 V, as at the start of a ramp, for the time from en to valid
vzero vpp_zero 0 0
x0 vdd vdd en vref vpp_zero run0 valid0 detector

.tran 0.1n {tpacket+4*tevery} 0 0.5n
.save v(en) v(vpp) i(vsweep) i(vsup_comp) v(valid0)
+ v(run1) v(run2) v(run3) v(run4) v(run5) v(run6) v(run7) v(run8)

.control
set wr_singlescale
set wr_vecnames
run
let w_en = v(en)
let w_vpp = v(vpp)
let w_ivpp = -i(vsweep)
let w_icomp = -i(vsup_comp)
let w_valid = v(valid0)
wrdata detector.dat w_en w_vpp w_ivpp w_icomp w_valid
+ v(run1) v(run2) v(run3) v(run4) v(run5) v(run6) v(run7) v(run8)
echo "tsettle $&tsettle tfall $&tfall tpacket $&tpacket tevery $&tevery tau $&tau vpre $&vpre vp1 $&vp1 vp2 $&vp2 vp3 $&vp3 vp4 $&vp4 copies 8" > detector.meta
.endc
.end
