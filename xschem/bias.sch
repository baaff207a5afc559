v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -700 0 1 {name=p1 lab=IBIAS}
C {opin.sym} 3600 -260 0 0 {name=p2 lab=VCMI}
C {opin.sym} 3600 -420 0 0 {name=p3 lab=VBP1}
C {opin.sym} 3600 -340 0 0 {name=p4 lab=VBN1}
C {opin.sym} 3600 -380 0 0 {name=p5 lab=VBP2}
C {opin.sym} 3600 -300 0 0 {name=p6 lab=VBN2}
C {opin.sym} 3600 -540 0 0 {name=p7 lab=VBPC}
C {opin.sym} 3600 -160 0 0 {name=p8 lab=VBNC}
C {iopin.sym} -400 -800 0 1 {name=p9 lab=VDD}
C {iopin.sym} -400 400 0 1 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 0 -620 0 0 {name=MR L=10 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 300 -620 0 0 {name=MRD L=10 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 300 60 0 0 {name=MDNC1 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 300 180 0 0 {name=MDNC2 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_wire.sym} 320 120 0 0 {name=l_DNC lab=DNC}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 600 -620 0 0 {name=MDPC L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 600 60 0 0 {name=MND1 L=20 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 600 180 0 0 {name=MND2 L=20 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_wire.sym} 620 120 0 0 {name=l_NDS lab=NDS}
C {sky130_fd_pr/pfet3_01v8.sym} 900 -620 0 0 {name=MRC L=10 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 900 -500 0 0 {name=MRCC L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {lab_wire.sym} 920 -560 0 0 {name=l_rc lab=RC}
C {sky130_fd_pr/nfet3_01v8.sym} 900 180 0 0 {name=MCMI L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1020 180 0 0 {name=CCMI model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {sky130_fd_pr/pfet3_01v8.sym} 1300 -620 0 0 {name=MDP1 L=10 W=5.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 60 0 0 {name=MNA1 L=20 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1300 180 0 0 {name=MNA2 L=20 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_wire.sym} 1320 120 0 0 {name=l_NAS1 lab=NAS1}
C {sky130_fd_pr/pfet3_01v8.sym} 1600 -620 0 0 {name=MDP2 L=10 W=11.8 nf=3 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 60 0 0 {name=MNB1 L=20 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 180 0 0 {name=MNB2 L=20 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_wire.sym} 1620 120 0 0 {name=l_NBS1 lab=NBS1}
C {sky130_fd_pr/pfet3_01v8.sym} 1950 -620 0 0 {name=MRA L=10 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1950 -500 0 0 {name=MRAC L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {lab_wire.sym} 1970 -560 0 0 {name=l_RA lab=RA}
C {sky130_fd_pr/nfet3_01v8.sym} 1950 -60 0 0 {name=MFR1 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1990 60 0 1 {name=MDN11 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1990 180 0 1 {name=MDN12 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_wire.sym} 1970 0 0 0 {name=l_FR1 lab=FR1}
C {lab_wire.sym} 1970 120 0 0 {name=l_DN1S1 lab=DN1S1}
C {sky130_fd_pr/pfet3_01v8.sym} 2300 -620 0 0 {name=MRB L=10 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 2300 -500 0 0 {name=MRBC L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {lab_wire.sym} 2320 -560 0 0 {name=l_RB lab=RB}
C {sky130_fd_pr/nfet3_01v8.sym} 2300 -60 0 0 {name=MFR2 L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2340 60 0 1 {name=MDN21 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2340 180 0 1 {name=MDN22 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_wire.sym} 2320 0 0 0 {name=l_FR2 lab=FR2}
C {lab_wire.sym} 2320 120 0 0 {name=l_DN2S1 lab=DN2S1}
C {sky130_fd_pr/pfet3_01v8.sym} 2600 -620 0 0 {name=MSL1 L=10 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 2600 180 0 0 {name=MSD1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_wire.sym} 2620 -450 0 0 {name=l_SU1 lab=SU1}
C {sky130_fd_pr/nfet3_01v8.sym} 2780 -60 0 0 {name=MSF1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 2940 180 0 0 {name=MSP1 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 3000 -620 0 0 {name=MSL2 L=10 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 3000 180 0 0 {name=MSD2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_wire.sym} 3020 -450 0 0 {name=l_SU2 lab=SU2}
C {sky130_fd_pr/nfet3_01v8.sym} 3180 -60 0 0 {name=MSF2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 3340 180 0 0 {name=MSP2 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
N -400 -800 20 -800 {lab=VDD}
N 20 -800 320 -800 {lab=VDD}
N 320 -800 620 -800 {lab=VDD}
N 620 -800 920 -800 {lab=VDD}
N 920 -800 1320 -800 {lab=VDD}
N 1320 -800 1620 -800 {lab=VDD}
N 1620 -800 1970 -800 {lab=VDD}
N 1970 -800 2320 -800 {lab=VDD}
N 2320 -800 2620 -800 {lab=VDD}
N 2620 -800 2800 -800 {lab=VDD}
N 2800 -800 3020 -800 {lab=VDD}
N 3020 -800 3200 -800 {lab=VDD}
N 3200 -800 3400 -800 {lab=VDD}
N -400 400 320 400 {lab=VSS}
N 320 400 620 400 {lab=VSS}
N 620 400 920 400 {lab=VSS}
N 920 400 1020 400 {lab=VSS}
N 1020 400 1320 400 {lab=VSS}
N 1320 400 1620 400 {lab=VSS}
N 1620 400 1970 400 {lab=VSS}
N 1970 400 2320 400 {lab=VSS}
N 2320 400 2620 400 {lab=VSS}
N 2620 400 2960 400 {lab=VSS}
N 2960 400 3020 400 {lab=VSS}
N 3020 400 3360 400 {lab=VSS}
N 3360 400 3400 400 {lab=VSS}
N 20 -800 20 -650 {lab=VDD}
N -400 -700 -20 -700 {lab=IBIAS}
N -20 -700 280 -700 {lab=IBIAS}
N 280 -700 880 -700 {lab=IBIAS}
N 880 -700 2580 -700 {lab=IBIAS}
N 2580 -700 2980 -700 {lab=IBIAS}
N -20 -700 -20 -620 {lab=IBIAS}
N -20 -620 -20 -560 {lab=IBIAS}
N -20 -560 20 -560 {lab=IBIAS}
N 20 -590 20 -560 {lab=IBIAS}
N 320 -800 320 -650 {lab=VDD}
N 280 -700 280 -620 {lab=IBIAS}
N 320 90 320 120 {lab=DNC}
N 320 120 320 150 {lab=DNC}
N 280 60 280 180 {lab=VBNC}
N 320 210 320 400 {lab=VSS}
N 320 -590 320 -160 {lab=VBNC}
N 320 -160 320 30 {lab=VBNC}
N 280 -160 280 60 {lab=VBNC}
N 280 -160 320 -160 {lab=VBNC}
N 320 -160 580 -160 {lab=VBNC}
N 580 -160 1280 -160 {lab=VBNC}
N 1280 -160 1580 -160 {lab=VBNC}
N 1580 -160 1930 -160 {lab=VBNC}
N 1930 -160 2280 -160 {lab=VBNC}
N 2280 -160 3600 -160 {lab=VBNC}
N 620 -800 620 -650 {lab=VDD}
N 620 90 620 120 {lab=NDS}
N 620 120 620 150 {lab=NDS}
N 580 60 580 180 {lab=VBNC}
N 620 210 620 400 {lab=VSS}
N 620 -590 620 -540 {lab=VBPC}
N 620 -540 620 30 {lab=VBPC}
N 580 -620 580 -540 {lab=VBPC}
N 580 -540 620 -540 {lab=VBPC}
N 620 -540 880 -540 {lab=VBPC}
N 880 -540 1930 -540 {lab=VBPC}
N 1930 -540 2280 -540 {lab=VBPC}
N 2280 -540 3600 -540 {lab=VBPC}
N 580 -160 580 60 {lab=VBNC}
N 920 -800 920 -650 {lab=VDD}
N 880 -700 880 -620 {lab=IBIAS}
N 920 -590 920 -560 {lab=RC}
N 920 -560 920 -530 {lab=RC}
N 880 -540 880 -500 {lab=VBPC}
N 920 210 920 400 {lab=VSS}
N 920 -470 920 -260 {lab=VCMI}
N 920 -260 920 120 {lab=VCMI}
N 920 120 920 150 {lab=VCMI}
N 920 -260 3600 -260 {lab=VCMI}
N 880 120 880 180 {lab=VCMI}
N 880 120 920 120 {lab=VCMI}
N 920 120 1020 120 {lab=VCMI}
N 1020 120 1020 150 {lab=VCMI}
N 1020 210 1020 400 {lab=VSS}
N 1320 -800 1320 -650 {lab=VDD}
N 1320 90 1320 120 {lab=NAS1}
N 1320 120 1320 150 {lab=NAS1}
N 1280 60 1280 180 {lab=VBNC}
N 1320 210 1320 400 {lab=VSS}
N 1320 -590 1320 -570 {lab=VBP1}
N 1320 -570 1320 -420 {lab=VBP1}
N 1320 -420 1320 30 {lab=VBP1}
N 1280 -620 1280 -570 {lab=VBP1}
N 1280 -570 1320 -570 {lab=VBP1}
N 1320 -420 1890 -420 {lab=VBP1}
N 1890 -420 2960 -420 {lab=VBP1}
N 2960 -420 3600 -420 {lab=VBP1}
N 1280 -160 1280 60 {lab=VBNC}
N 1620 -800 1620 -650 {lab=VDD}
N 1620 90 1620 120 {lab=NBS1}
N 1620 120 1620 150 {lab=NBS1}
N 1580 60 1580 180 {lab=VBNC}
N 1620 210 1620 400 {lab=VSS}
N 1620 -590 1620 -570 {lab=VBP2}
N 1620 -570 1620 -380 {lab=VBP2}
N 1620 -380 1620 30 {lab=VBP2}
N 1580 -620 1580 -570 {lab=VBP2}
N 1580 -570 1620 -570 {lab=VBP2}
N 1620 -380 2240 -380 {lab=VBP2}
N 2240 -380 3360 -380 {lab=VBP2}
N 3360 -380 3600 -380 {lab=VBP2}
N 1580 -160 1580 60 {lab=VBNC}
N 1970 -800 1970 -650 {lab=VDD}
N 1890 -620 1930 -620 {lab=VBP}
N 1890 -620 1890 -420 {lab=VBP}
N 1970 -590 1970 -560 {lab=RA}
N 1970 -560 1970 -530 {lab=RA}
N 1930 -540 1930 -500 {lab=VBPC}
N 1970 -470 1970 -340 {lab=VBN1}
N 1970 -340 1970 -90 {lab=VBN1}
N 1930 -160 1930 -60 {lab=VBNC}
N 1970 -30 1970 0 {lab=FR1}
N 1970 0 1970 30 {lab=FR1}
N 1970 90 1970 120 {lab=DN1S1}
N 1970 120 1970 150 {lab=DN1S1}
N 1970 210 1970 400 {lab=VSS}
N 2010 60 2010 180 {lab=VBN1}
N 2010 -340 2010 60 {lab=VBN1}
N 1970 -340 2010 -340 {lab=VBN1}
N 2010 -340 2580 -340 {lab=VBN1}
N 2580 -340 2880 -340 {lab=VBN1}
N 2880 -340 3600 -340 {lab=VBN1}
N 2320 -800 2320 -650 {lab=VDD}
N 2240 -620 2280 -620 {lab=VBP}
N 2240 -620 2240 -380 {lab=VBP}
N 2320 -590 2320 -560 {lab=RB}
N 2320 -560 2320 -530 {lab=RB}
N 2280 -540 2280 -500 {lab=VBPC}
N 2320 -470 2320 -300 {lab=VBN2}
N 2320 -300 2320 -90 {lab=VBN2}
N 2280 -160 2280 -60 {lab=VBNC}
N 2320 -30 2320 0 {lab=FR2}
N 2320 0 2320 30 {lab=FR2}
N 2320 90 2320 120 {lab=DN2S1}
N 2320 120 2320 150 {lab=DN2S1}
N 2320 210 2320 400 {lab=VSS}
N 2360 60 2360 180 {lab=VBN2}
N 2360 -300 2360 60 {lab=VBN2}
N 2320 -300 2360 -300 {lab=VBN2}
N 2360 -300 2980 -300 {lab=VBN2}
N 2980 -300 3280 -300 {lab=VBN2}
N 3280 -300 3600 -300 {lab=VBN2}
N 2620 -800 2620 -650 {lab=VDD}
N 2580 -700 2580 -620 {lab=IBIAS}
N 2620 210 2620 400 {lab=VSS}
N 2620 -590 2620 -450 {lab=SU1}
N 2620 -450 2620 -60 {lab=SU1}
N 2620 -60 2620 120 {lab=SU1}
N 2620 120 2620 150 {lab=SU1}
N 2580 -340 2580 180 {lab=VBN1}
N 2800 -800 2800 -90 {lab=VDD}
N 2620 -60 2760 -60 {lab=SU1}
N 2800 -30 2800 0 {lab=VBN1}
N 2800 0 2880 0 {lab=VBN1}
N 2880 -340 2880 0 {lab=VBN1}
N 2620 120 2920 120 {lab=SU1}
N 2920 120 2920 180 {lab=SU1}
N 2960 -420 2960 150 {lab=VBP1}
N 2960 210 2960 400 {lab=VSS}
N 3020 -800 3020 -650 {lab=VDD}
N 2980 -700 2980 -620 {lab=IBIAS}
N 3020 210 3020 400 {lab=VSS}
N 3020 -590 3020 -450 {lab=SU2}
N 3020 -450 3020 -60 {lab=SU2}
N 3020 -60 3020 120 {lab=SU2}
N 3020 120 3020 150 {lab=SU2}
N 2980 -300 2980 180 {lab=VBN2}
N 3200 -800 3200 -90 {lab=VDD}
N 3020 -60 3160 -60 {lab=SU2}
N 3200 -30 3200 0 {lab=VBN2}
N 3200 0 3280 0 {lab=VBN2}
N 3280 -300 3280 0 {lab=VBN2}
N 3020 120 3320 120 {lab=SU2}
N 3320 120 3320 180 {lab=SU2}
N 3360 -380 3360 150 {lab=VBP2}
N 3360 210 3360 400 {lab=VSS}
T {reference diode, carries ibias} 40 -680 0 0 0.2 0.2 {}
T {mirror to the vbnc diode, 0.5 ua} 340 -680 0 0 0.2 0.2 {}
T {narrow and 40 um long in two,
so vbnc clears the sink and
the cascode} 340 220 0 0 0.2 0.2 {}
T {vbpc diode, pulled down by a
mirror of the vbnc diode with
no cascode, so it starts at once} 640 -680 0 0 0.2 0.2 {}
T {mirror to vcmi, 0.5 ua, cascoded} 940 -680 0 0 0.2 0.2 {}
T {vcmi diode near 0.55 v, well
below the signal common mode} 940 220 0 0 0.2 0.2 {}
T {1.9 pf, holds vcmi against
the top-plate charge} 1060 100 0 0 0.2 0.2 {}
T {vbp1 diode, the ota 1 top source
carries 2 ua per 20 um} 1340 -680 0 0 0.2 0.2 {}
T {vbp2 diode, ota 2 draws
about 5 ua in all} 1640 -680 0 0 0.2 0.2 {}
T {mirrors of the vbnc diode, 0.54 ua each,
so neither diode hangs on vbn1 or vbn2} 1340 220 0 0 0.2 0.2 {}
T {ota 1 side at a sixth, two fingers
of the top source feed one finger of
the folding sink through its cascode,
so vbn1 is the gate voltage at which
the sink and cmfb fingers share the
fold current, and cmc settles at vbn1} 1990 -680 0 0 0.2 0.2 {}
T {ota 2 side at a sixth, 0.47 ua} 2340 220 0 0 0.2 0.2 {}
T {start-up, the sense node rises while vbn1
is low, charges vbn1 and pulls vbp1 down,
under 0.5 pa once started; the same for
vbn2 and vbp2} 2640 220 0 0 0.2 0.2 {}
