v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -520 0 1 {name=p1 lab=IBIAS}
C {opin.sym} 4100 -560 0 0 {name=p2 lab=VCMI}
C {opin.sym} 4100 -500 0 0 {name=p3 lab=VBP1}
C {opin.sym} 4100 -440 0 0 {name=p4 lab=VBN1}
C {opin.sym} 4100 -380 0 0 {name=p5 lab=VBP2}
C {opin.sym} 4100 -320 0 0 {name=p6 lab=VBN2}
C {opin.sym} 4100 -260 0 0 {name=p7 lab=VBPC}
C {opin.sym} 4100 -200 0 0 {name=p8 lab=VBNC}
C {iopin.sym} -400 -700 0 1 {name=p9 lab=VDD}
C {iopin.sym} -400 300 0 1 {name=p10 lab=VSS}
N -400 -700 3900 -700 {lab=VDD}
N -400 300 3900 300 {lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} -20 -600 0 0 {name=MR L=10 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
N 0 -700 0 -630 {lab=VDD}
N -40 -600 -40 -540 {}
N -40 -540 0 -540 {}
N 0 -570 0 -520 {lab=IBIAS}
N -400 -520 0 -520 {lab=IBIAS}
T {reference diode, carries ibias} 40 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 380 -600 0 0 {name=MRD L=10 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} 360 -600 0 0 {name=l1 lab=IBIAS}
N 400 -700 400 -630 {lab=VDD}
N 400 -570 400 -300 {lab=VBNC}
N 400 -300 400 -90 {lab=VBNC}
C {lab_pin.sym} 400 -300 0 1 {name=l2 lab=VBNC}
C {sky130_fd_pr/nfet3_01v8.sym} 380 -60 0 0 {name=MDNC1 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 380 60 0 0 {name=MDNC2 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 400 -30 400 0 {lab=DNC}
N 400 0 400 30 {lab=DNC}
C {lab_pin.sym} 400 0 0 1 {name=l3 lab=DNC}
N 400 90 400 300 {lab=VSS}
N 360 -60 360 60 {lab=VBNC}
N 360 -120 360 -60 {lab=VBNC}
N 360 -120 400 -120 {lab=VBNC}
T {mirror to the vbnc diode, 0.5 ua} 440 -660 0 0 0.2 0.2 {}
T {narrow and 40 um long in two,} 440 120 0 0 0.2 0.2 {}
T {so vbnc clears the sink and} 440 140 0 0 0.2 0.2 {}
T {the cascode} 440 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 780 -600 0 0 {name=MDPC L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
N 800 -700 800 -630 {lab=VDD}
N 760 -600 760 -540 {}
N 760 -540 800 -540 {}
N 800 -570 800 -300 {lab=VBPC}
N 800 -300 800 -90 {lab=VBPC}
C {lab_pin.sym} 800 -300 0 1 {name=l4 lab=VBPC}
C {sky130_fd_pr/nfet3_01v8.sym} 780 -60 0 0 {name=MND1 L=20 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 760 -60 0 0 {name=l5 lab=VBNC}
C {sky130_fd_pr/nfet3_01v8.sym} 780 60 0 0 {name=MND2 L=20 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 760 60 0 0 {name=l6 lab=VBNC}
N 800 -30 800 0 {lab=NDS}
N 800 0 800 30 {lab=NDS}
C {lab_pin.sym} 800 0 0 1 {name=l7 lab=NDS}
N 800 90 800 300 {lab=VSS}
T {vbpc diode, pulled down by a} 840 -660 0 0 0.2 0.2 {}
T {mirror of the vbnc diode with} 840 -400 0 0 0.2 0.2 {}
T {no cascode, so it starts at once} 840 -380 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1180 -600 0 0 {name=MRC L=10 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} 1160 -600 0 0 {name=l8 lab=IBIAS}
N 1200 -700 1200 -630 {lab=VDD}
N 1200 -570 1200 -510 {lab=RC}
C {lab_pin.sym} 1200 -540 0 1 {name=l9 lab=RC}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1180 -480 0 0 {name=MRCC L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {lab_pin.sym} 1160 -480 0 0 {name=l10 lab=VBPC}
N 1200 -450 1200 -300 {lab=VCMI}
N 1200 -300 1200 30 {lab=VCMI}
C {lab_pin.sym} 1200 -300 0 1 {name=l11 lab=VCMI}
C {sky130_fd_pr/nfet3_01v8.sym} 1180 60 0 0 {name=MCMI L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 1160 60 1160 0 {lab=VCMI}
N 1160 0 1200 0 {lab=VCMI}
N 1200 90 1200 300 {lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1300 60 0 0 {name=CCMI model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
N 1200 -100 1300 -100 {lab=VCMI}
N 1300 -100 1300 30 {lab=VCMI}
N 1300 90 1300 300 {lab=VSS}
T {mirror to vcmi, 0.5 ua, cascoded} 1240 -660 0 0 0.2 0.2 {}
T {vcmi diode near 0.55 v, well} 1160 330 0 0 0.2 0.2 {}
T {below the signal common mode} 1160 350 0 0 0.2 0.2 {}
T {1.9 pf, holds vcmi against} 1340 -40 0 0 0.2 0.2 {}
T {the top-plate charge} 1340 -20 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1580 -600 0 0 {name=MDP1 L=10 W=5.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
N 1600 -700 1600 -630 {lab=VDD}
N 1560 -600 1560 -540 {}
N 1560 -540 1600 -540 {}
N 1600 -570 1600 -300 {lab=VBP1}
N 1600 -300 1600 -90 {lab=VBP1}
C {lab_pin.sym} 1600 -300 0 1 {name=l12 lab=VBP1}
C {sky130_fd_pr/nfet3_01v8.sym} 1580 -60 0 0 {name=MNA1 L=20 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 1560 -60 0 0 {name=l13 lab=VBNC}
C {sky130_fd_pr/nfet3_01v8.sym} 1580 60 0 0 {name=MNA2 L=20 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 1560 60 0 0 {name=l14 lab=VBNC}
N 1600 -30 1600 0 {lab=NAS1}
N 1600 0 1600 30 {lab=NAS1}
C {lab_pin.sym} 1600 0 0 1 {name=l15 lab=NAS1}
N 1600 90 1600 300 {lab=VSS}
T {vbp1 diode, the ota 1 top source} 1640 -660 0 0 0.2 0.2 {}
T {carries 2 ua per 20 um} 1640 -400 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1980 -600 0 0 {name=MDP2 L=10 W=11.8 nf=3 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
N 2000 -700 2000 -630 {lab=VDD}
N 1960 -600 1960 -540 {}
N 1960 -540 2000 -540 {}
N 2000 -570 2000 -300 {lab=VBP2}
N 2000 -300 2000 -90 {lab=VBP2}
C {lab_pin.sym} 2000 -300 0 1 {name=l16 lab=VBP2}
C {sky130_fd_pr/nfet3_01v8.sym} 1980 -60 0 0 {name=MNB1 L=20 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 1960 -60 0 0 {name=l17 lab=VBNC}
C {sky130_fd_pr/nfet3_01v8.sym} 1980 60 0 0 {name=MNB2 L=20 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 1960 60 0 0 {name=l18 lab=VBNC}
N 2000 -30 2000 0 {lab=NBS1}
N 2000 0 2000 30 {lab=NBS1}
C {lab_pin.sym} 2000 0 0 1 {name=l19 lab=NBS1}
N 2000 90 2000 300 {lab=VSS}
T {vbp2 diode, ota 2 draws} 2040 -660 0 0 0.2 0.2 {}
T {about 5 ua in all} 2040 -400 0 0 0.2 0.2 {}
T {mirrors of the vbnc diode, 0.54 ua each,} 1560 330 0 0 0.2 0.2 {}
T {so neither diode hangs on vbn1 or vbn2} 1560 350 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2380 -600 0 0 {name=MRA L=10 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} 2360 -600 0 0 {name=l20 lab=VBP1}
N 2400 -700 2400 -630 {lab=VDD}
N 2400 -570 2400 -510 {lab=RA}
C {lab_pin.sym} 2400 -540 0 1 {name=l21 lab=RA}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2380 -480 0 0 {name=MRAC L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {lab_pin.sym} 2360 -480 0 0 {name=l22 lab=VBPC}
N 2400 -450 2400 -300 {lab=VBN1}
N 2400 -300 2400 -210 {lab=VBN1}
C {lab_pin.sym} 2400 -300 0 0 {name=l23 lab=VBN1}
C {sky130_fd_pr/nfet3_01v8.sym} 2380 -180 0 0 {name=MFR1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 2360 -180 0 0 {name=l24 lab=VBNC}
N 2400 -150 2400 -90 {lab=FR1}
C {lab_pin.sym} 2400 -120 0 0 {name=l25 lab=FR1}
C {sky130_fd_pr/nfet3_01v8.sym} 2420 -60 0 1 {name=MDN11 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2420 60 0 1 {name=MDN12 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 2400 -30 2400 0 {lab=DN1S1}
N 2400 0 2400 30 {lab=DN1S1}
C {lab_pin.sym} 2400 0 0 0 {name=l26 lab=DN1S1}
N 2400 90 2400 300 {lab=VSS}
N 2440 -60 2440 60 {lab=VBN1}
N 2440 -250 2440 -60 {lab=VBN1}
N 2400 -250 2440 -250 {lab=VBN1}
T {ota 1 side at a sixth, two fingers} 2480 -660 0 0 0.2 0.2 {}
T {of the top source feed one finger of} 2480 -420 0 0 0.2 0.2 {}
T {the folding sink through its cascode,} 2480 -400 0 0 0.2 0.2 {}
T {so vbn1 is the gate voltage at which} 2480 -380 0 0 0.2 0.2 {}
T {the sink and cmfb fingers share the} 2480 -360 0 0 0.2 0.2 {}
T {fold current, and cmc settles at vbn1} 2480 -340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 2780 -600 0 0 {name=MRB L=10 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} 2760 -600 0 0 {name=l27 lab=VBP2}
N 2800 -700 2800 -630 {lab=VDD}
N 2800 -570 2800 -510 {lab=RB}
C {lab_pin.sym} 2800 -540 0 1 {name=l28 lab=RB}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2780 -480 0 0 {name=MRBC L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {lab_pin.sym} 2760 -480 0 0 {name=l29 lab=VBPC}
N 2800 -450 2800 -300 {lab=VBN2}
N 2800 -300 2800 -210 {lab=VBN2}
C {lab_pin.sym} 2800 -300 0 0 {name=l30 lab=VBN2}
C {sky130_fd_pr/nfet3_01v8.sym} 2780 -180 0 0 {name=MFR2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 2760 -180 0 0 {name=l31 lab=VBNC}
N 2800 -150 2800 -90 {lab=FR2}
C {lab_pin.sym} 2800 -120 0 0 {name=l32 lab=FR2}
C {sky130_fd_pr/nfet3_01v8.sym} 2820 -60 0 1 {name=MDN21 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2820 60 0 1 {name=MDN22 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 2800 -30 2800 0 {lab=DN2S1}
N 2800 0 2800 30 {lab=DN2S1}
C {lab_pin.sym} 2800 0 0 0 {name=l33 lab=DN2S1}
N 2800 90 2800 300 {lab=VSS}
N 2840 -60 2840 60 {lab=VBN2}
N 2840 -250 2840 -60 {lab=VBN2}
N 2800 -250 2840 -250 {lab=VBN2}
T {ota 2 side at a sixth, 0.47 ua} 2880 -660 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 3180 -600 0 0 {name=MSL1 L=10 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} 3160 -600 0 0 {name=l34 lab=IBIAS}
N 3200 -700 3200 -630 {lab=VDD}
N 3200 -570 3200 -300 {lab=SU1}
N 3200 -300 3200 -60 {lab=SU1}
N 3200 -60 3200 30 {lab=SU1}
C {lab_pin.sym} 3200 -450 0 1 {name=l35 lab=SU1}
C {sky130_fd_pr/nfet3_01v8.sym} 3180 60 0 0 {name=MSD1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 3160 60 0 0 {name=l36 lab=VBN1}
N 3200 90 3200 300 {lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 3380 -300 0 0 {name=MSF1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 3200 -300 3360 -300 {lab=SU1}
N 3400 -700 3400 -330 {lab=VDD}
N 3400 -270 3400 -240 {lab=VBN1}
C {lab_pin.sym} 3400 -240 0 1 {name=l37 lab=VBN1}
C {sky130_fd_pr/nfet3_01v8.sym} 3380 -60 0 0 {name=MSP1 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 3200 -60 3360 -60 {lab=SU1}
N 3400 -90 3400 -120 {lab=VBP1}
C {lab_pin.sym} 3400 -120 0 1 {name=l38 lab=VBP1}
N 3400 -30 3400 300 {lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 3580 -600 0 0 {name=MSL2 L=10 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} 3560 -600 0 0 {name=l39 lab=IBIAS}
N 3600 -700 3600 -630 {lab=VDD}
N 3600 -570 3600 -300 {lab=SU2}
N 3600 -300 3600 -60 {lab=SU2}
N 3600 -60 3600 30 {lab=SU2}
C {lab_pin.sym} 3600 -450 0 1 {name=l40 lab=SU2}
C {sky130_fd_pr/nfet3_01v8.sym} 3580 60 0 0 {name=MSD2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 3560 60 0 0 {name=l41 lab=VBN2}
N 3600 90 3600 300 {lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 3780 -300 0 0 {name=MSF2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 3600 -300 3760 -300 {lab=SU2}
N 3800 -700 3800 -330 {lab=VDD}
N 3800 -270 3800 -240 {lab=VBN2}
C {lab_pin.sym} 3800 -240 0 1 {name=l42 lab=VBN2}
C {sky130_fd_pr/nfet3_01v8.sym} 3780 -60 0 0 {name=MSP2 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 3600 -60 3760 -60 {lab=SU2}
N 3800 -90 3800 -120 {lab=VBP2}
C {lab_pin.sym} 3800 -120 0 1 {name=l43 lab=VBP2}
N 3800 -30 3800 300 {lab=VSS}
T {start-up, the sense node rises while vbn1} 3160 330 0 0 0.2 0.2 {}
T {is low, charges vbn1 and pulls vbp1 down,} 3160 350 0 0 0.2 0.2 {}
T {under 0.5 pa once started} 3160 370 0 0 0.2 0.2 {}
T {the same for vbn2 and vbp2} 3560 410 0 0 0.2 0.2 {}
