* model: vco frequency and the supply current of bias, vcoctl and vco on a slow vpp sweep
* the model bench reads vco.dat

* supplies: bias, vcoctl and vco on vsup; the clock generator as the vco's load on its own supply
vsup vdd 0 {vdd}
vsup_clock vclk 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10k

* vpp held at 0 V while vref_f settles, swept through target with run high, then held at target while run
* stops the ring twice for as long as a stop at 500 uA, for the delay from run rising to the first edge
.param tsettle=1.2u tsweep=3u vtop=3.5 vtarget=3.3 tstop={tsettle+tsweep+0.3u} toff=0.2u ton=0.15u
.csparam tsettle={tsettle}
.csparam tsweep={tsweep}
.csparam tstop={tstop}
vvpp vpp_source 0 pwl(0 0 {tsettle} 0 {tsettle+tsweep} {vtop} {tsettle+tsweep+20n} {vtarget})
rvpp vpp_source vpp 1k

* en rises at 50 ns
venable en_b 0 pwl(0 {vdd} 50n {vdd} 51n 0)
xenable en_b 0 0 vclk vclk en sky130_fd_sc_hd__inv_2
vrun run_b 0 pwl(0 0 {tstop} 0 {tstop+0.5n} {vdd} {tstop+toff} {vdd} {tstop+toff+0.5n} 0
+ {tstop+toff+ton} 0 {tstop+toff+ton+0.5n} {vdd} {tstop+2*toff+ton} {vdd} {tstop+2*toff+ton+0.5n} 0)
xrun run_b 0 0 vclk vclk run sky130_fd_sc_hd__inv_2

xbias vdd 0 en vref vref_f ibias_comp ibias_ctl vpp_bias
xdiv vpp 0 tap tap_hi vpp_divider
xctl vdd 0 en tap_hi vref_f ibias_ctl vctl vpp_vcoctl
xvco vdd 0 run vctl clk vpp_vco
xclk vclk 0 en run clk phi1p phi1n phi2p phi2n vpp_clkgen

* comparator input: a diode in place of its tail mirror
xcompin ibias_comp ibias_comp 0 0 sky130_fd_pr__nfet_01v8 L=2 W=5 nf=5 ad=0.87 as=0.87 pd=7.74 ps=7.74

.tran 0.1n {tstop+2*toff+2*ton} 0 0.2n
.save v(clk) v(vpp) v(run) i(vsup)

.control
set wr_singlescale
set wr_vecnames
run
let w_clk = v(clk)
let w_vpp = v(vpp)
let w_isupply = -i(vsup)
let w_run = v(run)
wrdata vco.dat w_clk w_vpp w_isupply w_run
echo "tsettle $&tsettle tsweep $&tsweep tstop $&tstop" > vco.meta
.endc
.end
