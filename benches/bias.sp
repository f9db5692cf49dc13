bias loop gain and start-up

vsup vdd 0 {vdd}
vgnd vss 0 0
rref vref_src vref 10k
vref vref_src 0 {vref}

* loop instance, en held high
ven_n en_n 0 0
xdrv en_n vss vss vdd vdd en sky130_fd_sc_hd__inv_2
xbias vdd vss en vref vref_f ibias_comp ibias_ctl vpp_bias
vmc ibias_comp dcomp 0
xdc dcomp dcomp vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vml ibias_ctl dctl 0
xdl dctl dctl vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgf1 vss vref_f vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgf2 vss vref_f vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* follower estimate: ac current into the divider input of the OTA. The loop is a unity-gain
* follower from vx to vr, so T = H/(1 - H) with H = vr/vx. The drive from vx reaches the OTA
* output without passing the mirror pole at od, so this reads a few degrees high and is only
* printed beside the loop break.
iinj 0 xbias.vx dc 0 ac 1u

* match check, the same current into the cell's gate line as into the break below
icheck 0 xbias.pg dc 0 ac 0

* copy of vpp_bias with the gate line parted into the OTA output (ota) and the mirror gates
* (line). Tian's probes need a series source in the loop, and the cell has none, so the copy is
* kept device for device and compared with the cell in every run (loop_match_ppm).
.subckt vpp_bias_break vdd vss en vref vref_f ibias_comp ibias_ctl ota line
XMPen1 enb en vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMNen1 enb en vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
XMPen2 enp enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMNen2 enp enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
XRdly dly enb vss sky130_fd_pr__res_high_po W=0.35 L=99.39 mult=1 m=1
XCdly dly vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
XMPkcka kickb enp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPkckb kickb dly vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMNkcka kickb enp kmid vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMNkckb kmid dly vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMPkck kick kickb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMNkck kick kickb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
XMkickn line kick vr vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMkickp vr kickb line vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XRdiv1 vx vtop vss sky130_fd_pr__res_high_po W=0.35 L=400.45 mult=1 m=1
XRdiv2 vdm vx vss sky130_fd_pr__res_high_po W=0.35 L=400.45 mult=1 m=1
XRdiv3 vss vdm vss sky130_fd_pr__res_high_po W=0.35 L=400.45 mult=1 m=1
XMdivsw vtop enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMtsw rt enb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XRtail nb rt vss sky130_fd_pr__res_high_po W=0.35 L=1002.58 mult=1 m=1
XMtb nb nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMtoff nb enb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
XMt1 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMt2 tail nb vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XM1 ota vx tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XM2 od vr tail vss sky130_fd_pr__nfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XM3 od od vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XM4 ota od vdd vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XMpgoff line enp vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMref dr line vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMrefsw vr enb dr vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XRref vss vr vss sky130_fd_pr__res_high_po W=0.35 L=239.88 mult=1 m=1
XRz cz line vss sky130_fd_pr__res_high_po W=0.35 L=29.14 mult=1 m=1
XCc cz vr sky130_fd_pr__cap_mim_m3_1 W=10 L=10 MF=1 m=1
Cczb vr vss 10f m=1
XMcomp dc line vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMcompsw ibias_comp enb dc vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
XMctl dl line vdd vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 mult=1 m=1
XMctlsw ibias_ctl enb dl vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Cwc ibias_comp vss 20f m=1
Cwl ibias_ctl vss 20f m=1
XRflt vref_f vref vss sky130_fd_pr__res_high_po W=0.35 L=239.88 mult=1 m=1
XCflt vref_f vss sky130_fd_pr__cap_mim_m3_1 W=30 L=30 MF=1 m=1
XModhold od dlyb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=4 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMNdlyb dlyb dly vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XMPdlyb dlyb dly vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 mult=1 m=1
XCkickb kickb vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
XCkick kick vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XMpgdum line enb line vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
XCenb enb vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XModdum od dlys od vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 mult=1 m=1
XCvtop vtop vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
XMNdlys dlys dlyb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XMPdlys dlys dlyb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 mult=1 m=1
XCdlys dlys vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 MF=1 m=1
.ends

