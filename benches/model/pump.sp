* model: pump output and supply current on a slow vpp sweep at one clock frequency
* the model bench sets fclk, one run per frequency, and reads pump.dat

* supplies
vdd_pump vdd 0 {vdd}
vdd_clock vclk 0 {vdd}

* clock through a kit inverter, the clock generator enabled and running
vclock clk_b 0 pulse(0 {vdd} 0 0.2n 0.2n {0.5/fclk-0.2n} {1/fclk})
xclock clk_b 0 0 vclk vclk clk sky130_fd_sc_hd__inv_2
xvalid 0 0 0 vclk vclk valid sky130_fd_sc_hd__inv_2
xrun 0 0 0 vclk vclk run sky130_fd_sc_hd__inv_2
xclk vclk 0 valid run clk phi1p phi1n phi2p phi2n vpp_clkgen

xpump vdd 0 phi1p phi1n phi2p phi2n vpp s1a s1b s2a s2b vmid nw1a nw1b pw1a pw1b dnw1 nw2a nw2b pw2a pw2b dnw2
+ vpp_pump
xwells vdd 0 vmid vpp s1a s1b s2a s2b nw1a nw1b pw1a pw1b dnw1 nw2a nw2b pw2a pw2b dnw2 vpp_pump_wells

* vpp swept past the knee of the cut-off law, slow against the pump's own settling
.param tsweep=3u vtop=4.6
.csparam fclk={fclk}
vhold hold 0 pwl(0 0 {tsweep} {vtop})
rhold vpp hold 10

.tran 0.1n {tsweep} 0 0.2n
.save i(vhold) i(vdd_pump) i(vdd_clock) v(vpp)

.control
set wr_singlescale
set wr_vecnames
run
let w_ipump = i(vhold)
let w_ipump_supply = -i(vdd_pump)
let w_iclock_supply = -i(vdd_clock)
let w_vpp = v(vpp)
wrdata pump.dat w_vpp w_ipump w_ipump_supply w_iclock_supply
echo "fclk $&fclk" > pump.meta
.endc
.end
