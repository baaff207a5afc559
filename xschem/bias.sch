v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 0 -400 0 0 {name=p1 lab=IBIAS}
C {opin.sym} 120 -400 0 0 {name=p2 lab=VCMI}
C {opin.sym} 240 -400 0 0 {name=p3 lab=VBP1}
C {opin.sym} 360 -400 0 0 {name=p4 lab=VBN1}
C {opin.sym} 480 -400 0 0 {name=p5 lab=VBP2}
C {opin.sym} 600 -400 0 0 {name=p6 lab=VBN2}
C {opin.sym} 720 -400 0 0 {name=p7 lab=VBPC}
C {opin.sym} 840 -400 0 0 {name=p8 lab=VBNC}
C {iopin.sym} 960 -400 0 0 {name=p9 lab=VDD}
C {iopin.sym} 1080 -400 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MR L=10 W=10 nf=2 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=IBIAS}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=IBIAS}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {reference diode, carries ibias} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 0 0 0 {name=MRA L=10 W=5.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=RA}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=IBIAS}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=VDD}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=VDD}
T {mirror to the vbn1 replica, 0.56 ua} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=MRAC L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=VBN1}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=VBPC}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=RA}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=VDD}
T {cascode of the vbn1 mirror} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MDN11 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=VBN1}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=VBN1}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=DN1S1}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {replica of a finger of the ota 1 sink, four high for 0.56 ua} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MDN12 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=DN1S1}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=VBN1}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=DN1S2}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {stacked with the device above, 20 um each} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MDN13 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=DN1S2}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=VBN1}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=DN1S3}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=VSS}
T {stacked with the device above, 20 um each} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MDN14 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=DN1S3}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=VBN1}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=VSS}
T {stacked with the device above, 20 um each} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MRB L=10 W=4.7 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l29 lab=RB}
C {lab_pin.sym} 780 200 0 0 {name=l30 lab=IBIAS}
C {lab_pin.sym} 820 170 0 0 {name=l31 lab=VDD}
C {lab_pin.sym} 820 200 0 0 {name=l32 lab=VDD}
T {mirror to the vbn2 replica, 0.47 ua} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1200 200 0 0 {name=MRBC L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1220 230 0 0 {name=l33 lab=VBN2}
C {lab_pin.sym} 1180 200 0 0 {name=l34 lab=VBPC}
C {lab_pin.sym} 1220 170 0 0 {name=l35 lab=RB}
C {lab_pin.sym} 1220 200 0 0 {name=l36 lab=VDD}
T {cascode of the vbn2 mirror} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MDN21 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l37 lab=VBN2}
C {lab_pin.sym} 1580 200 0 0 {name=l38 lab=VBN2}
C {lab_pin.sym} 1620 230 0 0 {name=l39 lab=DN2S1}
C {lab_pin.sym} 1620 200 0 0 {name=l40 lab=VSS}
T {replica of a finger of the ota 2 sink, two high for 0.47 ua} 1640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MDN22 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=DN2S1}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=VBN2}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=VSS}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=VSS}
T {stacked with the device above, 20 um each} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MRC L=10 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l45 lab=RC}
C {lab_pin.sym} 380 400 0 0 {name=l46 lab=IBIAS}
C {lab_pin.sym} 420 370 0 0 {name=l47 lab=VDD}
C {lab_pin.sym} 420 400 0 0 {name=l48 lab=VDD}
T {mirror to vcmi, 0.5 ua} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MRCC L=1 W=4 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l49 lab=VCMI}
C {lab_pin.sym} 780 400 0 0 {name=l50 lab=VBPC}
C {lab_pin.sym} 820 370 0 0 {name=l51 lab=RC}
C {lab_pin.sym} 820 400 0 0 {name=l52 lab=VDD}
T {cascode of the vcmi mirror} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 400 0 0 {name=MCMI L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 370 0 0 {name=l53 lab=VCMI}
C {lab_pin.sym} 1180 400 0 0 {name=l54 lab=VCMI}
C {lab_pin.sym} 1220 430 0 0 {name=l55 lab=VSS}
C {lab_pin.sym} 1220 400 0 0 {name=l56 lab=VSS}
T {diode, vcmi near 0.55 v, well below the signal common mode} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 400 0 0 {name=CCMI model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 370 0 0 {name=l57 lab=VCMI}
C {lab_pin.sym} 1600 430 0 0 {name=l58 lab=VSS}
T {1.9 pf, holds vcmi against the top-plate charge} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MRD L=10 W=5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l59 lab=VBNC}
C {lab_pin.sym} -20 600 0 0 {name=l60 lab=IBIAS}
C {lab_pin.sym} 20 570 0 0 {name=l61 lab=VDD}
C {lab_pin.sym} 20 600 0 0 {name=l62 lab=VDD}
T {mirror to the nmos cascode bias, 0.5 ua} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MDNC1 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l63 lab=VBNC}
C {lab_pin.sym} 380 600 0 0 {name=l64 lab=VBNC}
C {lab_pin.sym} 420 630 0 0 {name=l65 lab=DNC}
C {lab_pin.sym} 420 600 0 0 {name=l66 lab=VSS}
T {narrow and 40 um long in two so vbnc clears the sink and cascode} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 600 0 0 {name=MDNC2 L=20 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 570 0 0 {name=l67 lab=DNC}
C {lab_pin.sym} 780 600 0 0 {name=l68 lab=VBNC}
C {lab_pin.sym} 820 630 0 0 {name=l69 lab=VSS}
C {lab_pin.sym} 820 600 0 0 {name=l70 lab=VSS}
T {lower half of the vbnc diode} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MNA1 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l71 lab=NA}
C {lab_pin.sym} 1180 600 0 0 {name=l72 lab=VBN1}
C {lab_pin.sym} 1220 630 0 0 {name=l73 lab=NAS1}
C {lab_pin.sym} 1220 600 0 0 {name=l74 lab=VSS}
T {mirror of the vbn1 replica, 0.56 ua} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=MNA2 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 0 {name=l75 lab=NAS1}
C {lab_pin.sym} 1580 600 0 0 {name=l76 lab=VBN1}
C {lab_pin.sym} 1620 630 0 0 {name=l77 lab=NAS2}
C {lab_pin.sym} 1620 600 0 0 {name=l78 lab=VSS}
T {stacked with the device above, 20 um each} 1640 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MNA3 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 770 0 0 {name=l79 lab=NAS2}
C {lab_pin.sym} -20 800 0 0 {name=l80 lab=VBN1}
C {lab_pin.sym} 20 830 0 0 {name=l81 lab=NAS3}
C {lab_pin.sym} 20 800 0 0 {name=l82 lab=VSS}
T {stacked with the device above, 20 um each} 40 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 800 0 0 {name=MNA4 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 770 0 0 {name=l83 lab=NAS3}
C {lab_pin.sym} 380 800 0 0 {name=l84 lab=VBN1}
C {lab_pin.sym} 420 830 0 0 {name=l85 lab=VSS}
C {lab_pin.sym} 420 800 0 0 {name=l86 lab=VSS}
T {stacked with the device above, 20 um each} 440 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 800 0 0 {name=MNAC L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 770 0 0 {name=l87 lab=VBP1}
C {lab_pin.sym} 780 800 0 0 {name=l88 lab=VBNC}
C {lab_pin.sym} 820 830 0 0 {name=l89 lab=NA}
C {lab_pin.sym} 820 800 0 0 {name=l90 lab=VSS}
T {cascode of the vbp1 mirror} 840 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 800 0 0 {name=MDP1 L=10 W=5.6 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 830 0 0 {name=l91 lab=VBP1}
C {lab_pin.sym} 1180 800 0 0 {name=l92 lab=VBP1}
C {lab_pin.sym} 1220 770 0 0 {name=l93 lab=VDD}
C {lab_pin.sym} 1220 800 0 0 {name=l94 lab=VDD}
T {replica of the ota 1 top source, 2 ua per 20 um} 1240 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 800 0 0 {name=MNB1 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 770 0 0 {name=l95 lab=NB}
C {lab_pin.sym} 1580 800 0 0 {name=l96 lab=VBN1}
C {lab_pin.sym} 1620 830 0 0 {name=l97 lab=NBS1}
C {lab_pin.sym} 1620 800 0 0 {name=l98 lab=VSS}
T {mirror of the vbn1 replica, 0.56 ua} 1640 740 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1000 0 0 {name=MNB2 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 970 0 0 {name=l99 lab=NBS1}
C {lab_pin.sym} -20 1000 0 0 {name=l100 lab=VBN1}
C {lab_pin.sym} 20 1030 0 0 {name=l101 lab=NBS2}
C {lab_pin.sym} 20 1000 0 0 {name=l102 lab=VSS}
T {stacked with the device above, 20 um each} 40 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1000 0 0 {name=MNB3 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 970 0 0 {name=l103 lab=NBS2}
C {lab_pin.sym} 380 1000 0 0 {name=l104 lab=VBN1}
C {lab_pin.sym} 420 1030 0 0 {name=l105 lab=NBS3}
C {lab_pin.sym} 420 1000 0 0 {name=l106 lab=VSS}
T {stacked with the device above, 20 um each} 440 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1000 0 0 {name=MNB4 L=20 W=5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 970 0 0 {name=l107 lab=NBS3}
C {lab_pin.sym} 780 1000 0 0 {name=l108 lab=VBN1}
C {lab_pin.sym} 820 1030 0 0 {name=l109 lab=VSS}
C {lab_pin.sym} 820 1000 0 0 {name=l110 lab=VSS}
T {stacked with the device above, 20 um each} 840 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1000 0 0 {name=MNBC L=1 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 970 0 0 {name=l111 lab=VBP2}
C {lab_pin.sym} 1180 1000 0 0 {name=l112 lab=VBNC}
C {lab_pin.sym} 1220 1030 0 0 {name=l113 lab=NB}
C {lab_pin.sym} 1220 1000 0 0 {name=l114 lab=VSS}
T {cascode of the vbp2 mirror} 1240 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 1000 0 0 {name=MDP2 L=10 W=11.8 nf=3 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 1030 0 0 {name=l115 lab=VBP2}
C {lab_pin.sym} 1580 1000 0 0 {name=l116 lab=VBP2}
C {lab_pin.sym} 1620 970 0 0 {name=l117 lab=VDD}
C {lab_pin.sym} 1620 1000 0 0 {name=l118 lab=VDD}
T {replica of the ota 2 top source, 0.83 ua per 20 um} 1640 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 1200 0 0 {name=MND1 L=20 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1170 0 0 {name=l119 lab=VBPC}
C {lab_pin.sym} -20 1200 0 0 {name=l120 lab=VBNC}
C {lab_pin.sym} 20 1230 0 0 {name=l121 lab=NDS}
C {lab_pin.sym} 20 1200 0 0 {name=l122 lab=VSS}
T {mirror of the vbnc diode, 0.54 ua, taken from vbnc because vbn1 needs vbpc to start} 40 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1200 0 0 {name=MND2 L=20 W=1.07 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1170 0 0 {name=l123 lab=NDS}
C {lab_pin.sym} 380 1200 0 0 {name=l124 lab=VBNC}
C {lab_pin.sym} 420 1230 0 0 {name=l125 lab=VSS}
C {lab_pin.sym} 420 1200 0 0 {name=l126 lab=VSS}
T {stacked with the device above, 20 um each} 440 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1600 1200 0 0 {name=MDPC L=10 W=1 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1620 1230 0 0 {name=l135 lab=VBPC}
C {lab_pin.sym} 1580 1200 0 0 {name=l136 lab=VBPC}
C {lab_pin.sym} 1620 1170 0 0 {name=l137 lab=VDD}
C {lab_pin.sym} 1620 1200 0 0 {name=l138 lab=VDD}
T {narrow and long so vbpc clears the top source and cascode} 1640 1140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1400 0 0 {name=MSL1 L=10 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1430 0 0 {name=l201 lab=SU1}
C {lab_pin.sym} -20 1400 0 0 {name=l202 lab=IBIAS}
C {lab_pin.sym} 20 1370 0 0 {name=l203 lab=VDD}
C {lab_pin.sym} 20 1400 0 0 {name=l204 lab=VDD}
T {start-up sense load, 0.23 ua from the reference} 40 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1400 0 0 {name=MSD1 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1370 0 0 {name=l205 lab=SU1}
C {lab_pin.sym} 380 1400 0 0 {name=l206 lab=VBN1}
C {lab_pin.sym} 420 1430 0 0 {name=l207 lab=VSS}
C {lab_pin.sym} 420 1400 0 0 {name=l208 lab=VSS}
T {senses vbn1, strong enough at the operating point to hold su1 near vss} 440 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1400 0 0 {name=MSF1 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1370 0 0 {name=l209 lab=VDD}
C {lab_pin.sym} 780 1400 0 0 {name=l210 lab=SU1}
C {lab_pin.sym} 820 1430 0 0 {name=l211 lab=VBN1}
C {lab_pin.sym} 820 1400 0 0 {name=l212 lab=VSS}
T {charges vbn1 and the sink gates until the sense device takes the load} 840 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1400 0 0 {name=MSP1 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1370 0 0 {name=l213 lab=VBP1}
C {lab_pin.sym} 1180 1400 0 0 {name=l214 lab=SU1}
C {lab_pin.sym} 1220 1430 0 0 {name=l215 lab=VSS}
C {lab_pin.sym} 1220 1400 0 0 {name=l216 lab=VSS}
T {pulls vbp1 off vdd during start-up, long to limit the current} 1240 1340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 1600 0 0 {name=MSL2 L=10 W=1.5 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 1630 0 0 {name=l217 lab=SU2}
C {lab_pin.sym} -20 1600 0 0 {name=l218 lab=IBIAS}
C {lab_pin.sym} 20 1570 0 0 {name=l219 lab=VDD}
C {lab_pin.sym} 20 1600 0 0 {name=l220 lab=VDD}
T {start-up sense load, 0.23 ua from the reference} 40 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 1600 0 0 {name=MSD2 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 1570 0 0 {name=l221 lab=SU2}
C {lab_pin.sym} 380 1600 0 0 {name=l222 lab=VBN2}
C {lab_pin.sym} 420 1630 0 0 {name=l223 lab=VSS}
C {lab_pin.sym} 420 1600 0 0 {name=l224 lab=VSS}
T {senses vbn2, strong enough at the operating point to hold su2 near vss} 440 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1600 0 0 {name=MSF2 L=1 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 1570 0 0 {name=l225 lab=VDD}
C {lab_pin.sym} 780 1600 0 0 {name=l226 lab=SU2}
C {lab_pin.sym} 820 1630 0 0 {name=l227 lab=VBN2}
C {lab_pin.sym} 820 1600 0 0 {name=l228 lab=VSS}
T {charges vbn2 and the sink gates until the sense device takes the load} 840 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 1600 0 0 {name=MSP2 L=20 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 1570 0 0 {name=l229 lab=VBP2}
C {lab_pin.sym} 1180 1600 0 0 {name=l230 lab=SU2}
C {lab_pin.sym} 1220 1630 0 0 {name=l231 lab=VSS}
C {lab_pin.sym} 1220 1600 0 0 {name=l232 lab=VSS}
T {pulls vbp2 off vdd during start-up, long to limit the current} 1240 1540 0 0 0.2 0.2 {}
