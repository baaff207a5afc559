v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -480 280 0 0 {name=p1 lab=VINP}
C {ipin.sym} -480 1080 0 0 {name=p2 lab=VINN}
C {ipin.sym} -480 -60 0 0 {name=p3 lab=VREFP}
C {ipin.sym} -480 1420 0 0 {name=p4 lab=VREFN}
C {ipin.sym} -480 680 0 0 {name=p5 lab=VCM}
C {ipin.sym} 480 680 0 0 {name=p6 lab=VCMI}
C {iopin.sym} 900 260 0 0 {name=p7 lab=SUMP}
C {iopin.sym} 900 1060 0 0 {name=p8 lab=SUMN}
C {ipin.sym} 480 620 0 0 {name=p9 lab=PHI1E}
C {ipin.sym} 480 740 0 0 {name=p10 lab=PHI2E}
C {ipin.sym} -1100 -160 0 0 {name=p11 lab=SIN0}
C {ipin.sym} -1100 -120 0 0 {name=p12 lab=SIN1}
C {ipin.sym} -1100 -80 0 0 {name=p13 lab=SIN2}
C {ipin.sym} -1100 -40 0 0 {name=p14 lab=SIN3}
C {ipin.sym} -1100 0 0 0 {name=p15 lab=SIN4}
C {ipin.sym} -1100 40 0 0 {name=p16 lab=SIN5}
C {ipin.sym} -1100 80 0 0 {name=p17 lab=SIN6}
C {ipin.sym} -1100 120 0 0 {name=p18 lab=SIN7}
C {ipin.sym} -950 -160 0 0 {name=p19 lab=SINB0}
C {ipin.sym} -950 -120 0 0 {name=p20 lab=SINB1}
C {ipin.sym} -950 -80 0 0 {name=p21 lab=SINB2}
C {ipin.sym} -950 -40 0 0 {name=p22 lab=SINB3}
C {ipin.sym} -950 0 0 0 {name=p23 lab=SINB4}
C {ipin.sym} -950 40 0 0 {name=p24 lab=SINB5}
C {ipin.sym} -950 80 0 0 {name=p25 lab=SINB6}
C {ipin.sym} -950 120 0 0 {name=p26 lab=SINB7}
C {ipin.sym} -1100 160 0 0 {name=p27 lab=SCM0}
C {ipin.sym} -1100 200 0 0 {name=p28 lab=SCM1}
C {ipin.sym} -1100 240 0 0 {name=p29 lab=SCM2}
C {ipin.sym} -1100 280 0 0 {name=p30 lab=SCM3}
C {ipin.sym} -1100 320 0 0 {name=p31 lab=SCM4}
C {ipin.sym} -1100 360 0 0 {name=p32 lab=SCM5}
C {ipin.sym} -1100 400 0 0 {name=p33 lab=SCM6}
C {ipin.sym} -1100 440 0 0 {name=p34 lab=SCM7}
C {ipin.sym} -950 160 0 0 {name=p35 lab=SCMB0}
C {ipin.sym} -950 200 0 0 {name=p36 lab=SCMB1}
C {ipin.sym} -950 240 0 0 {name=p37 lab=SCMB2}
C {ipin.sym} -950 280 0 0 {name=p38 lab=SCMB3}
C {ipin.sym} -950 320 0 0 {name=p39 lab=SCMB4}
C {ipin.sym} -950 360 0 0 {name=p40 lab=SCMB5}
C {ipin.sym} -950 400 0 0 {name=p41 lab=SCMB6}
C {ipin.sym} -950 440 0 0 {name=p42 lab=SCMB7}
C {ipin.sym} -1100 480 0 0 {name=p43 lab=SP0}
C {ipin.sym} -1100 520 0 0 {name=p44 lab=SP1}
C {ipin.sym} -1100 560 0 0 {name=p45 lab=SP2}
C {ipin.sym} -1100 600 0 0 {name=p46 lab=SP3}
C {ipin.sym} -1100 640 0 0 {name=p47 lab=SP4}
C {ipin.sym} -1100 680 0 0 {name=p48 lab=SP5}
C {ipin.sym} -1100 720 0 0 {name=p49 lab=SP6}
C {ipin.sym} -1100 760 0 0 {name=p50 lab=SP7}
C {ipin.sym} -950 480 0 0 {name=p51 lab=SPB0}
C {ipin.sym} -950 520 0 0 {name=p52 lab=SPB1}
C {ipin.sym} -950 560 0 0 {name=p53 lab=SPB2}
C {ipin.sym} -950 600 0 0 {name=p54 lab=SPB3}
C {ipin.sym} -950 640 0 0 {name=p55 lab=SPB4}
C {ipin.sym} -950 680 0 0 {name=p56 lab=SPB5}
C {ipin.sym} -950 720 0 0 {name=p57 lab=SPB6}
C {ipin.sym} -950 760 0 0 {name=p58 lab=SPB7}
C {ipin.sym} -1100 800 0 0 {name=p59 lab=SN0}
C {ipin.sym} -1100 840 0 0 {name=p60 lab=SN1}
C {ipin.sym} -1100 880 0 0 {name=p61 lab=SN2}
C {ipin.sym} -1100 920 0 0 {name=p62 lab=SN3}
C {ipin.sym} -1100 960 0 0 {name=p63 lab=SN4}
C {ipin.sym} -1100 1000 0 0 {name=p64 lab=SN5}
C {ipin.sym} -1100 1040 0 0 {name=p65 lab=SN6}
C {ipin.sym} -1100 1080 0 0 {name=p66 lab=SN7}
C {ipin.sym} -950 800 0 0 {name=p67 lab=SNB0}
C {ipin.sym} -950 840 0 0 {name=p68 lab=SNB1}
C {ipin.sym} -950 880 0 0 {name=p69 lab=SNB2}
C {ipin.sym} -950 920 0 0 {name=p70 lab=SNB3}
C {ipin.sym} -950 960 0 0 {name=p71 lab=SNB4}
C {ipin.sym} -950 1000 0 0 {name=p72 lab=SNB5}
C {ipin.sym} -950 1040 0 0 {name=p73 lab=SNB6}
C {ipin.sym} -950 1080 0 0 {name=p74 lab=SNB7}
C {iopin.sym} -480 -200 0 0 {name=p75 lab=VDD}
C {iopin.sym} -480 1560 0 0 {name=p76 lab=VSS}
C {lab_pin.sym} -480 -200 0 1 {name=l77 lab=VDD}
C {lab_pin.sym} -480 1560 0 1 {name=l78 lab=VSS}
T {element gates from dacdrv} -1120 -260 0 0 0.3 0.3 {}
N -480 -60 -340 -60 {lab=VREFP}
N -340 -60 -340 0 {lab=VREFP}
N -340 0 -340 800 {lab=VREFP}
N -480 1420 -380 1420 {lab=VREFN}
N -380 1420 -380 1360 {lab=VREFN}
N -380 1360 -380 560 {lab=VREFN}
N -480 680 -300 680 {lab=VCM}
N -300 60 -300 680 {lab=VCM}
N -300 680 -300 1300 {lab=VCM}
N -480 280 -260 280 {lab=VINP}
N -480 1080 -260 1080 {lab=VINN}
C {lab_pin.sym} 480 680 0 1 {name=l79 lab=VCMI}
C {lab_pin.sym} 480 620 0 1 {name=l80 lab=PHI1E}
C {lab_pin.sym} 480 740 0 1 {name=l81 lab=PHI2E}
N -340 0 100 0 {lab=VREFP}
N -300 60 -40 60 {lab=VCM}
N -260 120 -180 120 {lab=VINP}
N -260 120 -260 280 {lab=VINP}
N -260 280 -260 440 {lab=VINP}
N -260 440 -180 440 {lab=VINP}
N -300 500 -40 500 {lab=VCM}
N -380 560 100 560 {lab=VREFN}
C {sky130_fd_pr/pfet_01v8.sym} -200 200 0 0 {name=MIP2[7:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -180 200 -150 200 {lab=}
C {lab_pin.sym} -150 200 0 1 {name=l82 lab=VDD}
N -180 170 -180 120 {lab=}
N -180 230 -180 280 {lab=BOTP7,BOTP6,BOTP5,BOTP4,BOTP3,BOTP2,BOTP1,BOTP0}
N -220 200 -250 200 {lab=SINB7,SINB6,SINB5,SINB4,SINB3,SINB2,SINB1,SINB0}
C {lab_pin.sym} -250 200 0 0 {name=l83 lab=SINB7,SINB6,SINB5,SINB4,SINB3,SINB2,SINB1,SINB0}
C {sky130_fd_pr/pfet_01v8.sym} -60 200 0 0 {name=MCP6[7:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -40 200 -10 200 {lab=}
C {lab_pin.sym} -10 200 0 1 {name=l84 lab=VDD}
N -40 170 -40 60 {lab=}
N -40 230 -40 280 {lab=BOTP7,BOTP6,BOTP5,BOTP4,BOTP3,BOTP2,BOTP1,BOTP0}
N -80 200 -110 200 {lab=SCMB7,SCMB6,SCMB5,SCMB4,SCMB3,SCMB2,SCMB1,SCMB0}
C {lab_pin.sym} -110 200 0 0 {name=l85 lab=SCMB7,SCMB6,SCMB5,SCMB4,SCMB3,SCMB2,SCMB1,SCMB0}
C {sky130_fd_pr/pfet_01v8.sym} 80 200 0 0 {name=MFP1[7:0] L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 100 200 130 200 {lab=}
C {lab_pin.sym} 130 200 0 1 {name=l86 lab=VDD}
N 100 170 100 0 {lab=}
N 100 230 100 280 {lab=BOTP7,BOTP6,BOTP5,BOTP4,BOTP3,BOTP2,BOTP1,BOTP0}
N 60 200 30 200 {lab=SPB7,SPB6,SPB5,SPB4,SPB3,SPB2,SPB1,SPB0}
C {lab_pin.sym} 30 200 0 0 {name=l87 lab=SPB7,SPB6,SPB5,SPB4,SPB3,SPB2,SPB1,SPB0}
C {sky130_fd_pr/nfet_01v8.sym} -200 360 0 0 {name=MIP1[7:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -180 360 -150 360 {lab=}
C {lab_pin.sym} -150 360 0 1 {name=l88 lab=VSS}
N -180 390 -180 440 {lab=}
N -180 330 -180 280 {lab=BOTP7,BOTP6,BOTP5,BOTP4,BOTP3,BOTP2,BOTP1,BOTP0}
N -220 360 -250 360 {lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
C {lab_pin.sym} -250 360 0 0 {name=l89 lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
C {sky130_fd_pr/nfet_01v8.sym} -60 360 0 0 {name=MCP5[7:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -40 360 -10 360 {lab=}
C {lab_pin.sym} -10 360 0 1 {name=l90 lab=VSS}
N -40 390 -40 500 {lab=}
N -40 330 -40 280 {lab=BOTP7,BOTP6,BOTP5,BOTP4,BOTP3,BOTP2,BOTP1,BOTP0}
N -80 360 -110 360 {lab=SCM7,SCM6,SCM5,SCM4,SCM3,SCM2,SCM1,SCM0}
C {lab_pin.sym} -110 360 0 0 {name=l91 lab=SCM7,SCM6,SCM5,SCM4,SCM3,SCM2,SCM1,SCM0}
C {sky130_fd_pr/nfet_01v8.sym} 80 360 0 0 {name=MFP2[7:0] L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 100 360 130 360 {lab=}
C {lab_pin.sym} 130 360 0 1 {name=l92 lab=VSS}
N 100 390 100 560 {lab=}
N 100 330 100 280 {lab=BOTP7,BOTP6,BOTP5,BOTP4,BOTP3,BOTP2,BOTP1,BOTP0}
N 60 360 30 360 {lab=SN7,SN6,SN5,SN4,SN3,SN2,SN1,SN0}
C {lab_pin.sym} 30 360 0 0 {name=l93 lab=SN7,SN6,SN5,SN4,SN3,SN2,SN1,SN0}
N -180 280 -40 280 {lab=BOTP7,BOTP6,BOTP5,BOTP4,BOTP3,BOTP2,BOTP1,BOTP0}
N -40 280 100 280 {lab=BOTP7,BOTP6,BOTP5,BOTP4,BOTP3,BOTP2,BOTP1,BOTP0}
N 100 280 300 280 {lab=BOTP7,BOTP6,BOTP5,BOTP4,BOTP3,BOTP2,BOTP1,BOTP0}
N 300 280 400 280 {lab=BOTP7,BOTP6,BOTP5,BOTP4,BOTP3,BOTP2,BOTP1,BOTP0}
C {lab_wire.sym} 200 280 0 0 {name=l94 lab=BOTP7,BOTP6,BOTP5,BOTP4,BOTP3,BOTP2,BOTP1,BOTP0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 250 0 0 {name=CPA[7:0] W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 250 0 0 {name=CPB[7:0] W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 300 220 300 150 {lab=TOPP}
N 400 220 400 150 {lab=TOPP}
N 300 150 400 150 {lab=TOPP}
N 400 150 600 150 {lab=TOPP}
N 600 150 780 150 {lab=TOPP}
C {lab_wire.sym} 500 150 0 0 {name=l95 lab=TOPP}
C {sky130_fd_pr/nfet_01v8.sym} 580 180 0 0 {name=MTP1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 600 180 630 180 {lab=}
C {lab_pin.sym} 630 180 0 1 {name=l96 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 180 0 0 {name=MTP2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 780 180 810 180 {lab=}
C {lab_pin.sym} 810 180 0 1 {name=l97 lab=VSS}
N 560 180 530 180 {lab=PHI1E}
C {lab_pin.sym} 530 180 0 0 {name=l98 lab=PHI1E}
N 740 180 710 180 {lab=PHI2E}
C {lab_pin.sym} 710 180 0 0 {name=l99 lab=PHI2E}
N 600 210 600 260 {lab=VCMI}
C {lab_pin.sym} 600 260 0 0 {name=l100 lab=VCMI}
N 780 210 780 260 {lab=SUMP}
N 780 260 900 260 {lab=SUMP}
N -340 800 100 800 {lab=VREFP}
N -300 860 -40 860 {lab=VCM}
N -260 920 -180 920 {lab=VINN}
N -260 920 -260 1080 {lab=VINN}
N -260 1080 -260 1240 {lab=VINN}
N -260 1240 -180 1240 {lab=VINN}
N -300 1300 -40 1300 {lab=VCM}
N -380 1360 100 1360 {lab=VREFN}
C {sky130_fd_pr/pfet_01v8.sym} -200 1000 0 0 {name=MIN2[7:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -180 1000 -150 1000 {lab=}
C {lab_pin.sym} -150 1000 0 1 {name=l101 lab=VDD}
N -180 970 -180 920 {lab=}
N -180 1030 -180 1080 {lab=BOTN7,BOTN6,BOTN5,BOTN4,BOTN3,BOTN2,BOTN1,BOTN0}
N -220 1000 -250 1000 {lab=SINB7,SINB6,SINB5,SINB4,SINB3,SINB2,SINB1,SINB0}
C {lab_pin.sym} -250 1000 0 0 {name=l102 lab=SINB7,SINB6,SINB5,SINB4,SINB3,SINB2,SINB1,SINB0}
C {sky130_fd_pr/pfet_01v8.sym} -60 1000 0 0 {name=MCN6[7:0] L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N -40 1000 -10 1000 {lab=}
C {lab_pin.sym} -10 1000 0 1 {name=l103 lab=VDD}
N -40 970 -40 860 {lab=}
N -40 1030 -40 1080 {lab=BOTN7,BOTN6,BOTN5,BOTN4,BOTN3,BOTN2,BOTN1,BOTN0}
N -80 1000 -110 1000 {lab=SCMB7,SCMB6,SCMB5,SCMB4,SCMB3,SCMB2,SCMB1,SCMB0}
C {lab_pin.sym} -110 1000 0 0 {name=l104 lab=SCMB7,SCMB6,SCMB5,SCMB4,SCMB3,SCMB2,SCMB1,SCMB0}
C {sky130_fd_pr/pfet_01v8.sym} 80 1000 0 0 {name=MFN1[7:0] L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
N 100 1000 130 1000 {lab=}
C {lab_pin.sym} 130 1000 0 1 {name=l105 lab=VDD}
N 100 970 100 800 {lab=}
N 100 1030 100 1080 {lab=BOTN7,BOTN6,BOTN5,BOTN4,BOTN3,BOTN2,BOTN1,BOTN0}
N 60 1000 30 1000 {lab=SNB7,SNB6,SNB5,SNB4,SNB3,SNB2,SNB1,SNB0}
C {lab_pin.sym} 30 1000 0 0 {name=l106 lab=SNB7,SNB6,SNB5,SNB4,SNB3,SNB2,SNB1,SNB0}
C {sky130_fd_pr/nfet_01v8.sym} -200 1160 0 0 {name=MIN1[7:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -180 1160 -150 1160 {lab=}
C {lab_pin.sym} -150 1160 0 1 {name=l107 lab=VSS}
N -180 1190 -180 1240 {lab=}
N -180 1130 -180 1080 {lab=BOTN7,BOTN6,BOTN5,BOTN4,BOTN3,BOTN2,BOTN1,BOTN0}
N -220 1160 -250 1160 {lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
C {lab_pin.sym} -250 1160 0 0 {name=l108 lab=SIN7,SIN6,SIN5,SIN4,SIN3,SIN2,SIN1,SIN0}
C {sky130_fd_pr/nfet_01v8.sym} -60 1160 0 0 {name=MCN5[7:0] L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N -40 1160 -10 1160 {lab=}
C {lab_pin.sym} -10 1160 0 1 {name=l109 lab=VSS}
N -40 1190 -40 1300 {lab=}
N -40 1130 -40 1080 {lab=BOTN7,BOTN6,BOTN5,BOTN4,BOTN3,BOTN2,BOTN1,BOTN0}
N -80 1160 -110 1160 {lab=SCM7,SCM6,SCM5,SCM4,SCM3,SCM2,SCM1,SCM0}
C {lab_pin.sym} -110 1160 0 0 {name=l110 lab=SCM7,SCM6,SCM5,SCM4,SCM3,SCM2,SCM1,SCM0}
C {sky130_fd_pr/nfet_01v8.sym} 80 1160 0 0 {name=MFN2[7:0] L=0.15 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 100 1160 130 1160 {lab=}
C {lab_pin.sym} 130 1160 0 1 {name=l111 lab=VSS}
N 100 1190 100 1360 {lab=}
N 100 1130 100 1080 {lab=BOTN7,BOTN6,BOTN5,BOTN4,BOTN3,BOTN2,BOTN1,BOTN0}
N 60 1160 30 1160 {lab=SP7,SP6,SP5,SP4,SP3,SP2,SP1,SP0}
C {lab_pin.sym} 30 1160 0 0 {name=l112 lab=SP7,SP6,SP5,SP4,SP3,SP2,SP1,SP0}
N -180 1080 -40 1080 {lab=BOTN7,BOTN6,BOTN5,BOTN4,BOTN3,BOTN2,BOTN1,BOTN0}
N -40 1080 100 1080 {lab=BOTN7,BOTN6,BOTN5,BOTN4,BOTN3,BOTN2,BOTN1,BOTN0}
N 100 1080 300 1080 {lab=BOTN7,BOTN6,BOTN5,BOTN4,BOTN3,BOTN2,BOTN1,BOTN0}
N 300 1080 400 1080 {lab=BOTN7,BOTN6,BOTN5,BOTN4,BOTN3,BOTN2,BOTN1,BOTN0}
C {lab_wire.sym} 200 1080 0 0 {name=l113 lab=BOTN7,BOTN6,BOTN5,BOTN4,BOTN3,BOTN2,BOTN1,BOTN0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 300 1050 0 0 {name=CNA[7:0] W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 1050 0 0 {name=CNB[7:0] W=6.92 L=6.92 MF=1 model=cap_mim_m3_1 spiceprefix=X}
N 300 1020 300 950 {lab=TOPN}
N 400 1020 400 950 {lab=TOPN}
N 300 950 400 950 {lab=TOPN}
N 400 950 600 950 {lab=TOPN}
N 600 950 780 950 {lab=TOPN}
C {lab_wire.sym} 500 950 0 0 {name=l114 lab=TOPN}
C {sky130_fd_pr/nfet_01v8.sym} 580 980 0 0 {name=MTN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 600 980 630 980 {lab=}
C {lab_pin.sym} 630 980 0 1 {name=l115 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 760 980 0 0 {name=MTN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
N 780 980 810 980 {lab=}
C {lab_pin.sym} 810 980 0 1 {name=l116 lab=VSS}
N 560 980 530 980 {lab=PHI1E}
C {lab_pin.sym} 530 980 0 0 {name=l117 lab=PHI1E}
N 740 980 710 980 {lab=PHI2E}
C {lab_pin.sym} 710 980 0 0 {name=l118 lab=PHI2E}
N 600 1010 600 1060 {lab=VCMI}
C {lab_pin.sym} 600 1060 0 0 {name=l119 lab=VCMI}
N 780 1010 780 1060 {lab=SUMN}
N 780 1060 900 1060 {lab=SUMN}
T {bottom-plate switches, p side, instance k serves element k} -200 -140 0 0 0.3 0.3 {}
T {n side: the p and n drives swap the references} -200 660 0 0 0.3 0.3 {}
T {input: the 1 kohm source dominates, 0.5 to 1.3 v needs both halves} -230 215 0 0 0.2 0.2 {}
T {vcm: mid-rail needs both halves at ss} -90 140 0 0 0.2 0.2 {}
T {vrefp by pmos alone, 1.3 v gives it 1.3 v of drive} 110 60 0 0 0.2 0.2 {}
T {vrefn by nmos alone} 110 520 0 0 0.2 0.2 {}
T {two 100 ff half units an element, each its own instance so that each} 260 310 0 0 0.2 0.2 {}
T {draws its own mismatch (6.92 um square with the 0.15 um edge growth)} 260 330 0 0 0.2 0.2 {}
T {nmos alone, the summing node sits near vcmi} 560 100 0 0 0.2 0.2 {}
T {phi1e to vcmi opens first, phi2e to the summing node} 560 300 0 0 0.2 0.2 {}
