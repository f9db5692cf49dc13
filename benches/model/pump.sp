* model: pump output and supply current at held vpp levels at one clock frequency
* the model bench sets fclk, one run per frequency, and reads pump.dat

* supplies
vdd_pump vdd 0 {vdd}
vdd_clock vclk 0 {vdd}

* clock through a kit inverter, the clock generator enabled and running
vclock clk_b 0 pulse(0 {vdd} 0 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})
xclock clk_b 0 0 vclk vclk clk sky130_fd_sc_hd__inv_2
xvalid 0 0 0 vclk vclk valid sky130_fd_sc_hd__inv_2
vrun run_b 0 pwl(0 0 {tpark} 0 {tpark+0.5n} {vdd} {tpark+0.3u} {vdd} {tpark+0.3u+0.5n} 0 {tpark+0.45u} 0
+ {tpark+0.45u+0.5n} {vdd} {tpark+0.5u} {vdd} {tpark+0.5u+0.5n} 0)
xrun run_b 0 0 vclk vclk run sky130_fd_sc_hd__inv_2
xclk vclk 0 valid run clk phi1p phi1n phi2p phi2n vpp_clkgen

xpump vdd 0 phi1p phi1n phi2p phi2n vpp s1a s1b s2a s2b vmid nw1a nw1b pw1a pw1b dnw1 nw2a nw2b pw2a pw2b dnw2
+ vpp_pump
xwells vdd 0 vmid vpp s1a s1b s2a s2b nw1a nw1b pw1a pw1b dnw1 nw2a nw2b pw2a pw2b dnw2 vpp_pump_wells

* vpp held at 11 levels past the knee of the cut-off law, the first longer since the pump starts from
* 0 V; the inner nodes settle within about 0.15 us of a step, and a sweep reads them unsettled (20 % low at
* 3.25 V, ss). Then at the trip, run parks the pump for 0.3 us and for 0.05 us, for its leakage and for the
* larger packets after a stop.
.param tfirst=0.5u tlevel=0.3u tpark={tfirst+10*tlevel+0.15u} vpark=3.25
.csparam fclk={fclk}
.csparam tfirst={tfirst}
.csparam tlevel={tlevel}
.csparam levels=11
.csparam tpark={tpark}
vhold hold 0 pwl(0 0.4 {tfirst} 0.4 {tfirst+1n} 1.2 {tfirst+1*tlevel} 1.2 {tfirst+1*tlevel+1n} 2.0
+ {tfirst+2*tlevel} 2.0 {tfirst+2*tlevel+1n} 2.6 {tfirst+3*tlevel} 2.6 {tfirst+3*tlevel+1n} 2.9
+ {tfirst+4*tlevel} 2.9 {tfirst+4*tlevel+1n} 3.1 {tfirst+5*tlevel} 3.1 {tfirst+5*tlevel+1n} 3.25
+ {tfirst+6*tlevel} 3.25 {tfirst+6*tlevel+1n} 3.4 {tfirst+7*tlevel} 3.4 {tfirst+7*tlevel+1n} 3.6
+ {tfirst+8*tlevel} 3.6 {tfirst+8*tlevel+1n} 3.9 {tfirst+9*tlevel} 3.9 {tfirst+9*tlevel+1n} 4.3
+ {tfirst+10*tlevel} 4.3 {tfirst+10*tlevel+1n} {vpark})
rhold vpp hold 10

.tran 0.1n {tpark+0.65u} 0 0.2n
.save i(vhold) i(vdd_pump) i(vdd_clock) v(vpp) v(run) v(phi1n)

.control
set wr_singlescale
set wr_vecnames
run
let w_ipump = i(vhold)
let w_ipump_supply = -i(vdd_pump)
let w_iclock_supply = -i(vdd_clock)
let w_vpp = v(vpp)
let w_run = v(run)
let w_phase = v(phi1n)
wrdata pump.dat w_vpp w_ipump w_ipump_supply w_iclock_supply w_run w_phase
echo "fclk $&fclk tfirst $&tfirst tlevel $&tlevel levels $&levels tpark $&tpark" > pump.meta
.endc
.end
