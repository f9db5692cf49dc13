* enable: en rises with VPP preset near target and at 0 V; no pump edge may come before valid
.include ../spice/vpp_gen.spice

.param iload=10e-6
.param cload=1n
.param vpreset=3.26
.csparam vdd_level={vdd}

* supplies and reference
vsupply vdd 0 {vdd}
vlogic vdd_logic 0 {vdd}
vreference vref_source 0 {vref}
rreference vref_source vref 10k

* enable through a kit inverter, real edge
venable en_b_source 0 pwl(0 {vdd} 99.5n {vdd} 100n 0)
rdrive en_b_source en_b 1k
xenable en_b 0 0 vdd_logic vdd_logic en sky130_fd_sc_hd__inv_2

xgen vdd 0 vref en vpp ready vpp_gen

cload vpp 0 {cload}
bsink vpp 0 i={iload}*(1-exp(-max(v(vpp),0)/0.025))
cready ready 0 5f

* pump preset at the end of a burst with phase 1 high, and the clkgen latch holding phase 1
.ic v(vpp)={vpreset} v(xgen.xcore.vmid)={(vdd+vpreset)/2}
+ v(xgen.xcore.s1a)={(vdd+vpreset)/2} v(xgen.xcore.s1b)={vdd}
+ v(xgen.xcore.s2a)={(vdd+vpreset)/2} v(xgen.xcore.s2b)={vpreset}
+ v(xgen.xcore.xclk.x)=0

.control
let half = vdd_level / 2
let edges_rise = 0
let vpp_peak_v = 0
let rise_v = 0
let valid_max_ns = 0
let ready_low_ok = 0
let vpp_peak_near_v = 0

* 3.26 and 3.33 V near target, 3.28 and 3.29 V where a packet once passed after valid, then 0 V for ready
foreach preset 3.26 3.33 3.28 3.29 0
  alterparam vpreset = $preset
  reset
  save v(en) v(vpp) v(ready) v(xgen.xcore.valid) v(xgen.xcore.phi1p) v(xgen.xcore.phi1n) v(xgen.xcore.phi2p) v(xgen.xcore.phi2n)
  tran 0.1n 500n 0 0.1n
  meas tran t_en when v(en)=$&const.half rise=1
  meas tran t_valid when v(xgen.xcore.valid)=$&const.half rise=1
  meas tran peak max v(vpp)
  meas tran ready_max max v(ready) from=0 to=400n

  * driver gate edges between en rising and valid
  let last = length(time) - 1
  let before = last - 1
  let inside = (time[1,$&last] gt t_en) * (time[1,$&last] lt t_valid)
  let count = 0
  foreach gate phi1p phi1n phi2p phi2n
    let level = v(xgen.xcore.$gate) gt const.half
    let moved = abs(level[1,$&last] - level[0,$&before]) * inside
    let count = count + mean(moved) * length(moved)
  end
  let wait_ns = (t_valid - t_en) * 1e9
  echo preset $preset edges $&count valid_ns $&wait_ns peak_v $&peak ready_max_v $&ready_max

  let in_pair = ($preset eq 3.26) or ($preset eq 3.33)
  if $preset > 0
    let const.vpp_peak_near_v = (const.vpp_peak_near_v + peak + abs(const.vpp_peak_near_v - peak)) / 2
  end
  if in_pair
    let const.edges_rise = const.edges_rise + count
    let const.vpp_peak_v = (const.vpp_peak_v + peak + abs(const.vpp_peak_v - peak)) / 2
    let rise = peak - $preset
    let const.rise_v = (const.rise_v + rise + abs(const.rise_v - rise)) / 2
    let const.valid_max_ns = (const.valid_max_ns + wait_ns + abs(const.valid_max_ns - wait_ns)) / 2
  end
  if $preset eq 0
    let const.ready_low_ok = ready_max lt 0.1 * const.half
  end
  destroy all
end

setplot const
print edges_rise vpp_peak_v rise_v valid_max_ns ready_low_ok vpp_peak_near_v
.endc
.end
