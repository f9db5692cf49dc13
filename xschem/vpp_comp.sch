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
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPen1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 170 0 1 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 380 200 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 420 230 0 1 {name=l3 lab=enb}
C {devices/lab_pin.sym} 420 200 0 1 {name=l4 lab=vdd}
T {enable buffer} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MNen1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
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
C {sky130_fd_pr/nfet_01v8.sym} 2200 200 0 0 {name=Mtail L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l25 lab=tail}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l26 lab=ibias}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l27 lab=vss}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l28 lab=vss}
T {first stage tail, 5 uA} 2240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 200 0 0 {name=M1 L=1.5 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l29 lab=oa}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l30 lab=tap}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l31 lab=tail}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l32 lab=vss}
T {area sets the offset, weak inversion for gm} 2540 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=M2 L=1.5 W=16 nf=4 mult=1 ad=2.32 as=3.48 pd=17.16 ps=25.74 nrd=0.0181 nrs=0.0181 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 1 {name=l33 lab=ob}
C {devices/lab_pin.sym} 380 450 0 0 {name=l34 lab=vref_f}
C {devices/lab_pin.sym} 420 480 0 1 {name=l35 lab=tail}
C {devices/lab_pin.sym} 420 450 0 1 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 450 0 0 {name=RA W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 420 0 1 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 700 480 0 1 {name=l38 lab=oa}
C {devices/lab_pin.sym} 680 450 0 0 {name=l39 lab=vss}
T {120k: drop tracks vdd/6 with ibias, no Vth in the load} 740 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1000 450 0 0 {name=RB W=0.35 L=120 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 420 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1000 480 0 1 {name=l41 lab=ob}
C {devices/lab_pin.sym} 980 450 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=Mhyst L=8 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 420 0 1 {name=l43 lab=hs}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l44 lab=ibias}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l45 lab=vss}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l46 lab=vss}
T {about 1/32 of the tail, hysteresis about 4 nUt/32} 1340 390 0 0 0.2 0.2 {}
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
C {sky130_fd_pr/nfet_01v8.sym} 2200 450 0 0 {name=Mt2 L=1 W=0.8 nf=1 mult=1 ad=0.232 as=0.232 pd=2.18 ps=2.18 nrd=0.362 nrs=0.362 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 420 0 1 {name=l55 lab=t2}
C {devices/lab_pin.sym} 2180 450 0 0 {name=l56 lab=ibias}
C {devices/lab_pin.sym} 2220 480 0 1 {name=l57 lab=vss}
C {devices/lab_pin.sym} 2220 450 0 1 {name=l58 lab=vss}
T {second stage tail} 2240 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 450 0 0 {name=M9 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 420 0 1 {name=l59 lab=da}
C {devices/lab_pin.sym} 2480 450 0 0 {name=l60 lab=oa}
C {devices/lab_pin.sym} 2520 480 0 1 {name=l61 lab=t2}
C {devices/lab_pin.sym} 2520 450 0 1 {name=l62 lab=vss}
T {offset divided by the first stage gain} 2540 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=M10 L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 1 {name=l63 lab=db}
C {devices/lab_pin.sym} 380 700 0 0 {name=l64 lab=ob}
C {devices/lab_pin.sym} 420 730 0 1 {name=l65 lab=t2}
C {devices/lab_pin.sym} 420 700 0 1 {name=l66 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 700 700 0 0 {name=M11 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 1 {name=l67 lab=vdd}
C {devices/lab_pin.sym} 680 700 0 0 {name=l68 lab=da}
C {devices/lab_pin.sym} 720 730 0 1 {name=l69 lab=da}
C {devices/lab_pin.sym} 720 700 0 1 {name=l70 lab=vdd}
T {lvt diodes, headroom at 1.62 V} 740 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 700 0 0 {name=M12 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 980 700 0 0 {name=l72 lab=db}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l73 lab=db}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l74 lab=vdd}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 700 0 0 {name=M13 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 670 0 1 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l76 lab=db}
C {devices/lab_pin.sym} 1320 730 0 1 {name=l77 lab=y}
C {devices/lab_pin.sym} 1320 700 0 1 {name=l78 lab=vdd}
T {copies into the output node} 1340 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 700 0 0 {name=M14 L=1 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l79 lab=vdd}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l80 lab=da}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l81 lab=dm}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l82 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 700 0 0 {name=M15 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 670 0 1 {name=l83 lab=dm}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l84 lab=dm}
C {devices/lab_pin.sym} 1920 730 0 1 {name=l85 lab=vss}
C {devices/lab_pin.sym} 1920 700 0 1 {name=l86 lab=vss}
T {output mirror} 1940 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2200 700 0 0 {name=M16 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 670 0 1 {name=l87 lab=y}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l88 lab=dm}
C {devices/lab_pin.sym} 2220 730 0 1 {name=l89 lab=vss}
C {devices/lab_pin.sym} 2220 700 0 1 {name=l90 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2500 700 0 0 {name=Mdaoff L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 670 0 1 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 2480 700 0 0 {name=l92 lab=enp}
C {devices/lab_pin.sym} 2520 730 0 1 {name=l93 lab=da}
C {devices/lab_pin.sym} 2520 700 0 1 {name=l94 lab=vdd}
T {mirrors off with en low} 2540 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 950 0 0 {name=Mdboff L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 920 0 1 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 380 950 0 0 {name=l96 lab=enp}
C {devices/lab_pin.sym} 420 980 0 1 {name=l97 lab=db}
C {devices/lab_pin.sym} 420 950 0 1 {name=l98 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 950 0 0 {name=Myoff L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 920 0 1 {name=l99 lab=y}
C {devices/lab_pin.sym} 680 950 0 0 {name=l100 lab=enb}
C {devices/lab_pin.sym} 720 980 0 1 {name=l101 lab=vss}
C {devices/lab_pin.sym} 720 950 0 1 {name=l102 lab=vss}
T {holds y low with en low} 740 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 950 0 0 {name=MPy L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 920 0 1 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 980 950 0 0 {name=l104 lab=y}
C {devices/lab_pin.sym} 1020 980 0 1 {name=l105 lab=below}
C {devices/lab_pin.sym} 1020 950 0 1 {name=l106 lab=vdd}
T {minimum logic} 1040 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1300 950 0 0 {name=MNy L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 920 0 1 {name=l107 lab=below}
C {devices/lab_pin.sym} 1280 950 0 0 {name=l108 lab=y}
C {devices/lab_pin.sym} 1320 980 0 1 {name=l109 lab=vss}
C {devices/lab_pin.sym} 1320 950 0 1 {name=l110 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1600 950 0 0 {name=MPo2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 920 0 1 {name=l111 lab=vdd}
C {devices/lab_pin.sym} 1580 950 0 0 {name=l112 lab=below}
C {devices/lab_pin.sym} 1620 980 0 1 {name=l113 lab=above}
C {devices/lab_pin.sym} 1620 950 0 1 {name=l114 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1900 950 0 0 {name=MNo2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 920 0 1 {name=l115 lab=above}
C {devices/lab_pin.sym} 1880 950 0 0 {name=l116 lab=below}
C {devices/lab_pin.sym} 1920 980 0 1 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1920 950 0 1 {name=l118 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 950 0 0 {name=MPruna L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 920 0 1 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 2180 950 0 0 {name=l120 lab=above}
C {devices/lab_pin.sym} 2220 980 0 1 {name=l121 lab=runm}
C {devices/lab_pin.sym} 2220 950 0 1 {name=l122 lab=vdd}
T {drives the ring NAND and the clkgen latch} 2240 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2500 950 0 0 {name=MPrunb L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 920 0 1 {name=l123 lab=runm}
C {devices/lab_pin.sym} 2480 950 0 0 {name=l124 lab=enb}
C {devices/lab_pin.sym} 2520 980 0 1 {name=l125 lab=run}
C {devices/lab_pin.sym} 2520 950 0 1 {name=l126 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MNruna L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l127 lab=run}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l128 lab=above}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l129 lab=vss}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l130 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1200 0 0 {name=MNrunb L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1170 0 1 {name=l131 lab=run}
C {devices/lab_pin.sym} 680 1200 0 0 {name=l132 lab=enb}
C {devices/lab_pin.sym} 720 1230 0 1 {name=l133 lab=vss}
C {devices/lab_pin.sym} 720 1200 0 1 {name=l134 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1200 0 0 {name=MPrqa L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1170 0 1 {name=l135 lab=vdd}
C {devices/lab_pin.sym} 980 1200 0 0 {name=l136 lab=enb}
C {devices/lab_pin.sym} 1020 1230 0 1 {name=l137 lab=rqm}
C {devices/lab_pin.sym} 1020 1200 0 1 {name=l138 lab=vdd}
T {ready latch, cleared by en low} 1040 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1200 0 0 {name=MPrqb L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l139 lab=rqm}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l140 lab=qb}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l141 lab=q}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l142 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1200 0 0 {name=MNrqa L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l143 lab=q}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l144 lab=enb}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l145 lab=vss}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l146 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1900 1200 0 0 {name=MNrqb L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1170 0 1 {name=l147 lab=q}
C {devices/lab_pin.sym} 1880 1200 0 0 {name=l148 lab=qb}
C {devices/lab_pin.sym} 1920 1230 0 1 {name=l149 lab=vss}
C {devices/lab_pin.sym} 1920 1200 0 1 {name=l150 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1200 0 0 {name=MPrqba L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1170 0 1 {name=l151 lab=vdd}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l152 lab=above}
C {devices/lab_pin.sym} 2220 1230 0 1 {name=l153 lab=rqbm}
C {devices/lab_pin.sym} 2220 1200 0 1 {name=l154 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 1200 0 0 {name=MPrqbb L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 1170 0 1 {name=l155 lab=rqbm}
C {devices/lab_pin.sym} 2480 1200 0 0 {name=l156 lab=q}
C {devices/lab_pin.sym} 2520 1230 0 1 {name=l157 lab=qb}
C {devices/lab_pin.sym} 2520 1200 0 1 {name=l158 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 1450 0 0 {name=MNrqba L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1420 0 1 {name=l159 lab=qb}
C {devices/lab_pin.sym} 380 1450 0 0 {name=l160 lab=above}
C {devices/lab_pin.sym} 420 1480 0 1 {name=l161 lab=vss}
C {devices/lab_pin.sym} 420 1450 0 1 {name=l162 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 1450 0 0 {name=MNrqbb L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1420 0 1 {name=l163 lab=qb}
C {devices/lab_pin.sym} 680 1450 0 0 {name=l164 lab=q}
C {devices/lab_pin.sym} 720 1480 0 1 {name=l165 lab=vss}
C {devices/lab_pin.sym} 720 1450 0 1 {name=l166 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 1450 0 0 {name=MPrdy L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 1420 0 1 {name=l167 lab=vdd}
C {devices/lab_pin.sym} 980 1450 0 0 {name=l168 lab=qb}
C {devices/lab_pin.sym} 1020 1480 0 1 {name=l169 lab=ready}
C {devices/lab_pin.sym} 1020 1450 0 1 {name=l170 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 1450 0 0 {name=MNrdy L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1420 0 1 {name=l171 lab=ready}
C {devices/lab_pin.sym} 1280 1450 0 0 {name=l172 lab=qb}
C {devices/lab_pin.sym} 1320 1480 0 1 {name=l173 lab=vss}
C {devices/lab_pin.sym} 1320 1450 0 1 {name=l174 lab=vss}
C {devices/capa.sym} 1600 1450 0 0 {name=Cwoa m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1600 1420 0 0 {name=l175 lab=oa}
C {devices/lab_pin.sym} 1600 1480 0 0 {name=l176 lab=vss}
T {route} 1640 1390 0 0 0.2 0.2 {}
C {devices/capa.sym} 1900 1450 0 0 {name=Cwob m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1900 1420 0 0 {name=l177 lab=ob}
C {devices/lab_pin.sym} 1900 1480 0 0 {name=l178 lab=vss}
C {devices/capa.sym} 2200 1450 0 0 {name=Cwy m=1 value=2f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 1420 0 0 {name=l179 lab=y}
C {devices/lab_pin.sym} 2200 1480 0 0 {name=l180 lab=vss}
C {devices/capa.sym} 2500 1450 0 0 {name=Cwrun m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 1420 0 0 {name=l181 lab=run}
C {devices/lab_pin.sym} 2500 1480 0 0 {name=l182 lab=vss}
T {route} 2540 1390 0 0 0.2 0.2 {}
