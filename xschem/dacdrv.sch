v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -700 -100 0 0 {name=p1 lab=ELEM_P0}
C {ipin.sym} -700 -60 0 0 {name=p2 lab=ELEM_P1}
C {ipin.sym} -700 -20 0 0 {name=p3 lab=ELEM_P2}
C {ipin.sym} -700 20 0 0 {name=p4 lab=ELEM_P3}
C {ipin.sym} -700 60 0 0 {name=p5 lab=ELEM_P4}
C {ipin.sym} -700 100 0 0 {name=p6 lab=ELEM_P5}
C {ipin.sym} -700 140 0 0 {name=p7 lab=ELEM_P6}
C {ipin.sym} -700 180 0 0 {name=p8 lab=ELEM_P7}
C {ipin.sym} -700 220 0 0 {name=p9 lab=ELEM_N0}
C {ipin.sym} -700 260 0 0 {name=p10 lab=ELEM_N1}
C {ipin.sym} -700 300 0 0 {name=p11 lab=ELEM_N2}
C {ipin.sym} -700 340 0 0 {name=p12 lab=ELEM_N3}
C {ipin.sym} -700 380 0 0 {name=p13 lab=ELEM_N4}
C {ipin.sym} -700 420 0 0 {name=p14 lab=ELEM_N5}
C {ipin.sym} -700 460 0 0 {name=p15 lab=ELEM_N6}
C {ipin.sym} -700 500 0 0 {name=p16 lab=ELEM_N7}
C {ipin.sym} -700 540 0 0 {name=p17 lab=CAL_SHORT}
C {ipin.sym} -700 580 0 0 {name=p18 lab=PHI1_B}
C {ipin.sym} -700 620 0 0 {name=p19 lab=PHI2}
C {ipin.sym} -700 660 0 0 {name=p20 lab=PHI2_B}
C {opin.sym} 2700 -100 0 0 {name=p21 lab=SIN0}
C {opin.sym} 2700 -60 0 0 {name=p22 lab=SIN1}
C {opin.sym} 2700 -20 0 0 {name=p23 lab=SIN2}
C {opin.sym} 2700 20 0 0 {name=p24 lab=SIN3}
C {opin.sym} 2700 60 0 0 {name=p25 lab=SIN4}
C {opin.sym} 2700 100 0 0 {name=p26 lab=SIN5}
C {opin.sym} 2700 140 0 0 {name=p27 lab=SIN6}
C {opin.sym} 2700 180 0 0 {name=p28 lab=SIN7}
C {opin.sym} 2700 220 0 0 {name=p29 lab=SINB0}
C {opin.sym} 2700 260 0 0 {name=p30 lab=SINB1}
C {opin.sym} 2700 300 0 0 {name=p31 lab=SINB2}
C {opin.sym} 2700 340 0 0 {name=p32 lab=SINB3}
C {opin.sym} 2700 380 0 0 {name=p33 lab=SINB4}
C {opin.sym} 2700 420 0 0 {name=p34 lab=SINB5}
C {opin.sym} 2700 460 0 0 {name=p35 lab=SINB6}
C {opin.sym} 2700 500 0 0 {name=p36 lab=SINB7}
C {opin.sym} 2700 540 0 0 {name=p37 lab=SCM0}
C {opin.sym} 2700 580 0 0 {name=p38 lab=SCM1}
C {opin.sym} 2700 620 0 0 {name=p39 lab=SCM2}
C {opin.sym} 2700 660 0 0 {name=p40 lab=SCM3}
C {opin.sym} 2700 700 0 0 {name=p41 lab=SCM4}
C {opin.sym} 2700 740 0 0 {name=p42 lab=SCM5}
C {opin.sym} 2700 780 0 0 {name=p43 lab=SCM6}
C {opin.sym} 2700 820 0 0 {name=p44 lab=SCM7}
C {opin.sym} 2700 860 0 0 {name=p45 lab=SCMB0}
C {opin.sym} 2700 900 0 0 {name=p46 lab=SCMB1}
C {opin.sym} 2700 940 0 0 {name=p47 lab=SCMB2}
C {opin.sym} 2700 980 0 0 {name=p48 lab=SCMB3}
C {opin.sym} 2700 1020 0 0 {name=p49 lab=SCMB4}
C {opin.sym} 2700 1060 0 0 {name=p50 lab=SCMB5}
C {opin.sym} 2700 1100 0 0 {name=p51 lab=SCMB6}
C {opin.sym} 2700 1140 0 0 {name=p52 lab=SCMB7}
C {opin.sym} 2900 -100 0 0 {name=p53 lab=SP0}
C {opin.sym} 2900 -60 0 0 {name=p54 lab=SP1}
C {opin.sym} 2900 -20 0 0 {name=p55 lab=SP2}
C {opin.sym} 2900 20 0 0 {name=p56 lab=SP3}
C {opin.sym} 2900 60 0 0 {name=p57 lab=SP4}
C {opin.sym} 2900 100 0 0 {name=p58 lab=SP5}
C {opin.sym} 2900 140 0 0 {name=p59 lab=SP6}
C {opin.sym} 2900 180 0 0 {name=p60 lab=SP7}
C {opin.sym} 2900 220 0 0 {name=p61 lab=SPB0}
C {opin.sym} 2900 260 0 0 {name=p62 lab=SPB1}
C {opin.sym} 2900 300 0 0 {name=p63 lab=SPB2}
C {opin.sym} 2900 340 0 0 {name=p64 lab=SPB3}
C {opin.sym} 2900 380 0 0 {name=p65 lab=SPB4}
C {opin.sym} 2900 420 0 0 {name=p66 lab=SPB5}
C {opin.sym} 2900 460 0 0 {name=p67 lab=SPB6}
C {opin.sym} 2900 500 0 0 {name=p68 lab=SPB7}
C {opin.sym} 2900 540 0 0 {name=p69 lab=SN0}
C {opin.sym} 2900 580 0 0 {name=p70 lab=SN1}
C {opin.sym} 2900 620 0 0 {name=p71 lab=SN2}
C {opin.sym} 2900 660 0 0 {name=p72 lab=SN3}
C {opin.sym} 2900 700 0 0 {name=p73 lab=SN4}
C {opin.sym} 2900 740 0 0 {name=p74 lab=SN5}
C {opin.sym} 2900 780 0 0 {name=p75 lab=SN6}
C {opin.sym} 2900 820 0 0 {name=p76 lab=SN7}
C {opin.sym} 2900 860 0 0 {name=p77 lab=SNB0}
C {opin.sym} 2900 900 0 0 {name=p78 lab=SNB1}
C {opin.sym} 2900 940 0 0 {name=p79 lab=SNB2}
C {opin.sym} 2900 980 0 0 {name=p80 lab=SNB3}
C {opin.sym} 2900 1020 0 0 {name=p81 lab=SNB4}
C {opin.sym} 2900 1060 0 0 {name=p82 lab=SNB5}
C {opin.sym} 2900 1100 0 0 {name=p83 lab=SNB6}
C {opin.sym} 2900 1140 0 0 {name=p84 lab=SNB7}
C {iopin.sym} -400 -160 0 0 {name=p85 lab=VDD}
C {iopin.sym} -400 1160 0 0 {name=p86 lab=VSS}
N -400 -160 -350 -160 {lab=VDD}
N -350 -160 -350 0 {lab=VDD}
N -350 0 -350 600 {lab=VDD}
N -400 1160 -300 1160 {lab=VSS}
N -300 1160 -300 1040 {lab=VSS}
N -300 1040 -300 440 {lab=VSS}
N -350 0 900 0 {lab=VDD}
N -300 440 900 440 {lab=VSS}
T {phase gating, shared by the eight elements} -100 -80 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 60 0 0 {name=MPON2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 60 50 60 {lab=}
C {lab_pin.sym} 50 60 0 1 {name=l87 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 60 0 0 {name=MPON1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 120 60 150 60 {lab=}
C {lab_pin.sym} 150 60 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 310 0 0 {name=MNON1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 120 310 150 310 {lab=}
C {lab_pin.sym} 150 310 0 1 {name=l89 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 380 0 0 {name=MNON2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 120 380 150 380 {lab=}
C {lab_pin.sym} 150 380 0 1 {name=l90 lab=VSS}
N 20 30 20 0 {lab=}
N 120 30 120 0 {lab=}
N 20 90 20 250 {lab=PHON}
N 20 250 120 250 {lab=PHON}
N 120 90 120 250 {lab=PHON}
N 120 250 120 280 {lab=PHON}
N 120 340 120 350 {lab=XON}
C {lab_pin.sym} 120 345 0 1 {name=l91 lab=XON}
N 120 410 120 440 {lab=}
N 80 60 80 310 {lab=PHI1_B}
N -60 200 80 200 {lab=PHI1_B}
C {lab_pin.sym} -60 200 0 0 {name=l92 lab=PHI1_B}
N -20 60 -20 380 {lab=PHI2_B}
N -20 380 80 380 {lab=PHI2_B}
N -60 130 -20 130 {lab=PHI2_B}
C {lab_pin.sym} -60 130 0 0 {name=l93 lab=PHI2_B}
N 120 250 200 250 {lab=PHON}
C {lab_pin.sym} 200 250 0 1 {name=l94 lab=PHON}
T {phon: either phase on} -40 470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 360 60 0 0 {name=MCALB1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 380 60 410 60 {lab=}
C {lab_pin.sym} 410 60 0 1 {name=l95 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 360 380 0 0 {name=MCALB2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 380 380 410 380 {lab=}
C {lab_pin.sym} 410 380 0 1 {name=l96 lab=VSS}
N 380 30 380 0 {lab=}
N 380 410 380 440 {lab=}
N 380 90 380 250 {lab=CAL_B}
N 380 250 380 350 {lab=CAL_B}
N 340 60 340 250 {lab=CAL_SHORT}
N 340 250 340 380 {lab=CAL_SHORT}
N 300 250 340 250 {lab=CAL_SHORT}
C {lab_pin.sym} 300 250 0 0 {name=l97 lab=CAL_SHORT}
N 380 250 420 250 {lab=CAL_B}
C {lab_pin.sym} 420 250 0 1 {name=l98 lab=CAL_B}
C {sky130_fd_pr/pfet_01v8.sym} 600 60 0 0 {name=MCP1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 620 60 650 60 {lab=}
C {lab_pin.sym} 650 60 0 1 {name=l99 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 600 130 0 0 {name=MCP2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 620 130 650 130 {lab=}
C {lab_pin.sym} 650 130 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 600 380 0 0 {name=MCP4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 620 380 650 380 {lab=}
C {lab_pin.sym} 650 380 0 1 {name=l101 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 700 380 0 0 {name=MCP3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 720 380 750 380 {lab=}
C {lab_pin.sym} 750 380 0 1 {name=l102 lab=VSS}
N 620 30 620 0 {lab=}
N 620 90 620 100 {lab=XCP}
C {lab_pin.sym} 620 95 0 0 {name=l103 lab=XCP}
N 620 160 620 250 {lab=CALPH1}
N 620 250 620 350 {lab=CALPH1}
N 620 250 720 250 {lab=CALPH1}
N 720 250 720 350 {lab=CALPH1}
N 620 410 620 440 {lab=}
N 720 410 720 440 {lab=}
N 520 60 580 60 {lab=CAL_B}
C {lab_pin.sym} 520 60 0 0 {name=l104 lab=CAL_B}
N 550 60 550 300 {lab=CAL_B}
N 550 300 680 300 {lab=CAL_B}
N 680 300 680 380 {lab=CAL_B}
N 580 130 580 200 {lab=PHI1_B}
N 580 200 580 380 {lab=PHI1_B}
N 520 200 580 200 {lab=PHI1_B}
C {lab_pin.sym} 520 200 0 0 {name=l105 lab=PHI1_B}
N 720 250 760 250 {lab=CALPH1}
C {lab_pin.sym} 760 250 0 1 {name=l106 lab=CALPH1}
T {calph1: phi1 while the input is shorted} 520 470 0 0 0.2 0.2 {}
T {every device minimum size except the nor3 pmos, which are 1.5 times wider for their three-high stack} -100 520 0 0 0.25 0.25 {}
N -350 600 2600 600 {lab=VDD}
N -300 1040 2600 1040 {lab=VSS}
T {element gating, instance k of each vector serves element k} -100 540 0 0 0.3 0.3 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 660 0 0 {name=MRP2[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 20 660 50 660 {lab=}
C {lab_pin.sym} 50 660 0 1 {name=l107 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 100 660 0 0 {name=MRP1[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 120 660 150 660 {lab=}
C {lab_pin.sym} 150 660 0 1 {name=l108 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 100 910 0 0 {name=MRP3[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 120 910 150 910 {lab=}
C {lab_pin.sym} 150 910 0 1 {name=l109 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 100 980 0 0 {name=MRP4[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 120 980 150 980 {lab=}
C {lab_pin.sym} 150 980 0 1 {name=l110 lab=VSS}
N 20 630 20 600 {lab=}
N 120 630 120 600 {lab=}
N 20 690 20 850 {lab=SPB7,SPB6,SPB5,SPB4,SPB3,SPB2,SPB1,SPB0}
N 20 850 120 850 {lab=SPB7,SPB6,SPB5,SPB4,SPB3,SPB2,SPB1,SPB0}
N 120 690 120 850 {lab=SPB7,SPB6,SPB5,SPB4,SPB3,SPB2,SPB1,SPB0}
N 120 850 120 880 {lab=SPB7,SPB6,SPB5,SPB4,SPB3,SPB2,SPB1,SPB0}
N 120 940 120 950 {lab=XRP7,XRP6,XRP5,XRP4,XRP3,XRP2,XRP1,XRP0}
C {lab_pin.sym} 120 945 0 1 {name=l111 lab=XRP7,XRP6,XRP5,XRP4,XRP3,XRP2,XRP1,XRP0}
N 120 1010 120 1040 {lab=}
N 80 660 80 910 {lab=PHI2}
N -60 800 80 800 {lab=PHI2}
C {lab_pin.sym} -60 800 0 0 {name=l112 lab=PHI2}
N -20 660 -20 980 {lab=ELEM_P7,ELEM_P6,ELEM_P5,ELEM_P4,ELEM_P3,ELEM_P2,ELEM_P1,ELEM_P0}
N -20 980 80 980 {lab=ELEM_P7,ELEM_P6,ELEM_P5,ELEM_P4,ELEM_P3,ELEM_P2,ELEM_P1,ELEM_P0}
N -60 730 -20 730 {lab=ELEM_P7,ELEM_P6,ELEM_P5,ELEM_P4,ELEM_P3,ELEM_P2,ELEM_P1,ELEM_P0}
C {lab_pin.sym} -60 730 0 0 {name=l113 lab=ELEM_P7,ELEM_P6,ELEM_P5,ELEM_P4,ELEM_P3,ELEM_P2,ELEM_P1,ELEM_P0}
N 120 850 240 850 {lab=SPB7,SPB6,SPB5,SPB4,SPB3,SPB2,SPB1,SPB0}
C {lab_pin.sym} 180 850 0 1 {name=l114 lab=SPB7,SPB6,SPB5,SPB4,SPB3,SPB2,SPB1,SPB0}
C {sky130_fd_pr/pfet_01v8.sym} 280 660 0 0 {name=MRP5[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 300 660 330 660 {lab=}
C {lab_pin.sym} 330 660 0 1 {name=l115 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 280 980 0 0 {name=MRP6[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 300 980 330 980 {lab=}
C {lab_pin.sym} 330 980 0 1 {name=l116 lab=VSS}
N 300 630 300 600 {lab=}
N 300 1010 300 1040 {lab=}
N 300 690 300 850 {lab=SP7,SP6,SP5,SP4,SP3,SP2,SP1,SP0}
N 300 850 300 950 {lab=SP7,SP6,SP5,SP4,SP3,SP2,SP1,SP0}
N 260 660 260 850 {lab=SPB7,SPB6,SPB5,SPB4,SPB3,SPB2,SPB1,SPB0}
N 260 850 260 980 {lab=SPB7,SPB6,SPB5,SPB4,SPB3,SPB2,SPB1,SPB0}
N 220 850 260 850 {lab=SPB7,SPB6,SPB5,SPB4,SPB3,SPB2,SPB1,SPB0}
N 300 850 340 850 {lab=SP7,SP6,SP5,SP4,SP3,SP2,SP1,SP0}
C {lab_pin.sym} 340 850 0 1 {name=l117 lab=SP7,SP6,SP5,SP4,SP3,SP2,SP1,SP0}
T {spb: phi2 and elem_p} -40 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 560 660 0 0 {name=MRN2[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 580 660 610 660 {lab=}
C {lab_pin.sym} 610 660 0 1 {name=l118 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 660 660 0 0 {name=MRN1[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 680 660 710 660 {lab=}
C {lab_pin.sym} 710 660 0 1 {name=l119 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 660 910 0 0 {name=MRN3[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 680 910 710 910 {lab=}
C {lab_pin.sym} 710 910 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 660 980 0 0 {name=MRN4[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 680 980 710 980 {lab=}
C {lab_pin.sym} 710 980 0 1 {name=l121 lab=VSS}
N 580 630 580 600 {lab=}
N 680 630 680 600 {lab=}
N 580 690 580 850 {lab=SNB7,SNB6,SNB5,SNB4,SNB3,SNB2,SNB1,SNB0}
N 580 850 680 850 {lab=SNB7,SNB6,SNB5,SNB4,SNB3,SNB2,SNB1,SNB0}
N 680 690 680 850 {lab=SNB7,SNB6,SNB5,SNB4,SNB3,SNB2,SNB1,SNB0}
N 680 850 680 880 {lab=SNB7,SNB6,SNB5,SNB4,SNB3,SNB2,SNB1,SNB0}
N 680 940 680 950 {lab=XRN7,XRN6,XRN5,XRN4,XRN3,XRN2,XRN1,XRN0}
C {lab_pin.sym} 680 945 0 1 {name=l122 lab=XRN7,XRN6,XRN5,XRN4,XRN3,XRN2,XRN1,XRN0}
N 680 1010 680 1040 {lab=}
N 640 660 640 910 {lab=PHI2}
N 500 800 640 800 {lab=PHI2}
C {lab_pin.sym} 500 800 0 0 {name=l123 lab=PHI2}
N 540 660 540 980 {lab=ELEM_N7,ELEM_N6,ELEM_N5,ELEM_N4,ELEM_N3,ELEM_N2,ELEM_N1,ELEM_N0}
N 540 980 640 980 {lab=ELEM_N7,ELEM_N6,ELEM_N5,ELEM_N4,ELEM_N3,ELEM_N2,ELEM_N1,ELEM_N0}
N 500 730 540 730 {lab=ELEM_N7,ELEM_N6,ELEM_N5,ELEM_N4,ELEM_N3,ELEM_N2,ELEM_N1,ELEM_N0}
C {lab_pin.sym} 500 730 0 0 {name=l124 lab=ELEM_N7,ELEM_N6,ELEM_N5,ELEM_N4,ELEM_N3,ELEM_N2,ELEM_N1,ELEM_N0}
N 680 850 800 850 {lab=SNB7,SNB6,SNB5,SNB4,SNB3,SNB2,SNB1,SNB0}
C {lab_pin.sym} 740 850 0 1 {name=l125 lab=SNB7,SNB6,SNB5,SNB4,SNB3,SNB2,SNB1,SNB0}
C {sky130_fd_pr/pfet_01v8.sym} 840 660 0 0 {name=MRN5[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 860 660 890 660 {lab=}
C {lab_pin.sym} 890 660 0 1 {name=l126 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 840 980 0 0 {name=MRN6[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 860 980 890 980 {lab=}
C {lab_pin.sym} 890 980 0 1 {name=l127 lab=VSS}
N 860 630 860 600 {lab=}
N 860 1010 860 1040 {lab=}
N 860 690 860 850 {lab=SN7,SN6,SN5,SN4,SN3,SN2,SN1,SN0}
N 860 850 860 950 {lab=SN7,SN6,SN5,SN4,SN3,SN2,SN1,SN0}
N 820 660 820 850 {lab=SNB7,SNB6,SNB5,SNB4,SNB3,SNB2,SNB1,SNB0}
N 820 850 820 980 {lab=SNB7,SNB6,SNB5,SNB4,SNB3,SNB2,SNB1,SNB0}
N 780 850 820 850 {lab=SNB7,SNB6,SNB5,SNB4,SNB3,SNB2,SNB1,SNB0}
N 860 850 900 850 {lab=SN7,SN6,SN5,SN4,SN3,SN2,SN1,SN0}
C {lab_pin.sym} 900 850 0 1 {name=l128 lab=SN7,SN6,SN5,SN4,SN3,SN2,SN1,SN0}
T {snb: phi2 and elem_n} 520 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1120 660 0 0 {name=MPK1[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1140 660 1170 660 {lab=}
C {lab_pin.sym} 1170 660 0 1 {name=l129 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1120 730 0 0 {name=MPK2[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1140 730 1170 730 {lab=}
C {lab_pin.sym} 1170 730 0 1 {name=l130 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1120 980 0 0 {name=MPK4[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1140 980 1170 980 {lab=}
C {lab_pin.sym} 1170 980 0 1 {name=l131 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1220 980 0 0 {name=MPK3[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1240 980 1270 980 {lab=}
C {lab_pin.sym} 1270 980 0 1 {name=l132 lab=VSS}
N 1140 630 1140 600 {lab=}
N 1140 690 1140 700 {lab=XPK7,XPK6,XPK5,XPK4,XPK3,XPK2,XPK1,XPK0}
C {lab_pin.sym} 1140 695 0 0 {name=l133 lab=XPK7,XPK6,XPK5,XPK4,XPK3,XPK2,XPK1,XPK0}
N 1140 760 1140 850 {lab=PARK7,PARK6,PARK5,PARK4,PARK3,PARK2,PARK1,PARK0}
N 1140 850 1140 950 {lab=PARK7,PARK6,PARK5,PARK4,PARK3,PARK2,PARK1,PARK0}
N 1140 850 1240 850 {lab=PARK7,PARK6,PARK5,PARK4,PARK3,PARK2,PARK1,PARK0}
N 1240 850 1240 950 {lab=PARK7,PARK6,PARK5,PARK4,PARK3,PARK2,PARK1,PARK0}
N 1140 1010 1140 1040 {lab=}
N 1240 1010 1240 1040 {lab=}
N 1040 660 1100 660 {lab=ELEM_P7,ELEM_P6,ELEM_P5,ELEM_P4,ELEM_P3,ELEM_P2,ELEM_P1,ELEM_P0}
C {lab_pin.sym} 1040 660 0 0 {name=l134 lab=ELEM_P7,ELEM_P6,ELEM_P5,ELEM_P4,ELEM_P3,ELEM_P2,ELEM_P1,ELEM_P0}
N 1070 660 1070 900 {lab=ELEM_P7,ELEM_P6,ELEM_P5,ELEM_P4,ELEM_P3,ELEM_P2,ELEM_P1,ELEM_P0}
N 1070 900 1200 900 {lab=ELEM_P7,ELEM_P6,ELEM_P5,ELEM_P4,ELEM_P3,ELEM_P2,ELEM_P1,ELEM_P0}
N 1200 900 1200 980 {lab=ELEM_P7,ELEM_P6,ELEM_P5,ELEM_P4,ELEM_P3,ELEM_P2,ELEM_P1,ELEM_P0}
N 1100 730 1100 800 {lab=ELEM_N7,ELEM_N6,ELEM_N5,ELEM_N4,ELEM_N3,ELEM_N2,ELEM_N1,ELEM_N0}
N 1100 800 1100 980 {lab=ELEM_N7,ELEM_N6,ELEM_N5,ELEM_N4,ELEM_N3,ELEM_N2,ELEM_N1,ELEM_N0}
N 1040 800 1100 800 {lab=ELEM_N7,ELEM_N6,ELEM_N5,ELEM_N4,ELEM_N3,ELEM_N2,ELEM_N1,ELEM_N0}
C {lab_pin.sym} 1040 800 0 0 {name=l135 lab=ELEM_N7,ELEM_N6,ELEM_N5,ELEM_N4,ELEM_N3,ELEM_N2,ELEM_N1,ELEM_N0}
N 1240 850 1280 850 {lab=PARK7,PARK6,PARK5,PARK4,PARK3,PARK2,PARK1,PARK0}
C {lab_pin.sym} 1280 850 0 1 {name=l136 lab=PARK7,PARK6,PARK5,PARK4,PARK3,PARK2,PARK1,PARK0}
T {park: neither drive set} 1040 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1450 660 0 0 {name=MSI1[7:0] L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1470 660 1500 660 {lab=}
C {lab_pin.sym} 1500 660 0 1 {name=l137 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 730 0 0 {name=MSI2[7:0] L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1470 730 1500 730 {lab=}
C {lab_pin.sym} 1500 730 0 1 {name=l138 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1450 800 0 0 {name=MSI3[7:0] L=0.15 W=1.26 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1470 800 1500 800 {lab=}
C {lab_pin.sym} 1500 800 0 1 {name=l139 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1450 980 0 0 {name=MSI6[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1470 980 1500 980 {lab=}
C {lab_pin.sym} 1500 980 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1550 980 0 0 {name=MSI5[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1570 980 1600 980 {lab=}
C {lab_pin.sym} 1600 980 0 1 {name=l141 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1650 980 0 0 {name=MSI4[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1670 980 1700 980 {lab=}
C {lab_pin.sym} 1700 980 0 1 {name=l142 lab=VSS}
N 1470 630 1470 600 {lab=}
N 1470 690 1470 700 {lab=XSI17,XSI16,XSI15,XSI14,XSI13,XSI12,XSI11,XSI10}
C {lab_pin.sym} 1470 695 0 0 {name=l143 lab=XSI17,XSI16,XSI15,XSI14,XSI13,XSI12,XSI11,XSI10}
N 1470 760 1470 770 {lab=XSI27,XSI26,XSI25,XSI24,XSI23,XSI22,XSI21,XSI20}
C {lab_pin.sym} 1470 765 0 0 {name=l144 lab=XSI27,XSI26,XSI25,XSI24,XSI23,XSI22,XSI21,XSI20}
N 1470 830 1470 850 {lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
N 1470 850 1470 950 {lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
N 1470 850 1570 850 {lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
N 1570 850 1670 850 {lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
N 1570 850 1570 950 {lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
N 1670 850 1670 950 {lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
N 1470 1010 1470 1040 {lab=}
N 1570 1010 1570 1040 {lab=}
N 1670 1010 1670 1040 {lab=}
N 1340 660 1430 660 {lab=PHI1_B}
C {lab_pin.sym} 1340 660 0 0 {name=l145 lab=PHI1_B}
N 1370 660 1370 890 {lab=PHI1_B}
N 1370 890 1630 890 {lab=PHI1_B}
N 1630 890 1630 980 {lab=PHI1_B}
N 1340 730 1430 730 {lab=PARK7,PARK6,PARK5,PARK4,PARK3,PARK2,PARK1,PARK0}
C {lab_pin.sym} 1340 730 0 0 {name=l146 lab=PARK7,PARK6,PARK5,PARK4,PARK3,PARK2,PARK1,PARK0}
N 1400 730 1400 910 {lab=PARK7,PARK6,PARK5,PARK4,PARK3,PARK2,PARK1,PARK0}
N 1400 910 1530 910 {lab=PARK7,PARK6,PARK5,PARK4,PARK3,PARK2,PARK1,PARK0}
N 1530 910 1530 980 {lab=PARK7,PARK6,PARK5,PARK4,PARK3,PARK2,PARK1,PARK0}
N 1340 800 1430 800 {lab=CAL_SHORT}
C {lab_pin.sym} 1340 800 0 0 {name=l147 lab=CAL_SHORT}
N 1430 800 1430 980 {lab=CAL_SHORT}
N 1670 850 1710 850 {lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
N 1710 850 1760 850 {lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
C {lab_pin.sym} 1740 850 0 1 {name=l148 lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
C {sky130_fd_pr/pfet_01v8.sym} 1800 660 0 0 {name=MSI7[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 1820 660 1850 660 {lab=}
C {lab_pin.sym} 1850 660 0 1 {name=l149 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1800 980 0 0 {name=MSI8[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 1820 980 1850 980 {lab=}
C {lab_pin.sym} 1850 980 0 1 {name=l150 lab=VSS}
N 1820 630 1820 600 {lab=}
N 1820 1010 1820 1040 {lab=}
N 1820 690 1820 850 {lab=SINB7,SINB6,SINB5,SINB4,SINB3,SINB2,SINB1,SINB0}
N 1820 850 1820 950 {lab=SINB7,SINB6,SINB5,SINB4,SINB3,SINB2,SINB1,SINB0}
N 1780 660 1780 850 {lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
N 1780 850 1780 980 {lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
N 1740 850 1780 850 {lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
N 1820 850 1860 850 {lab=SINB7,SINB6,SINB5,SINB4,SINB3,SINB2,SINB1,SINB0}
C {lab_pin.sym} 1860 850 0 1 {name=l151 lab=SINB7,SINB6,SINB5,SINB4,SINB3,SINB2,SINB1,SINB0}
T {sin: phi1, not parked, not shorted} 1340 1070 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2110 660 0 0 {name=MCM1[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2130 660 2160 660 {lab=}
C {lab_pin.sym} 2160 660 0 1 {name=l152 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2210 660 0 0 {name=MCM2[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2230 660 2260 660 {lab=}
C {lab_pin.sym} 2260 660 0 1 {name=l153 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2110 730 0 0 {name=MCM3[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2130 730 2160 730 {lab=}
C {lab_pin.sym} 2160 730 0 1 {name=l154 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2110 910 0 0 {name=MCM4[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2130 910 2160 910 {lab=}
C {lab_pin.sym} 2160 910 0 1 {name=l155 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2110 980 0 0 {name=MCM5[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2130 980 2160 980 {lab=}
C {lab_pin.sym} 2160 980 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2210 980 0 0 {name=MCM6[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2230 980 2260 980 {lab=}
C {lab_pin.sym} 2260 980 0 1 {name=l157 lab=VSS}
N 2130 630 2130 600 {lab=}
N 2230 630 2230 600 {lab=}
N 2130 690 2130 700 {lab=XCM7,XCM6,XCM5,XCM4,XCM3,XCM2,XCM1,XCM0}
N 2130 700 2230 700 {lab=XCM7,XCM6,XCM5,XCM4,XCM3,XCM2,XCM1,XCM0}
N 2230 700 2230 690 {lab=XCM7,XCM6,XCM5,XCM4,XCM3,XCM2,XCM1,XCM0}
C {lab_pin.sym} 2180 700 0 1 {name=l158 lab=XCM7,XCM6,XCM5,XCM4,XCM3,XCM2,XCM1,XCM0}
N 2130 760 2130 850 {lab=SCMB7,SCMB6,SCMB5,SCMB4,SCMB3,SCMB2,SCMB1,SCMB0}
N 2130 850 2130 880 {lab=SCMB7,SCMB6,SCMB5,SCMB4,SCMB3,SCMB2,SCMB1,SCMB0}
N 2130 850 2230 850 {lab=SCMB7,SCMB6,SCMB5,SCMB4,SCMB3,SCMB2,SCMB1,SCMB0}
N 2230 850 2230 950 {lab=SCMB7,SCMB6,SCMB5,SCMB4,SCMB3,SCMB2,SCMB1,SCMB0}
N 2130 940 2130 950 {lab=XCN7,XCN6,XCN5,XCN4,XCN3,XCN2,XCN1,XCN0}
C {lab_pin.sym} 2130 945 0 1 {name=l159 lab=XCN7,XCN6,XCN5,XCN4,XCN3,XCN2,XCN1,XCN0}
N 2130 1010 2130 1040 {lab=}
N 2230 1010 2230 1040 {lab=}
N 2000 660 2090 660 {lab=PARK7,PARK6,PARK5,PARK4,PARK3,PARK2,PARK1,PARK0}
C {lab_pin.sym} 2000 660 0 0 {name=l160 lab=PARK7,PARK6,PARK5,PARK4,PARK3,PARK2,PARK1,PARK0}
N 2060 660 2060 910 {lab=PARK7,PARK6,PARK5,PARK4,PARK3,PARK2,PARK1,PARK0}
N 2060 910 2090 910 {lab=PARK7,PARK6,PARK5,PARK4,PARK3,PARK2,PARK1,PARK0}
N 2190 660 2190 615 {lab=PHON}
N 2190 615 2030 615 {lab=PHON}
N 2030 615 2030 980 {lab=PHON}
N 2030 980 2090 980 {lab=PHON}
N 2000 800 2030 800 {lab=PHON}
C {lab_pin.sym} 2000 800 0 0 {name=l161 lab=PHON}
N 2000 730 2090 730 {lab=CALPH1}
C {lab_pin.sym} 2000 730 0 0 {name=l162 lab=CALPH1}
N 2090 730 2090 830 {lab=CALPH1}
N 2090 830 2190 830 {lab=CALPH1}
N 2190 830 2190 980 {lab=CALPH1}
N 2230 850 2270 850 {lab=SCMB7,SCMB6,SCMB5,SCMB4,SCMB3,SCMB2,SCMB1,SCMB0}
N 2270 850 2310 850 {lab=SCMB7,SCMB6,SCMB5,SCMB4,SCMB3,SCMB2,SCMB1,SCMB0}
C {lab_pin.sym} 2290 850 0 1 {name=l163 lab=SCMB7,SCMB6,SCMB5,SCMB4,SCMB3,SCMB2,SCMB1,SCMB0}
C {sky130_fd_pr/pfet_01v8.sym} 2350 660 0 0 {name=MCM7[7:0] L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 2370 660 2400 660 {lab=}
C {lab_pin.sym} 2400 660 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2350 980 0 0 {name=MCM8[7:0] L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 2370 980 2400 980 {lab=}
C {lab_pin.sym} 2400 980 0 1 {name=l165 lab=VSS}
N 2370 630 2370 600 {lab=}
N 2370 1010 2370 1040 {lab=}
N 2370 690 2370 850 {lab=SCM7,SCM6,SCM5,SCM4,SCM3,SCM2,SCM1,SCM0}
N 2370 850 2370 950 {lab=SCM7,SCM6,SCM5,SCM4,SCM3,SCM2,SCM1,SCM0}
N 2330 660 2330 850 {lab=SCMB7,SCMB6,SCMB5,SCMB4,SCMB3,SCMB2,SCMB1,SCMB0}
N 2330 850 2330 980 {lab=SCMB7,SCMB6,SCMB5,SCMB4,SCMB3,SCMB2,SCMB1,SCMB0}
N 2290 850 2330 850 {lab=SCMB7,SCMB6,SCMB5,SCMB4,SCMB3,SCMB2,SCMB1,SCMB0}
N 2370 850 2410 850 {lab=SCM7,SCM6,SCM5,SCM4,SCM3,SCM2,SCM1,SCM0}
C {lab_pin.sym} 2410 850 0 1 {name=l166 lab=SCM7,SCM6,SCM5,SCM4,SCM3,SCM2,SCM1,SCM0}
T {scm: parked in either phase, or phi1 while shorted} 1980 1070 0 0 0.2 0.2 {}
