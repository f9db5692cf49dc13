v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 100 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 140 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 180 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -400 220 0 0 {name=p4 lab=tap_hi}
C {devices/ipin.sym} -400 260 0 0 {name=p5 lab=vref_f}
C {devices/ipin.sym} -400 300 0 0 {name=p6 lab=ibias}
C {devices/opin.sym} -400 340 0 0 {name=p7 lab=vctl}
T {vpp_vcoctl} -400 -200 0 0 0.5 0.5 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 400 0 0 {name=MPen L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 370 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 80 400 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 120 430 0 1 {name=l3 lab=en_n}
C {devices/lab_pin.sym} 120 400 0 1 {name=l4 lab=vdd}
T {near minimum, static} 160 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 400 0 0 {name=MNen L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 370 0 1 {name=l5 lab=en_n}
C {devices/lab_pin.sym} 500 400 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 540 430 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 540 400 0 1 {name=l8 lab=vss}
T {half the pmos} 580 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 400 0 0 {name=MNref L=2 W=5 nf=5 mult=1 ad=0.87 as=0.87 pd=7.74 ps=7.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 370 0 1 {name=l9 lab=ibias}
C {devices/lab_pin.sym} 920 400 0 0 {name=l10 lab=ibias}
C {devices/lab_pin.sym} 960 430 0 1 {name=l11 lab=vss}
C {devices/lab_pin.sym} 960 400 0 1 {name=l12 lab=vss}
T {1 um fingers at 1 uA each, long for matching} 1000 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 400 0 0 {name=MNtail L=2 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 370 0 1 {name=l13 lab=tail}
C {devices/lab_pin.sym} 1340 400 0 0 {name=l14 lab=ibias}
C {devices/lab_pin.sym} 1380 430 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1380 400 0 1 {name=l16 lab=vss}
T {2 of 5 fingers: 2 uA tail} 1420 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 400 0 0 {name=MNlo L=2 W=2 nf=2 mult=1 ad=0.29 as=0.58 pd=2.58 ps=5.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 370 0 1 {name=l17 lab=plo}
C {devices/lab_pin.sym} 1760 400 0 0 {name=l18 lab=ibias}
C {devices/lab_pin.sym} 1800 430 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 1800 400 0 1 {name=l20 lab=vss}
T {2 uA into the pmos diode} 1840 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 400 0 0 {name=MPlod L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 370 0 1 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 2180 400 0 0 {name=l22 lab=plo}
C {devices/lab_pin.sym} 2220 430 0 1 {name=l23 lab=plo}
C {devices/lab_pin.sym} 2220 400 0 1 {name=l24 lab=vdd}
T {one 2 um finger of MPlo} 2260 380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 620 0 0 {name=MPlo L=1 W=10 nf=5 mult=1 ad=1.74 as=1.74 pd=13.74 ps=13.74 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 590 0 1 {name=l25 lab=vdd}
C {devices/lab_pin.sym} 80 620 0 0 {name=l26 lab=plo}
C {devices/lab_pin.sym} 120 650 0 1 {name=l27 lab=vctl}
C {devices/lab_pin.sym} 120 620 0 1 {name=l28 lab=vdd}
T {x5 of the diode: I_lo = 2 I_ref} 160 600 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 840 0 0 {name=MN1 L=1 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 810 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 80 840 0 0 {name=l30 lab=tap_hi}
C {devices/lab_pin.sym} 120 870 0 1 {name=l31 lab=sa}
C {devices/lab_pin.sym} 120 840 0 1 {name=l32 lab=vss}
T {lvt for headroom at ss 1.62 V; drain on vdd, as its current is not used} 160 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 840 0 0 {name=MN2 L=1 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 540 810 0 1 {name=l33 lab=pb}
C {devices/lab_pin.sym} 500 840 0 0 {name=l34 lab=vref_f}
C {devices/lab_pin.sym} 540 870 0 1 {name=l35 lab=sb}
C {devices/lab_pin.sym} 540 840 0 1 {name=l36 lab=vss}
T {matches MN1} 580 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 940 840 0 0 {name=R1 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 940 810 0 1 {name=l37 lab=sa}
C {devices/lab_pin.sym} 940 870 0 1 {name=l38 lab=tail}
C {devices/lab_pin.sym} 920 840 0 0 {name=l39 lab=vss}
T {degeneration widens the change-over} 1000 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1360 840 0 0 {name=R2 W=0.35 L=6 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1360 810 0 1 {name=l40 lab=sb}
C {devices/lab_pin.sym} 1360 870 0 1 {name=l41 lab=tail}
C {devices/lab_pin.sym} 1340 840 0 0 {name=l42 lab=vss}
T {matches R1} 1420 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2200 840 0 0 {name=MPb L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2220 810 0 1 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 2180 840 0 0 {name=l48 lab=pb}
C {devices/lab_pin.sym} 2220 870 0 1 {name=l49 lab=pb}
C {devices/lab_pin.sym} 2220 840 0 1 {name=l50 lab=vdd}
T {one finger of MPboost} 2260 820 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 100 1060 0 0 {name=MPboost L=1 W=24 nf=12 mult=1 ad=3.48 as=4.06 pd=27.48 ps=32.06 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 120 1030 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 80 1060 0 0 {name=l52 lab=pb}
C {devices/lab_pin.sym} 120 1090 0 1 {name=l53 lab=vctl}
C {devices/lab_pin.sym} 120 1060 0 1 {name=l54 lab=vdd}
T {x12: full boost 2.4 I_lo} 160 1040 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 100 1280 0 0 {name=MNctl L=1 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1250 0 1 {name=l55 lab=vctl}
C {devices/lab_pin.sym} 80 1280 0 0 {name=l56 lab=vctl}
C {devices/lab_pin.sym} 120 1310 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 120 1280 0 1 {name=l58 lab=vss}
T {matches the vco starving devices} 160 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1280 0 0 {name=MNoffb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1250 0 1 {name=l59 lab=ibias}
C {devices/lab_pin.sym} 500 1280 0 0 {name=l60 lab=en_n}
C {devices/lab_pin.sym} 540 1310 0 1 {name=l61 lab=vss}
C {devices/lab_pin.sym} 540 1280 0 1 {name=l62 lab=vss}
T {power-down} 580 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 940 1280 0 0 {name=MNoffc L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1250 0 1 {name=l63 lab=vctl}
C {devices/lab_pin.sym} 920 1280 0 0 {name=l64 lab=en_n}
C {devices/lab_pin.sym} 960 1310 0 1 {name=l65 lab=vss}
C {devices/lab_pin.sym} 960 1280 0 1 {name=l66 lab=vss}
T {power-down, vctl to vss} 1000 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 1280 0 0 {name=MPoffl L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1250 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 1340 1280 0 0 {name=l68 lab=bok}
C {devices/lab_pin.sym} 1380 1310 0 1 {name=l69 lab=plo}
C {devices/lab_pin.sym} 1380 1280 0 1 {name=l70 lab=vdd}
T {holds plo until ibias is up} 1420 1260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1780 1280 0 0 {name=MPoffb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 1250 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1760 1280 0 0 {name=l72 lab=bok}
C {devices/lab_pin.sym} 1800 1310 0 1 {name=l73 lab=pb}
C {devices/lab_pin.sym} 1800 1280 0 1 {name=l74 lab=vdd}
T {holds pb until ibias is up} 1840 1260 0 0 0.2 0.2 {}
T {bias detector: bok rises once ibias passes 0.44 V (ff) to 0.70 V (ss, 1.98 V, -20 C), 0.2 to 0.06 V under its final value, and releases the diode loads slowly, so plo and pb fall while their sinks conduct} 100 1480 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 1640 0 0 {name=MPdet L=20 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 1610 0 1 {name=ld11 lab=vdd}
C {devices/lab_pin.sym} 80 1640 0 0 {name=ld12 lab=vss}
C {devices/lab_pin.sym} 120 1670 0 1 {name=ld13 lab=nob}
C {devices/lab_pin.sym} 120 1640 0 1 {name=ld14 lab=vdd}
T {long, about 1 uA} 160 1620 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 1640 0 0 {name=MNdet L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 1610 0 1 {name=ld21 lab=nob}
C {devices/lab_pin.sym} 500 1640 0 0 {name=ld22 lab=ibias}
C {devices/lab_pin.sym} 540 1670 0 1 {name=ld23 lab=vss}
C {devices/lab_pin.sym} 540 1640 0 1 {name=ld24 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 940 1640 0 0 {name=MPbok L=1 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 1610 0 1 {name=ld31 lab=vdd}
C {devices/lab_pin.sym} 920 1640 0 0 {name=ld32 lab=nob}
C {devices/lab_pin.sym} 960 1670 0 1 {name=ld33 lab=bok}
C {devices/lab_pin.sym} 960 1640 0 1 {name=ld34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 1640 0 0 {name=MNbok L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1610 0 1 {name=ld41 lab=bok}
C {devices/lab_pin.sym} 1340 1640 0 0 {name=ld42 lab=nob}
C {devices/lab_pin.sym} 1380 1670 0 1 {name=ld43 lab=vss}
C {devices/lab_pin.sym} 1380 1640 0 1 {name=ld44 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1780 1640 0 0 {name=Cen model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1610 0 1 {name=ld51 lab=en_n}
C {devices/lab_pin.sym} 1780 1670 0 1 {name=ld52 lab=vss}
T {slows en_n against the fast en edge} 1810 1580 0 0 0.2 0.2 {}
T {wide for a low trip, short for little gate charge} 580 1620 0 0 0.2 0.2 {}
T {long, with Cbok: bok rises in a few ns} 980 1580 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1640 0 0 {name=Cbok model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1610 0 1 {name=ld61 lab=bok}
C {devices/lab_pin.sym} 2200 1670 0 1 {name=ld62 lab=vss}
T {vctl held at vss until MPlo conducts: a falling plo or pb would otherwise couple vctl below vss} 100 1920 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 2080 0 0 {name=MPlon L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 120 2050 0 1 {name=lh11 lab=vdd}
C {devices/lab_pin.sym} 80 2080 0 0 {name=lh12 lab=plo}
C {devices/lab_pin.sym} 120 2110 0 1 {name=lh13 lab=lon}
C {devices/lab_pin.sym} 120 2080 0 1 {name=lh14 lab=vdd}
T {same threshold as MPlo, a tenth of its width} 160 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 520 2080 0 0 {name=MNlon L=8 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 540 2050 0 1 {name=lh21 lab=lon}
C {devices/lab_pin.sym} 500 2080 0 0 {name=lh22 lab=vdd}
C {devices/lab_pin.sym} 540 2110 0 1 {name=lh23 lab=lsrc}
C {devices/lab_pin.sym} 540 2080 0 1 {name=lh24 lab=vss}
T {long, a few uA while the hold is on; L=20 stalls the operating point at ss, -20 C} 580 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 2080 0 0 {name=MPloff L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 960 2050 0 1 {name=lh31 lab=vdd}
C {devices/lab_pin.sym} 920 2080 0 0 {name=lh32 lab=lon}
C {devices/lab_pin.sym} 960 2110 0 1 {name=lh33 lab=loff}
C {devices/lab_pin.sym} 960 2080 0 1 {name=lh34 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1360 2080 0 0 {name=MNloff L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2050 0 1 {name=lh41 lab=loff}
C {devices/lab_pin.sym} 1340 2080 0 0 {name=lh42 lab=lon}
C {devices/lab_pin.sym} 1380 2110 0 1 {name=lh43 lab=vss}
C {devices/lab_pin.sym} 1380 2080 0 1 {name=lh44 lab=vss}
T {minimum} 980 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1780 2080 0 0 {name=MNvhold L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1800 2050 0 1 {name=lh51 lab=vctl}
C {devices/lab_pin.sym} 1760 2080 0 0 {name=lh52 lab=loff}
C {devices/lab_pin.sym} 1800 2110 0 1 {name=lh53 lab=vss}
C {devices/lab_pin.sym} 1800 2080 0 1 {name=lh54 lab=vss}
T {minimum, as MNoffc} 1840 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 2080 0 0 {name=MNlres L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 2050 0 1 {name=lh61 lab=lon}
C {devices/lab_pin.sym} 2180 2080 0 0 {name=lh62 lab=en_n}
C {devices/lab_pin.sym} 2220 2110 0 1 {name=lh63 lab=vss}
C {devices/lab_pin.sym} 2220 2080 0 1 {name=lh64 lab=vss}
T {rearms the hold with en low} 2260 2060 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2620 2080 0 0 {name=Clon model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2620 2050 0 1 {name=lh71 lab=lon}
C {devices/lab_pin.sym} 2620 2110 0 1 {name=lh72 lab=vss}
T {takes the reset's turn-off charge as en rises} 2650 2030 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 3040 2080 0 0 {name=MNlsw L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 3060 2050 0 1 {name=lh81 lab=lsrc}
C {devices/lab_pin.sym} 3020 2080 0 0 {name=lh82 lab=loff}
C {devices/lab_pin.sym} 3060 2110 0 1 {name=lh83 lab=vss}
C {devices/lab_pin.sym} 3060 2080 0 1 {name=lh84 lab=vss}
T {opens MNlon once lon is up, so the hold draws nothing in regulation; minimum and in the source, as a gate of MNlon's size on loff took lon's rise into loff} 3100 2060 0 0 0.2 0.2 {}
