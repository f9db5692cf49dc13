v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} 0 40 0 0 {name=p1 lab=vpp}
C {devices/iopin.sym} 0 80 0 0 {name=p2 lab=vss}
C {devices/opin.sym} 200 120 0 0 {name=p3 lab=tap}
C {devices/opin.sym} 200 160 0 0 {name=p4 lab=tap_hi}
C {sky130_fd_pr/res_high_po.sym} 400 200 0 0 {name=R1 W=0.35 L=86.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 170 0 0 {name=l1 lab=n1}
C {devices/lab_pin.sym} 400 230 0 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 380 200 0 0 {name=l3 lab=vss}
T {87 kOhm unit, narrow to keep its own capacitance small} 430 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 700 200 0 0 {name=R2 W=0.35 L=86.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 170 0 0 {name=l4 lab=n2}
C {devices/lab_pin.sym} 700 230 0 0 {name=l5 lab=n1}
C {devices/lab_pin.sym} 680 200 0 0 {name=l6 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 200 0 0 {name=R3 W=0.35 L=86.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 170 0 0 {name=l7 lab=n3}
C {devices/lab_pin.sym} 1000 230 0 0 {name=l8 lab=n2}
C {devices/lab_pin.sym} 980 200 0 0 {name=l9 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 200 0 0 {name=R4 W=0.35 L=86.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 170 0 0 {name=l10 lab=n4}
C {devices/lab_pin.sym} 1300 230 0 0 {name=l11 lab=n3}
C {devices/lab_pin.sym} 1280 200 0 0 {name=l12 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 200 0 0 {name=R5 W=0.35 L=86.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 170 0 0 {name=l13 lab=n5}
C {devices/lab_pin.sym} 1600 230 0 0 {name=l14 lab=n4}
C {devices/lab_pin.sym} 1580 200 0 0 {name=l15 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 200 0 0 {name=R6 W=0.35 L=86.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 170 0 0 {name=l16 lab=n6}
C {devices/lab_pin.sym} 1900 230 0 0 {name=l17 lab=n5}
C {devices/lab_pin.sym} 1880 200 0 0 {name=l18 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 200 0 0 {name=R7 W=0.35 L=86.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 170 0 0 {name=l19 lab=tap}
C {devices/lab_pin.sym} 2200 230 0 0 {name=l20 lab=n6}
C {devices/lab_pin.sym} 2180 200 0 0 {name=l21 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 200 0 0 {name=R8 W=0.35 L=86.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 170 0 0 {name=l22 lab=tap_hi}
C {devices/lab_pin.sym} 2500 230 0 0 {name=l23 lab=tap}
C {devices/lab_pin.sym} 2480 200 0 0 {name=l24 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 450 0 0 {name=R9 W=0.35 L=86.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 420 0 0 {name=l25 lab=n9}
C {devices/lab_pin.sym} 400 480 0 0 {name=l26 lab=tap_hi}
C {devices/lab_pin.sym} 380 450 0 0 {name=l27 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 450 0 0 {name=R10 W=0.35 L=86.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 420 0 0 {name=l28 lab=n10}
C {devices/lab_pin.sym} 700 480 0 0 {name=l29 lab=n9}
C {devices/lab_pin.sym} 680 450 0 0 {name=l30 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 450 0 0 {name=R11 W=0.35 L=86.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 420 0 0 {name=l31 lab=n11}
C {devices/lab_pin.sym} 1000 480 0 0 {name=l32 lab=n10}
C {devices/lab_pin.sym} 980 450 0 0 {name=l33 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1300 450 0 0 {name=R12 W=0.35 L=86.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1300 420 0 0 {name=l34 lab=n12}
C {devices/lab_pin.sym} 1300 480 0 0 {name=l35 lab=n11}
C {devices/lab_pin.sym} 1280 450 0 0 {name=l36 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1600 450 0 0 {name=R13 W=0.35 L=86.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1600 420 0 0 {name=l37 lab=n13}
C {devices/lab_pin.sym} 1600 480 0 0 {name=l38 lab=n12}
C {devices/lab_pin.sym} 1580 450 0 0 {name=l39 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1900 450 0 0 {name=R14 W=0.35 L=86.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1900 420 0 0 {name=l40 lab=n14}
C {devices/lab_pin.sym} 1900 480 0 0 {name=l41 lab=n13}
C {devices/lab_pin.sym} 1880 450 0 0 {name=l42 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2200 450 0 0 {name=R15 W=0.35 L=86.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2200 420 0 0 {name=l43 lab=n15}
C {devices/lab_pin.sym} 2200 480 0 0 {name=l44 lab=n14}
C {devices/lab_pin.sym} 2180 450 0 0 {name=l45 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2500 450 0 0 {name=R16 W=0.35 L=86.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2500 420 0 0 {name=l46 lab=n16}
C {devices/lab_pin.sym} 2500 480 0 0 {name=l47 lab=n15}
C {devices/lab_pin.sym} 2480 450 0 0 {name=l48 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 400 700 0 0 {name=R17 W=0.35 L=86.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 400 670 0 0 {name=l49 lab=n17}
C {devices/lab_pin.sym} 400 730 0 0 {name=l50 lab=n16}
C {devices/lab_pin.sym} 380 700 0 0 {name=l51 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 700 700 0 0 {name=R18 W=0.35 L=86.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 700 670 0 0 {name=l52 lab=n18}
C {devices/lab_pin.sym} 700 730 0 0 {name=l53 lab=n17}
C {devices/lab_pin.sym} 680 700 0 0 {name=l54 lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1000 700 0 0 {name=R19 W=0.35 L=86.3 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 1000 670 0 0 {name=l55 lab=vpp}
C {devices/lab_pin.sym} 1000 730 0 0 {name=l56 lab=n18}
C {devices/lab_pin.sym} 980 700 0 0 {name=l57 lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 700 0 0 {name=Ctop model=cap_mim_m3_1 W=8.7 L=8.7 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1300 670 0 0 {name=l58 lab=vpp}
C {devices/lab_pin.sym} 1300 730 0 0 {name=l59 lab=tap_hi}
T {equal RC on each section, trimmed on the divider bench with the real comparator and vcoctl as loads} 1330 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 700 0 0 {name=Cmid model=cap_mim_m3_1 W=22.17 L=22.17 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1600 670 0 0 {name=l60 lab=tap_hi}
C {devices/lab_pin.sym} 1600 730 0 0 {name=l61 lab=tap}
T {sets the time constant, 87 ns} 1630 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1900 700 0 0 {name=Cbot model=cap_mim_m3_1 W=5.27 L=5.27 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1900 670 0 0 {name=l62 lab=tap}
C {devices/lab_pin.sym} 1900 730 0 0 {name=l63 lab=vss}
C {devices/capa.sym} 2200 700 0 0 {name=Cptop m=1 value=2.5f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2200 670 0 0 {name=l64 lab=tap_hi}
C {devices/lab_pin.sym} 2200 730 0 0 {name=l65 lab=vss}
T {bottom plates} 2230 640 0 0 0.2 0.2 {}
C {devices/capa.sym} 2500 700 0 0 {name=Cpmid m=1 value=20.0f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 2500 670 0 0 {name=l66 lab=tap}
C {devices/lab_pin.sym} 2500 730 0 0 {name=l67 lab=vss}
C {devices/capa.sym} 400 950 0 0 {name=Cwtap m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 400 920 0 0 {name=l68 lab=tap}
C {devices/lab_pin.sym} 400 980 0 0 {name=l69 lab=vss}
T {routes to comp and vcoctl} 430 890 0 0 0.2 0.2 {}
C {devices/capa.sym} 700 950 0 0 {name=Cwtaphi m=1 value=20f footprint=1206 device="ceramic capacitor"}
C {devices/lab_pin.sym} 700 920 0 0 {name=l70 lab=tap_hi}
C {devices/lab_pin.sym} 700 980 0 0 {name=l71 lab=vss}
