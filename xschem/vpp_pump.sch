v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/ipin.sym} -400 80 0 0 {name=p3 lab=phi1p}
C {devices/ipin.sym} -400 120 0 0 {name=p4 lab=phi1n}
C {devices/ipin.sym} -400 160 0 0 {name=p5 lab=phi2p}
C {devices/ipin.sym} -400 200 0 0 {name=p6 lab=phi2n}
C {devices/opin.sym} -400 240 0 0 {name=p7 lab=vpp}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=s1a}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=s1b}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=s2a}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=s2b}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=vmid}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=nw1a}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=nw1b}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=pw1a}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=pw1b}
C {devices/iopin.sym} -400 640 0 0 {name=p17 lab=dnw1}
C {devices/iopin.sym} -400 680 0 0 {name=p18 lab=nw2a}
C {devices/iopin.sym} -400 720 0 0 {name=p19 lab=nw2b}
C {devices/iopin.sym} -400 760 0 0 {name=p20 lab=pw2a}
C {devices/iopin.sym} -400 800 0 0 {name=p21 lab=pw2b}
C {devices/iopin.sym} -400 840 0 0 {name=p22 lab=dnw2}
T {final drivers and flying capacitors} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=Mdp1a L=0.15 W=240 nf=24 mult=1 ad=34.8 as=37.7 pd=246.96 ps=267.54 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 lab=phi1p}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l2 lab=vdd}
C {devices/lab_pin.sym} 20 30 0 1 {name=l3 lab=d1a}
C {devices/lab_pin.sym} 20 0 0 1 {name=l4 lab=vdd}
T {240 um: edge near 1 ns into 50 pF} 90 -10 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=Mdn1a L=0.15 W=120 nf=12 mult=1 ad=17.4 as=20.3 pd=123.48 ps=144.06 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 lab=phi1n}
C {devices/lab_pin.sym} 20 170 0 1 {name=l6 lab=d1a}
C {devices/lab_pin.sym} 20 230 0 1 {name=l7 lab=vss}
C {devices/lab_pin.sym} 20 200 0 1 {name=l8 lab=vss}
T {half the pmos width} 90 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 340 0 0 {name=Mhp1a L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 340 0 0 {name=l215 lab=phi1n}
C {devices/lab_pin.sym} 20 310 0 1 {name=l216 lab=vdd}
C {devices/lab_pin.sym} 20 370 0 1 {name=l217 lab=d1a}
C {devices/lab_pin.sym} 20 340 0 1 {name=l218 lab=vdd}
T {holding pair on the opposite split gates. In the dead time both drivers are off
and the output floats, and the pmos turn-off kick lifts it about 50 mV past vdd,
which the switch gates couple into the other phase} 90 330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 480 0 0 {name=Mhn1a L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -20 480 0 0 {name=l219 lab=phi1p}
C {devices/lab_pin.sym} 20 450 0 1 {name=l220 lab=d1a}
C {devices/lab_pin.sym} 20 510 0 1 {name=l221 lab=vss}
C {devices/lab_pin.sym} 20 480 0 1 {name=l222 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 100 0 0 {name=Cf1a model=cap_mim_m3_1 W=30 L=28 MF=30 spiceprefix=X}
C {devices/lab_pin.sym} 300 70 0 1 {name=l9 lab=s1a}
C {devices/lab_pin.sym} 300 130 0 1 {name=l10 lab=d1a}
T {50 pF nominal, 45 pF at cap low, 5 x 6 units of 30 x 28 um} 360 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 0 0 0 {name=Mdp2b L=0.15 W=240 nf=24 mult=1 ad=34.8 as=37.7 pd=246.96 ps=267.54 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 0 0 0 {name=l13 lab=phi1p}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 720 30 0 1 {name=l15 lab=d2b}
C {devices/lab_pin.sym} 720 0 0 1 {name=l16 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=Mdn2b L=0.15 W=120 nf=12 mult=1 ad=17.4 as=20.3 pd=123.48 ps=144.06 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 200 0 0 {name=l17 lab=phi1n}
C {devices/lab_pin.sym} 720 170 0 1 {name=l18 lab=d2b}
C {devices/lab_pin.sym} 720 230 0 1 {name=l19 lab=vss}
C {devices/lab_pin.sym} 720 200 0 1 {name=l20 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 700 340 0 0 {name=Mhp2b L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 340 0 0 {name=l223 lab=phi1n}
C {devices/lab_pin.sym} 720 310 0 1 {name=l224 lab=vdd}
C {devices/lab_pin.sym} 720 370 0 1 {name=l225 lab=d2b}
C {devices/lab_pin.sym} 720 340 0 1 {name=l226 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 700 480 0 0 {name=Mhn2b L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 480 0 0 {name=l227 lab=phi1p}
C {devices/lab_pin.sym} 720 450 0 1 {name=l228 lab=d2b}
C {devices/lab_pin.sym} 720 510 0 1 {name=l229 lab=vss}
C {devices/lab_pin.sym} 720 480 0 1 {name=l230 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 100 0 0 {name=Cf2b model=cap_mim_m3_1 W=30 L=28 MF=30 spiceprefix=X}
C {devices/lab_pin.sym} 1000 70 0 1 {name=l21 lab=s2b}
C {devices/lab_pin.sym} 1000 130 0 1 {name=l22 lab=d2b}
C {sky130_fd_pr/pfet_01v8.sym} 1400 0 0 0 {name=Mdp1b L=0.15 W=240 nf=24 mult=1 ad=34.8 as=37.7 pd=246.96 ps=267.54 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l25 lab=phi2p}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l26 lab=vdd}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l27 lab=d1b}
C {devices/lab_pin.sym} 1420 0 0 1 {name=l28 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 200 0 0 {name=Mdn1b L=0.15 W=120 nf=12 mult=1 ad=17.4 as=20.3 pd=123.48 ps=144.06 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l29 lab=phi2n}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l30 lab=d1b}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 1420 200 0 1 {name=l32 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 1400 340 0 0 {name=Mhp1b L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 340 0 0 {name=l231 lab=phi2n}
C {devices/lab_pin.sym} 1420 310 0 1 {name=l232 lab=vdd}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l233 lab=d1b}
C {devices/lab_pin.sym} 1420 340 0 1 {name=l234 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 1400 480 0 0 {name=Mhn1b L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l235 lab=phi2p}
C {devices/lab_pin.sym} 1420 450 0 1 {name=l236 lab=d1b}
C {devices/lab_pin.sym} 1420 510 0 1 {name=l237 lab=vss}
C {devices/lab_pin.sym} 1420 480 0 1 {name=l238 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1700 100 0 0 {name=Cf1b model=cap_mim_m3_1 W=30 L=28 MF=30 spiceprefix=X}
C {devices/lab_pin.sym} 1700 70 0 1 {name=l33 lab=s1b}
C {devices/lab_pin.sym} 1700 130 0 1 {name=l34 lab=d1b}
C {sky130_fd_pr/pfet_01v8.sym} 2100 0 0 0 {name=Mdp2a L=0.15 W=240 nf=24 mult=1 ad=34.8 as=37.7 pd=246.96 ps=267.54 nrd=0.001208 nrs=0.001208 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 0 0 0 {name=l37 lab=phi2p}
C {devices/lab_pin.sym} 2120 -30 0 1 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 2120 30 0 1 {name=l39 lab=d2a}
C {devices/lab_pin.sym} 2120 0 0 1 {name=l40 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 200 0 0 {name=Mdn2a L=0.15 W=120 nf=12 mult=1 ad=17.4 as=20.3 pd=123.48 ps=144.06 nrd=0.002417 nrs=0.002417 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 200 0 0 {name=l41 lab=phi2n}
C {devices/lab_pin.sym} 2120 170 0 1 {name=l42 lab=d2a}
C {devices/lab_pin.sym} 2120 230 0 1 {name=l43 lab=vss}
C {devices/lab_pin.sym} 2120 200 0 1 {name=l44 lab=vss}
C {sky130_fd_pr/pfet_01v8.sym} 2100 340 0 0 {name=Mhp2a L=0.15 W=8 nf=2 mult=1 ad=1.16 as=2.32 pd=8.58 ps=17.16 nrd=0.03625 nrs=0.03625 sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 340 0 0 {name=l239 lab=phi2n}
C {devices/lab_pin.sym} 2120 310 0 1 {name=l240 lab=vdd}
C {devices/lab_pin.sym} 2120 370 0 1 {name=l241 lab=d2a}
C {devices/lab_pin.sym} 2120 340 0 1 {name=l242 lab=vdd}
C {sky130_fd_pr/nfet_01v8.sym} 2100 480 0 0 {name=Mhn2a L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725 sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2080 480 0 0 {name=l243 lab=phi2p}
C {devices/lab_pin.sym} 2120 450 0 1 {name=l244 lab=d2a}
C {devices/lab_pin.sym} 2120 510 0 1 {name=l245 lab=vss}
C {devices/lab_pin.sym} 2120 480 0 1 {name=l246 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2400 100 0 0 {name=Cf2a model=cap_mim_m3_1 W=30 L=28 MF=30 spiceprefix=X}
C {devices/lab_pin.sym} 2400 70 0 1 {name=l45 lab=s2a}
C {devices/lab_pin.sym} 2400 130 0 1 {name=l46 lab=d2a}
T {stage 1, vdd to vmid} 0 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 800 0 0 {name=Mn1a L=0.5 W=100 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 800 0 0 {name=l49 lab=s1b}
C {devices/lab_pin.sym} 20 770 0 1 {name=l50 lab=s1a}
C {devices/lab_pin.sym} 20 830 0 1 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 800 0 1 {name=l52 lab=pw1a}
T {half the pmos width, stronger device} 90 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 1000 0 0 {name=Mp1a L=0.5 W=200 nf=20 mult=1 ad=29.0 as=31.9 pd=205.8 ps=226.38 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 1000 0 0 {name=l53 lab=s1b}
C {devices/lab_pin.sym} 20 970 0 1 {name=l54 lab=vmid}
C {devices/lab_pin.sym} 20 1030 0 1 {name=l55 lab=s1a}
C {devices/lab_pin.sym} 20 1000 0 1 {name=l56 lab=nw1a}
T {sets the cut-off at ss: 872 uA at 18 MHz, 736 uA at half width} 90 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1000 0 0 {name=Mpw1a1 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 1000 0 0 {name=l57 lab=vmid}
C {devices/lab_pin.sym} 420 970 0 1 {name=l58 lab=s1a}
C {devices/lab_pin.sym} 420 1030 0 1 {name=l59 lab=nw1a}
C {devices/lab_pin.sym} 420 1000 0 1 {name=l60 lab=nw1a}
T {n-well selector, charges the well within an edge} 490 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 1200 0 0 {name=Mpw1a2 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 1200 0 0 {name=l61 lab=s1a}
C {devices/lab_pin.sym} 420 1170 0 1 {name=l62 lab=vmid}
C {devices/lab_pin.sym} 420 1230 0 1 {name=l63 lab=nw1a}
C {devices/lab_pin.sym} 420 1200 0 1 {name=l64 lab=nw1a}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=Mnw1a1 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 600 0 0 {name=l65 lab=vdd}
C {devices/lab_pin.sym} 420 570 0 1 {name=l66 lab=pw1a}
C {devices/lab_pin.sym} 420 630 0 1 {name=l67 lab=s1a}
C {devices/lab_pin.sym} 420 600 0 1 {name=l68 lab=pw1a}
T {p-well selector} 490 590 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 800 0 0 {name=Mnw1a2 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 800 0 0 {name=l69 lab=s1a}
C {devices/lab_pin.sym} 420 770 0 1 {name=l70 lab=pw1a}
C {devices/lab_pin.sym} 420 830 0 1 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 420 800 0 1 {name=l72 lab=pw1a}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 800 0 0 {name=Mn1b L=0.5 W=100 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1380 800 0 0 {name=l86 lab=s1a}
C {devices/lab_pin.sym} 1420 770 0 1 {name=l87 lab=s1b}
C {devices/lab_pin.sym} 1420 830 0 1 {name=l88 lab=vdd}
C {devices/lab_pin.sym} 1420 800 0 1 {name=l89 lab=pw1b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 1000 0 0 {name=Mp1b L=0.5 W=200 nf=20 mult=1 ad=29.0 as=31.9 pd=205.8 ps=226.38 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1380 1000 0 0 {name=l90 lab=s1a}
C {devices/lab_pin.sym} 1420 970 0 1 {name=l91 lab=vmid}
C {devices/lab_pin.sym} 1420 1030 0 1 {name=l92 lab=s1b}
C {devices/lab_pin.sym} 1420 1000 0 1 {name=l93 lab=nw1b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1000 0 0 {name=Mpw1b1 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1000 0 0 {name=l94 lab=vmid}
C {devices/lab_pin.sym} 1820 970 0 1 {name=l95 lab=s1b}
C {devices/lab_pin.sym} 1820 1030 0 1 {name=l96 lab=nw1b}
C {devices/lab_pin.sym} 1820 1000 0 1 {name=l97 lab=nw1b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 1200 0 0 {name=Mpw1b2 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1200 0 0 {name=l98 lab=s1b}
C {devices/lab_pin.sym} 1820 1170 0 1 {name=l99 lab=vmid}
C {devices/lab_pin.sym} 1820 1230 0 1 {name=l100 lab=nw1b}
C {devices/lab_pin.sym} 1820 1200 0 1 {name=l101 lab=nw1b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 600 0 0 {name=Mnw1b1 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 600 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 1820 570 0 1 {name=l103 lab=pw1b}
C {devices/lab_pin.sym} 1820 630 0 1 {name=l104 lab=s1b}
C {devices/lab_pin.sym} 1820 600 0 1 {name=l105 lab=pw1b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 800 0 0 {name=Mnw1b2 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 800 0 0 {name=l106 lab=s1b}
C {devices/lab_pin.sym} 1820 770 0 1 {name=l107 lab=pw1b}
C {devices/lab_pin.sym} 1820 830 0 1 {name=l108 lab=vdd}
C {devices/lab_pin.sym} 1820 800 0 1 {name=l109 lab=pw1b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 800 0 0 {name=Mdw11 L=0.5 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2780 800 0 0 {name=l123 lab=vmid}
C {devices/lab_pin.sym} 2820 770 0 1 {name=l124 lab=vdd}
C {devices/lab_pin.sym} 2820 830 0 1 {name=l125 lab=dnw1}
C {devices/lab_pin.sym} 2820 800 0 1 {name=l126 lab=dnw1}
T {deep n-well selector, only junction currents} 2890 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 1000 0 0 {name=Mdw12 L=0.5 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2780 1000 0 0 {name=l127 lab=vdd}
C {devices/lab_pin.sym} 2820 970 0 1 {name=l128 lab=vmid}
C {devices/lab_pin.sym} 2820 1030 0 1 {name=l129 lab=dnw1}
C {devices/lab_pin.sym} 2820 1000 0 1 {name=l130 lab=dnw1}
T {stage 2, vmid to vpp} 0 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 2000 0 0 {name=Mn2a L=0.5 W=100 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l133 lab=s2b}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l134 lab=s2a}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l135 lab=vmid}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l136 lab=pw2a}
T {half the pmos width, stronger device} 90 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 2200 0 0 {name=Mp2a L=0.5 W=200 nf=20 mult=1 ad=29.0 as=31.9 pd=205.8 ps=226.38 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} -20 2200 0 0 {name=l137 lab=s2b}
C {devices/lab_pin.sym} 20 2170 0 1 {name=l138 lab=vpp}
C {devices/lab_pin.sym} 20 2230 0 1 {name=l139 lab=s2a}
C {devices/lab_pin.sym} 20 2200 0 1 {name=l140 lab=nw2a}
T {sets the cut-off at ss: 872 uA at 18 MHz, 736 uA at half width} 90 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2200 0 0 {name=Mpw2a1 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 2200 0 0 {name=l141 lab=vpp}
C {devices/lab_pin.sym} 420 2170 0 1 {name=l142 lab=s2a}
C {devices/lab_pin.sym} 420 2230 0 1 {name=l143 lab=nw2a}
C {devices/lab_pin.sym} 420 2200 0 1 {name=l144 lab=nw2a}
T {n-well selector, charges the well within an edge} 490 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 2400 0 0 {name=Mpw2a2 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 2400 0 0 {name=l145 lab=s2a}
C {devices/lab_pin.sym} 420 2370 0 1 {name=l146 lab=vpp}
C {devices/lab_pin.sym} 420 2430 0 1 {name=l147 lab=nw2a}
C {devices/lab_pin.sym} 420 2400 0 1 {name=l148 lab=nw2a}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 1800 0 0 {name=Mnw2a1 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 1800 0 0 {name=l149 lab=vmid}
C {devices/lab_pin.sym} 420 1770 0 1 {name=l150 lab=pw2a}
C {devices/lab_pin.sym} 420 1830 0 1 {name=l151 lab=s2a}
C {devices/lab_pin.sym} 420 1800 0 1 {name=l152 lab=pw2a}
T {p-well selector} 490 1790 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 2000 0 0 {name=Mnw2a2 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 380 2000 0 0 {name=l153 lab=s2a}
C {devices/lab_pin.sym} 420 1970 0 1 {name=l154 lab=pw2a}
C {devices/lab_pin.sym} 420 2030 0 1 {name=l155 lab=vmid}
C {devices/lab_pin.sym} 420 2000 0 1 {name=l156 lab=pw2a}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 2000 0 0 {name=Mn2b L=0.5 W=100 nf=10 mult=1 ad=14.5 as=17.4 pd=102.9 ps=123.48 nrd=0.0029 nrs=0.0029 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l170 lab=s2a}
C {devices/lab_pin.sym} 1420 1970 0 1 {name=l171 lab=s2b}
C {devices/lab_pin.sym} 1420 2030 0 1 {name=l172 lab=vmid}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=l173 lab=pw2b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1400 2200 0 0 {name=Mp2b L=0.5 W=200 nf=20 mult=1 ad=29.0 as=31.9 pd=205.8 ps=226.38 nrd=0.00145 nrs=0.00145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1380 2200 0 0 {name=l174 lab=s2a}
C {devices/lab_pin.sym} 1420 2170 0 1 {name=l175 lab=vpp}
C {devices/lab_pin.sym} 1420 2230 0 1 {name=l176 lab=s2b}
C {devices/lab_pin.sym} 1420 2200 0 1 {name=l177 lab=nw2b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2200 0 0 {name=Mpw2b1 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2200 0 0 {name=l178 lab=vpp}
C {devices/lab_pin.sym} 1820 2170 0 1 {name=l179 lab=s2b}
C {devices/lab_pin.sym} 1820 2230 0 1 {name=l180 lab=nw2b}
C {devices/lab_pin.sym} 1820 2200 0 1 {name=l181 lab=nw2b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 2400 0 0 {name=Mpw2b2 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2400 0 0 {name=l182 lab=s2b}
C {devices/lab_pin.sym} 1820 2370 0 1 {name=l183 lab=vpp}
C {devices/lab_pin.sym} 1820 2430 0 1 {name=l184 lab=nw2b}
C {devices/lab_pin.sym} 1820 2400 0 1 {name=l185 lab=nw2b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 1800 0 0 {name=Mnw2b1 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 1800 0 0 {name=l186 lab=vmid}
C {devices/lab_pin.sym} 1820 1770 0 1 {name=l187 lab=pw2b}
C {devices/lab_pin.sym} 1820 1830 0 1 {name=l188 lab=s2b}
C {devices/lab_pin.sym} 1820 1800 0 1 {name=l189 lab=pw2b}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1800 2000 0 0 {name=Mnw2b2 L=0.5 W=20 nf=2 mult=1 ad=2.9 as=5.8 pd=20.58 ps=41.16 nrd=0.0145 nrs=0.0145 sa=0 sb=0 sd=0 model=nfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 1780 2000 0 0 {name=l190 lab=s2b}
C {devices/lab_pin.sym} 1820 1970 0 1 {name=l191 lab=pw2b}
C {devices/lab_pin.sym} 1820 2030 0 1 {name=l192 lab=vmid}
C {devices/lab_pin.sym} 1820 2000 0 1 {name=l193 lab=pw2b}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 2000 0 0 {name=Mdw21 L=0.5 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2780 2000 0 0 {name=l207 lab=vpp}
C {devices/lab_pin.sym} 2820 1970 0 1 {name=l208 lab=vmid}
C {devices/lab_pin.sym} 2820 2030 0 1 {name=l209 lab=dnw2}
C {devices/lab_pin.sym} 2820 2000 0 1 {name=l210 lab=dnw2}
T {deep n-well selector, only junction currents} 2890 1990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 2800 2200 0 0 {name=Mdw22 L=0.5 W=10 nf=1 mult=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 nrd=0.029 nrs=0.029 sa=0 sb=0 sd=0 model=pfet_g5v0d10v5 spiceprefix=X}
C {devices/lab_pin.sym} 2780 2200 0 0 {name=l211 lab=vmid}
C {devices/lab_pin.sym} 2820 2170 0 1 {name=l212 lab=vpp}
C {devices/lab_pin.sym} 2820 2230 0 1 {name=l213 lab=dnw2}
C {devices/lab_pin.sym} 2820 2200 0 1 {name=l214 lab=dnw2}
