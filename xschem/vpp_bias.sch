v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 40 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 0 80 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} 0 120 0 0 {name=p3 lab=en}
C {devices/ipin.sym} 0 160 0 0 {name=p4 lab=vref}
C {devices/opin.sym} 200 200 0 0 {name=p5 lab=vref_f}
C {devices/opin.sym} 200 240 0 0 {name=p6 lab=ibias_comp}
C {devices/opin.sym} 200 280 0 0 {name=p7 lab=ibias_ctl}
C {sky130_fd_pr/pfet_01v8.sym} 400 200 0 0 {name=MPen1 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 1 {name=l1 lab=enb}
C {devices/lab_pin.sym} 380 200 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 420 170 0 1 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 420 200 0 1 {name=l4 lab=vdd}
T {minimum logic} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=MNen1 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 170 0 1 {name=l5 lab=enb}
C {devices/lab_pin.sym} 680 200 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 720 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 720 200 0 1 {name=l8 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 200 0 0 {name=MPen2 L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 230 0 1 {name=l9 lab=enp}
C {devices/lab_pin.sym} 980 200 0 0 {name=l10 lab=enb}
C {devices/lab_pin.sym} 1020 170 0 1 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 1020 200 0 1 {name=l12 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 200 0 0 {name=MNen2 L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 170 0 1 {name=l13 lab=enp}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l14 lab=enb}
C {devices/lab_pin.sym} 1320 230 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 1320 200 0 1 {name=l16 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=Rdly W=0.35 L=99.39 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l17 lab=enb}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l18 lab=dly}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l19 lab=vss}
T {kick width, about 0.7 RC} 1630 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 200 0 0 {name=Cdly model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 170 0 0 {name=l20 lab=dly}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2200 200 0 0 {name=MPkcka L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 230 0 1 {name=l22 lab=kickb}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l23 lab=enp}
C {devices/lab_pin.sym} 2220 170 0 1 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 2220 200 0 1 {name=l25 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2500 200 0 0 {name=MPkckb L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 230 0 1 {name=l26 lab=kickb}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l27 lab=dly}
C {devices/lab_pin.sym} 2520 170 0 1 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 2520 200 0 1 {name=l29 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 400 450 0 0 {name=MNkcka L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 420 0 1 {name=l30 lab=kickb}
C {devices/lab_pin.sym} 380 450 0 0 {name=l31 lab=enp}
C {devices/lab_pin.sym} 420 480 0 1 {name=l32 lab=kmid}
C {devices/lab_pin.sym} 420 450 0 1 {name=l33 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 700 450 0 0 {name=MNkckb L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 420 0 1 {name=l34 lab=kmid}
C {devices/lab_pin.sym} 680 450 0 0 {name=l35 lab=dly}
C {devices/lab_pin.sym} 720 480 0 1 {name=l36 lab=vss}
C {devices/lab_pin.sym} 720 450 0 1 {name=l37 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1000 450 0 0 {name=MPkck L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 480 0 1 {name=l38 lab=kick}
C {devices/lab_pin.sym} 980 450 0 0 {name=l39 lab=kickb}
C {devices/lab_pin.sym} 1020 420 0 1 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 1020 450 0 1 {name=l41 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1300 450 0 0 {name=MNkck L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 420 0 1 {name=l42 lab=kick}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l43 lab=kickb}
C {devices/lab_pin.sym} 1320 480 0 1 {name=l44 lab=vss}
C {devices/lab_pin.sym} 1320 450 0 1 {name=l45 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 450 0 0 {name=Mkickn L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 420 0 1 {name=l46 lab=pg}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l47 lab=kick}
C {devices/lab_pin.sym} 1620 480 0 1 {name=l48 lab=vr}
C {devices/lab_pin.sym} 1620 450 0 1 {name=l49 lab=vss}
T {kick: Mref as a diode into Rref presets the line} 1640 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 450 0 0 {name=Mkickp L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 480 0 1 {name=l50 lab=vr}
C {devices/lab_pin.sym} 1880 450 0 0 {name=l51 lab=kickb}
C {devices/lab_pin.sym} 1920 420 0 1 {name=l52 lab=pg}
C {devices/lab_pin.sym} 1920 450 0 1 {name=l53 lab=vdd}
C {sky130_fd_pr/res_high_po.sym} 2200 450 0 0 {name=Rdiv1 W=0.35 L=400.45 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 420 0 0 {name=l54 lab=vtop}
C {devices/lab_pin.sym} 2200 480 0 0 {name=l55 lab=vx}
C {devices/lab_pin.sym} 2180 450 0 0 {name=l56 lab=vss}
T {three equal units, 1.5 uA} 2230 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 450 0 0 {name=Rdiv2 W=0.35 L=400.45 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 420 0 0 {name=l57 lab=vx}
C {devices/lab_pin.sym} 2500 480 0 0 {name=l58 lab=vdm}
C {devices/lab_pin.sym} 2480 450 0 0 {name=l59 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 700 0 0 {name=Rdiv3 W=0.35 L=400.45 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 670 0 0 {name=l60 lab=vdm}
C {devices/lab_pin.sym} 400 730 0 0 {name=l61 lab=vss}
C {devices/lab_pin.sym} 380 700 0 0 {name=l62 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 700 0 0 {name=Mdivsw L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 670 0 1 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 680 700 0 0 {name=l64 lab=enb}
C {devices/lab_pin.sym} 720 730 0 1 {name=l65 lab=vtop}
C {devices/lab_pin.sym} 720 700 0 1 {name=l66 lab=vdd}
T {divider off at the top, so vx and the OTA tail rest at vss with en low} 740 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 700 0 0 {name=Mtsw L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 730 0 1 {name=l67 lab=rt}
C {devices/lab_pin.sym} 980 700 0 0 {name=l68 lab=enb}
C {devices/lab_pin.sym} 1020 670 0 1 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 1020 700 0 1 {name=l70 lab=vdd}
T {switch} 1040 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1300 700 0 0 {name=Rtail W=0.35 L=1002.58 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 670 0 0 {name=l71 lab=rt}
C {devices/lab_pin.sym} 1300 730 0 0 {name=l72 lab=nb}
C {devices/lab_pin.sym} 1280 700 0 0 {name=l73 lab=vss}
T {tail reference, about 1 uA} 1330 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 700 0 0 {name=Mtb L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 670 0 1 {name=l74 lab=nb}
C {devices/lab_pin.sym} 1580 700 0 0 {name=l75 lab=nb}
C {devices/lab_pin.sym} 1620 730 0 1 {name=l76 lab=vss}
C {devices/lab_pin.sym} 1620 700 0 1 {name=l77 lab=vss}
T {long for output resistance} 1640 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 700 0 0 {name=Mtoff L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 670 0 1 {name=l78 lab=nb}
C {devices/lab_pin.sym} 1880 700 0 0 {name=l79 lab=enb}
C {devices/lab_pin.sym} 1920 730 0 1 {name=l80 lab=vss}
C {devices/lab_pin.sym} 1920 700 0 1 {name=l81 lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2200 700 0 0 {name=Mt1 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 670 0 1 {name=l82 lab=tail}
C {devices/lab_pin.sym} 2180 700 0 0 {name=l83 lab=nb}
C {devices/lab_pin.sym} 2220 730 0 1 {name=l84 lab=vss}
C {devices/lab_pin.sym} 2220 700 0 1 {name=l85 lab=vss}
T {tail, 2 uA as two units} 2240 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2500 700 0 0 {name=Mt2 L=2 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2520 670 0 1 {name=l86 lab=tail}
C {devices/lab_pin.sym} 2480 700 0 0 {name=l87 lab=nb}
C {devices/lab_pin.sym} 2520 730 0 1 {name=l88 lab=vss}
C {devices/lab_pin.sym} 2520 700 0 1 {name=l89 lab=vss}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 950 0 0 {name=M1 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 920 0 1 {name=l90 lab=pg}
C {devices/lab_pin.sym} 380 950 0 0 {name=l91 lab=vx}
C {devices/lab_pin.sym} 420 980 0 1 {name=l92 lab=tail}
C {devices/lab_pin.sym} 420 950 0 1 {name=l93 lab=vss}
T {lvt pair keeps the tail out of triode at 1.08 V} 440 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 950 0 0 {name=M2 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 720 920 0 1 {name=l94 lab=od}
C {devices/lab_pin.sym} 680 950 0 0 {name=l95 lab=vr}
C {devices/lab_pin.sym} 720 980 0 1 {name=l96 lab=tail}
C {devices/lab_pin.sym} 720 950 0 1 {name=l97 lab=vss}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 950 0 0 {name=M3 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 980 0 1 {name=l98 lab=od}
C {devices/lab_pin.sym} 980 950 0 0 {name=l99 lab=od}
C {devices/lab_pin.sym} 1020 920 0 1 {name=l100 lab=vdd}
C {devices/lab_pin.sym} 1020 950 0 1 {name=l101 lab=vdd}
T {load} 1040 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 950 0 0 {name=M4 L=2 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 980 0 1 {name=l102 lab=pg}
C {devices/lab_pin.sym} 1280 950 0 0 {name=l103 lab=od}
C {devices/lab_pin.sym} 1320 920 0 1 {name=l104 lab=vdd}
C {devices/lab_pin.sym} 1320 950 0 1 {name=l105 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 1600 950 0 0 {name=Mpgoff L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 980 0 1 {name=l106 lab=pg}
C {devices/lab_pin.sym} 1580 950 0 0 {name=l107 lab=enp}
C {devices/lab_pin.sym} 1620 920 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1620 950 0 1 {name=l109 lab=vdd}
T {mirror off with en low} 1640 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 950 0 0 {name=Mref L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 980 0 1 {name=l110 lab=dr}
C {devices/lab_pin.sym} 1880 950 0 0 {name=l111 lab=pg}
C {devices/lab_pin.sym} 1920 920 0 1 {name=l112 lab=vdd}
C {devices/lab_pin.sym} 1920 950 0 1 {name=l113 lab=vdd}
T {headroom at 1.62 V, -20 C} 1940 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 950 0 0 {name=Mrefsw L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 980 0 1 {name=l114 lab=vr}
C {devices/lab_pin.sym} 2180 950 0 0 {name=l115 lab=enb}
C {devices/lab_pin.sym} 2220 920 0 1 {name=l116 lab=dr}
C {devices/lab_pin.sym} 2220 950 0 1 {name=l117 lab=vdd}
T {as in the copies, and cuts leakage at ff, 85 C} 2240 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2500 950 0 0 {name=Rref W=0.35 L=239.88 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 920 0 0 {name=l118 lab=vr}
C {devices/lab_pin.sym} 2500 980 0 0 {name=l119 lab=vss}
C {devices/lab_pin.sym} 2480 950 0 0 {name=l120 lab=vss}
T {sets I_ref = vx / R} 2530 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=Rz W=0.35 L=29.14 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 1170 0 0 {name=l121 lab=pg}
C {devices/lab_pin.sym} 400 1230 0 0 {name=l122 lab=cz}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l123 lab=vss}
T {zero nulling, about 1/gm of Mref} 430 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 1200 0 0 {name=Cc model=cap_mim_m3_1 W=10 L=10 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 700 1170 0 0 {name=l124 lab=cz}
C {devices/lab_pin.sym} 700 1230 0 0 {name=l125 lab=vr}
T {Miller, splits the OTA and vr poles} 730 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 1000 1200 0 0 {name=Cczb m=1 value=10f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 1000 1170 0 0 {name=l126 lab=vr}
C {devices/lab_pin.sym} 1000 1230 0 0 {name=l127 lab=vss}
T {bottom plate} 1030 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1300 1200 0 0 {name=Mcomp L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1320 1230 0 1 {name=l128 lab=dc}
C {devices/lab_pin.sym} 1280 1200 0 0 {name=l129 lab=pg}
C {devices/lab_pin.sym} 1320 1170 0 1 {name=l130 lab=vdd}
C {devices/lab_pin.sym} 1320 1200 0 1 {name=l131 lab=vdd}
T {copy of Mref} 1340 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1200 0 0 {name=Mcompsw L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1230 0 1 {name=l132 lab=ibias_comp}
C {devices/lab_pin.sym} 1580 1200 0 0 {name=l133 lab=enb}
C {devices/lab_pin.sym} 1620 1170 0 1 {name=l134 lab=dc}
C {devices/lab_pin.sym} 1620 1200 0 1 {name=l135 lab=vdd}
T {blocks lvt leakage with en low} 1640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1900 1200 0 0 {name=Mctl L=1 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1920 1230 0 1 {name=l136 lab=dl}
C {devices/lab_pin.sym} 1880 1200 0 0 {name=l137 lab=pg}
C {devices/lab_pin.sym} 1920 1170 0 1 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 1920 1200 0 1 {name=l139 lab=vdd}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1200 0 0 {name=Mctlsw L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1230 0 1 {name=l140 lab=ibias_ctl}
C {devices/lab_pin.sym} 2180 1200 0 0 {name=l141 lab=enb}
C {devices/lab_pin.sym} 2220 1170 0 1 {name=l142 lab=dl}
C {devices/lab_pin.sym} 2220 1200 0 1 {name=l143 lab=vdd}
C {devices/capa.sym} 2500 1200 0 0 {name=Cwc m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 1170 0 0 {name=l144 lab=ibias_comp}
C {devices/lab_pin.sym} 2500 1230 0 0 {name=l145 lab=vss}
T {route} 2530 1140 0 0 0.2 0.2 {}
C {devices/capa.sym} 400 1450 0 0 {name=Cwl m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 1420 0 0 {name=l146 lab=ibias_ctl}
C {devices/lab_pin.sym} 400 1480 0 0 {name=l147 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 1450 0 0 {name=Rflt W=0.35 L=239.88 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 1420 0 0 {name=l148 lab=vref}
C {devices/lab_pin.sym} 700 1480 0 0 {name=l149 lab=vref_f}
C {devices/lab_pin.sym} 680 1450 0 0 {name=l150 lab=vss}
T {pole near 300 kHz} 730 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1450 0 0 {name=Cflt model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1420 0 0 {name=l151 lab=vref_f}
C {devices/lab_pin.sym} 1000 1480 0 0 {name=l152 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1300 1450 0 0 {name=Modhold L=0.15 W=4 nf=2 mult=1 ad=0.58 as=1.16 pd=4.58 ps=9.16 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1320 1420 0 1 {name=l153 lab=vdd}
C {devices/lab_pin.sym} 1280 1450 0 0 {name=l154 lab=dlyb}
C {devices/lab_pin.sym} 1320 1480 0 1 {name=l155 lab=od}
C {devices/lab_pin.sym} 1320 1450 0 1 {name=l156 lab=vdd}
T {holds od at vdd with en low and through the kick, while M2 turns on before the tail current flows} 1340 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1450 0 0 {name=MNdlyb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1420 0 1 {name=l1571 lab=dlyb}
C {devices/lab_pin.sym} 1580 1450 0 0 {name=l1572 lab=dly}
C {devices/lab_pin.sym} 1620 1480 0 1 {name=l1573 lab=vss}
C {devices/lab_pin.sym} 1620 1450 0 1 {name=l1574 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1900 1450 0 0 {name=MPdlyb L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0 nrs=0 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 1420 0 1 {name=l1611 lab=vdd}
C {devices/lab_pin.sym} 1880 1450 0 0 {name=l1612 lab=dly}
C {devices/lab_pin.sym} 1920 1480 0 1 {name=l1613 lab=dlyb}
C {devices/lab_pin.sym} 1920 1450 0 1 {name=l1614 lab=vdd}
T {minimum} 1640 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2200 1450 0 0 {name=Ckickb model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2200 1420 0 1 {name=l1651 lab=kickb}
C {devices/lab_pin.sym} 2200 1480 0 1 {name=l1652 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1450 0 0 {name=Ckick model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1420 0 1 {name=l1671 lab=kick}
C {devices/lab_pin.sym} 2500 1480 0 1 {name=l1672 lab=vss}
T {slow the kick edges, so the en edge does not carry through the nand onto kick} 2230 1390 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1700 0 0 {name=Mpgdum L=0.15 W=0.5 nf=1 mult=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 1670 0 1 {name=l169 lab=pg}
C {devices/lab_pin.sym} 1580 1700 0 0 {name=l170 lab=enb}
C {devices/lab_pin.sym} 1620 1730 0 1 {name=l171 lab=pg}
C {devices/lab_pin.sym} 1620 1700 0 1 {name=l172 lab=vdd}
T {dummy, half of Mpgoff: takes back the charge Mpgoff leaves on pg as en rises} 1640 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 1700 0 0 {name=Cenb model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 1670 0 1 {name=l173 lab=enb}
C {devices/lab_pin.sym} 1900 1730 0 1 {name=l174 lab=vss}
T {slows enb against the fast en edge} 1930 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2200 1700 0 0 {name=Moddum L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2220 1670 0 1 {name=l175 lab=od}
C {devices/lab_pin.sym} 2180 1700 0 0 {name=l176 lab=dlys}
C {devices/lab_pin.sym} 2220 1730 0 1 {name=l177 lab=od}
C {devices/lab_pin.sym} 2220 1700 0 1 {name=l178 lab=vdd}
T {dummy, half of Modhold: takes back its charge as dlys falls} 2240 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2500 1700 0 0 {name=Cvtop model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2500 1670 0 1 {name=l179 lab=vtop}
C {devices/lab_pin.sym} 2500 1730 0 1 {name=l180 lab=vss}
T {holds vtop while Mdivsw turns on} 2530 1640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1950 0 0 {name=MNdlys L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 1920 0 1 {name=l181 lab=dlys}
C {devices/lab_pin.sym} 380 1950 0 0 {name=l182 lab=dlyb}
C {devices/lab_pin.sym} 420 1980 0 1 {name=l183 lab=vss}
C {devices/lab_pin.sym} 420 1950 0 1 {name=l184 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 1950 0 0 {name=MPdlys L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 nrd=0.69 nrs=0.69 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 720 1920 0 1 {name=l185 lab=vdd}
C {devices/lab_pin.sym} 680 1950 0 0 {name=l186 lab=dlyb}
C {devices/lab_pin.sym} 720 1980 0 1 {name=l187 lab=dlys}
C {devices/lab_pin.sym} 720 1950 0 1 {name=l188 lab=vdd}
T {minimum; dlys falls just after Modhold lets go} 440 1890 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 1950 0 0 {name=Cdlys model=cap_mim_m3_1 W=2 L=2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1000 1920 0 1 {name=l189 lab=dlys}
C {devices/lab_pin.sym} 1000 1980 0 1 {name=l190 lab=vss}
T {slows dlys} 1030 1890 0 0 0.2 0.2 {}
