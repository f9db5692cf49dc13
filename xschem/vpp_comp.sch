v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 120 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 0 160 0 0 {name=p4 lab=tap}
C {devices/ipin.sym} 0 200 0 0 {name=p5 lab=vref_f}
C {devices/ipin.sym} 0 240 0 0 {name=p6 lab=ibias}
C {devices/opin.sym} 200 280 0 0 {name=p7 lab=run}
C {devices/opin.sym} 200 320 0 0 {name=p8 lab=ready}
C {devices/opin.sym} 200 360 0 0 {name=p9 lab=valid}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPen1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 420 230 0 1 {name=l3 lab=enb}
C {devices/lab_pin.sym} 420 200 0 1 {name=l4 lab=vdd}
T {enable buffer} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MNen1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} 680 200 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 720 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 720 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPen2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 980 200 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l11 lab=enp}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MNen2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l13 lab=enp}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l14 lab=enb}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=Mbias L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 170 0 1 {name=l17 lab=ibias}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 1620 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1620 200 0 1 {name=l20 lab=vss}
T {ibias_comp diode, 5 uA} 1640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 200 0 0 {name=Mbiasoff L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 170 0 1 {name=l21 lab=ibias}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l22 lab=enb}
C {devices/lab_pin.sym} 1920 230 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 1920 200 0 1 {name=l24 lab=vss}
T {no current with en low} 1940 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=Mtail L=1 W=2.4 nf=1 mult=1 ad=0.696 as=0.696 pd=5.38 ps=5.38 nrd=0.121 nrs=0.121 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l26 lab=ibf}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l28 lab=vss}
T {first stage tail, 6 uA} 2240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=M1 L=1.5 W=12 nf=4 mult=1 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l29 lab=oa}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l30 lab=tapin}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l32 lab=vss}
T {area sets most of the offset, kept small for the tap load} 2540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=M2 L=1.5 W=12 nf=4 mult=1 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.0242 nrs=0.0242 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 1 {name=l33 lab=ob}
C {devices/lab_pin.sym} 380 450 0 0 {name=l34 lab=vref_f}
C {devices/lab_pin.sym} 420 480 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 420 450 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 450 0 0 {name=RA W=0.35 L=125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 420 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 700 480 0 1 {name=l38 lab=oa}
C {devices/lab_pin.sym} 680 450 0 0 {name=l39 lab=vss}
T {125k, drop tracks vdd through ibias, no Vth mismatch in the load} 740 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 450 0 0 {name=RB W=0.35 L=125 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 420 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1000 480 0 1 {name=l41 lab=ob}
C {devices/lab_pin.sym} 980 450 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=Mhyst L=18 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 420 0 1 {name=l43 lab=hs}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l44 lab=ibias}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l46 lab=vss}
T {about 0.1 uA steered to one side, 4 mV of hysteresis} 1340 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 450 0 0 {name=Mha L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 420 0 1 {name=l47 lab=oa}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l48 lab=above}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l49 lab=hs}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l50 lab=vss}
T {steers the hysteresis current} 1640 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 450 0 0 {name=Mhb L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 420 0 1 {name=l51 lab=ob}
C {devices/lab_pin.sym} 1880 450 0 0 {name=l52 lab=below}
C {devices/lab_pin.sym} 1920 480 0 1 {name=l53 lab=hs}
C {devices/lab_pin.sym} 1920 450 0 1 {name=l54 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 450 0 0 {name=Mt2 L=1 W=1.6 nf=1 mult=1 ad=0.464 as=0.464 pd=3.78 ps=3.78 nrd=0.181 nrs=0.181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 420 0 1 {name=l55 lab=t2}
C {devices/lab_pin.sym} 2180 450 0 0 {name=l56 lab=ibf}
C {devices/lab_pin.sym} 2220 480 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2220 450 0 1 {name=l58 lab=vss}
T {second stage tail, 4 uA} 2240 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 450 0 0 {name=M9 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 420 0 1 {name=l59 lab=pa}
C {devices/lab_pin.sym} 2480 450 0 0 {name=l60 lab=ob}
C {devices/lab_pin.sym} 2520 480 0 1 {name=l61 lab=t2}
C {devices/lab_pin.sym} 2520 450 0 1 {name=l62 lab=vss}
T {offset divided by the first stage gain, small gate load on oa and ob} 2540 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M10 L=0.5 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 1 {name=l63 lab=pb}
C {devices/lab_pin.sym} 380 700 0 0 {name=l64 lab=oa}
C {devices/lab_pin.sym} 420 730 0 1 {name=l65 lab=t2}
C {devices/lab_pin.sym} 420 700 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 700 0 0 {name=M3 L=0.5 W=2 nf=4 mult=1 ad=0.29 as=0.435 pd=3.16 ps=4.74 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 680 700 0 0 {name=l68 lab=pa}
C {devices/lab_pin.sym} 720 730 0 1 {name=l69 lab=pa}
C {devices/lab_pin.sym} 720 700 0 1 {name=l70 lab=vdd}
T {lvt loads, headroom at 1.62 V} 740 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 700 0 0 {name=M4 L=0.5 W=2 nf=4 mult=1 ad=0.29 as=0.435 pd=3.16 ps=4.74 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 980 700 0 0 {name=l72 lab=pb}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l73 lab=pb}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 700 0 0 {name=M3x L=0.5 W=1.5 nf=3 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l76 lab=pb}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l77 lab=pa}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l78 lab=vdd}
T {cross-coupled at 3:4 to the diodes, gain without latching} 1340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 700 0 0 {name=M4x L=0.5 W=1.5 nf=3 mult=1 ad=0.29 as=0.29 pd=3.16 ps=3.16 nrd=0.193 nrs=0.193 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l80 lab=pa}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l81 lab=pb}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1900 700 0 0 {name=Mpaoff L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 670 0 1 {name=l83 lab=vdd}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l84 lab=enp}
C {devices/lab_pin.sym} 1920 730 0 1 {name=l85 lab=pa}
C {devices/lab_pin.sym} 1920 700 0 1 {name=l86 lab=vdd}
T {loads off with en low} 1940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 700 0 0 {name=Mpboff L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 670 0 1 {name=l87 lab=vdd}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l88 lab=enp}
C {devices/lab_pin.sym} 2220 730 0 1 {name=l89 lab=pb}
C {devices/lab_pin.sym} 2220 700 0 1 {name=l90 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2500 700 0 0 {name=M5 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2520 670 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2480 700 0 0 {name=l92 lab=pb}
C {devices/lab_pin.sym} 2520 730 0 1 {name=l93 lab=o2}
C {devices/lab_pin.sym} 2520 700 0 1 {name=l94 lab=vdd}
T {1:1 copies of the load currents} 2540 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 950 0 0 {name=M6 L=0.5 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 920 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 380 950 0 0 {name=l96 lab=pa}
C {devices/lab_pin.sym} 420 980 0 1 {name=l97 lab=d2}
C {devices/lab_pin.sym} 420 950 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 950 0 0 {name=M7 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 920 0 1 {name=l99 lab=d2}
C {devices/lab_pin.sym} 680 950 0 0 {name=l100 lab=d2}
C {devices/lab_pin.sym} 720 980 0 1 {name=l101 lab=s2}
C {devices/lab_pin.sym} 720 950 0 1 {name=l102 lab=vss}
T {mirror} 740 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 950 0 0 {name=M8 L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 920 0 1 {name=l103 lab=o2}
C {devices/lab_pin.sym} 980 950 0 0 {name=l104 lab=d2}
C {devices/lab_pin.sym} 1020 980 0 1 {name=l105 lab=s2}
C {devices/lab_pin.sym} 1020 950 0 1 {name=l106 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 950 0 0 {name=Ms2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 920 0 1 {name=l107 lab=s2}
C {devices/lab_pin.sym} 1280 950 0 0 {name=l108 lab=enp}
C {devices/lab_pin.sym} 1320 980 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1320 950 0 1 {name=l110 lab=vss}
T {cuts lvt leakage at ff, 85 C with en low} 1340 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 950 0 0 {name=Md2off L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 920 0 1 {name=l111 lab=d2}
C {devices/lab_pin.sym} 1580 950 0 0 {name=l112 lab=enb}
C {devices/lab_pin.sym} 1620 980 0 1 {name=l113 lab=vss}
C {devices/lab_pin.sym} 1620 950 0 1 {name=l114 lab=vss}
T {holds the mirror gate low with en low, so o2 cannot glitch low at en rising} 1640 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 950 0 0 {name=Mo2off L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 920 0 1 {name=l115 lab=vdd}
C {devices/lab_pin.sym} 1880 950 0 0 {name=l116 lab=enp}
C {devices/lab_pin.sym} 1920 980 0 1 {name=l117 lab=o2}
C {devices/lab_pin.sym} 1920 950 0 1 {name=l118 lab=vdd}
T {holds o2 high with en low} 1940 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 950 0 0 {name=MPo2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 920 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 2180 950 0 0 {name=l120 lab=o2}
C {devices/lab_pin.sym} 2220 980 0 1 {name=l121 lab=above}
C {devices/lab_pin.sym} 2220 950 0 1 {name=l122 lab=vdd}
T {minimum logic} 2240 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 950 0 0 {name=MNo2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 920 0 1 {name=l123 lab=above}
C {devices/lab_pin.sym} 2480 950 0 0 {name=l124 lab=o2}
C {devices/lab_pin.sym} 2520 980 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 2520 950 0 1 {name=l126 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MPbl L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l128 lab=above}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l129 lab=below}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l130 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=MNbl L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l131 lab=below}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l132 lab=above}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MPruna L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l136 lab=above}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l137 lab=runm}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l138 lab=vdd}
T {drives the ring NAND and the clkgen latch} 1040 1140 0 0 0.2 0.2 {}
T {W 1: half the channel charge that run falling pulls out of enb} 1340 1110 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=MPrunb L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l139 lab=runm}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l140 lab=enb}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l141 lab=run}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l142 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MNruna L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l143 lab=run}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l144 lab=above}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l146 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1200 0 0 {name=MNrunb L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1170 0 1 {name=l147 lab=run}
C {devices/lab_pin.sym} 1880 1200 0 0 {name=l148 lab=enb}
C {devices/lab_pin.sym} 1920 1230 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 1920 1200 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1200 0 0 {name=MPrqa L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1170 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l152 lab=enb}
C {devices/lab_pin.sym} 2220 1230 0 1 {name=l153 lab=rqm}
C {devices/lab_pin.sym} 2220 1200 0 1 {name=l154 lab=vdd}
T {ready latch, cleared by en low} 2240 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1200 0 0 {name=MPrqb L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1170 0 1 {name=l155 lab=rqm}
C {devices/lab_pin.sym} 2480 1200 0 0 {name=l156 lab=qb}
C {devices/lab_pin.sym} 2520 1230 0 1 {name=l157 lab=q}
C {devices/lab_pin.sym} 2520 1200 0 1 {name=l158 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1450 0 0 {name=MNrqa L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1420 0 1 {name=l159 lab=q}
C {devices/lab_pin.sym} 380 1450 0 0 {name=l160 lab=enb}
C {devices/lab_pin.sym} 420 1480 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 420 1450 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1450 0 0 {name=MNrqb L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1420 0 1 {name=l163 lab=q}
T {twice the NOR size, holds q low while qb falls} 740 1390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 680 1450 0 0 {name=l164 lab=qb}
C {devices/lab_pin.sym} 720 1480 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 720 1450 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1450 0 0 {name=MPrqba L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1420 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 980 1450 0 0 {name=l168 lab=above}
C {devices/lab_pin.sym} 1020 1480 0 1 {name=l169 lab=rqbm}
C {devices/lab_pin.sym} 1020 1450 0 1 {name=l170 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1450 0 0 {name=MPrqbb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1420 0 1 {name=l171 lab=rqbm}
T {minimum: its gate carries the falling qb into q at the set} 1340 1390 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1280 1450 0 0 {name=l172 lab=q}
C {devices/lab_pin.sym} 1320 1480 0 1 {name=l173 lab=qb}
C {devices/lab_pin.sym} 1320 1450 0 1 {name=l174 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1450 0 0 {name=MNrqba L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1420 0 1 {name=l175 lab=qb}
C {devices/lab_pin.sym} 1580 1450 0 0 {name=l176 lab=above}
C {devices/lab_pin.sym} 1620 1480 0 1 {name=l177 lab=rset}
C {devices/lab_pin.sym} 1620 1450 0 1 {name=l178 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1450 0 0 {name=MNrqbb L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1420 0 1 {name=l179 lab=qb}
C {devices/lab_pin.sym} 1880 1450 0 0 {name=l180 lab=q}
C {devices/lab_pin.sym} 1920 1480 0 1 {name=l181 lab=vss}
C {devices/lab_pin.sym} 1920 1450 0 1 {name=l182 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1450 0 0 {name=MPrdy L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1420 0 1 {name=l183 lab=vdd}
C {devices/lab_pin.sym} 2180 1450 0 0 {name=l184 lab=qb}
C {devices/lab_pin.sym} 2220 1480 0 1 {name=l185 lab=ready}
C {devices/lab_pin.sym} 2220 1450 0 1 {name=l186 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 1450 0 0 {name=MNrdy L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1420 0 1 {name=l187 lab=ready}
C {devices/lab_pin.sym} 2480 1450 0 0 {name=l188 lab=qb}
C {devices/lab_pin.sym} 2520 1480 0 1 {name=l189 lab=vss}
C {devices/lab_pin.sym} 2520 1450 0 1 {name=l190 lab=vss}
C {devices/capa.sym} 400 1700 0 0 {name=Cwoa m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 1670 0 0 {name=l191 lab=oa}
C {devices/lab_pin.sym} 400 1730 0 0 {name=l192 lab=vss}
T {route} 440 1640 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 1700 0 0 {name=Cwob m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 1670 0 0 {name=l193 lab=ob}
C {devices/lab_pin.sym} 700 1730 0 0 {name=l194 lab=vss}
C {devices/capa.sym} 1000 1700 0 0 {name=Cwo2 m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 1670 0 0 {name=l195 lab=o2}
C {devices/lab_pin.sym} 1000 1730 0 0 {name=l196 lab=vss}
C {devices/capa.sym} 1300 1700 0 0 {name=Cwrun m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1300 1670 0 0 {name=l197 lab=run}
C {devices/lab_pin.sym} 1300 1730 0 0 {name=l198 lab=vss}
T {route} 1340 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2000 0 0 {name=Mhcap L=5 W=5 nf=1 mult=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1280 2000 0 0 {name=l900 lab=hs}
C {devices/lab_pin.sym} 1320 1970 0 1 {name=l901 lab=vss}
C {devices/lab_pin.sym} 1320 2000 0 1 {name=l902 lab=vss}
C {devices/lab_pin.sym} 1320 2030 0 1 {name=l903 lab=vss}
T {0.2 pF on hs: both steering switches are off as en rises, and the channel charge of Mhyst would lift hs by volts} 1400 1990 0 0 0.2 0.2 {}
T {ready sets only once valid is high} 1040 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1700 0 0 {name=MNrqbv L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1670 0 1 {name=l2000 lab=rset}
C {devices/lab_pin.sym} 1580 1700 0 0 {name=l2001 lab=valid}
C {devices/lab_pin.sym} 1620 1730 0 1 {name=l2002 lab=vss}
C {devices/lab_pin.sym} 1620 1700 0 1 {name=l2003 lab=vss}
T {in series with MNrqba} 1660 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1700 0 0 {name=MPrqbv L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1670 0 1 {name=l2004 lab=vdd}
C {devices/lab_pin.sym} 1880 1700 0 0 {name=l2005 lab=valid}
C {devices/lab_pin.sym} 1920 1730 0 1 {name=l2006 lab=rqbm}
C {devices/lab_pin.sym} 1920 1700 0 1 {name=l2007 lab=vdd}
T {parallel to MPrqba, minimum so the valid edge moves rqbm little} 1960 1680 0 0 0.2 0.2 {}
T {valid: a fixed settle time after the bias starts, sized at ss, or at once with VPP far below target} 400 2140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2250 0 0 {name=MPtpre L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2220 0 1 {name=l2008 lab=vdd}
C {devices/lab_pin.sym} 380 2250 0 0 {name=l2009 lab=enp}
C {devices/lab_pin.sym} 420 2280 0 1 {name=l2010 lab=tcap}
C {devices/lab_pin.sym} 420 2250 0 1 {name=l2011 lab=vdd}
T {precharge while en is low} 460 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2250 0 0 {name=MNtim L=1 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2220 0 1 {name=l2012 lab=tcap}
C {devices/lab_pin.sym} 680 2250 0 0 {name=l2013 lab=ibias}
C {devices/lab_pin.sym} 720 2280 0 1 {name=l2014 lab=vss}
C {devices/lab_pin.sym} 720 2250 0 1 {name=l2015 lab=vss}
T {a quarter of ibias, off until the bias starts} 760 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 2250 0 0 {name=Ctim model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 2220 0 0 {name=l2016 lab=tcap}
C {devices/lab_pin.sym} 1000 2280 0 0 {name=l2017 lab=vss}
T {200 fF: valid about 60 ns after M1 moves onto the tap, every corner} 1040 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 2250 0 0 {name=MPv1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2220 0 1 {name=l2018 lab=vdd}
C {devices/lab_pin.sym} 1280 2250 0 0 {name=l2019 lab=tcap}
C {devices/lab_pin.sym} 1320 2280 0 1 {name=l2020 lab=tq}
C {devices/lab_pin.sym} 1320 2250 0 1 {name=l2021 lab=vdd}
T {slow ramp in. L 0.5: a slow tq edge leaves validb within the rails on the short path} 1360 2230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2250 0 0 {name=MNv1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2220 0 1 {name=l2022 lab=tq}
C {devices/lab_pin.sym} 1580 2250 0 0 {name=l2023 lab=tcap}
C {devices/lab_pin.sym} 1620 2280 0 1 {name=l2024 lab=vss}
C {devices/lab_pin.sym} 1620 2250 0 1 {name=l2025 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 2250 0 0 {name=MPv2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 2220 0 1 {name=l2026 lab=vdd}
C {devices/lab_pin.sym} 1880 2250 0 0 {name=l2027 lab=tq}
C {devices/lab_pin.sym} 1920 2280 0 1 {name=l2028 lab=validb}
C {devices/lab_pin.sym} 1920 2250 0 1 {name=l2029 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2250 0 0 {name=MNv2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2220 0 1 {name=l2030 lab=validb}
C {devices/lab_pin.sym} 2180 2250 0 0 {name=l2031 lab=tq}
C {devices/lab_pin.sym} 2220 2280 0 1 {name=l2032 lab=vss}
C {devices/lab_pin.sym} 2220 2250 0 1 {name=l2033 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 400 2500 0 0 {name=MPv3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2470 0 1 {name=l2034 lab=vdd}
C {devices/lab_pin.sym} 380 2500 0 0 {name=l2035 lab=validb}
C {devices/lab_pin.sym} 420 2530 0 1 {name=l2036 lab=valid}
C {devices/lab_pin.sym} 420 2500 0 1 {name=l2037 lab=vdd}
T {half the first size: a slower edge keeps the clkgen latch gate within the rails} 460 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 2500 0 0 {name=MNv3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2470 0 1 {name=l2038 lab=valid}
C {devices/lab_pin.sym} 680 2500 0 0 {name=l2039 lab=validb}
C {devices/lab_pin.sym} 720 2530 0 1 {name=l2040 lab=vss}
C {devices/lab_pin.sym} 720 2500 0 1 {name=l2041 lab=vss}
C {devices/capa.sym} 1000 2500 0 0 {name=Cwvalid m=1 value=10f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1000 2470 0 0 {name=l2990 lab=valid}
C {devices/lab_pin.sym} 1000 2530 0 0 {name=l2991 lab=vss}
T {route to the clkgen} 1040 2480 0 0 0.2 0.2 {}
T {VPP far below target: run is already right, so the timer is cut short} 400 2640 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2750 0 0 {name=MPfar L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 2720 0 1 {name=l2042 lab=vdd}
C {devices/lab_pin.sym} 380 2750 0 0 {name=l2043 lab=tap}
C {devices/lab_pin.sym} 420 2780 0 1 {name=l2044 lab=farm}
C {devices/lab_pin.sym} 420 2750 0 1 {name=l2045 lab=vdd}
T {weak, long: trips near 0.5 V on tap, off at target} 460 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 2750 0 0 {name=MPfen L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 2720 0 1 {name=l2046 lab=farm}
C {devices/lab_pin.sym} 680 2750 0 0 {name=l2047 lab=enb}
C {devices/lab_pin.sym} 720 2780 0 1 {name=l2048 lab=far}
C {devices/lab_pin.sym} 720 2750 0 1 {name=l2049 lab=vdd}
T {below the tap device, so en moves no node under the tap gate} 760 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 2750 0 0 {name=MNfar L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 2720 0 1 {name=l2050 lab=far}
C {devices/lab_pin.sym} 980 2750 0 0 {name=l2051 lab=tap}
C {devices/lab_pin.sym} 1020 2780 0 1 {name=l2052 lab=vss}
C {devices/lab_pin.sym} 1020 2750 0 1 {name=l2053 lab=vss}
T {minimum, small load on tap} 1060 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 2750 0 0 {name=MNfen L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 2720 0 1 {name=l2054 lab=far}
C {devices/lab_pin.sym} 1280 2750 0 0 {name=l2055 lab=enb}
C {devices/lab_pin.sym} 1320 2780 0 1 {name=l2056 lab=vss}
C {devices/lab_pin.sym} 1320 2750 0 1 {name=l2057 lab=vss}
T {far low with en low, so the precharge is not fought} 1360 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2750 0 0 {name=MNfast L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 2720 0 1 {name=l2058 lab=tcap}
C {devices/lab_pin.sym} 1580 2750 0 0 {name=l2059 lab=far}
C {devices/lab_pin.sym} 1620 2780 0 1 {name=l2060 lab=vss}
C {devices/lab_pin.sym} 1620 2750 0 1 {name=l2061 lab=vss}
T {empties the timer in a few ns} 1660 2730 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 310 0 0 {name=Rtf W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 280 0 1 {name=l2062 lab=ibias}
C {devices/lab_pin.sym} 2500 340 0 1 {name=l2063 lab=ibf}
C {devices/lab_pin.sym} 2480 310 0 0 {name=l2064 lab=vss}
T {1M with the tail gates: the tails start over about 30 ns} 2540 290 0 0 0.2 0.2 {}
T {power-up: enable edges and their dummies} 400 2890 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3000 0 0 {name=Cenb model=cap_mim_m3_1 W=6.32 L=6.32 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 2970 0 0 {name=l2065 lab=enb}
C {devices/lab_pin.sym} 400 3030 0 0 {name=l2066 lab=vss}
T {80 fF: the enb edge stays slow enough for the holders on d2, far and run to let go without a dip. en itself is shared with the bias and vcoctl, so its load is kept} 440 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 3000 0 0 {name=Cenp model=cap_mim_m3_1 W=3.16 L=3.16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 2970 0 0 {name=l2067 lab=enp}
C {devices/lab_pin.sym} 700 3030 0 0 {name=l2068 lab=vss}
T {20 fF, same for enp} 740 2980 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1700 0 0 {name=Crdy model=cap_mim_m3_1 W=2.24 L=2.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1670 0 0 {name=l2069 lab=ready}
C {devices/lab_pin.sym} 2200 1730 0 0 {name=l2070 lab=vss}
T {10 fF on ready: the output edge stays within the rails on a light load} 2240 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1700 0 0 {name=MPrqbk L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1670 0 1 {name=l2071 lab=vdd}
C {devices/lab_pin.sym} 2480 1700 0 0 {name=l2072 lab=qb}
C {devices/lab_pin.sym} 2520 1730 0 1 {name=l2095 lab=rqbm}
C {devices/lab_pin.sym} 2520 1700 0 1 {name=l2096 lab=vdd}
T {holds rqbm at vdd once the latch is set, so the above edge cannot lift it past vdd} 2540 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 2500 0 0 {name=Cvalidb model=cap_mim_m3_1 W=2.24 L=2.24 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 2470 0 0 {name=l2073 lab=validb}
C {devices/lab_pin.sym} 1300 2530 0 0 {name=l2074 lab=vss}
T {10 fF: tq is fast on the short path, and validb would undershoot} 1340 2480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1700 0 0 {name=Cqb model=cap_mim_m3_1 W=1.58 L=1.58 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1670 0 0 {name=l2075 lab=qb}
C {devices/lab_pin.sym} 2800 1730 0 0 {name=l2076 lab=vss}
T {5 fF: q rising would push qb below vss} 2840 1680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 3000 0 0 {name=MDd2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3030 0 1 {name=l2077 lab=d2}
C {devices/lab_pin.sym} 980 3000 0 0 {name=l2078 lab=enp_early}
C {devices/lab_pin.sym} 1020 2970 0 1 {name=l2079 lab=d2}
C {devices/lab_pin.sym} 1020 3000 0 1 {name=l2080 lab=vss}
T {dummy, shorted: cancels the release of Md2off on d2} 1060 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 3000 0 0 {name=MDo2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 3030 0 1 {name=l2081 lab=o2}
C {devices/lab_pin.sym} 1280 3000 0 0 {name=l2082 lab=enb}
C {devices/lab_pin.sym} 1320 2970 0 1 {name=l2083 lab=o2}
C {devices/lab_pin.sym} 1320 3000 0 1 {name=l2084 lab=vdd}
T {dummy, shorted: pulls o2 down ahead of the enp edge of Mo2off} 1360 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3000 0 0 {name=MDpa L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3030 0 1 {name=l2085 lab=pa}
C {devices/lab_pin.sym} 1580 3000 0 0 {name=l2086 lab=enb}
C {devices/lab_pin.sym} 1620 2970 0 1 {name=l2087 lab=pa}
C {devices/lab_pin.sym} 1620 3000 0 1 {name=l2088 lab=vdd}
T {dummies, shorted: pull pa and pb down ahead of the enp edges of Mpaoff and Mpboff} 1660 3030 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 3000 0 0 {name=MDpb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 3030 0 1 {name=l2089 lab=pb}
C {devices/lab_pin.sym} 1880 3000 0 0 {name=l2090 lab=enb}
C {devices/lab_pin.sym} 1920 2970 0 1 {name=l2091 lab=pb}
C {devices/lab_pin.sym} 1920 3000 0 1 {name=l2092 lab=vdd}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 1200 0 0 {name=Cbelow model=cap_mim_m3_1 W=1.58 L=1.58 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1170 0 0 {name=l2093 lab=below}
C {devices/lab_pin.sym} 2800 1230 0 0 {name=l2094 lab=vss}
T {5 fF: above switches fast and below drives one small gate} 2840 1180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2500 0 0 {name=Mtleak L=10 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2470 0 1 {name=l2105 lab=tail}
C {devices/lab_pin.sym} 2180 2500 0 0 {name=l2106 lab=tail}
C {devices/lab_pin.sym} 2220 2530 0 1 {name=l2107 lab=vss}
C {devices/lab_pin.sym} 2220 2500 0 1 {name=l2108 lab=vss}
T {long diode, holds the tail near the turn-on of M2 with en low. A tail left floating near 1 V pulled charge out of ob past vdd as it fell at en rising} 2260 2480 0 0 0.2 0.2 {}
T {dummy gate drivers, timed to the release of each holder} 400 3140 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 3250 0 0 {name=MPenl L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 3220 0 1 {name=l2109 lab=vdd}
C {devices/lab_pin.sym} 380 3250 0 0 {name=l2110 lab=enp}
C {devices/lab_pin.sym} 420 3280 0 1 {name=l2111 lab=enb_late}
C {devices/lab_pin.sym} 420 3250 0 1 {name=l2112 lab=vdd}
T {enb_late falls as enp nears the release of the p holders} 460 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 3250 0 0 {name=MNenl L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 3220 0 1 {name=l2113 lab=enb_late}
C {devices/lab_pin.sym} 680 3250 0 0 {name=l2114 lab=enp}
C {devices/lab_pin.sym} 720 3280 0 1 {name=l2115 lab=vss}
C {devices/lab_pin.sym} 720 3250 0 1 {name=l2116 lab=vss}
T {lvt: on before MPenl lets go at ss and cold, so enb_late never floats} 760 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3250 0 0 {name=MPene L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3220 0 1 {name=l2117 lab=vdd}
C {devices/lab_pin.sym} 980 3250 0 0 {name=l2118 lab=enb}
C {devices/lab_pin.sym} 1020 3280 0 1 {name=l2119 lab=enp_early}
C {devices/lab_pin.sym} 1020 3250 0 1 {name=l2120 lab=vdd}
T {light load: enp_early rises as enb nears the release of the n holders, ahead of enp} 1060 3230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 3250 0 0 {name=MNene L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 3220 0 1 {name=l2121 lab=enp_early}
C {devices/lab_pin.sym} 1280 3250 0 0 {name=l2122 lab=enb}
C {devices/lab_pin.sym} 1320 3280 0 1 {name=l2123 lab=vss}
C {devices/lab_pin.sym} 1320 3250 0 1 {name=l2124 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 3250 0 0 {name=MDfar L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3280 0 1 {name=l2125 lab=far}
C {devices/lab_pin.sym} 1580 3250 0 0 {name=l2126 lab=enp_early}
C {devices/lab_pin.sym} 1620 3220 0 1 {name=l2127 lab=far}
C {devices/lab_pin.sym} 1620 3250 0 1 {name=l2128 lab=vss}
T {dummy, shorted: cancels the enb edge of MNfen on far} 1660 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3250 0 0 {name=MDo2l L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 3280 0 1 {name=l2129 lab=o2}
C {devices/lab_pin.sym} 1880 3250 0 0 {name=l2130 lab=enb_late}
C {devices/lab_pin.sym} 1920 3220 0 1 {name=l2131 lab=o2}
C {devices/lab_pin.sym} 1920 3250 0 1 {name=l2132 lab=vss}
T {late dummies, n type and shorted: overlap only, they cancel the release of Mo2off, Mpaoff and Mpboff} 1960 3280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3250 0 0 {name=MDpal L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 3280 0 1 {name=l2133 lab=pa}
C {devices/lab_pin.sym} 2180 3250 0 0 {name=l2134 lab=enb_late}
C {devices/lab_pin.sym} 2220 3220 0 1 {name=l2135 lab=pa}
C {devices/lab_pin.sym} 2220 3250 0 1 {name=l2136 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2500 3250 0 0 {name=MDpbl L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 3280 0 1 {name=l2137 lab=pb}
C {devices/lab_pin.sym} 2480 3250 0 0 {name=l2138 lab=enb_late}
C {devices/lab_pin.sym} 2520 3220 0 1 {name=l2139 lab=pb}
C {devices/lab_pin.sym} 2520 3250 0 1 {name=l2140 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2800 3250 0 0 {name=Cenl model=cap_mim_m3_1 W=3.16 L=3.16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2800 3220 0 0 {name=l2141 lab=enb_late}
C {devices/lab_pin.sym} 2800 3280 0 0 {name=l2142 lab=vss}
T {20 fF: enb_late stays within the rails as enp rises} 2840 3230 0 0 0.2 0.2 {}
T {input select: M1 sits on vref_f while the tails start, so their channel charge is not drawn from the tap} 400 3390 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 3500 0 0 {name=MPsel1 L=0.35 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 3470 0 1 {name=l3000 lab=vdd}
C {devices/lab_pin.sym} 380 3500 0 0 {name=l3001 lab=tcap}
C {devices/lab_pin.sym} 420 3530 0 1 {name=l3002 lab=settle}
C {devices/lab_pin.sym} 420 3500 0 1 {name=l3003 lab=vdd}
T {lvt: trips near 1 V of tcap even at 1.62 V and -20 C} 440 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 3500 0 0 {name=MNsel1 L=0.5 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 3470 0 1 {name=l3004 lab=settle}
C {devices/lab_pin.sym} 680 3500 0 0 {name=l3005 lab=tcap}
C {devices/lab_pin.sym} 720 3530 0 1 {name=l3006 lab=vss}
C {devices/lab_pin.sym} 720 3500 0 1 {name=l3007 lab=vss}
T {weak: settle rises about 60 ns ahead of valid, once the tails have started} 740 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 3500 0 0 {name=MPsel2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 3470 0 1 {name=l3008 lab=vdd}
C {devices/lab_pin.sym} 980 3500 0 0 {name=l3009 lab=settle}
C {devices/lab_pin.sym} 1020 3530 0 1 {name=l3010 lab=settleb}
C {devices/lab_pin.sym} 1020 3500 0 1 {name=l3011 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 3500 0 0 {name=MNsel2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 3470 0 1 {name=l3012 lab=settleb}
C {devices/lab_pin.sym} 1280 3500 0 0 {name=l3013 lab=settle}
C {devices/lab_pin.sym} 1320 3530 0 1 {name=l3014 lab=vss}
C {devices/lab_pin.sym} 1320 3500 0 1 {name=l3015 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 3500 0 0 {name=MPsel3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 3470 0 1 {name=l3016 lab=vdd}
C {devices/lab_pin.sym} 1580 3500 0 0 {name=l3017 lab=settleb}
C {devices/lab_pin.sym} 1620 3530 0 1 {name=l3018 lab=refoff}
C {devices/lab_pin.sym} 1620 3500 0 1 {name=l3019 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 3500 0 0 {name=MNsel3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1960 3680 0 0 {name=Crefoff model=cap_mim_m3_1 W=3.16 L=3.16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1960 3650 0 0 {name=l3046 lab=refoff}
C {devices/lab_pin.sym} 1960 3710 0 0 {name=l3047 lab=vss}
T {20 fF: at en rising, settleb's fast edge and its loads pulled refoff 43 mV under vss at the 1.98 V cold crossing} 2000 3660 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 1920 3470 0 1 {name=l3020 lab=refoff}
C {devices/lab_pin.sym} 1880 3500 0 0 {name=l3021 lab=settleb}
C {devices/lab_pin.sym} 1920 3530 0 1 {name=l3022 lab=vss}
C {devices/lab_pin.sym} 1920 3500 0 1 {name=l3023 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 3500 0 0 {name=MPsel4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 3470 0 1 {name=l3024 lab=vdd}
C {devices/lab_pin.sym} 2180 3500 0 0 {name=l3025 lab=refoff}
C {devices/lab_pin.sym} 2220 3530 0 1 {name=l3026 lab=tapselb}
C {devices/lab_pin.sym} 2220 3500 0 1 {name=l3027 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2500 3500 0 0 {name=MNsel4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 3470 0 1 {name=l3028 lab=tapselb}
C {devices/lab_pin.sym} 2480 3500 0 0 {name=l3029 lab=refoff}
C {devices/lab_pin.sym} 2520 3530 0 1 {name=l3030 lab=tapslow}
C {devices/lab_pin.sym} 2520 3500 0 1 {name=l3031 lab=vss}
T {one gate after refoff: vref_f lets go before the tap is taken} 2540 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2800 3500 0 0 {name=MPref L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2820 3470 0 1 {name=l3032 lab=vref_f}
C {devices/lab_pin.sym} 2780 3500 0 0 {name=l3033 lab=refoff}
C {devices/lab_pin.sym} 2820 3530 0 1 {name=l3034 lab=tapin}
C {devices/lab_pin.sym} 2820 3500 0 1 {name=l3035 lab=vdd}
T {minimum: vref_f has 1.8 pF and takes the start-up charge} 2840 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 3100 3500 0 0 {name=MPtap L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3120 3470 0 1 {name=l3036 lab=tap}
C {devices/lab_pin.sym} 3080 3500 0 0 {name=l3037 lab=tapselb}
C {devices/lab_pin.sym} 3120 3530 0 1 {name=l3038 lab=tapin}
C {devices/lab_pin.sym} 3120 3500 0 1 {name=l3039 lab=vdd}
T {W 1: tapin follows the tap within a nanosecond, from about 0.8 V up, which is all a decision at 1.2 V needs} 3140 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3400 3500 0 0 {name=Ctapsel model=cap_mim_m3_1 W=3.16 L=3.16 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 3400 3470 0 0 {name=l3040 lab=tapselb}
C {devices/lab_pin.sym} 3400 3530 0 0 {name=l3041 lab=vss}
T {20 fF: on the short path the fast refoff edge lifted tapselb past vdd} 3440 3480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3700 3500 0 0 {name=MNslow L=16 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3720 3470 0 1 {name=l3042 lab=tapslow}
C {devices/lab_pin.sym} 3680 3500 0 0 {name=l3043 lab=vdd}
C {devices/lab_pin.sym} 3720 3530 0 1 {name=l3044 lab=vss}
C {devices/lab_pin.sym} 3720 3500 0 1 {name=l3045 lab=vss}
T {long, under MNsel4: tapselb falls over a few ns, so on the short path tapin does not step onto the tap fast enough to lift ob} 3740 3480 0 0 0.2 0.2 {}
