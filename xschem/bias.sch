v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -300 -520 0 1 {name=p1 lab=IBIAS}
C {opin.sym} 2800 -560 0 0 {name=p2 lab=VCMI}
C {opin.sym} 2800 -500 0 0 {name=p3 lab=VBP1}
C {opin.sym} 2800 -440 0 0 {name=p4 lab=VBN1}
C {opin.sym} 2800 -380 0 0 {name=p5 lab=VBP2}
C {opin.sym} 2800 -320 0 0 {name=p6 lab=VBN2}
C {opin.sym} 2800 -260 0 0 {name=p7 lab=VBPC}
C {opin.sym} 2800 -200 0 0 {name=p8 lab=VBNC}
C {iopin.sym} -300 -700 0 1 {name=p9 lab=VDD}
C {iopin.sym} -300 300 0 1 {name=p10 lab=VSS}
N -300 -700 2500 -700 {lab=VDD}
N -300 300 2500 300 {lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -20 -600 0 0 {name=MR L=10 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
N 0 -700 0 -630 {lab=VDD}
N -40 -600 -40 -540 {}
N -40 -540 0 -540 {}
N 0 -570 0 -520 {lab=IBIAS}
N -300 -520 0 -520 {lab=IBIAS}
T {reference diode, carries ibias} 40 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 180 -600 0 0 {name=MRD L=10 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} 160 -600 0 0 {name=l1 lab=IBIAS}
N 200 -700 200 -630 {lab=VDD}
N 200 -570 200 -300 {lab=VBNC}
N 200 -300 200 -90 {lab=VBNC}
C {lab_pin.sym} 200 -300 0 1 {name=l2 lab=VBNC}
C {sky130_fd_pr/nfet3_01v8.sym} 180 -60 0 0 {name=MDNC1 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 180 60 0 0 {name=MDNC2 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 200 -30 200 0 {lab=DNC}
N 200 0 200 30 {lab=DNC}
C {lab_pin.sym} 200 0 0 1 {name=l3 lab=DNC}
N 200 90 200 300 {lab=VSS}
N 160 -60 160 60 {lab=VBNC}
N 160 -120 160 -60 {lab=VBNC}
N 160 -120 200 -120 {lab=VBNC}
T {mirror to the nmos cascode bias, 0.5 ua} 220 -660 0 0 0.2 0.2 {}
T {narrow and 40 um long in two,} 220 120 0 0 0.2 0.2 {}
T {so vbnc clears the sink and cascode} 220 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 380 -600 0 0 {name=MDPC L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
N 400 -700 400 -630 {lab=VDD}
N 360 -600 360 -540 {}
N 360 -540 400 -540 {}
N 400 -570 400 -300 {lab=VBPC}
N 400 -300 400 -90 {lab=VBPC}
C {lab_pin.sym} 400 -300 0 1 {name=l4 lab=VBPC}
C {sky130_fd_pr/nfet3_01v8.sym} 380 -60 0 0 {name=MND1 L=20 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 360 -60 0 0 {name=l5 lab=VBNC}
C {sky130_fd_pr/nfet3_01v8.sym} 380 60 0 0 {name=MND2 L=20 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 360 60 0 0 {name=l6 lab=VBNC}
N 400 -30 400 0 {lab=NDS}
N 400 0 400 30 {lab=NDS}
C {lab_pin.sym} 400 0 0 1 {name=l7 lab=NDS}
N 400 90 400 300 {lab=VSS}
T {pmos cascode bias, pulled down by} 420 -420 0 0 0.2 0.2 {}
T {a mirror of the vbnc diode with no} 420 -400 0 0 0.2 0.2 {}
T {cascode, so it starts at once} 420 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 580 -600 0 0 {name=MRC L=10 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} 560 -600 0 0 {name=l8 lab=IBIAS}
N 600 -700 600 -630 {lab=VDD}
N 600 -570 600 -510 {lab=RC}
C {lab_pin.sym} 600 -540 0 1 {name=l9 lab=RC}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 580 -480 0 0 {name=MRCC L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {lab_pin.sym} 560 -480 0 0 {name=l10 lab=VBPC}
N 600 -450 600 -300 {lab=VCMI}
N 600 -300 600 30 {lab=VCMI}
C {lab_pin.sym} 600 -300 0 1 {name=l11 lab=VCMI}
C {sky130_fd_pr/nfet3_01v8.sym} 580 60 0 0 {name=MCMI L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 560 60 560 0 {lab=VCMI}
N 560 0 600 0 {lab=VCMI}
N 600 90 600 300 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 60 0 0 {name=CCMI model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 600 -100 700 -100 {lab=VCMI}
N 700 -100 700 30 {lab=VCMI}
N 700 90 700 300 {lab=VSS}
T {mirror to vcmi, 0.5 ua} 620 -660 0 0 0.2 0.2 {}
T {diode, vcmi near 0.55 v,} 620 140 0 0 0.2 0.2 {}
T {well below the signal common mode} 620 160 0 0 0.2 0.2 {}
T {1.9 pf, holds vcmi against} 720 20 0 0 0.2 0.2 {}
T {the top-plate charge} 720 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 880 -600 0 0 {name=MDP1 L=10 W=5.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
N 900 -700 900 -630 {lab=VDD}
N 860 -600 860 -540 {}
N 860 -540 900 -540 {}
N 900 -570 900 -300 {lab=VBP1}
N 900 -300 900 -90 {lab=VBP1}
C {lab_pin.sym} 900 -300 0 1 {name=l12 lab=VBP1}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -60 0 0 {name=MNA1 L=20 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 860 -60 0 0 {name=l13 lab=VBNC}
C {sky130_fd_pr/nfet3_01v8.sym} 880 60 0 0 {name=MNA2 L=20 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 860 60 0 0 {name=l14 lab=VBNC}
N 900 -30 900 0 {lab=NAS1}
N 900 0 900 30 {lab=NAS1}
C {lab_pin.sym} 900 0 0 1 {name=l15 lab=NAS1}
N 900 90 900 300 {lab=VSS}
T {vbp1 diode, ota 1 top source at 2 ua per 20 um} 920 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1080 -600 0 0 {name=MDP2 L=10 W=11.8 nf=3 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
N 1100 -700 1100 -630 {lab=VDD}
N 1060 -600 1060 -540 {}
N 1060 -540 1100 -540 {}
N 1100 -570 1100 -300 {lab=VBP2}
N 1100 -300 1100 -90 {lab=VBP2}
C {lab_pin.sym} 1100 -300 0 1 {name=l16 lab=VBP2}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 -60 0 0 {name=MNB1 L=20 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 1060 -60 0 0 {name=l17 lab=VBNC}
C {sky130_fd_pr/nfet3_01v8.sym} 1080 60 0 0 {name=MNB2 L=20 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 1060 60 0 0 {name=l18 lab=VBNC}
N 1100 -30 1100 0 {lab=NBS1}
N 1100 0 1100 30 {lab=NBS1}
C {lab_pin.sym} 1100 0 0 1 {name=l19 lab=NBS1}
N 1100 90 1100 300 {lab=VSS}
T {vbp2 diode, ota 2, about 5 ua in all} 1120 -620 0 0 0.2 0.2 {}
T {mirrors of the vbnc diode, 0.54 ua each} 920 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1280 -600 0 0 {name=MRA L=10 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} 1260 -600 0 0 {name=l20 lab=VBP1}
N 1300 -700 1300 -630 {lab=VDD}
N 1300 -570 1300 -510 {lab=RA}
C {lab_pin.sym} 1300 -540 0 1 {name=l21 lab=RA}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1280 -480 0 0 {name=MRAC L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {lab_pin.sym} 1260 -480 0 0 {name=l22 lab=VBPC}
N 1300 -450 1300 -300 {lab=VBN1}
N 1300 -300 1300 -210 {lab=VBN1}
C {lab_pin.sym} 1300 -300 0 0 {name=l23 lab=VBN1}
C {sky130_fd_pr/nfet3_01v8.sym} 1280 -180 0 0 {name=MFR1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 1260 -180 0 0 {name=l24 lab=VBNC}
N 1300 -150 1300 -90 {lab=FR1}
C {lab_pin.sym} 1300 -120 0 0 {name=l25 lab=FR1}
C {sky130_fd_pr/nfet3_01v8.sym} 1320 -60 0 1 {name=MDN11 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1320 60 0 1 {name=MDN12 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 1300 -30 1300 0 {lab=DN1S1}
N 1300 0 1300 30 {lab=DN1S1}
C {lab_pin.sym} 1300 0 0 1 {name=l26 lab=DN1S1}
N 1300 90 1300 300 {lab=VSS}
N 1340 -60 1340 60 {lab=VBN1}
N 1340 -250 1340 -60 {lab=VBN1}
N 1300 -250 1340 -250 {lab=VBN1}
C {sky130_fd_pr/pfet3_01v8.sym} 1580 -600 0 0 {name=MRB L=10 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} 1560 -600 0 0 {name=l27 lab=VBP2}
N 1600 -700 1600 -630 {lab=VDD}
N 1600 -570 1600 -510 {lab=RB}
C {lab_pin.sym} 1600 -540 0 1 {name=l28 lab=RB}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1580 -480 0 0 {name=MRBC L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {lab_pin.sym} 1560 -480 0 0 {name=l29 lab=VBPC}
N 1600 -450 1600 -300 {lab=VBN2}
N 1600 -300 1600 -210 {lab=VBN2}
C {lab_pin.sym} 1600 -300 0 0 {name=l30 lab=VBN2}
C {sky130_fd_pr/nfet3_01v8.sym} 1580 -180 0 0 {name=MFR2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 1560 -180 0 0 {name=l31 lab=VBNC}
N 1600 -150 1600 -90 {lab=FR2}
C {lab_pin.sym} 1600 -120 0 0 {name=l32 lab=FR2}
C {sky130_fd_pr/nfet3_01v8.sym} 1620 -60 0 1 {name=MDN21 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1620 60 0 1 {name=MDN22 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 1600 -30 1600 0 {lab=DN2S1}
N 1600 0 1600 30 {lab=DN2S1}
C {lab_pin.sym} 1600 0 0 1 {name=l33 lab=DN2S1}
N 1600 90 1600 300 {lab=VSS}
N 1640 -60 1640 60 {lab=VBN2}
N 1640 -250 1640 -60 {lab=VBN2}
N 1600 -250 1640 -250 {lab=VBN2}
T {replica of one side of ota 1 at a sixth:} 1320 -660 0 0 0.2 0.2 {}
T {two fingers of the top source, one} 1320 -400 0 0 0.2 0.2 {}
T {finger of the folding sink with} 1320 -380 0 0 0.2 0.2 {}
T {its cascode, so vbn1 is the gate} 1320 -360 0 0 0.2 0.2 {}
T {voltage at which sink and cmfb} 1320 -340 0 0 0.2 0.2 {}
T {fingers share the fold current} 1320 -320 0 0 0.2 0.2 {}
T {and cmc settles at vbn1} 1320 -300 0 0 0.2 0.2 {}
T {ota 2 alike, 0.47 ua} 1620 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1880 -600 0 0 {name=MSL1 L=10 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} 1860 -600 0 0 {name=l34 lab=IBIAS}
N 1900 -700 1900 -630 {lab=VDD}
N 1900 -570 1900 -300 {lab=SU1}
N 1900 -300 1900 -60 {lab=SU1}
N 1900 -60 1900 30 {lab=SU1}
C {lab_pin.sym} 1900 -450 0 1 {name=l35 lab=SU1}
C {sky130_fd_pr/nfet3_01v8.sym} 1880 60 0 0 {name=MSD1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 1860 60 0 0 {name=l36 lab=VBN1}
N 1900 90 1900 300 {lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2080 -300 0 0 {name=MSF1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 1900 -300 2060 -300 {lab=SU1}
N 2100 -700 2100 -330 {lab=VDD}
N 2100 -270 2100 -240 {lab=VBN1}
C {lab_pin.sym} 2100 -240 0 1 {name=l37 lab=VBN1}
C {sky130_fd_pr/nfet3_01v8.sym} 2080 -60 0 0 {name=MSP1 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 1900 -60 2060 -60 {lab=SU1}
N 2100 -90 2100 -120 {lab=VBP1}
C {lab_pin.sym} 2100 -120 0 1 {name=l38 lab=VBP1}
N 2100 -30 2100 300 {lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 2280 -600 0 0 {name=MSL2 L=10 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} 2260 -600 0 0 {name=l39 lab=IBIAS}
N 2300 -700 2300 -630 {lab=VDD}
N 2300 -570 2300 -300 {lab=SU2}
N 2300 -300 2300 -60 {lab=SU2}
N 2300 -60 2300 30 {lab=SU2}
C {lab_pin.sym} 2300 -450 0 1 {name=l40 lab=SU2}
C {sky130_fd_pr/nfet3_01v8.sym} 2280 60 0 0 {name=MSD2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 2260 60 0 0 {name=l41 lab=VBN2}
N 2300 90 2300 300 {lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2480 -300 0 0 {name=MSF2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 2300 -300 2460 -300 {lab=SU2}
N 2500 -700 2500 -330 {lab=VDD}
N 2500 -270 2500 -240 {lab=VBN2}
C {lab_pin.sym} 2500 -240 0 1 {name=l42 lab=VBN2}
C {sky130_fd_pr/nfet3_01v8.sym} 2480 -60 0 0 {name=MSP2 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 2300 -60 2460 -60 {lab=SU2}
N 2500 -90 2500 -120 {lab=VBP2}
C {lab_pin.sym} 2500 -120 0 1 {name=l43 lab=VBP2}
N 2500 -30 2500 300 {lab=VSS}
T {start-up: while vbn1 is low the sense node rises,} 1920 -660 0 0 0.2 0.2 {}
T {charges vbn1 and pulls vbp1 down; under 0.3 pa once started} 1920 -640 0 0 0.2 0.2 {}
T {the same for vbn2 and vbp2} 2320 140 0 0 0.2 0.2 {}
