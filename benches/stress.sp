* stress: ramp at 10 uA into regulation, stimulus of the stress command
.include ../spice/vpp_gen.spice

.param iload=10e-6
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
bsink vpp 0 i={iload}*(1-exp(-max(v(vpp),0)/0.025))
cready ready 0 5f

.ic v(vpp)=0 v(xgen.xpump.vmid)=0
* the default charge tolerance (10 fC) lets steps ring on nodes of a few fF, which reads as false stress
.options chgtol=1e-16
.tran 0.25n 10u 0 0.2n
.end
