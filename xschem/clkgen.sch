v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=CLK}
C {opin.sym} -400 40 0 0 {name=p2 lab=PHI1}
C {opin.sym} -400 80 0 0 {name=p3 lab=PHI1_B}
C {opin.sym} -400 120 0 0 {name=p4 lab=PHI1E}
C {opin.sym} -400 160 0 0 {name=p5 lab=PHI1E_B}
C {opin.sym} -400 200 0 0 {name=p6 lab=PHI2}
C {opin.sym} -400 240 0 0 {name=p7 lab=PHI2_B}
C {opin.sym} -400 280 0 0 {name=p8 lab=PHI2E}
C {opin.sym} -400 320 0 0 {name=p9 lab=PHI2E_B}
C {opin.sym} -400 360 0 0 {name=p10 lab=LATCH}
C {iopin.sym} -400 400 0 0 {name=p11 lab=VDD}
C {iopin.sym} -400 440 0 0 {name=p12 lab=VSS}
C {sky130_stdcells/clkinv_1.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} -40 0 0 0 {name=l13 lab=CLK}
C {lab_pin.sym} 40 0 0 1 {name=l14 lab=clkb}
T {clock input, one small gate load on the bench} 70 40 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_1.sym} 400 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 360 0 0 0 {name=l15 lab=clkb}
C {lab_pin.sym} 440 0 0 1 {name=l16 lab=clkd}
T {matched second inversion for the other nor} 470 40 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 800 0 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 740 -20 0 0 {name=l17 lab=clkb}
C {lab_pin.sym} 740 20 0 0 {name=l18 lab=d2}
C {lab_pin.sym} 860 0 0 1 {name=l19 lab=n1}
T {phi1 request, waits for delayed phi2 low} 870 40 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1200 0 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1140 -20 0 0 {name=l20 lab=clkd}
C {lab_pin.sym} 1140 20 0 0 {name=l21 lab=d1}
C {lab_pin.sym} 1260 0 0 1 {name=l22 lab=n2}
T {phi2 request, waits for delayed phi1 low} 1270 40 0 0 0.2 0.2 {}
C {sky130_stdcells/nor4_1.sym} 1600 0 0 0 {name=x10 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1540 -60 0 0 {name=l23 lab=n1}
C {lab_pin.sym} 1540 -20 0 0 {name=l24 lab=n1}
C {lab_pin.sym} 1540 20 0 0 {name=l25 lab=n1}
C {lab_pin.sym} 1540 60 0 0 {name=l26 lab=n1}
C {lab_pin.sym} 1660 0 0 1 {name=l27 lab=r1}
T {four series pfets give a weak pull-up, slow rise sets the gap after a fall} 1670 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 0 0 0 {name=C10 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 -30 0 0 {name=l28 lab=r1}
C {lab_pin.sym} 2000 30 0 0 {name=l29 lab=VSS}
T {about 1.2 pf with the weak pull-up gives near 17 ns at tt} 2070 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 300 0 0 {name=x11 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} -40 300 0 0 {name=l30 lab=r1}
C {lab_pin.sym} 40 300 0 1 {name=l31 lab=s1}
T {restores the slow ramp} 70 340 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 300 0 0 {name=x12 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 360 300 0 0 {name=l32 lab=s1}
C {lab_pin.sym} 440 300 0 1 {name=l33 lab=t1}
T {turns the edge so the next nor delays the rise} 470 340 0 0 0.2 0.2 {}
C {sky130_stdcells/nor4_1.sym} 800 300 0 0 {name=x13 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 740 240 0 0 {name=l34 lab=t1}
C {lab_pin.sym} 740 280 0 0 {name=l35 lab=t1}
C {lab_pin.sym} 740 320 0 0 {name=l36 lab=t1}
C {lab_pin.sym} 740 360 0 0 {name=l37 lab=t1}
C {lab_pin.sym} 860 300 0 1 {name=l38 lab=f1}
T {second weak pull-up, delays the other edge} 870 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=C11 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l39 lab=f1}
C {lab_pin.sym} 1200 330 0 0 {name=l40 lab=VSS}
T {same size as the first, so both edges see the same delay} 1270 340 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 1600 300 0 0 {name=x14 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1560 300 0 0 {name=l41 lab=f1}
C {lab_pin.sym} 1640 300 0 1 {name=l42 lab=d1}
T {restores the ramp, drives the nor, the and and the drivers} 1670 340 0 0 0.2 0.2 {}
C {sky130_stdcells/nor4_1.sym} 2000 300 0 0 {name=x20 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1940 240 0 0 {name=l43 lab=n2}
C {lab_pin.sym} 1940 280 0 0 {name=l44 lab=n2}
C {lab_pin.sym} 1940 320 0 0 {name=l45 lab=n2}
C {lab_pin.sym} 1940 360 0 0 {name=l46 lab=n2}
C {lab_pin.sym} 2060 300 0 1 {name=l47 lab=r2}
T {four series pfets give a weak pull-up, slow rise sets the gap after a fall} 2070 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 600 0 0 {name=C20 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 570 0 0 {name=l48 lab=r2}
C {lab_pin.sym} 0 630 0 0 {name=l49 lab=VSS}
T {about 1.2 pf with the weak pull-up gives near 17 ns at tt} 70 640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 600 0 0 {name=x21 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 360 600 0 0 {name=l50 lab=r2}
C {lab_pin.sym} 440 600 0 1 {name=l51 lab=s2}
T {restores the slow ramp} 470 640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 600 0 0 {name=x22 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 760 600 0 0 {name=l52 lab=s2}
C {lab_pin.sym} 840 600 0 1 {name=l53 lab=t2}
T {turns the edge so the next nor delays the rise} 870 640 0 0 0.2 0.2 {}
C {sky130_stdcells/nor4_1.sym} 1200 600 0 0 {name=x23 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1140 540 0 0 {name=l54 lab=t2}
C {lab_pin.sym} 1140 580 0 0 {name=l55 lab=t2}
C {lab_pin.sym} 1140 620 0 0 {name=l56 lab=t2}
C {lab_pin.sym} 1140 660 0 0 {name=l57 lab=t2}
C {lab_pin.sym} 1260 600 0 1 {name=l58 lab=f2}
T {second weak pull-up, delays the other edge} 1270 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 600 0 0 {name=C21 model=cap_mim_m3_1 W=24 L=24 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 570 0 0 {name=l59 lab=f2}
C {lab_pin.sym} 1600 630 0 0 {name=l60 lab=VSS}
T {same size as the first, so both edges see the same delay} 1670 640 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_1.sym} 2000 600 0 0 {name=x24 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1960 600 0 0 {name=l61 lab=f2}
C {lab_pin.sym} 2040 600 0 1 {name=l62 lab=d2}
T {restores the ramp, drives the nor, the and and the drivers} 2070 640 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 0 900 0 0 {name=x31 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} -60 880 0 0 {name=l63 lab=n1}
C {lab_pin.sym} -60 920 0 0 {name=l64 lab=d1}
C {lab_pin.sym} 60 900 0 1 {name=l65 lab=e1}
T {early phase, falls with the request, rises with the delayed phase} 70 940 0 0 0.2 0.2 {}
C {sky130_stdcells/and2_1.sym} 400 900 0 0 {name=x32 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 340 880 0 0 {name=l66 lab=n2}
C {lab_pin.sym} 340 920 0 0 {name=l67 lab=d2}
C {lab_pin.sym} 460 900 0 1 {name=l68 lab=e2}
T {early phase, falls with the request, rises with the delayed phase} 470 940 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_4.sym} 800 900 0 0 {name=x40 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 760 900 0 0 {name=l69 lab=d1}
C {lab_pin.sym} 840 900 0 1 {name=l70 lab=PHI1}
T {x4 drive for about 1 pf of switch gates} 870 940 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_4.sym} 1200 900 0 0 {name=x41 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1160 900 0 0 {name=l71 lab=d1}
C {lab_pin.sym} 1240 900 0 1 {name=l72 lab=PHI1_B}
T {x4 drive for about 1 pf of switch gates} 1270 940 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_4.sym} 1600 900 0 0 {name=x42 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1560 900 0 0 {name=l73 lab=e1}
C {lab_pin.sym} 1640 900 0 1 {name=l74 lab=PHI1E}
T {x4 drive for about 1 pf of switch gates} 1670 940 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_4.sym} 2000 900 0 0 {name=x43 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1960 900 0 0 {name=l75 lab=e1}
C {lab_pin.sym} 2040 900 0 1 {name=l76 lab=PHI1E_B}
T {x4 drive for about 1 pf of switch gates} 2070 940 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_4.sym} 0 1200 0 0 {name=x44 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} -40 1200 0 0 {name=l77 lab=d2}
C {lab_pin.sym} 40 1200 0 1 {name=l78 lab=PHI2}
T {x4 drive for about 1 pf of switch gates} 70 1240 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_4.sym} 400 1200 0 0 {name=x45 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 360 1200 0 0 {name=l79 lab=d2}
C {lab_pin.sym} 440 1200 0 1 {name=l80 lab=PHI2_B}
T {x4 drive for about 1 pf of switch gates} 470 1240 0 0 0.2 0.2 {}
C {sky130_stdcells/clkbuf_4.sym} 800 1200 0 0 {name=x46 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 760 1200 0 0 {name=l81 lab=e2}
C {lab_pin.sym} 840 1200 0 1 {name=l82 lab=PHI2E}
T {x4 drive for about 1 pf of switch gates} 870 1240 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_4.sym} 1200 1200 0 0 {name=x47 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1160 1200 0 0 {name=l83 lab=e2}
C {lab_pin.sym} 1240 1200 0 1 {name=l84 lab=PHI2E_B}
T {x4 drive for about 1 pf of switch gates} 1270 1240 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_2.sym} 1600 1200 0 0 {name=x48 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1560 1200 0 0 {name=l85 lab=e1}
C {lab_pin.sym} 1640 1200 0 1 {name=l86 lab=LATCH}
T {seven latch clocks, about 0.2 pf} 1670 1240 0 0 0.2 0.2 {}
