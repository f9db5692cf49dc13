* re-enable: a burst ends on phase 2, en falls for 1 us and rises again, at 10 uA
.include ../spice/vpp_gen.spice

.param iload=10e-6
.param cload=1n
.param vpreset=3.25
.param vmid={(vdd+vpreset)/2}
.csparam vdd_level={vdd}

* supplies and reference
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10k

* en rises at 100 ns. stop charges once a burst after valid has ended on phase 2, so en falls
* about 10 ns later at the top of the ripple, and low then times the 1 us with en low.
cstop stop 0 1p
bstop 0 stop i={50u}*u(v(xgen.xcore.valid)-{vdd/2})*u({vdd/2}-v(xgen.xcore.run))*u(v(xgen.xcore.xpump.d2a)-{vdd/2})*u(1-v(stop))
clow low 0 1p
blow 0 low i={1u}*u(v(stop)-0.5)*u(1.1-v(low))
benable en_b_source 0 v={vdd}*max(min(max((100n-time)/0.5n,0),1), min(max((v(stop)-0.5)/0.1,0),1)*min(max((1-v(low))/1m,0),1))
rdrive en_b_source en_b 1k
xenable en_b 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__inv_2

xgen vdd 0 vref en vpp ready vpp_gen

cload vpp 0 {cload}
* 200 uA until en falls, so that bursts come every few hundred ns and one soon ends on phase 2.
* A braced expression is pasted in as text, so it needs its own parentheses before the product.
bsink vpp 0 i=({iload}+({200u-iload})*u(0.5-v(stop)))*(1-exp(-max(v(vpp),0)/0.025))
cready ready 0 5f

* pump preset below the trip with phase 1 high and the clkgen latch holding phase 1
.ic v(vpp)={vpreset} v(xgen.xcore.vmid)={vmid}
+ v(xgen.xcore.s1a)={vmid} v(xgen.xcore.s1b)={vdd}
+ v(xgen.xcore.s2a)={vmid} v(xgen.xcore.s2b)={vpreset}
+ v(xgen.xcore.xclk.x)=0 v(stop)=0 v(low)=0

.control
let half = vdd_level / 2

save v(en) v(vpp) v(stop) v(xgen.xcore.run) v(xgen.xcore.valid) v(xgen.xcore.xpump.d2a) v(xgen.xcore.phi1p) v(xgen.xcore.phi1n) v(xgen.xcore.phi2p) v(xgen.xcore.phi2n)
tran 0.1n 2u 0 0.1n
meas tran t_on when v(en)=$&half rise=1
meas tran t_valid_on when v(xgen.xcore.valid)=$&half rise=1
meas tran t_off when v(en)=$&half fall=1
meas tran t_again when v(en)=$&half rise=2
meas tran t_valid_again when v(xgen.xcore.valid)=$&half rise=2
meas tran held_v find v(xgen.xcore.xpump.d2a) at=t_off
meas tran top_v find v(vpp) at=t_off
meas tran vpp_peak_v max v(vpp)
meas tran again_v find v(vpp) at=t_again
meas tran peak_again_v max v(vpp) from=t_again to=2u

* driver gate edges between en rising and valid, and from en falling until valid again
let last = length(time) - 1
let before = last - 1
let after = time[1,$&last]
let first = (after gt t_on) * (after lt t_valid_on)
let second = (after gt t_off) * (after lt t_valid_again)
let edges_rise = 0
let edges_off = 0
foreach gate phi1p phi1n phi2p phi2n
  let level = v(xgen.xcore.$gate) gt half
  let moved = abs(level[1,$&last] - level[0,$&before])
  let edges_rise = edges_rise + mean(moved * first) * length(moved)
  let edges_off = edges_off + mean(moved * second) * length(moved)
end
let phase2_ok = held_v gt half
let low_ns = (t_again - t_off) * 1e9
let valid_ns = (t_valid_again - t_again) * 1e9
let again_rise_mv = (peak_again_v - again_v) * 1e3
print edges_rise edges_off phase2_ok top_v low_ns valid_ns again_rise_mv vpp_peak_v
.endc
.end
