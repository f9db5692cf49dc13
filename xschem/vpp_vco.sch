v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 140 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 180 0 0 {name=p3 lab=run}
C {devices/ipin.sym} -400 220 0 0 {name=p4 lab=vctl}
C {devices/opin.sym} -400 260 0 0 {name=p5 lab=clk}
T {vpp_vco} -400 -200 0 0 0.5 0.5 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 400 0 0 {name=MNb L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 1 {name=l1 lab=vp}
C {devices/lab_pin.sym} 80 400 0 0 {name=l2 lab=vctl}
C {devices/lab_pin.sym} 120 430 0 1 {name=l3 lab=vss}
C {devices/lab_pin.sym} 120 400 0 1 {name=l4 lab=vss}
T {half a starving nmos: I/2} 160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MPb L=1 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 500 400 0 0 {name=l6 lab=vp}
C {devices/lab_pin.sym} 540 430 0 1 {name=l7 lab=vp}
C {devices/lab_pin.sym} 540 400 0 1 {name=l8 lab=vdd}
T {half a starving pmos} 580 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 400 0 0 {name=MPk L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 370 0 1 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 920 400 0 0 {name=l10 lab=run}
C {devices/lab_pin.sym} 960 430 0 1 {name=l11 lab=s5}
C {devices/lab_pin.sym} 960 400 0 1 {name=l12 lab=vdd}
T {parks s5 high; small, so its channel charge barely lifts s5 when run rises} 1000 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 620 0 0 {name=MPs1 L=1 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 590 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 80 620 0 0 {name=l14 lab=vp}
C {devices/lab_pin.sym} 120 650 0 1 {name=l15 lab=p1}
C {devices/lab_pin.sym} 120 620 0 1 {name=l16 lab=vdd}
T {x2 of MPb: I} 160 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 620 0 0 {name=MPi1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 590 0 1 {name=l17 lab=p1}
C {devices/lab_pin.sym} 500 620 0 0 {name=l18 lab=s5}
C {devices/lab_pin.sym} 540 650 0 1 {name=l19 lab=s1}
C {devices/lab_pin.sym} 540 620 0 1 {name=l20 lab=vdd}
T {small switch, little load} 580 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 620 0 0 {name=MNi1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 590 0 1 {name=l21 lab=m1}
C {devices/lab_pin.sym} 920 620 0 0 {name=l22 lab=s5}
C {devices/lab_pin.sym} 960 650 0 1 {name=l23 lab=n1}
C {devices/lab_pin.sym} 960 620 0 1 {name=l24 lab=vss}
T {series pair, double width} 1000 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 620 0 0 {name=MNr L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 590 0 1 {name=l25 lab=n1}
C {devices/lab_pin.sym} 1340 620 0 0 {name=l26 lab=run}
C {devices/lab_pin.sym} 1380 650 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 1380 620 0 1 {name=l28 lab=vss}
T {run switch at the rail, so its turn-off dip on n1 stays away from s1} 1420 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 620 0 0 {name=MPr L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 590 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1760 620 0 0 {name=l30 lab=run}
C {devices/lab_pin.sym} 1800 650 0 1 {name=l31 lab=s1}
C {devices/lab_pin.sym} 1800 620 0 1 {name=l32 lab=vdd}
T {stops the ring with s1 high; minimum, as its turn-off charge lands on s1 when run rises} 1840 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 620 0 0 {name=MNs1 L=0.5 W=2.8 nf=1 mult=1 ad=0.812 as=0.812 pd=6.18 ps=6.18 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 590 0 1 {name=l33 lab=s1}
C {devices/lab_pin.sym} 2180 620 0 0 {name=l34 lab=vctl}
C {devices/lab_pin.sym} 2220 650 0 1 {name=l35 lab=m1}
C {devices/lab_pin.sym} 2220 620 0 1 {name=l36 lab=vss}
T {the current of MNctl at half its length, so a restart takes little gate charge from vctl; on top, so its drain is the held s1} 2260 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 840 0 0 {name=C1 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 810 0 1 {name=l37 lab=s1}
C {devices/lab_pin.sym} 100 870 0 1 {name=l38 lab=vss}
T {sets f with the starving current} 160 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1060 0 0 {name=MPs2 L=1 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l39 lab=vdd}
C {devices/lab_pin.sym} 80 1060 0 0 {name=l40 lab=vp}
C {devices/lab_pin.sym} 120 1090 0 1 {name=l41 lab=p2}
C {devices/lab_pin.sym} 120 1060 0 1 {name=l42 lab=vdd}
T {x2 of MPb: I} 160 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1060 0 0 {name=MPi2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l43 lab=p2}
C {devices/lab_pin.sym} 500 1060 0 0 {name=l44 lab=s1}
C {devices/lab_pin.sym} 540 1090 0 1 {name=l45 lab=s2}
C {devices/lab_pin.sym} 540 1060 0 1 {name=l46 lab=vdd}
T {small switch, little load} 580 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1060 0 0 {name=MNi2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1030 0 1 {name=l47 lab=s2}
C {devices/lab_pin.sym} 920 1060 0 0 {name=l48 lab=s1}
C {devices/lab_pin.sym} 960 1090 0 1 {name=l49 lab=n2}
C {devices/lab_pin.sym} 960 1060 0 1 {name=l50 lab=vss}
T {small switch, little load} 1000 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1060 0 0 {name=MNs2 L=1 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1030 0 1 {name=l51 lab=n2}
C {devices/lab_pin.sym} 1340 1060 0 0 {name=l52 lab=vctl}
C {devices/lab_pin.sym} 1380 1090 0 1 {name=l53 lab=vss}
C {devices/lab_pin.sym} 1380 1060 0 1 {name=l54 lab=vss}
T {1:1 with MNctl} 1420 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 1060 0 0 {name=C2 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1030 0 1 {name=l55 lab=s2}
C {devices/lab_pin.sym} 1780 1090 0 1 {name=l56 lab=vss}
T {sets f with the starving current} 1840 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1280 0 0 {name=MPs3 L=1 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1250 0 1 {name=l57 lab=vdd}
C {devices/lab_pin.sym} 80 1280 0 0 {name=l58 lab=vp}
C {devices/lab_pin.sym} 120 1310 0 1 {name=l59 lab=p3}
C {devices/lab_pin.sym} 120 1280 0 1 {name=l60 lab=vdd}
T {x2 of MPb: I} 160 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1280 0 0 {name=MPi3 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1250 0 1 {name=l61 lab=p3}
C {devices/lab_pin.sym} 500 1280 0 0 {name=l62 lab=s2}
C {devices/lab_pin.sym} 540 1310 0 1 {name=l63 lab=s3}
C {devices/lab_pin.sym} 540 1280 0 1 {name=l64 lab=vdd}
T {small switch, little load} 580 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1280 0 0 {name=MNi3 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1250 0 1 {name=l65 lab=s3}
C {devices/lab_pin.sym} 920 1280 0 0 {name=l66 lab=s2}
C {devices/lab_pin.sym} 960 1310 0 1 {name=l67 lab=n3}
C {devices/lab_pin.sym} 960 1280 0 1 {name=l68 lab=vss}
T {small switch, little load} 1000 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1280 0 0 {name=MNs3 L=1 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1250 0 1 {name=l69 lab=n3}
C {devices/lab_pin.sym} 1340 1280 0 0 {name=l70 lab=vctl}
C {devices/lab_pin.sym} 1380 1310 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1380 1280 0 1 {name=l72 lab=vss}
T {1:1 with MNctl} 1420 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 1280 0 0 {name=C3 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1250 0 1 {name=l73 lab=s3}
C {devices/lab_pin.sym} 1780 1310 0 1 {name=l74 lab=vss}
T {sets f with the starving current} 1840 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1500 0 0 {name=MPs4 L=1 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1470 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 80 1500 0 0 {name=l76 lab=vp}
C {devices/lab_pin.sym} 120 1530 0 1 {name=l77 lab=p4}
C {devices/lab_pin.sym} 120 1500 0 1 {name=l78 lab=vdd}
T {x2 of MPb: I} 160 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1500 0 0 {name=MPi4 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1470 0 1 {name=l79 lab=p4}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l80 lab=s3}
C {devices/lab_pin.sym} 540 1530 0 1 {name=l81 lab=s4}
C {devices/lab_pin.sym} 540 1500 0 1 {name=l82 lab=vdd}
T {small switch, little load} 580 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1500 0 0 {name=MNi4 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1470 0 1 {name=l83 lab=s4}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l84 lab=s3}
C {devices/lab_pin.sym} 960 1530 0 1 {name=l85 lab=n4}
C {devices/lab_pin.sym} 960 1500 0 1 {name=l86 lab=vss}
T {small switch, little load} 1000 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1500 0 0 {name=MNs4 L=1 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1470 0 1 {name=l87 lab=n4}
C {devices/lab_pin.sym} 1340 1500 0 0 {name=l88 lab=vctl}
C {devices/lab_pin.sym} 1380 1530 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 1380 1500 0 1 {name=l90 lab=vss}
T {1:1 with MNctl} 1420 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 1500 0 0 {name=C4 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1470 0 1 {name=l91 lab=s4}
C {devices/lab_pin.sym} 1780 1530 0 1 {name=l92 lab=vss}
T {sets f with the starving current} 1840 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1720 0 0 {name=MPs5 L=1 W=8 nf=4 mult=1 ad=1.16 as=1.74 pd=9.16 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1690 0 1 {name=l93 lab=vdd}
C {devices/lab_pin.sym} 80 1720 0 0 {name=l94 lab=vp}
C {devices/lab_pin.sym} 120 1750 0 1 {name=l95 lab=p5}
C {devices/lab_pin.sym} 120 1720 0 1 {name=l96 lab=vdd}
T {x2 of MPb: I} 160 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 1720 0 0 {name=MPi5 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1690 0 1 {name=l97 lab=p5}
C {devices/lab_pin.sym} 500 1720 0 0 {name=l98 lab=s4}
C {devices/lab_pin.sym} 540 1750 0 1 {name=l99 lab=s5}
C {devices/lab_pin.sym} 540 1720 0 1 {name=l100 lab=vdd}
T {small switch, little load} 580 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1720 0 0 {name=MNi5 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1690 0 1 {name=l101 lab=s5}
C {devices/lab_pin.sym} 920 1720 0 0 {name=l102 lab=s4}
C {devices/lab_pin.sym} 960 1750 0 1 {name=l103 lab=n5}
C {devices/lab_pin.sym} 960 1720 0 1 {name=l104 lab=vss}
T {small switch, little load} 1000 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1720 0 0 {name=MNs5 L=1 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1690 0 1 {name=l105 lab=n5}
C {devices/lab_pin.sym} 1340 1720 0 0 {name=l106 lab=vctl}
C {devices/lab_pin.sym} 1380 1750 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 1380 1720 0 1 {name=l108 lab=vss}
T {1:1 with MNctl} 1420 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 1720 0 0 {name=C5 model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1690 0 1 {name=l109 lab=s5}
C {devices/lab_pin.sym} 1780 1750 0 1 {name=l110 lab=vss}
T {sets f with the starving current} 1840 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1940 0 0 {name=MPo1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1910 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 80 1940 0 0 {name=l112 lab=s5}
C {devices/lab_pin.sym} 120 1970 0 1 {name=l113 lab=cb}
C {devices/lab_pin.sym} 120 1940 0 1 {name=l114 lab=vdd}
T {small, loads s5 lightly} 160 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1940 0 0 {name=MNo1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1910 0 1 {name=l115 lab=cb}
C {devices/lab_pin.sym} 500 1940 0 0 {name=l116 lab=s5}
C {devices/lab_pin.sym} 540 1970 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 540 1940 0 1 {name=l118 lab=vss}
T {half the pmos} 580 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1940 0 0 {name=MPo2 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1910 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 920 1940 0 0 {name=l120 lab=cb}
C {devices/lab_pin.sym} 960 1970 0 1 {name=l121 lab=clk}
C {devices/lab_pin.sym} 960 1940 0 1 {name=l122 lab=vdd}
T {drives the clkgen latch} 1000 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1940 0 0 {name=MNo2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1910 0 1 {name=l123 lab=clk}
C {devices/lab_pin.sym} 1340 1940 0 0 {name=l124 lab=cb}
C {devices/lab_pin.sym} 1380 1970 0 1 {name=l125 lab=vss}
C {devices/lab_pin.sym} 1380 1940 0 1 {name=l126 lab=vss}
T {half the pmos} 1420 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2300 0 0 {name=MPid L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2270 0 1 {name=lid11 lab=vdd}
C {devices/lab_pin.sym} 80 2300 0 0 {name=lid12 lab=vss}
C {devices/lab_pin.sym} 120 2330 0 1 {name=lid13 lab=idle}
C {devices/lab_pin.sym} 120 2300 0 1 {name=lid14 lab=vdd}
T {long, about 1 uA while the ring runs; a fixed gate, so vctl cannot couple into idle} 160 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2300 0 0 {name=MNid L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2270 0 1 {name=lid21 lab=idle}
C {devices/lab_pin.sym} 500 2300 0 0 {name=lid22 lab=vctl}
C {devices/lab_pin.sym} 540 2330 0 1 {name=lid23 lab=vss}
C {devices/lab_pin.sym} 540 2300 0 1 {name=lid24 lab=vss}
T {short, so its gate charge is small against the channel of MPid} 580 2280 0 0 0.2 0.2 {}
T {idle: the ring is parked in its stop pattern until vctl reaches 0.44 to 0.59 V (ff to ss)} 100 2140 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 2300 0 0 {name=MNib L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 2270 0 1 {name=lib21 lab=idleb}
C {devices/lab_pin.sym} 920 2300 0 0 {name=lib22 lab=idle}
C {devices/lab_pin.sym} 960 2330 0 1 {name=lib23 lab=vss}
C {devices/lab_pin.sym} 960 2300 0 1 {name=lib24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1360 2300 0 0 {name=MPib L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2270 0 1 {name=lib11 lab=vdd}
C {devices/lab_pin.sym} 1340 2300 0 0 {name=lib12 lab=idle}
C {devices/lab_pin.sym} 1380 2330 0 1 {name=lib13 lab=idleb}
C {devices/lab_pin.sym} 1380 2300 0 1 {name=lib14 lab=vdd}
T {minimum; Cidleb slows idleb} 980 2280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2520 0 0 {name=MPhs1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2490 0 1 {name=lhs11 lab=vdd}
C {devices/lab_pin.sym} 80 2520 0 0 {name=lhs12 lab=idleb}
C {devices/lab_pin.sym} 120 2550 0 1 {name=lhs13 lab=s1}
C {devices/lab_pin.sym} 120 2520 0 1 {name=lhs14 lab=vdd}
T {minimum; beats the stage 1 pull-down, which vctl starves} 160 2500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2520 0 0 {name=MNhs2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2490 0 1 {name=lhs21 lab=s2}
C {devices/lab_pin.sym} 500 2520 0 0 {name=lhs22 lab=idle}
C {devices/lab_pin.sym} 540 2550 0 1 {name=lhs23 lab=vss}
C {devices/lab_pin.sym} 540 2520 0 1 {name=lhs24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 2520 0 0 {name=MPhs3 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 2490 0 1 {name=lhs31 lab=vdd}
C {devices/lab_pin.sym} 920 2520 0 0 {name=lhs32 lab=idleb}
C {devices/lab_pin.sym} 960 2550 0 1 {name=lhs33 lab=s3}
C {devices/lab_pin.sym} 960 2520 0 1 {name=lhs34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2520 0 0 {name=MNhs4 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2490 0 1 {name=lhs41 lab=s4}
C {devices/lab_pin.sym} 1340 2520 0 0 {name=lhs42 lab=idle}
C {devices/lab_pin.sym} 1380 2550 0 1 {name=lhs43 lab=vss}
C {devices/lab_pin.sym} 1380 2520 0 1 {name=lhs44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1780 2520 0 0 {name=MPhs5 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2490 0 1 {name=lhs51 lab=vdd}
C {devices/lab_pin.sym} 1760 2520 0 0 {name=lhs52 lab=idleb}
C {devices/lab_pin.sym} 1800 2550 0 1 {name=lhs53 lab=s5}
C {devices/lab_pin.sym} 1800 2520 0 1 {name=lhs54 lab=vdd}
T {s1 high, s2 low, s3 high, s4 low, s5 high: each off stack node then rests at its own rail} 100 2620 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 840 0 0 {name=Cm1 model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 520 810 0 1 {name=l127 lab=s1}
C {devices/lab_pin.sym} 520 870 0 1 {name=l128 lab=m1}
T {minimum; when run rises, m1 drops and gives s1 back the charge MNs1 draws from it} 580 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 2300 0 0 {name=Cidleb model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2270 0 1 {name=l129 lab=idleb}
C {devices/lab_pin.sym} 1780 2330 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 1940 0 0 {name=Cclk model=cap_mim_m3_1 W=6 L=6 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1910 0 1 {name=l131 lab=clk}
C {devices/lab_pin.sym} 1780 1970 0 1 {name=l132 lab=vss}
T {clk edges near 0.5 ns, also against the kick of the clkgen latch through its pass gate} 1840 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1940 0 0 {name=Ccb model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1910 0 1 {name=l135 lab=cb}
C {devices/lab_pin.sym} 2200 1970 0 1 {name=l136 lab=vss}
T {slows cb} 2230 1920 0 0 0.2 0.2 {}
