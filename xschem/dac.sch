v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p0 lab=VINP}
C {ipin.sym} -400 40 0 0 {name=p1 lab=VINN}
C {ipin.sym} -400 80 0 0 {name=p2 lab=VREFP}
C {ipin.sym} -400 120 0 0 {name=p3 lab=VREFN}
C {ipin.sym} -400 160 0 0 {name=p4 lab=VCM}
C {ipin.sym} -400 200 0 0 {name=p5 lab=VCMI}
C {iopin.sym} -400 240 0 0 {name=p6 lab=SUMP}
C {iopin.sym} -400 280 0 0 {name=p7 lab=SUMN}
C {ipin.sym} -400 320 0 0 {name=p8 lab=ELEM_P0}
C {ipin.sym} -400 360 0 0 {name=p9 lab=ELEM_P1}
C {ipin.sym} -400 400 0 0 {name=p10 lab=ELEM_P2}
C {ipin.sym} -400 440 0 0 {name=p11 lab=ELEM_P3}
C {ipin.sym} -400 480 0 0 {name=p12 lab=ELEM_P4}
C {ipin.sym} -400 520 0 0 {name=p13 lab=ELEM_P5}
C {ipin.sym} -400 560 0 0 {name=p14 lab=ELEM_P6}
C {ipin.sym} -400 600 0 0 {name=p15 lab=ELEM_P7}
C {ipin.sym} -400 640 0 0 {name=p16 lab=ELEM_N0}
C {ipin.sym} -400 680 0 0 {name=p17 lab=ELEM_N1}
C {ipin.sym} -400 720 0 0 {name=p18 lab=ELEM_N2}
C {ipin.sym} -400 760 0 0 {name=p19 lab=ELEM_N3}
C {ipin.sym} -400 800 0 0 {name=p20 lab=ELEM_N4}
C {ipin.sym} -400 840 0 0 {name=p21 lab=ELEM_N5}
C {ipin.sym} -400 880 0 0 {name=p22 lab=ELEM_N6}
C {ipin.sym} -400 920 0 0 {name=p23 lab=ELEM_N7}
C {ipin.sym} -400 960 0 0 {name=p24 lab=CAL_SHORT}
C {ipin.sym} -400 1000 0 0 {name=p25 lab=PHI1}
C {ipin.sym} -400 1040 0 0 {name=p26 lab=PHI1_B}
C {ipin.sym} -400 1080 0 0 {name=p27 lab=PHI1E}
C {ipin.sym} -400 1120 0 0 {name=p28 lab=PHI1E_B}
C {ipin.sym} -400 1160 0 0 {name=p29 lab=PHI2}
C {ipin.sym} -400 1200 0 0 {name=p30 lab=PHI2_B}
C {ipin.sym} -400 1240 0 0 {name=p31 lab=PHI2E}
C {ipin.sym} -400 1280 0 0 {name=p32 lab=PHI2E_B}
C {iopin.sym} -400 1320 0 0 {name=p33 lab=VDD}
C {iopin.sym} -400 1360 0 0 {name=p34 lab=VSS}
T {phase gating, one set a dac} 0 -250 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MPON1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -150 0 0 {name=l1 lab=PHI1_B}
C {lab_pin.sym} 20 -120 0 1 {name=l2 lab=PHON}
C {lab_pin.sym} 20 -180 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 20 -150 0 1 {name=l4 lab=VDD}
T {nand: either phase on} 50 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -80 0 0 {name=MPON2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 -80 0 0 {name=l5 lab=PHI2_B}
C {lab_pin.sym} 20 -50 0 1 {name=l6 lab=PHON}
C {lab_pin.sym} 20 -110 0 1 {name=l7 lab=VDD}
C {lab_pin.sym} 20 -80 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -150 0 0 {name=MNON1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -150 0 0 {name=l9 lab=PHI1_B}
C {lab_pin.sym} 220 -180 0 1 {name=l10 lab=PHON}
C {lab_pin.sym} 220 -120 0 1 {name=l11 lab=XON}
C {lab_pin.sym} 220 -150 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 -80 0 0 {name=MNON2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 -80 0 0 {name=l13 lab=PHI2_B}
C {lab_pin.sym} 220 -110 0 1 {name=l14 lab=XON}
C {lab_pin.sym} 220 -50 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 220 -80 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 -150 0 0 {name=MCALB1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -150 0 0 {name=l17 lab=CAL_SHORT}
C {lab_pin.sym} 420 -120 0 1 {name=l18 lab=CAL_B}
C {lab_pin.sym} 420 -180 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 420 -150 0 1 {name=l20 lab=VDD}
T {inverter} 450 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 -80 0 0 {name=MCALB2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 -80 0 0 {name=l21 lab=CAL_SHORT}
C {lab_pin.sym} 420 -110 0 1 {name=l22 lab=CAL_B}
C {lab_pin.sym} 420 -50 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -80 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=MCP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -150 0 0 {name=l25 lab=CAL_B}
C {lab_pin.sym} 620 -120 0 1 {name=l26 lab=XCP}
C {lab_pin.sym} 620 -180 0 1 {name=l27 lab=VDD}
C {lab_pin.sym} 620 -150 0 1 {name=l28 lab=VDD}
T {nor: cal and phi1} 650 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -80 0 0 {name=MCP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 580 -80 0 0 {name=l29 lab=PHI1_B}
C {lab_pin.sym} 620 -50 0 1 {name=l30 lab=CALPH1}
C {lab_pin.sym} 620 -110 0 1 {name=l31 lab=XCP}
C {lab_pin.sym} 620 -80 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 800 -150 0 0 {name=MCP3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -150 0 0 {name=l33 lab=CAL_B}
C {lab_pin.sym} 820 -180 0 1 {name=l34 lab=CALPH1}
C {lab_pin.sym} 820 -120 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 820 -150 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 800 -80 0 0 {name=MCP4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 780 -80 0 0 {name=l37 lab=PHI1_B}
C {lab_pin.sym} 820 -110 0 1 {name=l38 lab=CALPH1}
C {lab_pin.sym} 820 -50 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 820 -80 0 1 {name=l40 lab=VSS}
T {element logic, one set an element (instance k of each vector serves element k)} 0 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 100 0 0 {name=MRP1[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 100 0 0 {name=l41 lab=PHI2}
C {lab_pin.sym} 20 130 0 1 {name=l42 lab=SPB7,SPB6,SPB5,SPB4,SPB3,SPB2,SPB1,SPB0}
C {lab_pin.sym} 20 70 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 20 100 0 1 {name=l44 lab=VDD}
T {nand: phi2 and elem_p, minimum size} 50 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 170 0 0 {name=MRP2[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 170 0 0 {name=l45 lab=ELEM_P7,ELEM_P6,ELEM_P5,ELEM_P4,ELEM_P3,ELEM_P2,ELEM_P1,ELEM_P0}
C {lab_pin.sym} 20 200 0 1 {name=l46 lab=SPB7,SPB6,SPB5,SPB4,SPB3,SPB2,SPB1,SPB0}
C {lab_pin.sym} 20 140 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 20 170 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 100 0 0 {name=MRP3[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 100 0 0 {name=l49 lab=PHI2}
C {lab_pin.sym} 220 70 0 1 {name=l50 lab=SPB7,SPB6,SPB5,SPB4,SPB3,SPB2,SPB1,SPB0}
C {lab_pin.sym} 220 130 0 1 {name=l51 lab=XRP7,XRP6,XRP5,XRP4,XRP3,XRP2,XRP1,XRP0}
C {lab_pin.sym} 220 100 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 170 0 0 {name=MRP4[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 170 0 0 {name=l53 lab=ELEM_P7,ELEM_P6,ELEM_P5,ELEM_P4,ELEM_P3,ELEM_P2,ELEM_P1,ELEM_P0}
C {lab_pin.sym} 220 140 0 1 {name=l54 lab=XRP7,XRP6,XRP5,XRP4,XRP3,XRP2,XRP1,XRP0}
C {lab_pin.sym} 220 200 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 220 170 0 1 {name=l56 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 100 0 0 {name=MRP5[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 100 0 0 {name=l57 lab=SPB7,SPB6,SPB5,SPB4,SPB3,SPB2,SPB1,SPB0}
C {lab_pin.sym} 420 130 0 1 {name=l58 lab=SP7,SP6,SP5,SP4,SP3,SP2,SP1,SP0}
C {lab_pin.sym} 420 70 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 420 100 0 1 {name=l60 lab=VDD}
T {inverter} 450 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 170 0 0 {name=MRP6[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 170 0 0 {name=l61 lab=SPB7,SPB6,SPB5,SPB4,SPB3,SPB2,SPB1,SPB0}
C {lab_pin.sym} 420 140 0 1 {name=l62 lab=SP7,SP6,SP5,SP4,SP3,SP2,SP1,SP0}
C {lab_pin.sym} 420 200 0 1 {name=l63 lab=VSS}
C {lab_pin.sym} 420 170 0 1 {name=l64 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 300 0 0 {name=MRN1[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 300 0 0 {name=l65 lab=PHI2}
C {lab_pin.sym} 20 330 0 1 {name=l66 lab=SNB7,SNB6,SNB5,SNB4,SNB3,SNB2,SNB1,SNB0}
C {lab_pin.sym} 20 270 0 1 {name=l67 lab=VDD}
C {lab_pin.sym} 20 300 0 1 {name=l68 lab=VDD}
T {nand: phi2 and elem_n} 50 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 370 0 0 {name=MRN2[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 370 0 0 {name=l69 lab=ELEM_N7,ELEM_N6,ELEM_N5,ELEM_N4,ELEM_N3,ELEM_N2,ELEM_N1,ELEM_N0}
C {lab_pin.sym} 20 400 0 1 {name=l70 lab=SNB7,SNB6,SNB5,SNB4,SNB3,SNB2,SNB1,SNB0}
C {lab_pin.sym} 20 340 0 1 {name=l71 lab=VDD}
C {lab_pin.sym} 20 370 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 300 0 0 {name=MRN3[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 300 0 0 {name=l73 lab=PHI2}
C {lab_pin.sym} 220 270 0 1 {name=l74 lab=SNB7,SNB6,SNB5,SNB4,SNB3,SNB2,SNB1,SNB0}
C {lab_pin.sym} 220 330 0 1 {name=l75 lab=XRN7,XRN6,XRN5,XRN4,XRN3,XRN2,XRN1,XRN0}
C {lab_pin.sym} 220 300 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 370 0 0 {name=MRN4[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 370 0 0 {name=l77 lab=ELEM_N7,ELEM_N6,ELEM_N5,ELEM_N4,ELEM_N3,ELEM_N2,ELEM_N1,ELEM_N0}
C {lab_pin.sym} 220 340 0 1 {name=l78 lab=XRN7,XRN6,XRN5,XRN4,XRN3,XRN2,XRN1,XRN0}
C {lab_pin.sym} 220 400 0 1 {name=l79 lab=VSS}
C {lab_pin.sym} 220 370 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=MRN5[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 300 0 0 {name=l81 lab=SNB7,SNB6,SNB5,SNB4,SNB3,SNB2,SNB1,SNB0}
C {lab_pin.sym} 420 330 0 1 {name=l82 lab=SN7,SN6,SN5,SN4,SN3,SN2,SN1,SN0}
C {lab_pin.sym} 420 270 0 1 {name=l83 lab=VDD}
C {lab_pin.sym} 420 300 0 1 {name=l84 lab=VDD}
T {inverter} 450 290 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 370 0 0 {name=MRN6[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 370 0 0 {name=l85 lab=SNB7,SNB6,SNB5,SNB4,SNB3,SNB2,SNB1,SNB0}
C {lab_pin.sym} 420 340 0 1 {name=l86 lab=SN7,SN6,SN5,SN4,SN3,SN2,SN1,SN0}
C {lab_pin.sym} 420 400 0 1 {name=l87 lab=VSS}
C {lab_pin.sym} 420 370 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 500 0 0 {name=MPK1[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 500 0 0 {name=l89 lab=ELEM_P7,ELEM_P6,ELEM_P5,ELEM_P4,ELEM_P3,ELEM_P2,ELEM_P1,ELEM_P0}
C {lab_pin.sym} 20 530 0 1 {name=l90 lab=XPK7,XPK6,XPK5,XPK4,XPK3,XPK2,XPK1,XPK0}
C {lab_pin.sym} 20 470 0 1 {name=l91 lab=VDD}
C {lab_pin.sym} 20 500 0 1 {name=l92 lab=VDD}
T {nor: parked when neither drive is set} 50 490 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 570 0 0 {name=MPK2[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 570 0 0 {name=l93 lab=ELEM_N7,ELEM_N6,ELEM_N5,ELEM_N4,ELEM_N3,ELEM_N2,ELEM_N1,ELEM_N0}
C {lab_pin.sym} 20 600 0 1 {name=l94 lab=PARK7,PARK6,PARK5,PARK4,PARK3,PARK2,PARK1,PARK0}
C {lab_pin.sym} 20 540 0 1 {name=l95 lab=XPK7,XPK6,XPK5,XPK4,XPK3,XPK2,XPK1,XPK0}
C {lab_pin.sym} 20 570 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 500 0 0 {name=MPK3[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 500 0 0 {name=l97 lab=ELEM_P7,ELEM_P6,ELEM_P5,ELEM_P4,ELEM_P3,ELEM_P2,ELEM_P1,ELEM_P0}
C {lab_pin.sym} 220 470 0 1 {name=l98 lab=PARK7,PARK6,PARK5,PARK4,PARK3,PARK2,PARK1,PARK0}
C {lab_pin.sym} 220 530 0 1 {name=l99 lab=VSS}
C {lab_pin.sym} 220 500 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 570 0 0 {name=MPK4[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 570 0 0 {name=l101 lab=ELEM_N7,ELEM_N6,ELEM_N5,ELEM_N4,ELEM_N3,ELEM_N2,ELEM_N1,ELEM_N0}
C {lab_pin.sym} 220 540 0 1 {name=l102 lab=PARK7,PARK6,PARK5,PARK4,PARK3,PARK2,PARK1,PARK0}
C {lab_pin.sym} 220 600 0 1 {name=l103 lab=VSS}
C {lab_pin.sym} 220 570 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 700 0 0 {name=MSI1[7:0] L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 700 0 0 {name=l105 lab=PHI1_B}
C {lab_pin.sym} 20 730 0 1 {name=l106 lab=XSI17,XSI16,XSI15,XSI14,XSI13,XSI12,XSI11,XSI10}
C {lab_pin.sym} 20 670 0 1 {name=l107 lab=VDD}
C {lab_pin.sym} 20 700 0 1 {name=l108 lab=VDD}
T {nor3: sample the input in phi1 unless parked or shorted, wider for the series stack} 50 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 770 0 0 {name=MSI2[7:0] L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 770 0 0 {name=l109 lab=PARK7,PARK6,PARK5,PARK4,PARK3,PARK2,PARK1,PARK0}
C {lab_pin.sym} 20 800 0 1 {name=l110 lab=XSI27,XSI26,XSI25,XSI24,XSI23,XSI22,XSI21,XSI20}
C {lab_pin.sym} 20 740 0 1 {name=l111 lab=XSI17,XSI16,XSI15,XSI14,XSI13,XSI12,XSI11,XSI10}
C {lab_pin.sym} 20 770 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 840 0 0 {name=MSI3[7:0] L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 840 0 0 {name=l113 lab=CAL_SHORT}
C {lab_pin.sym} 20 870 0 1 {name=l114 lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
C {lab_pin.sym} 20 810 0 1 {name=l115 lab=XSI27,XSI26,XSI25,XSI24,XSI23,XSI22,XSI21,XSI20}
C {lab_pin.sym} 20 840 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 700 0 0 {name=MSI4[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 700 0 0 {name=l117 lab=PHI1_B}
C {lab_pin.sym} 220 670 0 1 {name=l118 lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
C {lab_pin.sym} 220 730 0 1 {name=l119 lab=VSS}
C {lab_pin.sym} 220 700 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 770 0 0 {name=MSI5[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 770 0 0 {name=l121 lab=PARK7,PARK6,PARK5,PARK4,PARK3,PARK2,PARK1,PARK0}
C {lab_pin.sym} 220 740 0 1 {name=l122 lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
C {lab_pin.sym} 220 800 0 1 {name=l123 lab=VSS}
C {lab_pin.sym} 220 770 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 840 0 0 {name=MSI6[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 840 0 0 {name=l125 lab=CAL_SHORT}
C {lab_pin.sym} 220 810 0 1 {name=l126 lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
C {lab_pin.sym} 220 870 0 1 {name=l127 lab=VSS}
C {lab_pin.sym} 220 840 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 700 0 0 {name=MSI7[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 700 0 0 {name=l129 lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
C {lab_pin.sym} 420 730 0 1 {name=l130 lab=SINB7,SINB6,SINB5,SINB4,SINB3,SINB2,SINB1,SINB0}
C {lab_pin.sym} 420 670 0 1 {name=l131 lab=VDD}
C {lab_pin.sym} 420 700 0 1 {name=l132 lab=VDD}
T {inverter} 450 690 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 770 0 0 {name=MSI8[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 770 0 0 {name=l133 lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
C {lab_pin.sym} 420 740 0 1 {name=l134 lab=SINB7,SINB6,SINB5,SINB4,SINB3,SINB2,SINB1,SINB0}
C {lab_pin.sym} 420 800 0 1 {name=l135 lab=VSS}
C {lab_pin.sym} 420 770 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MCM1[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1000 0 0 {name=l137 lab=PARK7,PARK6,PARK5,PARK4,PARK3,PARK2,PARK1,PARK0}
C {lab_pin.sym} 20 1030 0 1 {name=l138 lab=XCM7,XCM6,XCM5,XCM4,XCM3,XCM2,XCM1,XCM0}
C {lab_pin.sym} 20 970 0 1 {name=l139 lab=VDD}
C {lab_pin.sym} 20 1000 0 1 {name=l140 lab=VDD}
T {aoi21: to vcm when parked in either phase, or in phi1 while shorted} 50 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1070 0 0 {name=MCM2[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1070 0 0 {name=l141 lab=PHON}
C {lab_pin.sym} 20 1100 0 1 {name=l142 lab=XCM7,XCM6,XCM5,XCM4,XCM3,XCM2,XCM1,XCM0}
C {lab_pin.sym} 20 1040 0 1 {name=l143 lab=VDD}
C {lab_pin.sym} 20 1070 0 1 {name=l144 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 0 1140 0 0 {name=MCM3[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -20 1140 0 0 {name=l145 lab=CALPH1}
C {lab_pin.sym} 20 1170 0 1 {name=l146 lab=SCMB7,SCMB6,SCMB5,SCMB4,SCMB3,SCMB2,SCMB1,SCMB0}
C {lab_pin.sym} 20 1110 0 1 {name=l147 lab=XCM7,XCM6,XCM5,XCM4,XCM3,XCM2,XCM1,XCM0}
C {lab_pin.sym} 20 1140 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 1000 0 0 {name=MCM4[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1000 0 0 {name=l149 lab=PARK7,PARK6,PARK5,PARK4,PARK3,PARK2,PARK1,PARK0}
C {lab_pin.sym} 220 970 0 1 {name=l150 lab=SCMB7,SCMB6,SCMB5,SCMB4,SCMB3,SCMB2,SCMB1,SCMB0}
C {lab_pin.sym} 220 1030 0 1 {name=l151 lab=XCN7,XCN6,XCN5,XCN4,XCN3,XCN2,XCN1,XCN0}
C {lab_pin.sym} 220 1000 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1070 0 0 {name=MCM5[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1070 0 0 {name=l153 lab=PHON}
C {lab_pin.sym} 220 1040 0 1 {name=l154 lab=XCN7,XCN6,XCN5,XCN4,XCN3,XCN2,XCN1,XCN0}
C {lab_pin.sym} 220 1100 0 1 {name=l155 lab=VSS}
C {lab_pin.sym} 220 1070 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 200 1140 0 0 {name=MCM6[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 180 1140 0 0 {name=l157 lab=CALPH1}
C {lab_pin.sym} 220 1110 0 1 {name=l158 lab=SCMB7,SCMB6,SCMB5,SCMB4,SCMB3,SCMB2,SCMB1,SCMB0}
C {lab_pin.sym} 220 1170 0 1 {name=l159 lab=VSS}
C {lab_pin.sym} 220 1140 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 400 1000 0 0 {name=MCM7[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1000 0 0 {name=l161 lab=SCMB7,SCMB6,SCMB5,SCMB4,SCMB3,SCMB2,SCMB1,SCMB0}
C {lab_pin.sym} 420 1030 0 1 {name=l162 lab=SCM7,SCM6,SCM5,SCM4,SCM3,SCM2,SCM1,SCM0}
C {lab_pin.sym} 420 970 0 1 {name=l163 lab=VDD}
C {lab_pin.sym} 420 1000 0 1 {name=l164 lab=VDD}
T {inverter} 450 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1070 0 0 {name=MCM8[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 380 1070 0 0 {name=l165 lab=SCMB7,SCMB6,SCMB5,SCMB4,SCMB3,SCMB2,SCMB1,SCMB0}
C {lab_pin.sym} 420 1040 0 1 {name=l166 lab=SCM7,SCM6,SCM5,SCM4,SCM3,SCM2,SCM1,SCM0}
C {lab_pin.sym} 420 1100 0 1 {name=l167 lab=VSS}
C {lab_pin.sym} 420 1070 0 1 {name=l168 lab=VSS}
T {bottom-plate switches, p side} 700 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 100 0 0 {name=MIP1[7:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 100 0 0 {name=l169 lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
C {lab_pin.sym} 720 70 0 1 {name=l170 lab=BOTP7,BOTP6,BOTP5,BOTP4,BOTP3,BOTP2,BOTP1,BOTP0}
C {lab_pin.sym} 720 130 0 1 {name=l171 lab=VINP}
C {lab_pin.sym} 720 100 0 1 {name=l172 lab=VSS}
T {input gate: the 1 kohm source dominates, 0.5 to 1.3 v needs both halves} 750 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 170 0 0 {name=MIP2[7:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 170 0 0 {name=l173 lab=SINB7,SINB6,SINB5,SINB4,SINB3,SINB2,SINB1,SINB0}
C {lab_pin.sym} 720 200 0 1 {name=l174 lab=BOTP7,BOTP6,BOTP5,BOTP4,BOTP3,BOTP2,BOTP1,BOTP0}
C {lab_pin.sym} 720 140 0 1 {name=l175 lab=VINP}
C {lab_pin.sym} 720 170 0 1 {name=l176 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 700 250 0 0 {name=MCP5[7:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 250 0 0 {name=l177 lab=SCM7,SCM6,SCM5,SCM4,SCM3,SCM2,SCM1,SCM0}
C {lab_pin.sym} 720 220 0 1 {name=l178 lab=BOTP7,BOTP6,BOTP5,BOTP4,BOTP3,BOTP2,BOTP1,BOTP0}
C {lab_pin.sym} 720 280 0 1 {name=l179 lab=VCM}
C {lab_pin.sym} 720 250 0 1 {name=l180 lab=VSS}
T {vcm gate, mid-rail needs both halves at ss} 750 240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 320 0 0 {name=MCP6[7:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 320 0 0 {name=l181 lab=SCMB7,SCMB6,SCMB5,SCMB4,SCMB3,SCMB2,SCMB1,SCMB0}
C {lab_pin.sym} 720 350 0 1 {name=l182 lab=BOTP7,BOTP6,BOTP5,BOTP4,BOTP3,BOTP2,BOTP1,BOTP0}
C {lab_pin.sym} 720 290 0 1 {name=l183 lab=VCM}
C {lab_pin.sym} 720 320 0 1 {name=l184 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 400 0 0 {name=MFP1[7:0] L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 400 0 0 {name=l185 lab=SPB7,SPB6,SPB5,SPB4,SPB3,SPB2,SPB1,SPB0}
C {lab_pin.sym} 720 430 0 1 {name=l186 lab=BOTP7,BOTP6,BOTP5,BOTP4,BOTP3,BOTP2,BOTP1,BOTP0}
C {lab_pin.sym} 720 370 0 1 {name=l187 lab=VREFP}
C {lab_pin.sym} 720 400 0 1 {name=l188 lab=VDD}
T {vrefp by pmos alone, 1.3 v gives it 1.3 v of drive} 750 390 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 470 0 0 {name=MFP2[7:0] L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 470 0 0 {name=l189 lab=SN7,SN6,SN5,SN4,SN3,SN2,SN1,SN0}
C {lab_pin.sym} 720 440 0 1 {name=l190 lab=BOTP7,BOTP6,BOTP5,BOTP4,BOTP3,BOTP2,BOTP1,BOTP0}
C {lab_pin.sym} 720 500 0 1 {name=l191 lab=VREFN}
C {lab_pin.sym} 720 470 0 1 {name=l192 lab=VSS}
T {vrefn by nmos alone} 750 460 0 0 0.2 0.2 {}
T {bottom-plate switches, n side (p and n drives swap references)} 1000 20 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 100 0 0 {name=MIN1[7:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 100 0 0 {name=l193 lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
C {lab_pin.sym} 1020 70 0 1 {name=l194 lab=BOTN7,BOTN6,BOTN5,BOTN4,BOTN3,BOTN2,BOTN1,BOTN0}
C {lab_pin.sym} 1020 130 0 1 {name=l195 lab=VINN}
C {lab_pin.sym} 1020 100 0 1 {name=l196 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 170 0 0 {name=MIN2[7:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 170 0 0 {name=l197 lab=SINB7,SINB6,SINB5,SINB4,SINB3,SINB2,SINB1,SINB0}
C {lab_pin.sym} 1020 200 0 1 {name=l198 lab=BOTN7,BOTN6,BOTN5,BOTN4,BOTN3,BOTN2,BOTN1,BOTN0}
C {lab_pin.sym} 1020 140 0 1 {name=l199 lab=VINN}
C {lab_pin.sym} 1020 170 0 1 {name=l200 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 250 0 0 {name=MCN5[7:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 250 0 0 {name=l201 lab=SCM7,SCM6,SCM5,SCM4,SCM3,SCM2,SCM1,SCM0}
C {lab_pin.sym} 1020 220 0 1 {name=l202 lab=BOTN7,BOTN6,BOTN5,BOTN4,BOTN3,BOTN2,BOTN1,BOTN0}
C {lab_pin.sym} 1020 280 0 1 {name=l203 lab=VCM}
C {lab_pin.sym} 1020 250 0 1 {name=l204 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 320 0 0 {name=MCN6[7:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 320 0 0 {name=l205 lab=SCMB7,SCMB6,SCMB5,SCMB4,SCMB3,SCMB2,SCMB1,SCMB0}
C {lab_pin.sym} 1020 350 0 1 {name=l206 lab=BOTN7,BOTN6,BOTN5,BOTN4,BOTN3,BOTN2,BOTN1,BOTN0}
C {lab_pin.sym} 1020 290 0 1 {name=l207 lab=VCM}
C {lab_pin.sym} 1020 320 0 1 {name=l208 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 400 0 0 {name=MFN1[7:0] L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 400 0 0 {name=l209 lab=SNB7,SNB6,SNB5,SNB4,SNB3,SNB2,SNB1,SNB0}
C {lab_pin.sym} 1020 430 0 1 {name=l210 lab=BOTN7,BOTN6,BOTN5,BOTN4,BOTN3,BOTN2,BOTN1,BOTN0}
C {lab_pin.sym} 1020 370 0 1 {name=l211 lab=VREFP}
C {lab_pin.sym} 1020 400 0 1 {name=l212 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 470 0 0 {name=MFN2[7:0] L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 470 0 0 {name=l213 lab=SP7,SP6,SP5,SP4,SP3,SP2,SP1,SP0}
C {lab_pin.sym} 1020 440 0 1 {name=l214 lab=BOTN7,BOTN6,BOTN5,BOTN4,BOTN3,BOTN2,BOTN1,BOTN0}
C {lab_pin.sym} 1020 500 0 1 {name=l215 lab=VREFN}
C {lab_pin.sym} 1020 470 0 1 {name=l216 lab=VSS}
T {unit capacitors: two 100 ff half units an element and side, each its own instance so that each draws its own mismatch. 6.92 um square gives 100 ff with the kit's 0.15 um edge growth} 700 580 0 0 0.3 0.3 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 680 0 0 {name=CPA[7:0] W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 700 650 0 1 {name=l217 lab=TOPP}
C {lab_pin.sym} 700 710 0 1 {name=l218 lab=BOTP7,BOTP6,BOTP5,BOTP4,BOTP3,BOTP2,BOTP1,BOTP0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 680 0 0 {name=CPB[7:0] W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 800 650 0 1 {name=l219 lab=TOPP}
C {lab_pin.sym} 800 710 0 1 {name=l220 lab=BOTP7,BOTP6,BOTP5,BOTP4,BOTP3,BOTP2,BOTP1,BOTP0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 680 0 0 {name=CNA[7:0] W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1000 650 0 1 {name=l221 lab=TOPN}
C {lab_pin.sym} 1000 710 0 1 {name=l222 lab=BOTN7,BOTN6,BOTN5,BOTN4,BOTN3,BOTN2,BOTN1,BOTN0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1100 680 0 0 {name=CNB[7:0] W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {lab_pin.sym} 1100 650 0 1 {name=l223 lab=TOPN}
C {lab_pin.sym} 1100 710 0 1 {name=l224 lab=BOTN7,BOTN6,BOTN5,BOTN4,BOTN3,BOTN2,BOTN1,BOTN0}
T {top-plate switches: the summing node sits near vcmi, so nmos alone} 700 800 0 0 0.3 0.3 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 900 0 0 {name=MTP1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 900 0 0 {name=l225 lab=PHI1E}
C {lab_pin.sym} 720 870 0 1 {name=l226 lab=TOPP}
C {lab_pin.sym} 720 930 0 1 {name=l227 lab=VCMI}
C {lab_pin.sym} 720 900 0 1 {name=l228 lab=VSS}
T {phi1e to vcmi, opens first for bottom-plate sampling} 750 890 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 700 1000 0 0 {name=MTP2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 680 1000 0 0 {name=l229 lab=PHI2E}
C {lab_pin.sym} 720 970 0 1 {name=l230 lab=TOPP}
C {lab_pin.sym} 720 1030 0 1 {name=l231 lab=SUMP}
C {lab_pin.sym} 720 1000 0 1 {name=l232 lab=VSS}
T {phi2e to the summing node} 750 990 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 900 0 0 {name=MTN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 900 0 0 {name=l233 lab=PHI1E}
C {lab_pin.sym} 1020 870 0 1 {name=l234 lab=TOPN}
C {lab_pin.sym} 1020 930 0 1 {name=l235 lab=VCMI}
C {lab_pin.sym} 1020 900 0 1 {name=l236 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1000 1000 0 0 {name=MTN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 980 1000 0 0 {name=l237 lab=PHI2E}
C {lab_pin.sym} 1020 970 0 1 {name=l238 lab=TOPN}
C {lab_pin.sym} 1020 1030 0 1 {name=l239 lab=SUMN}
C {lab_pin.sym} 1020 1000 0 1 {name=l240 lab=VSS}
