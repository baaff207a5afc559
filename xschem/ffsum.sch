v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=VINP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=VINN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=I1P}
C {ipin.sym} -400 120 0 0 {name=p4 lab=I1N}
C {ipin.sym} -400 160 0 0 {name=p5 lab=I2P}
C {ipin.sym} -400 200 0 0 {name=p6 lab=I2N}
C {ipin.sym} -400 240 0 0 {name=p7 lab=VCM}
C {ipin.sym} -400 280 0 0 {name=p8 lab=CAL_SHORT}
C {ipin.sym} -400 320 0 0 {name=p9 lab=PHI1}
C {ipin.sym} -400 360 0 0 {name=p10 lab=PHI1_B}
C {ipin.sym} -400 400 0 0 {name=p11 lab=PHI2}
C {ipin.sym} -400 440 0 0 {name=p12 lab=PHI2_B}
C {ipin.sym} -400 480 0 0 {name=p13 lab=PHI2E}
C {ipin.sym} -400 520 0 0 {name=p14 lab=PHI2E_B}
C {opin.sym} -400 560 0 0 {name=p15 lab=SUMP}
C {opin.sym} -400 600 0 0 {name=p16 lab=SUMN}
C {iopin.sym} -400 640 0 0 {name=p17 lab=VDD}
C {iopin.sym} -400 680 0 0 {name=p18 lab=VSS}
C {sky130_stdcells/inv_1.sym} 0 0 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} -40 0 0 0 {name=l19 lab=CAL_SHORT}
C {lab_pin.sym} 40 0 0 1 {name=l20 lab=calb}
T {input path enable} 70 40 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 400 0 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 340 -20 0 0 {name=l21 lab=PHI1}
C {lab_pin.sym} 340 20 0 0 {name=l22 lab=calb}
C {lab_pin.sym} 460 0 0 1 {name=l23 lab=uinb}
T {input in phi1 unless shorted} 470 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 0 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 760 0 0 0 {name=l24 lab=uinb}
C {lab_pin.sym} 840 0 0 1 {name=l25 lab=uin}
T {complement for the input switches} 870 40 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1200 0 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1140 -20 0 0 {name=l26 lab=PHI1}
C {lab_pin.sym} 1140 20 0 0 {name=l27 lab=CAL_SHORT}
C {lab_pin.sym} 1260 0 0 1 {name=l28 lab=ucal}
T {vcm in phi1 while shorted} 1270 40 0 0 0.2 0.2 {}
C {sky130_stdcells/nand2_1.sym} 1600 0 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1540 -20 0 0 {name=l29 lab=ucal}
C {lab_pin.sym} 1540 20 0 0 {name=l30 lab=PHI2_B}
C {lab_pin.sym} 1660 0 0 1 {name=l31 lab=ucm}
T {vcm in phi2, or in phi1 while shorted} 1670 40 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 2000 0 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1960 0 0 0 {name=l32 lab=ucm}
C {lab_pin.sym} 2040 0 0 1 {name=l33 lab=ucmb}
T {complement for the vcm switches} 2070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 300 0 0 {name=CUP model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 270 0 0 {name=l34 lab=SUMP}
C {lab_pin.sym} 0 330 0 0 {name=l35 lab=bup}
T {u weight 1, one unit, 12.0 um square is about 0.29 pf, large against the latch inputs} 70 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 300 0 0 {name=CAP model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 270 0 0 {name=l36 lab=SUMP}
C {lab_pin.sym} 400 330 0 0 {name=l37 lab=b1ap}
T {i1 weight 2, first unit} 470 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 300 0 0 {name=CBP model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 270 0 0 {name=l38 lab=SUMP}
C {lab_pin.sym} 800 330 0 0 {name=l39 lab=b1bp}
T {i1 weight 2, second unit} 870 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 300 0 0 {name=CCP model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 270 0 0 {name=l40 lab=SUMP}
C {lab_pin.sym} 1200 330 0 0 {name=l41 lab=b2p}
T {i2 weight 1} 1270 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 300 0 0 {name=MUPn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 270 0 1 {name=l42 lab=bup}
C {lab_pin.sym} 1580 300 0 0 {name=l43 lab=uin}
C {lab_pin.sym} 1620 330 0 1 {name=l44 lab=VINP}
C {lab_pin.sym} 1620 300 0 1 {name=l45 lab=VSS}
T {input to the u unit in phi1} 1670 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=MUPp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l46 lab=bup}
C {lab_pin.sym} 1980 300 0 0 {name=l47 lab=uinb}
C {lab_pin.sym} 2020 270 0 1 {name=l48 lab=VINP}
C {lab_pin.sym} 2020 300 0 1 {name=l49 lab=VDD}
T {pmos half of mup} 2070 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MVPn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 570 0 1 {name=l50 lab=bup}
C {lab_pin.sym} -20 600 0 0 {name=l51 lab=ucm}
C {lab_pin.sym} 20 630 0 1 {name=l52 lab=VCM}
C {lab_pin.sym} 20 600 0 1 {name=l53 lab=VSS}
T {u unit to vcm in phi2, and in phi1 while shorted} 70 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 600 0 0 {name=MVPp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 630 0 1 {name=l54 lab=bup}
C {lab_pin.sym} 380 600 0 0 {name=l55 lab=ucmb}
C {lab_pin.sym} 420 570 0 1 {name=l56 lab=VCM}
C {lab_pin.sym} 420 600 0 1 {name=l57 lab=VDD}
T {pmos half of mvp} 470 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MSP0n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 1 {name=l58 lab=b1ap}
C {lab_pin.sym} 780 600 0 0 {name=l59 lab=PHI1}
C {lab_pin.sym} 820 630 0 1 {name=l60 lab=I1P}
C {lab_pin.sym} 820 600 0 1 {name=l61 lab=VSS}
T {state to its unit in phi1} 870 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MSP0p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 630 0 1 {name=l62 lab=b1ap}
C {lab_pin.sym} 1180 600 0 0 {name=l63 lab=PHI1_B}
C {lab_pin.sym} 1220 570 0 1 {name=l64 lab=I1P}
C {lab_pin.sym} 1220 600 0 1 {name=l65 lab=VDD}
T {pmos half of msp0} 1270 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MRP0n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l66 lab=b1ap}
C {lab_pin.sym} 1580 600 0 0 {name=l67 lab=PHI2}
C {lab_pin.sym} 1620 630 0 1 {name=l68 lab=VCM}
C {lab_pin.sym} 1620 600 0 1 {name=l69 lab=VSS}
T {unit to vcm in phi2} 1670 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 600 0 0 {name=MRP0p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 630 0 1 {name=l70 lab=b1ap}
C {lab_pin.sym} 1980 600 0 0 {name=l71 lab=PHI2_B}
C {lab_pin.sym} 2020 570 0 1 {name=l72 lab=VCM}
C {lab_pin.sym} 2020 600 0 1 {name=l73 lab=VDD}
T {pmos half of mrp0} 2070 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 900 0 0 {name=MSP1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 870 0 1 {name=l74 lab=b1bp}
C {lab_pin.sym} -20 900 0 0 {name=l75 lab=PHI1}
C {lab_pin.sym} 20 930 0 1 {name=l76 lab=I1P}
C {lab_pin.sym} 20 900 0 1 {name=l77 lab=VSS}
T {state to its unit in phi1} 70 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=MSP1p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l78 lab=b1bp}
C {lab_pin.sym} 380 900 0 0 {name=l79 lab=PHI1_B}
C {lab_pin.sym} 420 870 0 1 {name=l80 lab=I1P}
C {lab_pin.sym} 420 900 0 1 {name=l81 lab=VDD}
T {pmos half of msp1} 470 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 900 0 0 {name=MRP1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 870 0 1 {name=l82 lab=b1bp}
C {lab_pin.sym} 780 900 0 0 {name=l83 lab=PHI2}
C {lab_pin.sym} 820 930 0 1 {name=l84 lab=VCM}
C {lab_pin.sym} 820 900 0 1 {name=l85 lab=VSS}
T {unit to vcm in phi2} 870 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=MRP1p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l86 lab=b1bp}
C {lab_pin.sym} 1180 900 0 0 {name=l87 lab=PHI2_B}
C {lab_pin.sym} 1220 870 0 1 {name=l88 lab=VCM}
C {lab_pin.sym} 1220 900 0 1 {name=l89 lab=VDD}
T {pmos half of mrp1} 1270 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 900 0 0 {name=MSP2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 870 0 1 {name=l90 lab=b2p}
C {lab_pin.sym} 1580 900 0 0 {name=l91 lab=PHI1}
C {lab_pin.sym} 1620 930 0 1 {name=l92 lab=I2P}
C {lab_pin.sym} 1620 900 0 1 {name=l93 lab=VSS}
T {state to its unit in phi1} 1670 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=MSP2p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l94 lab=b2p}
C {lab_pin.sym} 1980 900 0 0 {name=l95 lab=PHI1_B}
C {lab_pin.sym} 2020 870 0 1 {name=l96 lab=I2P}
C {lab_pin.sym} 2020 900 0 1 {name=l97 lab=VDD}
T {pmos half of msp2} 2070 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MRP2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 1 {name=l98 lab=b2p}
C {lab_pin.sym} -20 1200 0 0 {name=l99 lab=PHI2}
C {lab_pin.sym} 20 1230 0 1 {name=l100 lab=VCM}
C {lab_pin.sym} 20 1200 0 1 {name=l101 lab=VSS}
T {unit to vcm in phi2} 70 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1200 0 0 {name=MRP2p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1230 0 1 {name=l102 lab=b2p}
C {lab_pin.sym} 380 1200 0 0 {name=l103 lab=PHI2_B}
C {lab_pin.sym} 420 1170 0 1 {name=l104 lab=VCM}
C {lab_pin.sym} 420 1200 0 1 {name=l105 lab=VDD}
T {pmos half of mrp2} 470 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1200 0 0 {name=MTPn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1170 0 1 {name=l106 lab=SUMP}
C {lab_pin.sym} 780 1200 0 0 {name=l107 lab=PHI2E}
C {lab_pin.sym} 820 1230 0 1 {name=l108 lab=VCM}
C {lab_pin.sym} 820 1200 0 1 {name=l109 lab=VSS}
T {top plates to vcm, opens first so its charge does not depend on the signal} 870 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MTPp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1230 0 1 {name=l110 lab=SUMP}
C {lab_pin.sym} 1180 1200 0 0 {name=l111 lab=PHI2E_B}
C {lab_pin.sym} 1220 1170 0 1 {name=l112 lab=VCM}
C {lab_pin.sym} 1220 1200 0 1 {name=l113 lab=VDD}
T {pmos half of mtp} 1270 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 1200 0 0 {name=CUN model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 1170 0 0 {name=l114 lab=SUMN}
C {lab_pin.sym} 1600 1230 0 0 {name=l115 lab=bun}
T {u weight 1, one unit, 12.0 um square is about 0.29 pf, large against the latch inputs} 1670 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 1200 0 0 {name=CAN model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 1170 0 0 {name=l116 lab=SUMN}
C {lab_pin.sym} 2000 1230 0 0 {name=l117 lab=b1an}
T {i1 weight 2, first unit} 2070 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 1500 0 0 {name=CBN model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 1470 0 0 {name=l118 lab=SUMN}
C {lab_pin.sym} 0 1530 0 0 {name=l119 lab=b1bn}
T {i1 weight 2, second unit} 70 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1500 0 0 {name=CCN model=cap_mim_m3_1 W=12.0 L=12.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 1470 0 0 {name=l120 lab=SUMN}
C {lab_pin.sym} 400 1530 0 0 {name=l121 lab=b2n}
T {i2 weight 1} 470 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1500 0 0 {name=MUNn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1470 0 1 {name=l122 lab=bun}
C {lab_pin.sym} 780 1500 0 0 {name=l123 lab=uin}
C {lab_pin.sym} 820 1530 0 1 {name=l124 lab=VINN}
C {lab_pin.sym} 820 1500 0 1 {name=l125 lab=VSS}
T {input to the u unit in phi1} 870 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1500 0 0 {name=MUNp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1530 0 1 {name=l126 lab=bun}
C {lab_pin.sym} 1180 1500 0 0 {name=l127 lab=uinb}
C {lab_pin.sym} 1220 1470 0 1 {name=l128 lab=VINN}
C {lab_pin.sym} 1220 1500 0 1 {name=l129 lab=VDD}
T {pmos half of mun} 1270 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1500 0 0 {name=MVNn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1470 0 1 {name=l130 lab=bun}
C {lab_pin.sym} 1580 1500 0 0 {name=l131 lab=ucm}
C {lab_pin.sym} 1620 1530 0 1 {name=l132 lab=VCM}
C {lab_pin.sym} 1620 1500 0 1 {name=l133 lab=VSS}
T {u unit to vcm in phi2, and in phi1 while shorted} 1670 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1500 0 0 {name=MVNp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1530 0 1 {name=l134 lab=bun}
C {lab_pin.sym} 1980 1500 0 0 {name=l135 lab=ucmb}
C {lab_pin.sym} 2020 1470 0 1 {name=l136 lab=VCM}
C {lab_pin.sym} 2020 1500 0 1 {name=l137 lab=VDD}
T {pmos half of mvn} 2070 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1800 0 0 {name=MSN0n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1770 0 1 {name=l138 lab=b1an}
C {lab_pin.sym} -20 1800 0 0 {name=l139 lab=PHI1}
C {lab_pin.sym} 20 1830 0 1 {name=l140 lab=I1N}
C {lab_pin.sym} 20 1800 0 1 {name=l141 lab=VSS}
T {state to its unit in phi1} 70 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 1800 0 0 {name=MSN0p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1830 0 1 {name=l142 lab=b1an}
C {lab_pin.sym} 380 1800 0 0 {name=l143 lab=PHI1_B}
C {lab_pin.sym} 420 1770 0 1 {name=l144 lab=I1N}
C {lab_pin.sym} 420 1800 0 1 {name=l145 lab=VDD}
T {pmos half of msn0} 470 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1800 0 0 {name=MRN0n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1770 0 1 {name=l146 lab=b1an}
C {lab_pin.sym} 780 1800 0 0 {name=l147 lab=PHI2}
C {lab_pin.sym} 820 1830 0 1 {name=l148 lab=VCM}
C {lab_pin.sym} 820 1800 0 1 {name=l149 lab=VSS}
T {unit to vcm in phi2} 870 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1800 0 0 {name=MRN0p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1830 0 1 {name=l150 lab=b1an}
C {lab_pin.sym} 1180 1800 0 0 {name=l151 lab=PHI2_B}
C {lab_pin.sym} 1220 1770 0 1 {name=l152 lab=VCM}
C {lab_pin.sym} 1220 1800 0 1 {name=l153 lab=VDD}
T {pmos half of mrn0} 1270 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 1800 0 0 {name=MSN1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1770 0 1 {name=l154 lab=b1bn}
C {lab_pin.sym} 1580 1800 0 0 {name=l155 lab=PHI1}
C {lab_pin.sym} 1620 1830 0 1 {name=l156 lab=I1N}
C {lab_pin.sym} 1620 1800 0 1 {name=l157 lab=VSS}
T {state to its unit in phi1} 1670 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 1800 0 0 {name=MSN1p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 1830 0 1 {name=l158 lab=b1bn}
C {lab_pin.sym} 1980 1800 0 0 {name=l159 lab=PHI1_B}
C {lab_pin.sym} 2020 1770 0 1 {name=l160 lab=I1N}
C {lab_pin.sym} 2020 1800 0 1 {name=l161 lab=VDD}
T {pmos half of msn1} 2070 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2100 0 0 {name=MRN1n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2070 0 1 {name=l162 lab=b1bn}
C {lab_pin.sym} -20 2100 0 0 {name=l163 lab=PHI2}
C {lab_pin.sym} 20 2130 0 1 {name=l164 lab=VCM}
C {lab_pin.sym} 20 2100 0 1 {name=l165 lab=VSS}
T {unit to vcm in phi2} 70 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2100 0 0 {name=MRN1p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2130 0 1 {name=l166 lab=b1bn}
C {lab_pin.sym} 380 2100 0 0 {name=l167 lab=PHI2_B}
C {lab_pin.sym} 420 2070 0 1 {name=l168 lab=VCM}
C {lab_pin.sym} 420 2100 0 1 {name=l169 lab=VDD}
T {pmos half of mrn1} 470 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 2100 0 0 {name=MSN2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 2070 0 1 {name=l170 lab=b2n}
C {lab_pin.sym} 780 2100 0 0 {name=l171 lab=PHI1}
C {lab_pin.sym} 820 2130 0 1 {name=l172 lab=I2N}
C {lab_pin.sym} 820 2100 0 1 {name=l173 lab=VSS}
T {state to its unit in phi1} 870 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 2100 0 0 {name=MSN2p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 2130 0 1 {name=l174 lab=b2n}
C {lab_pin.sym} 1180 2100 0 0 {name=l175 lab=PHI1_B}
C {lab_pin.sym} 1220 2070 0 1 {name=l176 lab=I2N}
C {lab_pin.sym} 1220 2100 0 1 {name=l177 lab=VDD}
T {pmos half of msn2} 1270 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 2100 0 0 {name=MRN2n L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 2070 0 1 {name=l178 lab=b2n}
C {lab_pin.sym} 1580 2100 0 0 {name=l179 lab=PHI2}
C {lab_pin.sym} 1620 2130 0 1 {name=l180 lab=VCM}
C {lab_pin.sym} 1620 2100 0 1 {name=l181 lab=VSS}
T {unit to vcm in phi2} 1670 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 2100 0 0 {name=MRN2p L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 2130 0 1 {name=l182 lab=b2n}
C {lab_pin.sym} 1980 2100 0 0 {name=l183 lab=PHI2_B}
C {lab_pin.sym} 2020 2070 0 1 {name=l184 lab=VCM}
C {lab_pin.sym} 2020 2100 0 1 {name=l185 lab=VDD}
T {pmos half of mrn2} 2070 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 2400 0 0 {name=MTNn L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 2370 0 1 {name=l186 lab=SUMN}
C {lab_pin.sym} -20 2400 0 0 {name=l187 lab=PHI2E}
C {lab_pin.sym} 20 2430 0 1 {name=l188 lab=VCM}
C {lab_pin.sym} 20 2400 0 1 {name=l189 lab=VSS}
T {top plates to vcm, opens first so its charge does not depend on the signal} 70 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 2400 0 0 {name=MTNp L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 2430 0 1 {name=l190 lab=SUMN}
C {lab_pin.sym} 380 2400 0 0 {name=l191 lab=PHI2E_B}
C {lab_pin.sym} 420 2370 0 1 {name=l192 lab=VCM}
C {lab_pin.sym} 420 2400 0 1 {name=l193 lab=VDD}
T {pmos half of mtn} 470 2440 0 0 0.2 0.2 {}