* Tian's probes: vprobe in series from the OTA output to the line, iprobe into the OTA output
xdrv3 en_n vss vss vdd vdd en3 sky130_fd_sc_hd__inv_2
rref3 vref_src vref3 10k
xbreak vdd vss en3 vref3 vref_f3 ibias_comp3 ibias_ctl3 ota line vpp_bias_break
vprobe line ota dc 0 ac 0
iprobe 0 ota dc 0 ac 0
vmc3 ibias_comp3 dcomp3 0
xdc3 dcomp3 dcomp3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vml3 ibias_ctl3 dctl3 0
xdl3 dctl3 dctl3 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xgf3 vss vref_f3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xgf4 vss vref_f3 vss vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* start-up instance on its own supply, en rises at 100 ns
vsup2 vdd2 0 {vdd}
ven2_n en2_n 0 pwl(0 {vdd} 100n {vdd} 100.2n 0)
xdrv2 en2_n vss vss vdd vdd en2 sky130_fd_sc_hd__inv_2
xbias2 vdd2 vss en2 vref vref_f2 ibias_comp2 ibias_ctl2 vpp_bias
vmc2 ibias_comp2 dcomp2 0
xdc2 dcomp2 dcomp2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
vml2 ibias_ctl2 dctl2 0
xdl2 dctl2 dctl2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save xbias.vx xbias.vr xbias.pg i(vmc) i(vml) i(vml2) en2 i(vsup2) ota line i(vprobe)
op
let iref_ua = i(vmc) * 1e6
let ictl_ua = i(vml) * 1e6
print iref_ua ictl_ua

* follower on the cell, voltage probe at the break
alter @vprobe[acmag] = 1
ac dec 40 1k 1g
let h = v(xbias.vr) / v(xbias.vx)
let tf = h / (1 - h)
let tfmag = mag(tf)
let tfph = 180 * cph(tf) / pi
meas ac ugf_follower_hz when tfmag=1 fall=1
meas ac phase_follower_deg find tfph at=ugf_follower_hz
let phase_margin_follower_deg = 180 + phase_follower_deg
print phase_margin_follower_deg
let tv = -v(ota) / v(line)

* current probe at the break, and the match check
alter @iinj[acmag] = 0
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
alter @icheck[acmag] = 1
ac dec 40 1k 1g
let ti = -(i(vprobe) + 1) / i(vprobe)
let t = (ac1.tv * ti - 1) / (ac1.tv + ti + 2)
let tmag = mag(t)
let tph = 180 * cph(t) / pi
meas ac ugf_hz when tmag=1 fall=1
meas ac phase_deg find tph at=ugf_hz
meas ac dc_gain find tmag at=1e3
let ugf_mhz = ugf_hz / 1e6
let phase_margin_deg = 180 + phase_deg
let loop_gain_db = 20 * log10(dc_gain)

* the loop gain is printed only while the copy gives the cell's own impedance at the gate line
let zerr = mag(v(ota) / v(xbias.pg) - 1)
meas ac zerr_max max zerr
let loop_match_ppm = zerr_max * 1e6
print loop_match_ppm
if loop_match_ppm < 1
  print ugf_mhz phase_margin_deg loop_gain_db
else
  echo vpp_bias_break in this bench no longer matches vpp_bias
end

tran 0.2n 600n 0 0.2n
let ion = i(vml2)
meas tran ifinal find ion at=590n
let settle = abs(ion / ifinal - 1)
meas tran ten when v(en2)=0.9 rise=1
meas tran tup when ion=0.9*ifinal rise=1 td=101n
meas tran tin when settle=0.1 cross=last
meas tran ioff avg i(vsup2) from=50n to=95n
let ioff_na = -ioff * 1e9
let start_ns = (tup - ten) * 1e9
let settle_ns = (tin - ten) * 1e9
print start_ns settle_ns ioff_na
.endc
.end
