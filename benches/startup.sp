* startup: enable to the first full pump clock, VPP at 0 V
.include ../spice/vpp_gen.spice

.param iload=200e-6
.param cload=1n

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
vsense vpp load 0
bsink load 0 i={iload}*(1-exp(-max(v(load),0)/0.025))
cready ready 0 5f

* vmid follows the operating point; a 0 V preset left the stage-2 p-well at -0.8 V on the first edge and stopped the run
.ic v(vpp)=0
.tran 0.05n 400n 0 0.1n
.save v(en) v(xgen.xcore.xpump.d1a)

* a full pump clock: the phase-1 driver output has gone through both of its edges, whichever it parked on.
* Each edge is taken at 10 or 90 % of vdd, because in the dead time the output sags towards mid-rail and the
* other phase's edge lifts it back by up to 0.1 V, which a count of crossings nearer mid-rail took for a clock.
.meas tran t_enable when v(en)='vdd/2' rise=1
* counted from just before en rises, so that the operating point's settling is not taken for an edge
.meas tran t_up when v(xgen.xcore.xpump.d1a)='0.9*vdd' rise=1 td=99n
.meas tran t_down when v(xgen.xcore.xpump.d1a)='0.1*vdd' fall=1 td=99n
.meas tran first_clock_ns param='(max(t_up,t_down)-t_enable)*1e9'
.end
