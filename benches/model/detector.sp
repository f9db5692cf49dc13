* model: trip, release, delay and mismatch of divider and comparator, and the start after en
* eight detectors with mismatch on a common vpp; the model bench reads detector.dat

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

* vpp: settled below the trip, a slow rise through the trips, a slow fall through the releases, then a step
* past the trip for the delay; the slopes move a trip by less than a millivolt
.param tsettle=0.5u tfall=1.2u tstep=1.901u
.csparam tsettle={tsettle}
.csparam tfall={tfall}
.csparam tstep={tstep}
vvpp vpp_source 0 pwl(0 3.2 {tsettle} 3.2 1.1u 3.32 {tfall} 3.32 1.8u 3.18 1.9u 3.18 {tstep+1n} 3.30 2.1u 3.30)
rvpp vpp_source vpp 10

x1 vdd vddc en vref vpp run1 valid1 detector
x2 vdd vddc en vref vpp run2 valid2 detector
x3 vdd vddc en vref vpp run3 valid3 detector
x4 vdd vddc en vref vpp run4 valid4 detector
x5 vdd vddc en vref vpp run5 valid5 detector
x6 vdd vddc en vref vpp run6 valid6 detector
x7 vdd vddc en vref vpp run7 valid7 detector
x8 vdd vddc en vref vpp run8 valid8 detector

* a thirteenth with vpp at 0 V, as at the start of a ramp, for the time from en to valid
vzero vpp_zero 0 0
x0 vdd vdd en vref vpp_zero run0 valid0 detector

.tran 0.1n 2.1u 0 0.5n
.save v(en) v(vpp) i(vvpp) i(vsup_comp) v(valid0)
+ v(run1) v(run2) v(run3) v(run4) v(run5) v(run6) v(run7) v(run8)

.control
set wr_singlescale
set wr_vecnames
run
let w_en = v(en)
let w_vpp = v(vpp)
let w_ivpp = -i(vvpp)
let w_icomp = -i(vsup_comp)
let w_valid = v(valid0)
wrdata detector.dat w_en w_vpp w_ivpp w_icomp w_valid
+ v(run1) v(run2) v(run3) v(run4) v(run5) v(run6) v(run7) v(run8)
echo "tsettle $&tsettle tfall $&tfall tstep $&tstep copies 8" > detector.meta
.endc
.end
