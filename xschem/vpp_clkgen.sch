v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 140 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 180 0 0 {name=p3 lab=valid}
C {devices/ipin.sym} -400 220 0 0 {name=p4 lab=run}
C {devices/ipin.sym} -400 260 0 0 {name=p5 lab=clk}
C {devices/opin.sym} -400 300 0 0 {name=p6 lab=phi1p}
C {devices/opin.sym} -400 340 0 0 {name=p7 lab=phi1n}
C {devices/opin.sym} -400 380 0 0 {name=p8 lab=phi2p}
C {devices/opin.sym} -400 420 0 0 {name=p9 lab=phi2n}
T {vpp_clkgen} -400 -200 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MPga L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 400 0 0 {name=l2 lab=run}
C {devices/lab_pin.sym} 120 430 0 1 {name=l3 lab=gate_n}
C {devices/lab_pin.sym} 120 400 0 1 {name=l4 lab=vdd}
T {minimum: sets the stop path} 160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=MPgb L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 1 {name=l5 lab=vdd}
C {devices/lab_pin.sym} 500 400 0 0 {name=l6 lab=valid}
C {devices/lab_pin.sym} 540 430 0 1 {name=l7 lab=gate_n}
C {devices/lab_pin.sym} 540 400 0 1 {name=l8 lab=vdd}
T {parallel pmos} 580 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 400 0 0 {name=MNga L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 370 0 1 {name=l9 lab=gate_n}
C {devices/lab_pin.sym} 920 400 0 0 {name=l10 lab=run}
C {devices/lab_pin.sym} 960 430 0 1 {name=l11 lab=rg}
C {devices/lab_pin.sym} 960 400 0 1 {name=l12 lab=vss}
T {series nmos} 1000 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 400 0 0 {name=MNgb L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 370 0 1 {name=l13 lab=rg}
C {devices/lab_pin.sym} 1340 400 0 0 {name=l14 lab=valid}
C {devices/lab_pin.sym} 1380 430 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1380 400 0 1 {name=l16 lab=vss}
T {series nmos} 1420 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 400 0 0 {name=MPg L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 370 0 1 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1760 400 0 0 {name=l18 lab=gate_n}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l19 lab=gate}
C {devices/lab_pin.sym} 1800 400 0 1 {name=l20 lab=vdd}
T {narrow, so the gate inverter switches early on a stop} 1840 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 400 0 0 {name=MNg L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l21 lab=gate}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l22 lab=gate_n}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l23 lab=vss}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l24 lab=vss}
T {wide against a narrow pmos: gate falls while gate_n is still low, so the keeper pmos holds x before MPt turns off} 2260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 620 0 0 {name=MNt L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 590 0 1 {name=l25 lab=x}
C {devices/lab_pin.sym} 80 620 0 0 {name=l26 lab=gate}
C {devices/lab_pin.sym} 120 650 0 1 {name=l27 lab=clk}
C {devices/lab_pin.sym} 120 620 0 1 {name=l28 lab=vss}
T {latch input, as wide as MPt so the gate edges cancel on x} 160 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 620 0 0 {name=MPt L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 590 0 1 {name=l29 lab=clk}
C {devices/lab_pin.sym} 500 620 0 0 {name=l30 lab=gate_n}
C {devices/lab_pin.sym} 540 650 0 1 {name=l31 lab=x}
C {devices/lab_pin.sym} 540 620 0 1 {name=l32 lab=vdd}
T {latch input} 580 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 620 0 0 {name=MPya L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 590 0 1 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 920 620 0 0 {name=l34 lab=x}
C {devices/lab_pin.sym} 960 650 0 1 {name=l35 lab=y}
C {devices/lab_pin.sym} 960 620 0 1 {name=l36 lab=vdd}
T {y follows x alone, so en low moves no phase} 1000 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 620 0 0 {name=MNya L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 590 0 1 {name=l41 lab=y}
C {devices/lab_pin.sym} 1760 620 0 0 {name=l42 lab=x}
C {devices/lab_pin.sym} 1800 650 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 1800 620 0 1 {name=l44 lab=vss}
T {half the pmos} 1840 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 840 0 0 {name=MPhold L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 810 0 1 {name=l2000 lab=vdd}
C {devices/lab_pin.sym} 80 840 0 0 {name=l2001 lab=y}
C {devices/lab_pin.sym} 120 870 0 1 {name=l2002 lab=hold}
C {devices/lab_pin.sym} 120 840 0 1 {name=l2003 lab=vdd}
T {keeper inverter, minimum length: a long gate couples y past the rails on hold} 160 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 840 0 0 {name=MNhold L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 810 0 1 {name=l2004 lab=hold}
C {devices/lab_pin.sym} 500 840 0 0 {name=l2005 lab=y}
C {devices/lab_pin.sym} 540 870 0 1 {name=l2006 lab=vss}
C {devices/lab_pin.sym} 540 840 0 1 {name=l2007 lab=vss}
T {keeper inverter} 580 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 840 0 0 {name=MNkeep L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 810 0 1 {name=l2008 lab=x}
C {devices/lab_pin.sym} 920 840 0 0 {name=l2009 lab=gate_n}
C {devices/lab_pin.sym} 960 870 0 1 {name=l2010 lab=hold}
C {devices/lab_pin.sym} 960 840 0 1 {name=l2011 lab=vss}
T {keeper pass gate; no stack node to float} 1000 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 840 0 0 {name=MPkeep L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 810 0 1 {name=l2012 lab=hold}
C {devices/lab_pin.sym} 1340 840 0 0 {name=l2013 lab=gate}
C {devices/lab_pin.sym} 1380 870 0 1 {name=l2014 lab=x}
C {devices/lab_pin.sym} 1380 840 0 1 {name=l2015 lab=vdd}
T {same width as MNkeep, so the gate edges cancel on x} 1420 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1060 0 0 {name=MPa1 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 80 1060 0 0 {name=l66 lab=y}
C {devices/lab_pin.sym} 120 1090 0 1 {name=l67 lab=a1}
C {devices/lab_pin.sym} 120 1060 0 1 {name=l68 lab=vdd}
T {a1 and a2 switch together} 160 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1060 0 0 {name=MNa1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1030 0 1 {name=l69 lab=a1}
C {devices/lab_pin.sym} 500 1060 0 0 {name=l70 lab=y}
C {devices/lab_pin.sym} 540 1090 0 1 {name=l71 lab=vss}
C {devices/lab_pin.sym} 540 1060 0 1 {name=l72 lab=vss}
T {half the pmos} 580 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1060 0 0 {name=MNpa L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1030 0 1 {name=l73 lab=a2}
C {devices/lab_pin.sym} 920 1060 0 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 960 1090 0 1 {name=l75 lab=y}
C {devices/lab_pin.sym} 960 1060 0 1 {name=l76 lab=vss}
T {pass gate matches the inverter delay} 1000 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1060 0 0 {name=MPpa L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1030 0 1 {name=l77 lab=y}
C {devices/lab_pin.sym} 1340 1060 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1380 1090 0 1 {name=l79 lab=a2}
C {devices/lab_pin.sym} 1380 1060 0 1 {name=l80 lab=vdd}
T {pass gate matches the inverter delay} 1420 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1280 0 0 {name=MPdn1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1250 0 1 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 80 1280 0 0 {name=l82 lab=phi1n}
C {devices/lab_pin.sym} 120 1310 0 1 {name=l83 lab=h1n}
C {devices/lab_pin.sym} 120 1280 0 1 {name=l84 lab=vdd}
T {minimum length: a long channel lets the phase edge kick h past the rail} 160 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1280 0 0 {name=MNdn1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1250 0 1 {name=l85 lab=h1n}
C {devices/lab_pin.sym} 500 1280 0 0 {name=l86 lab=phi1n}
C {devices/lab_pin.sym} 540 1310 0 1 {name=l87 lab=vss}
C {devices/lab_pin.sym} 540 1280 0 1 {name=l88 lab=vss}
T {minimum length, same as the pmos} 580 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1280 0 0 {name=MPdm1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1250 0 1 {name=l89 lab=vdd}
C {devices/lab_pin.sym} 920 1280 0 0 {name=l90 lab=h1n}
C {devices/lab_pin.sym} 960 1310 0 1 {name=l91 lab=k1n}
C {devices/lab_pin.sym} 960 1280 0 1 {name=l92 lab=vdd}
T {minimum length, slow input from the h load} 1000 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1280 0 0 {name=MNdm1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1250 0 1 {name=l93 lab=k1n}
C {devices/lab_pin.sym} 1340 1280 0 0 {name=l94 lab=h1n}
C {devices/lab_pin.sym} 1380 1310 0 1 {name=l95 lab=vss}
C {devices/lab_pin.sym} 1380 1280 0 1 {name=l96 lab=vss}
T {half the pmos} 1420 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1280 0 0 {name=MPp1a L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1250 0 1 {name=l97 lab=qp1}
C {devices/lab_pin.sym} 1760 1280 0 0 {name=l98 lab=a1}
C {devices/lab_pin.sym} 1800 1310 0 1 {name=l99 lab=b1p}
C {devices/lab_pin.sym} 1800 1280 0 1 {name=l100 lab=vdd}
T {or with phiXn: phiXp falls after phiXn; a next to the output, narrow, so its edge lifts the output less} 1840 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1280 0 0 {name=MPp1b L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1250 0 1 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 2180 1280 0 0 {name=l102 lab=k1n}
C {devices/lab_pin.sym} 2220 1310 0 1 {name=l103 lab=qp1}
C {devices/lab_pin.sym} 2220 1280 0 1 {name=l104 lab=vdd}
T {late input k at vdd: the output's fall no longer drags k below vss; MNq1 or MNq2 holds the stack node while k is high} 2260 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1500 0 0 {name=MNp1a L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1470 0 1 {name=l105 lab=b1p}
C {devices/lab_pin.sym} 80 1500 0 0 {name=l106 lab=a1}
C {devices/lab_pin.sym} 120 1530 0 1 {name=l107 lab=vss}
C {devices/lab_pin.sym} 120 1500 0 1 {name=l108 lab=vss}
T {parallel nmos, 1.5 um: pulls b1p down before the edge of a1 lifts it} 160 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1500 0 0 {name=MNp1b L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1470 0 1 {name=l109 lab=b1p}
C {devices/lab_pin.sym} 500 1500 0 0 {name=l110 lab=k1n}
C {devices/lab_pin.sym} 540 1530 0 1 {name=l111 lab=vss}
C {devices/lab_pin.sym} 540 1500 0 1 {name=l112 lab=vss}
T {parallel nmos, narrow} 580 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1500 0 0 {name=MPp11 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1470 0 1 {name=l113 lab=vdd}
C {devices/lab_pin.sym} 920 1500 0 0 {name=l114 lab=b1p}
C {devices/lab_pin.sym} 960 1530 0 1 {name=l115 lab=c1p}
C {devices/lab_pin.sym} 960 1500 0 1 {name=l116 lab=vdd}
T {taper x4} 1000 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1500 0 0 {name=MNp11 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1470 0 1 {name=l117 lab=c1p}
C {devices/lab_pin.sym} 1340 1500 0 0 {name=l118 lab=b1p}
C {devices/lab_pin.sym} 1380 1530 0 1 {name=l119 lab=vss}
C {devices/lab_pin.sym} 1380 1500 0 1 {name=l120 lab=vss}
T {half the pmos} 1420 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1500 0 0 {name=MPp12 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1470 0 1 {name=l121 lab=vdd}
C {devices/lab_pin.sym} 1760 1500 0 0 {name=l122 lab=c1p}
C {devices/lab_pin.sym} 1800 1530 0 1 {name=l123 lab=e1p}
C {devices/lab_pin.sym} 1800 1500 0 1 {name=l124 lab=vdd}
T {taper x4} 1840 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 1500 0 0 {name=MNp12 L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1470 0 1 {name=l125 lab=e1p}
C {devices/lab_pin.sym} 2180 1500 0 0 {name=l126 lab=c1p}
C {devices/lab_pin.sym} 2220 1530 0 1 {name=l127 lab=vss}
C {devices/lab_pin.sym} 2220 1500 0 1 {name=l128 lab=vss}
T {weak: e1p falls slowly, so phi1p rises slowly and the pump pmos turns off while it still carries its own gate charge to vdd} 2260 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1720 0 0 {name=MPp13 L=0.15 W=24 nf=3 mult=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1690 0 1 {name=l129 lab=vdd}
C {devices/lab_pin.sym} 80 1720 0 0 {name=l130 lab=e1p}
C {devices/lab_pin.sym} 120 1750 0 1 {name=l131 lab=phi1p}
C {devices/lab_pin.sym} 120 1720 0 1 {name=l132 lab=vdd}
T {1 pF of driver pmos gates; holds phi1p within 20 mV of vdd while the holding pair moves the output} 160 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1720 0 0 {name=MNp13 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1690 0 1 {name=l133 lab=phi1p}
C {devices/lab_pin.sym} 500 1720 0 0 {name=l134 lab=e1p}
C {devices/lab_pin.sym} 540 1750 0 1 {name=l135 lab=vss}
C {devices/lab_pin.sym} 540 1720 0 1 {name=l136 lab=vss}
T {half the pmos} 580 1700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1940 0 0 {name=MPdp1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1910 0 1 {name=l137 lab=vdd}
C {devices/lab_pin.sym} 80 1940 0 0 {name=l138 lab=phi1p}
C {devices/lab_pin.sym} 120 1970 0 1 {name=l139 lab=h1p}
C {devices/lab_pin.sym} 120 1940 0 1 {name=l140 lab=vdd}
T {minimum length: a long channel lets the phase edge kick h past the rail} 160 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1940 0 0 {name=MNdp1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1910 0 1 {name=l141 lab=h1p}
C {devices/lab_pin.sym} 500 1940 0 0 {name=l142 lab=phi1p}
C {devices/lab_pin.sym} 540 1970 0 1 {name=l143 lab=vss}
C {devices/lab_pin.sym} 540 1940 0 1 {name=l144 lab=vss}
T {minimum length, same as the pmos} 580 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 1940 0 0 {name=MPdq1 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1910 0 1 {name=l145 lab=vdd}
C {devices/lab_pin.sym} 920 1940 0 0 {name=l146 lab=h1p}
C {devices/lab_pin.sym} 960 1970 0 1 {name=l147 lab=k1p}
C {devices/lab_pin.sym} 960 1940 0 1 {name=l148 lab=vdd}
T {minimum length, slow input from the h load} 1000 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1940 0 0 {name=MNdq1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1910 0 1 {name=l149 lab=k1p}
C {devices/lab_pin.sym} 1340 1940 0 0 {name=l150 lab=h1p}
C {devices/lab_pin.sym} 1380 1970 0 1 {name=l151 lab=vss}
C {devices/lab_pin.sym} 1380 1940 0 1 {name=l152 lab=vss}
T {half the pmos} 1420 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1940 0 0 {name=MPn1a L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1910 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1760 1940 0 0 {name=l154 lab=a1}
C {devices/lab_pin.sym} 1800 1970 0 1 {name=l155 lab=b1n}
C {devices/lab_pin.sym} 1800 1940 0 1 {name=l156 lab=vdd}
T {and with phiXp: phiXn rises after phiXp} 1840 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1940 0 0 {name=MPn1b L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1910 0 1 {name=l157 lab=vdd}
C {devices/lab_pin.sym} 2180 1940 0 0 {name=l158 lab=k1p}
C {devices/lab_pin.sym} 2220 1970 0 1 {name=l159 lab=b1n}
C {devices/lab_pin.sym} 2220 1940 0 1 {name=l160 lab=vdd}
T {parallel pmos} 2260 1920 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2160 0 0 {name=MNn1a L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2130 0 1 {name=l161 lab=b1n}
C {devices/lab_pin.sym} 80 2160 0 0 {name=l162 lab=a1}
C {devices/lab_pin.sym} 120 2190 0 1 {name=l163 lab=rn1}
C {devices/lab_pin.sym} 120 2160 0 1 {name=l164 lab=vss}
T {a1 next to the output, narrow: the late input k1p sits at vss, so the output's rise no longer lifts k1p through the stack} 160 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2160 0 0 {name=MNn1b L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2130 0 1 {name=l165 lab=rn1}
C {devices/lab_pin.sym} 500 2160 0 0 {name=l166 lab=k1p}
C {devices/lab_pin.sym} 540 2190 0 1 {name=l167 lab=vss}
C {devices/lab_pin.sym} 540 2160 0 1 {name=l168 lab=vss}
T {late input at vss; MPr1 or MPr2 holds the stack node while it is off} 580 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 2160 0 0 {name=MPn11 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 2130 0 1 {name=l169 lab=vdd}
C {devices/lab_pin.sym} 920 2160 0 0 {name=l170 lab=b1n}
C {devices/lab_pin.sym} 960 2190 0 1 {name=l171 lab=c1n}
C {devices/lab_pin.sym} 960 2160 0 1 {name=l172 lab=vdd}
T {taper x4} 1000 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2160 0 0 {name=MNn11 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2130 0 1 {name=l173 lab=c1n}
C {devices/lab_pin.sym} 1340 2160 0 0 {name=l174 lab=b1n}
C {devices/lab_pin.sym} 1380 2190 0 1 {name=l175 lab=vss}
C {devices/lab_pin.sym} 1380 2160 0 1 {name=l176 lab=vss}
T {half the pmos} 1420 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 2160 0 0 {name=MPn12 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2130 0 1 {name=l177 lab=vdd}
C {devices/lab_pin.sym} 1760 2160 0 0 {name=l178 lab=c1n}
C {devices/lab_pin.sym} 1800 2190 0 1 {name=l179 lab=e1n}
C {devices/lab_pin.sym} 1800 2160 0 1 {name=l180 lab=vdd}
T {taper x4} 1840 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2160 0 0 {name=MNn12 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2130 0 1 {name=l181 lab=e1n}
C {devices/lab_pin.sym} 2180 2160 0 0 {name=l182 lab=c1n}
C {devices/lab_pin.sym} 2220 2190 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 2220 2160 0 1 {name=l184 lab=vss}
T {half the pmos} 2260 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2380 0 0 {name=MPn13 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2350 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 80 2380 0 0 {name=l186 lab=e1n}
C {devices/lab_pin.sym} 120 2410 0 1 {name=l187 lab=phi1n}
C {devices/lab_pin.sym} 120 2380 0 1 {name=l188 lab=vdd}
T {0.5 pF of driver nmos gates} 160 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2380 0 0 {name=MNn13 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2350 0 1 {name=l189 lab=phi1n}
C {devices/lab_pin.sym} 500 2380 0 0 {name=l190 lab=e1n}
C {devices/lab_pin.sym} 540 2410 0 1 {name=l191 lab=vss}
C {devices/lab_pin.sym} 540 2380 0 1 {name=l192 lab=vss}
T {holds phi1n within 20 mV of vss against the driver's Cgd while the holding pair moves the output} 580 2360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2600 0 0 {name=MPdn2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2570 0 1 {name=l193 lab=vdd}
C {devices/lab_pin.sym} 80 2600 0 0 {name=l194 lab=phi2n}
C {devices/lab_pin.sym} 120 2630 0 1 {name=l195 lab=h2n}
C {devices/lab_pin.sym} 120 2600 0 1 {name=l196 lab=vdd}
T {minimum length: a long channel lets the phase edge kick h past the rail} 160 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2600 0 0 {name=MNdn2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2570 0 1 {name=l197 lab=h2n}
C {devices/lab_pin.sym} 500 2600 0 0 {name=l198 lab=phi2n}
C {devices/lab_pin.sym} 540 2630 0 1 {name=l199 lab=vss}
C {devices/lab_pin.sym} 540 2600 0 1 {name=l200 lab=vss}
T {minimum length, same as the pmos} 580 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 2600 0 0 {name=MPdm2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 2570 0 1 {name=l201 lab=vdd}
C {devices/lab_pin.sym} 920 2600 0 0 {name=l202 lab=h2n}
C {devices/lab_pin.sym} 960 2630 0 1 {name=l203 lab=k2n}
C {devices/lab_pin.sym} 960 2600 0 1 {name=l204 lab=vdd}
T {minimum length, slow input from the h load} 1000 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2600 0 0 {name=MNdm2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2570 0 1 {name=l205 lab=k2n}
C {devices/lab_pin.sym} 1340 2600 0 0 {name=l206 lab=h2n}
C {devices/lab_pin.sym} 1380 2630 0 1 {name=l207 lab=vss}
C {devices/lab_pin.sym} 1380 2600 0 1 {name=l208 lab=vss}
T {half the pmos} 1420 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 2600 0 0 {name=MPp2a L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2570 0 1 {name=l209 lab=qp2}
C {devices/lab_pin.sym} 1760 2600 0 0 {name=l210 lab=a2}
C {devices/lab_pin.sym} 1800 2630 0 1 {name=l211 lab=b2p}
C {devices/lab_pin.sym} 1800 2600 0 1 {name=l212 lab=vdd}
T {or with phiXn: phiXp falls after phiXn; a next to the output, narrow, so its edge lifts the output less} 1840 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 2600 0 0 {name=MPp2b L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2570 0 1 {name=l213 lab=vdd}
C {devices/lab_pin.sym} 2180 2600 0 0 {name=l214 lab=k2n}
C {devices/lab_pin.sym} 2220 2630 0 1 {name=l215 lab=qp2}
C {devices/lab_pin.sym} 2220 2600 0 1 {name=l216 lab=vdd}
T {late input k at vdd: the output's fall no longer drags k below vss; MNq1 or MNq2 holds the stack node while k is high} 2260 2580 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 2820 0 0 {name=MNp2a L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2790 0 1 {name=l217 lab=b2p}
C {devices/lab_pin.sym} 80 2820 0 0 {name=l218 lab=a2}
C {devices/lab_pin.sym} 120 2850 0 1 {name=l219 lab=vss}
C {devices/lab_pin.sym} 120 2820 0 1 {name=l220 lab=vss}
T {parallel nmos, 1.5 um: pulls b2p down before the edge of a2 lifts it} 160 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2820 0 0 {name=MNp2b L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2790 0 1 {name=l221 lab=b2p}
C {devices/lab_pin.sym} 500 2820 0 0 {name=l222 lab=k2n}
C {devices/lab_pin.sym} 540 2850 0 1 {name=l223 lab=vss}
C {devices/lab_pin.sym} 540 2820 0 1 {name=l224 lab=vss}
T {parallel nmos, narrow} 580 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 2820 0 0 {name=MPp21 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 2790 0 1 {name=l225 lab=vdd}
C {devices/lab_pin.sym} 920 2820 0 0 {name=l226 lab=b2p}
C {devices/lab_pin.sym} 960 2850 0 1 {name=l227 lab=c2p}
C {devices/lab_pin.sym} 960 2820 0 1 {name=l228 lab=vdd}
T {taper x4} 1000 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2820 0 0 {name=MNp21 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2790 0 1 {name=l229 lab=c2p}
C {devices/lab_pin.sym} 1340 2820 0 0 {name=l230 lab=b2p}
C {devices/lab_pin.sym} 1380 2850 0 1 {name=l231 lab=vss}
C {devices/lab_pin.sym} 1380 2820 0 1 {name=l232 lab=vss}
T {half the pmos} 1420 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 2820 0 0 {name=MPp22 L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2790 0 1 {name=l233 lab=vdd}
C {devices/lab_pin.sym} 1760 2820 0 0 {name=l234 lab=c2p}
C {devices/lab_pin.sym} 1800 2850 0 1 {name=l235 lab=e2p}
C {devices/lab_pin.sym} 1800 2820 0 1 {name=l236 lab=vdd}
T {taper x4} 1840 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2820 0 0 {name=MNp22 L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2790 0 1 {name=l237 lab=e2p}
C {devices/lab_pin.sym} 2180 2820 0 0 {name=l238 lab=c2p}
C {devices/lab_pin.sym} 2220 2850 0 1 {name=l239 lab=vss}
C {devices/lab_pin.sym} 2220 2820 0 1 {name=l240 lab=vss}
T {weak: e2p falls slowly, so phi2p rises slowly and the pump pmos turns off while it still carries its own gate charge to vdd} 2260 2800 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3040 0 0 {name=MPp23 L=0.15 W=24 nf=3 mult=1 ad=4.64 as=4.64 pd=33.16 ps=33.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 3010 0 1 {name=l241 lab=vdd}
C {devices/lab_pin.sym} 80 3040 0 0 {name=l242 lab=e2p}
C {devices/lab_pin.sym} 120 3070 0 1 {name=l243 lab=phi2p}
C {devices/lab_pin.sym} 120 3040 0 1 {name=l244 lab=vdd}
T {1 pF of driver pmos gates; holds phi2p within 20 mV of vdd while the holding pair moves the output} 160 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3040 0 0 {name=MNp23 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 3010 0 1 {name=l245 lab=phi2p}
C {devices/lab_pin.sym} 500 3040 0 0 {name=l246 lab=e2p}
C {devices/lab_pin.sym} 540 3070 0 1 {name=l247 lab=vss}
C {devices/lab_pin.sym} 540 3040 0 1 {name=l248 lab=vss}
T {half the pmos} 580 3020 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3260 0 0 {name=MPdp2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 3230 0 1 {name=l249 lab=vdd}
C {devices/lab_pin.sym} 80 3260 0 0 {name=l250 lab=phi2p}
C {devices/lab_pin.sym} 120 3290 0 1 {name=l251 lab=h2p}
C {devices/lab_pin.sym} 120 3260 0 1 {name=l252 lab=vdd}
T {minimum length: a long channel lets the phase edge kick h past the rail} 160 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3260 0 0 {name=MNdp2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 3230 0 1 {name=l253 lab=h2p}
C {devices/lab_pin.sym} 500 3260 0 0 {name=l254 lab=phi2p}
C {devices/lab_pin.sym} 540 3290 0 1 {name=l255 lab=vss}
C {devices/lab_pin.sym} 540 3260 0 1 {name=l256 lab=vss}
T {minimum length, same as the pmos} 580 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 3260 0 0 {name=MPdq2 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 3230 0 1 {name=l257 lab=vdd}
C {devices/lab_pin.sym} 920 3260 0 0 {name=l258 lab=h2p}
C {devices/lab_pin.sym} 960 3290 0 1 {name=l259 lab=k2p}
C {devices/lab_pin.sym} 960 3260 0 1 {name=l260 lab=vdd}
T {minimum length, slow input from the h load} 1000 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 3260 0 0 {name=MNdq2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 3230 0 1 {name=l261 lab=k2p}
C {devices/lab_pin.sym} 1340 3260 0 0 {name=l262 lab=h2p}
C {devices/lab_pin.sym} 1380 3290 0 1 {name=l263 lab=vss}
C {devices/lab_pin.sym} 1380 3260 0 1 {name=l264 lab=vss}
T {half the pmos} 1420 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 3260 0 0 {name=MPn2a L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 3230 0 1 {name=l265 lab=vdd}
C {devices/lab_pin.sym} 1760 3260 0 0 {name=l266 lab=a2}
C {devices/lab_pin.sym} 1800 3290 0 1 {name=l267 lab=b2n}
C {devices/lab_pin.sym} 1800 3260 0 1 {name=l268 lab=vdd}
T {and with phiXp: phiXn rises after phiXp} 1840 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 3260 0 0 {name=MPn2b L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 3230 0 1 {name=l269 lab=vdd}
C {devices/lab_pin.sym} 2180 3260 0 0 {name=l270 lab=k2p}
C {devices/lab_pin.sym} 2220 3290 0 1 {name=l271 lab=b2n}
C {devices/lab_pin.sym} 2220 3260 0 1 {name=l272 lab=vdd}
T {parallel pmos} 2260 3240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 3480 0 0 {name=MNn2a L=0.15 W=0.7 nf=1 mult=1 ad=0.203 as=0.203 pd=1.98 ps=1.98 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 3450 0 1 {name=l273 lab=b2n}
C {devices/lab_pin.sym} 80 3480 0 0 {name=l274 lab=a2}
C {devices/lab_pin.sym} 120 3510 0 1 {name=l275 lab=rn2}
C {devices/lab_pin.sym} 120 3480 0 1 {name=l276 lab=vss}
T {a2 next to the output, narrow: the late input k2p sits at vss, so the output's rise no longer lifts k2p through the stack} 160 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3480 0 0 {name=MNn2b L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 3450 0 1 {name=l277 lab=rn2}
C {devices/lab_pin.sym} 500 3480 0 0 {name=l278 lab=k2p}
C {devices/lab_pin.sym} 540 3510 0 1 {name=l279 lab=vss}
C {devices/lab_pin.sym} 540 3480 0 1 {name=l280 lab=vss}
T {late input at vss; MPr1 or MPr2 holds the stack node while it is off} 580 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 3480 0 0 {name=MPn21 L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 3450 0 1 {name=l281 lab=vdd}
C {devices/lab_pin.sym} 920 3480 0 0 {name=l282 lab=b2n}
C {devices/lab_pin.sym} 960 3510 0 1 {name=l283 lab=c2n}
C {devices/lab_pin.sym} 960 3480 0 1 {name=l284 lab=vdd}
T {taper x4} 1000 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 3480 0 0 {name=MNn21 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 3450 0 1 {name=l285 lab=c2n}
C {devices/lab_pin.sym} 1340 3480 0 0 {name=l286 lab=b2n}
C {devices/lab_pin.sym} 1380 3510 0 1 {name=l287 lab=vss}
C {devices/lab_pin.sym} 1380 3480 0 1 {name=l288 lab=vss}
T {half the pmos} 1420 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 3480 0 0 {name=MPn22 L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 3450 0 1 {name=l289 lab=vdd}
C {devices/lab_pin.sym} 1760 3480 0 0 {name=l290 lab=c2n}
C {devices/lab_pin.sym} 1800 3510 0 1 {name=l291 lab=e2n}
C {devices/lab_pin.sym} 1800 3480 0 1 {name=l292 lab=vdd}
T {taper x4} 1840 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 3480 0 0 {name=MNn22 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 3450 0 1 {name=l293 lab=e2n}
C {devices/lab_pin.sym} 2180 3480 0 0 {name=l294 lab=c2n}
C {devices/lab_pin.sym} 2220 3510 0 1 {name=l295 lab=vss}
C {devices/lab_pin.sym} 2220 3480 0 1 {name=l296 lab=vss}
T {half the pmos} 2260 3460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 3700 0 0 {name=MPn23 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 3670 0 1 {name=l297 lab=vdd}
C {devices/lab_pin.sym} 80 3700 0 0 {name=l298 lab=e2n}
C {devices/lab_pin.sym} 120 3730 0 1 {name=l299 lab=phi2n}
C {devices/lab_pin.sym} 120 3700 0 1 {name=l300 lab=vdd}
T {0.5 pF of driver nmos gates} 160 3680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 3700 0 0 {name=MNn23 L=0.15 W=8 nf=1 mult=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 3670 0 1 {name=l301 lab=phi2n}
C {devices/lab_pin.sym} 500 3700 0 0 {name=l302 lab=e2n}
C {devices/lab_pin.sym} 540 3730 0 1 {name=l303 lab=vss}
C {devices/lab_pin.sym} 540 3700 0 1 {name=l304 lab=vss}
T {holds phi2n within 20 mV of vss against the driver's Cgd while the holding pair moves the output} 580 3680 0 0 0.2 0.2 {}
C {devices/capa.sym} 100 3920 0 0 {name=Cw1 m=1 value=50f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 100 3890 0 1 {name=l305 lab=phi1p}
C {devices/lab_pin.sym} 100 3950 0 1 {name=l306 lab=vss}
T {route to the pump drivers} 160 3900 0 0 0.2 0.2 {}
C {devices/capa.sym} 520 3920 0 0 {name=Cw2 m=1 value=50f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 520 3890 0 1 {name=l307 lab=phi1n}
C {devices/lab_pin.sym} 520 3950 0 1 {name=l308 lab=vss}
T {route to the pump drivers} 580 3900 0 0 0.2 0.2 {}
C {devices/capa.sym} 940 3920 0 0 {name=Cw3 m=1 value=50f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 940 3890 0 1 {name=l309 lab=phi2p}
C {devices/lab_pin.sym} 940 3950 0 1 {name=l310 lab=vss}
T {route to the pump drivers} 1000 3900 0 0 0.2 0.2 {}
C {devices/capa.sym} 1360 3920 0 0 {name=Cw4 m=1 value=50f footprint=1206 device="wire load"}
C {devices/lab_pin.sym} 1360 3890 0 1 {name=l311 lab=phi2n}
C {devices/lab_pin.sym} 1360 3950 0 1 {name=l312 lab=vss}
T {route to the pump drivers} 1420 3900 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 4140 0 0 {name=MCh1n L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 4140 0 0 {name=l313 lab=h1n}
C {devices/lab_pin.sym} 120 4110 0 1 {name=l314 lab=vss}
C {devices/lab_pin.sym} 120 4170 0 1 {name=l315 lab=vss}
C {devices/lab_pin.sym} 120 4140 0 1 {name=l316 lab=vss}
T {gate load sets the dead time} 160 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 4140 0 0 {name=MCh1p L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 4140 0 0 {name=l317 lab=h1p}
C {devices/lab_pin.sym} 540 4110 0 1 {name=l318 lab=vss}
C {devices/lab_pin.sym} 540 4170 0 1 {name=l319 lab=vss}
C {devices/lab_pin.sym} 540 4140 0 1 {name=l320 lab=vss}
T {gate load sets the dead time} 580 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 4140 0 0 {name=MCh2n L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 4140 0 0 {name=l321 lab=h2n}
C {devices/lab_pin.sym} 960 4110 0 1 {name=l322 lab=vss}
C {devices/lab_pin.sym} 960 4170 0 1 {name=l323 lab=vss}
C {devices/lab_pin.sym} 960 4140 0 1 {name=l324 lab=vss}
T {gate load sets the dead time} 1000 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 4140 0 0 {name=MCh2p L=1 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 4140 0 0 {name=l325 lab=h2p}
C {devices/lab_pin.sym} 1380 4110 0 1 {name=l326 lab=vss}
C {devices/lab_pin.sym} 1380 4170 0 1 {name=l327 lab=vss}
C {devices/lab_pin.sym} 1380 4140 0 1 {name=l328 lab=vss}
T {gate load sets the dead time} 1420 4120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 4360 0 0 {name=MCk1n L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 80 4360 0 0 {name=l329 lab=k1n}
C {devices/lab_pin.sym} 120 4330 0 1 {name=l330 lab=vdd}
C {devices/lab_pin.sym} 120 4390 0 1 {name=l331 lab=vdd}
C {devices/lab_pin.sym} 120 4360 0 1 {name=l332 lab=vdd}
T {holds k1n low against the stack it gates} 160 4340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 4360 0 0 {name=MCk1p L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 4360 0 0 {name=l333 lab=k1p}
C {devices/lab_pin.sym} 540 4330 0 1 {name=l334 lab=vss}
C {devices/lab_pin.sym} 540 4390 0 1 {name=l335 lab=vss}
C {devices/lab_pin.sym} 540 4360 0 1 {name=l336 lab=vss}
T {holds k1p high against the stack it gates} 580 4340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 4360 0 0 {name=MCk2n L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 920 4360 0 0 {name=l337 lab=k2n}
C {devices/lab_pin.sym} 960 4330 0 1 {name=l338 lab=vdd}
C {devices/lab_pin.sym} 960 4390 0 1 {name=l339 lab=vdd}
C {devices/lab_pin.sym} 960 4360 0 1 {name=l340 lab=vdd}
T {holds k2n low against the stack it gates} 1000 4340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 4360 0 0 {name=MCk2p L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1340 4360 0 0 {name=l341 lab=k2p}
C {devices/lab_pin.sym} 1380 4330 0 1 {name=l342 lab=vss}
C {devices/lab_pin.sym} 1380 4390 0 1 {name=l343 lab=vss}
C {devices/lab_pin.sym} 1380 4360 0 1 {name=l344 lab=vss}
T {holds k2p high against the stack it gates} 1420 4340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 840 0 0 {name=Chold model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 810 0 0 {name=l2018 lab=hold}
C {devices/lab_pin.sym} 2200 870 0 0 {name=l2019 lab=vss}
T {18 fF: the fast y edge would couple hold past the rails} 2240 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1360 620 0 0 {name=Cgate model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1360 590 0 0 {name=l2020 lab=gate}
C {devices/lab_pin.sym} 1360 650 0 0 {name=l2021 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 620 0 0 {name=Cgaten model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 590 0 0 {name=l2022 lab=gate_n}
C {devices/lab_pin.sym} 2200 650 0 0 {name=l2023 lab=vss}
T {40 fF each on gate and gate_n: x moving under the latch gates kicks them past the rails, and the slower gate_n edge lets the keeper take x on a stop} 1400 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 1060 0 0 {name=Ca1 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1030 0 0 {name=l2024 lab=a1}
C {devices/lab_pin.sym} 1780 1090 0 0 {name=l2025 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1060 0 0 {name=Ca2 model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1030 0 0 {name=l2026 lab=a2}
C {devices/lab_pin.sym} 2200 1090 0 0 {name=l2027 lab=vss}
T {32 fF each on a1 and a2, equal so they still switch together: the predriver inputs kick them past the rails} 1820 1000 0 0 0.2 0.2 {}
T {18 fF on each gate output of the dead-time logic (32 fF on b1p, b1n, b2p, b2n, e1p and e2p, 4.5 fF on the k nodes, whose own MOS load sets the dead time): a stage's own input edge and its load's Miller charge lifted these nodes 20 to 50 mV past the rails at ff} 100 4540 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 4660 0 0 {name=Cstb1p model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 4630 0 0 {name=l3000 lab=b1p}
C {devices/lab_pin.sym} 100 4690 0 0 {name=l3001 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 4660 0 0 {name=Cstb1n model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 4630 0 0 {name=l3002 lab=b1n}
C {devices/lab_pin.sym} 400 4690 0 0 {name=l3003 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 4660 0 0 {name=Cstc1p model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 4630 0 0 {name=l3004 lab=c1p}
C {devices/lab_pin.sym} 700 4690 0 0 {name=l3005 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 4660 0 0 {name=Cstc1n model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 4630 0 0 {name=l3006 lab=c1n}
C {devices/lab_pin.sym} 1000 4690 0 0 {name=l3007 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 4660 0 0 {name=Cste1p model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 4630 0 0 {name=l3008 lab=e1p}
C {devices/lab_pin.sym} 1300 4690 0 0 {name=l3009 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 4660 0 0 {name=Cste1n model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 4630 0 0 {name=l3010 lab=e1n}
C {devices/lab_pin.sym} 1600 4690 0 0 {name=l3011 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 4660 0 0 {name=Cstk1p model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 4630 0 0 {name=l3012 lab=k1p}
C {devices/lab_pin.sym} 1900 4690 0 0 {name=l3013 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 4660 0 0 {name=Cstk1n model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 4630 0 0 {name=l3014 lab=k1n}
C {devices/lab_pin.sym} 2200 4690 0 0 {name=l3015 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 100 4880 0 0 {name=Cstb2p model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 100 4850 0 0 {name=l3016 lab=b2p}
C {devices/lab_pin.sym} 100 4910 0 0 {name=l3017 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 4880 0 0 {name=Cstb2n model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 4850 0 0 {name=l3018 lab=b2n}
C {devices/lab_pin.sym} 400 4910 0 0 {name=l3019 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 4880 0 0 {name=Cstc2p model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 4850 0 0 {name=l3020 lab=c2p}
C {devices/lab_pin.sym} 700 4910 0 0 {name=l3021 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 4880 0 0 {name=Cstc2n model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 4850 0 0 {name=l3022 lab=c2n}
C {devices/lab_pin.sym} 1000 4910 0 0 {name=l3023 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 4880 0 0 {name=Cste2p model=cap_mim_m3_1 W=4 L=4 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 4850 0 0 {name=l3024 lab=e2p}
C {devices/lab_pin.sym} 1300 4910 0 0 {name=l3025 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 4880 0 0 {name=Cste2n model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 4850 0 0 {name=l3026 lab=e2n}
C {devices/lab_pin.sym} 1600 4910 0 0 {name=l3027 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 4880 0 0 {name=Cstk2p model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 4850 0 0 {name=l3028 lab=k2p}
C {devices/lab_pin.sym} 1900 4910 0 0 {name=l3029 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 4880 0 0 {name=Cstk2n model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 4850 0 0 {name=l3030 lab=k2n}
C {devices/lab_pin.sym} 2200 4910 0 0 {name=l3031 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 840 0 0 {name=Cx model=cap_mim_m3_1 W=4.5 L=4.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 810 0 0 {name=l3032 lab=x}
C {devices/lab_pin.sym} 2500 870 0 0 {name=l3033 lab=vss}
T {40 fF on x: the latch's pass gates closing on a stop kicked x past vdd at ff} 2540 820 0 0 0.2 0.2 {}
T {stack holders: with the late input k at the rail, the inner node of each stack floats while k is off; a minimum device holds it at the other rail: on k1n or k2n for qp1 and qp2, on c1n or c2n for rn1 and rn2, which lets go only once the output has fallen (a holder on k1p lifted rn1 20 mV past vdd as it turned off)} 100 5000 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 5120 0 0 {name=MNq1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 5090 0 1 {name=l3100 lab=qp1}
C {devices/lab_pin.sym} 80 5120 0 0 {name=l3101 lab=k1n}
C {devices/lab_pin.sym} 120 5150 0 1 {name=l3102 lab=vss}
C {devices/lab_pin.sym} 120 5120 0 1 {name=l3103 lab=vss}
T {qp1 to vss while k1n is high} 160 5100 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 5120 0 0 {name=MNq2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 5090 0 1 {name=l3104 lab=qp2}
C {devices/lab_pin.sym} 920 5120 0 0 {name=l3105 lab=k2n}
C {devices/lab_pin.sym} 960 5150 0 1 {name=l3106 lab=vss}
C {devices/lab_pin.sym} 960 5120 0 1 {name=l3107 lab=vss}
T {qp2 to vss while k2n is high} 1000 5100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 5120 0 0 {name=MPr1 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 5090 0 1 {name=l3108 lab=vdd}
C {devices/lab_pin.sym} 1760 5120 0 0 {name=l3109 lab=c1n}
C {devices/lab_pin.sym} 1800 5150 0 1 {name=l3110 lab=rn1}
C {devices/lab_pin.sym} 1800 5120 0 1 {name=l3111 lab=vdd}
T {rn1 to vdd while b1n is high, gated by c1n so it lets go only once b1n has fallen} 1840 5100 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 5340 0 0 {name=MPr2 L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 5310 0 1 {name=l3112 lab=vdd}
C {devices/lab_pin.sym} 80 5340 0 0 {name=l3113 lab=c2n}
C {devices/lab_pin.sym} 120 5370 0 1 {name=l3114 lab=rn2}
C {devices/lab_pin.sym} 120 5340 0 1 {name=l3115 lab=vdd}
T {rn2 to vdd while b2n is high, gated by c2n so it lets go only once b2n has fallen} 160 5320 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 5340 0 0 {name=Crn1 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 5310 0 0 {name=l3120 lab=rn1}
C {devices/lab_pin.sym} 940 5370 0 0 {name=l3121 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 5340 0 0 {name=Crn2 model=cap_mim_m3_1 W=1.5 L=1.5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 5310 0 0 {name=l3122 lab=rn2}
C {devices/lab_pin.sym} 1240 5370 0 0 {name=l3123 lab=vss}
T {4.5 fF on rn1 and rn2: the holder turning off as kXp rises lifted them 20 mV past vdd at ff} 1300 5320 0 0 0.2 0.2 {}
