v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -400 0 0 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -400 40 0 0 {name=p2 lab=vss}
C {devices/iopin.sym} -400 80 0 0 {name=p3 lab=vmid}
C {devices/iopin.sym} -400 120 0 0 {name=p4 lab=vpp}
C {devices/iopin.sym} -400 160 0 0 {name=p5 lab=s1a}
C {devices/iopin.sym} -400 200 0 0 {name=p6 lab=s1b}
C {devices/iopin.sym} -400 240 0 0 {name=p7 lab=s2a}
C {devices/iopin.sym} -400 280 0 0 {name=p8 lab=s2b}
C {devices/iopin.sym} -400 320 0 0 {name=p9 lab=nw1a}
C {devices/iopin.sym} -400 360 0 0 {name=p10 lab=nw1b}
C {devices/iopin.sym} -400 400 0 0 {name=p11 lab=pw1a}
C {devices/iopin.sym} -400 440 0 0 {name=p12 lab=pw1b}
C {devices/iopin.sym} -400 480 0 0 {name=p13 lab=dnw1}
C {devices/iopin.sym} -400 520 0 0 {name=p14 lab=nw2a}
C {devices/iopin.sym} -400 560 0 0 {name=p15 lab=nw2b}
C {devices/iopin.sym} -400 600 0 0 {name=p16 lab=pw2a}
C {devices/iopin.sym} -400 640 0 0 {name=p17 lab=pw2b}
C {devices/iopin.sym} -400 680 0 0 {name=p18 lab=dnw2}
T {stage 1, wells of the switches} 0 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 0 0 0 {name=Qp1a model=pnp_05v5_W3p40L3p40 m=3 spiceprefix=X}
C {devices/lab_pin.sym} 20 30 0 1 {name=l1 lab=vss}
C {devices/lab_pin.sym} -20 0 0 0 {name=l2 lab=nw1a}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l3 lab=s1a}
C {sky130_fd_pr/pnp_05v5.sym} 0 200 0 0 {name=Qo1a model=pnp_05v5_W3p40L3p40 m=3 spiceprefix=X}
C {devices/lab_pin.sym} 20 230 0 1 {name=l4 lab=vss}
C {devices/lab_pin.sym} -20 200 0 0 {name=l5 lab=nw1a}
C {devices/lab_pin.sym} 20 170 0 1 {name=l6 lab=vmid}
C {sky130_fd_pr/npn_05v5.sym} 0 400 0 0 {name=Qn1a1 model=npn_05v5_W1p00L2p00 m=10 spiceprefix=X}
C {devices/lab_pin.sym} 20 370 0 1 {name=l7 lab=dnw1}
C {devices/lab_pin.sym} -20 400 0 0 {name=l8 lab=pw1a}
C {devices/lab_pin.sym} 20 430 0 1 {name=l9 lab=s1a}
C {devices/lab_pin.sym} 20 400 0 1 {name=l10 lab=dnw1}
C {sky130_fd_pr/npn_05v5.sym} 0 600 0 0 {name=Qn1a2 model=npn_05v5_W1p00L2p00 m=9 spiceprefix=X}
C {devices/lab_pin.sym} 20 570 0 1 {name=l11 lab=dnw1}
C {devices/lab_pin.sym} -20 600 0 0 {name=l12 lab=pw1a}
C {devices/lab_pin.sym} 20 630 0 1 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 20 600 0 1 {name=l14 lab=dnw1}
C {sky130_fd_pr/diode.sym} 0 800 0 0 {name=Dpw1a model=model__parasitic__diode_pw2dn area=606.0 perim=102.0 spiceprefix=X spice_ignore=true}
C {devices/lab_pin.sym} 0 830 0 1 {name=l15 lab=pw1a}
C {devices/lab_pin.sym} 0 770 0 1 {name=l16 lab=dnw1}
T {p+ of the flying node in its n-well, 31.9 um2 in 11.56 um2 emitters. The collector junctions of the two pnp (6 x 14.5 fF) repeat the 82 fF of n-well to substrate that the extraction holds.} 90 -10 0 0 0.2 0.2 {}
T {p+ of the stage output in the same n-well, 34.8 um2} 90 190 0 0 0.2 0.2 {}
T {n+ of the flying node in its p-well, 20.3 um2 in 2 um2 emitters. Substrate terminal on the collector: the deep n-well to substrate junction is Ddn alone.} 90 390 0 0 0.2 0.2 {}
T {n+ of the stage input in the same p-well, 17.4 um2. The collector junctions of the two npn (19 x 16 fF) repeat the 73 fF of p-well to deep n-well that the extraction holds.} 90 590 0 0 0.2 0.2 {}
T {p-well 31.9 x 19 um. Left out of simulation, because the model series resistance (under 1e-11 Ohm at this area) on a floating anode stops the ngspice transient.} 90 790 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1400 0 0 0 {name=Qp1b model=pnp_05v5_W3p40L3p40 m=3 spiceprefix=X}
C {devices/lab_pin.sym} 1420 30 0 1 {name=l17 lab=vss}
C {devices/lab_pin.sym} 1380 0 0 0 {name=l18 lab=nw1b}
C {devices/lab_pin.sym} 1420 -30 0 1 {name=l19 lab=s1b}
C {sky130_fd_pr/pnp_05v5.sym} 1400 200 0 0 {name=Qo1b model=pnp_05v5_W3p40L3p40 m=3 spiceprefix=X}
C {devices/lab_pin.sym} 1420 230 0 1 {name=l20 lab=vss}
C {devices/lab_pin.sym} 1380 200 0 0 {name=l21 lab=nw1b}
C {devices/lab_pin.sym} 1420 170 0 1 {name=l22 lab=vmid}
C {sky130_fd_pr/npn_05v5.sym} 1400 400 0 0 {name=Qn1b1 model=npn_05v5_W1p00L2p00 m=10 spiceprefix=X}
C {devices/lab_pin.sym} 1420 370 0 1 {name=l23 lab=dnw1}
C {devices/lab_pin.sym} 1380 400 0 0 {name=l24 lab=pw1b}
C {devices/lab_pin.sym} 1420 430 0 1 {name=l25 lab=s1b}
C {devices/lab_pin.sym} 1420 400 0 1 {name=l26 lab=dnw1}
C {sky130_fd_pr/npn_05v5.sym} 1400 600 0 0 {name=Qn1b2 model=npn_05v5_W1p00L2p00 m=9 spiceprefix=X}
C {devices/lab_pin.sym} 1420 570 0 1 {name=l27 lab=dnw1}
C {devices/lab_pin.sym} 1380 600 0 0 {name=l28 lab=pw1b}
C {devices/lab_pin.sym} 1420 630 0 1 {name=l29 lab=vdd}
C {devices/lab_pin.sym} 1420 600 0 1 {name=l30 lab=dnw1}
C {sky130_fd_pr/diode.sym} 1400 800 0 0 {name=Dpw1b model=model__parasitic__diode_pw2dn area=606.0 perim=102.0 spiceprefix=X spice_ignore=true}
C {devices/lab_pin.sym} 1400 830 0 1 {name=l31 lab=pw1b}
C {devices/lab_pin.sym} 1400 770 0 1 {name=l32 lab=dnw1}
C {sky130_fd_pr/diode.sym} 2800 0 0 0 {name=Ddn1 model=model__parasitic__diode_ps2dn area=1755.0 perim=204.0 spiceprefix=X}
C {devices/lab_pin.sym} 2800 30 0 1 {name=l33 lab=vss}
C {devices/lab_pin.sym} 2800 -30 0 1 {name=l34 lab=dnw1}
T {deep n-well 79.8 x 22 um. Its junction capacitance (211 fF) repeats the extracted well capacitance.} 2860 -10 0 0 0.2 0.2 {}
T {stage 2, wells of the switches} 0 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 0 1400 0 0 {name=Qp2a model=pnp_05v5_W3p40L3p40 m=3 spiceprefix=X}
C {devices/lab_pin.sym} 20 1430 0 1 {name=l35 lab=vss}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l36 lab=nw2a}
C {devices/lab_pin.sym} 20 1370 0 1 {name=l37 lab=s2a}
C {sky130_fd_pr/pnp_05v5.sym} 0 1600 0 0 {name=Qo2a model=pnp_05v5_W3p40L3p40 m=3 spiceprefix=X}
C {devices/lab_pin.sym} 20 1630 0 1 {name=l38 lab=vss}
C {devices/lab_pin.sym} -20 1600 0 0 {name=l39 lab=nw2a}
C {devices/lab_pin.sym} 20 1570 0 1 {name=l40 lab=vpp}
C {sky130_fd_pr/npn_05v5.sym} 0 1800 0 0 {name=Qn2a1 model=npn_05v5_W1p00L2p00 m=10 spiceprefix=X}
C {devices/lab_pin.sym} 20 1770 0 1 {name=l41 lab=dnw2}
C {devices/lab_pin.sym} -20 1800 0 0 {name=l42 lab=pw2a}
C {devices/lab_pin.sym} 20 1830 0 1 {name=l43 lab=s2a}
C {devices/lab_pin.sym} 20 1800 0 1 {name=l44 lab=dnw2}
C {sky130_fd_pr/npn_05v5.sym} 0 2000 0 0 {name=Qn2a2 model=npn_05v5_W1p00L2p00 m=9 spiceprefix=X}
C {devices/lab_pin.sym} 20 1970 0 1 {name=l45 lab=dnw2}
C {devices/lab_pin.sym} -20 2000 0 0 {name=l46 lab=pw2a}
C {devices/lab_pin.sym} 20 2030 0 1 {name=l47 lab=vmid}
C {devices/lab_pin.sym} 20 2000 0 1 {name=l48 lab=dnw2}
C {sky130_fd_pr/diode.sym} 0 2200 0 0 {name=Dpw2a model=model__parasitic__diode_pw2dn area=606.0 perim=102.0 spiceprefix=X spice_ignore=true}
C {devices/lab_pin.sym} 0 2230 0 1 {name=l49 lab=pw2a}
C {devices/lab_pin.sym} 0 2170 0 1 {name=l50 lab=dnw2}
T {p+ of the flying node in its n-well, 31.9 um2 in 11.56 um2 emitters. The collector junctions of the two pnp (6 x 14.5 fF) repeat the 82 fF of n-well to substrate that the extraction holds.} 90 1390 0 0 0.2 0.2 {}
T {p+ of the stage output in the same n-well, 34.8 um2} 90 1590 0 0 0.2 0.2 {}
T {n+ of the flying node in its p-well, 20.3 um2 in 2 um2 emitters. Substrate terminal on the collector: the deep n-well to substrate junction is Ddn alone.} 90 1790 0 0 0.2 0.2 {}
T {n+ of the stage input in the same p-well, 17.4 um2. The collector junctions of the two npn (19 x 16 fF) repeat the 73 fF of p-well to deep n-well that the extraction holds.} 90 1990 0 0 0.2 0.2 {}
T {p-well 31.9 x 19 um. Left out of simulation, because the model series resistance (under 1e-11 Ohm at this area) on a floating anode stops the ngspice transient.} 90 2190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pnp_05v5.sym} 1400 1400 0 0 {name=Qp2b model=pnp_05v5_W3p40L3p40 m=3 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1430 0 1 {name=l51 lab=vss}
C {devices/lab_pin.sym} 1380 1400 0 0 {name=l52 lab=nw2b}
C {devices/lab_pin.sym} 1420 1370 0 1 {name=l53 lab=s2b}
C {sky130_fd_pr/pnp_05v5.sym} 1400 1600 0 0 {name=Qo2b model=pnp_05v5_W3p40L3p40 m=3 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1630 0 1 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1380 1600 0 0 {name=l55 lab=nw2b}
C {devices/lab_pin.sym} 1420 1570 0 1 {name=l56 lab=vpp}
C {sky130_fd_pr/npn_05v5.sym} 1400 1800 0 0 {name=Qn2b1 model=npn_05v5_W1p00L2p00 m=10 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1770 0 1 {name=l57 lab=dnw2}
C {devices/lab_pin.sym} 1380 1800 0 0 {name=l58 lab=pw2b}
C {devices/lab_pin.sym} 1420 1830 0 1 {name=l59 lab=s2b}
C {devices/lab_pin.sym} 1420 1800 0 1 {name=l60 lab=dnw2}
C {sky130_fd_pr/npn_05v5.sym} 1400 2000 0 0 {name=Qn2b2 model=npn_05v5_W1p00L2p00 m=9 spiceprefix=X}
C {devices/lab_pin.sym} 1420 1970 0 1 {name=l61 lab=dnw2}
C {devices/lab_pin.sym} 1380 2000 0 0 {name=l62 lab=pw2b}
C {devices/lab_pin.sym} 1420 2030 0 1 {name=l63 lab=vmid}
C {devices/lab_pin.sym} 1420 2000 0 1 {name=l64 lab=dnw2}
C {sky130_fd_pr/diode.sym} 1400 2200 0 0 {name=Dpw2b model=model__parasitic__diode_pw2dn area=606.0 perim=102.0 spiceprefix=X spice_ignore=true}
C {devices/lab_pin.sym} 1400 2230 0 1 {name=l65 lab=pw2b}
C {devices/lab_pin.sym} 1400 2170 0 1 {name=l66 lab=dnw2}
C {sky130_fd_pr/diode.sym} 2800 1400 0 0 {name=Ddn2 model=model__parasitic__diode_ps2dn area=1755.0 perim=204.0 spiceprefix=X}
C {devices/lab_pin.sym} 2800 1430 0 1 {name=l67 lab=vss}
C {devices/lab_pin.sym} 2800 1370 0 1 {name=l68 lab=dnw2}
T {deep n-well 79.8 x 22 um. Its junction capacitance (211 fF) repeats the extracted well capacitance.} 2860 1390 0 0 0.2 0.2 {}
