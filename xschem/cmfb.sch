v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=OUTP}
C {ipin.sym} 120 -400 0 0 {name=p2 lab=OUTN}
C {opin.sym} 240 -400 0 0 {name=p3 lab=CMC}
C {ipin.sym} 360 -400 0 0 {name=p4 lab=VCM}
C {ipin.sym} 480 -400 0 0 {name=p5 lab=VBN}
C {ipin.sym} 600 -400 0 0 {name=p6 lab=PHI1}
C {ipin.sym} 720 -400 0 0 {name=p7 lab=PHI1_B}
C {ipin.sym} 840 -400 0 0 {name=p8 lab=PHI2}
C {ipin.sym} 960 -400 0 0 {name=p9 lab=PHI2_B}
C {iopin.sym} 1080 -400 0 0 {name=p10 lab=VDD}
C {iopin.sym} 1200 -400 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 0 0 0 {name=CSP model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=OUTP}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=CMC}
T {sense, 200 ff, twice the refresh cap for a short cm settling} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 0 0 0 {name=CSN model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 -30 0 0 {name=l3 lab=OUTN}
C {lab_pin.sym} 400 30 0 0 {name=l4 lab=CMC}
T {sense, matched to csp} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 0 0 0 {name=CRP model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 -30 0 0 {name=l5 lab=RPT}
C {lab_pin.sym} 800 30 0 0 {name=l6 lab=RPB}
T {refresh, 100 ff, a light load on the output in phi2} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 0 0 0 {name=CRN model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 -30 0 0 {name=l7 lab=RNT}
C {lab_pin.sym} 1200 30 0 0 {name=l8 lab=RNB}
T {refresh, matched to crp} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l9 lab=RPT}
C {lab_pin.sym} 1580 0 0 0 {name=l10 lab=PHI1}
C {lab_pin.sym} 1620 30 0 0 {name=l11 lab=VCM}
C {lab_pin.sym} 1620 0 0 0 {name=l12 lab=VSS}
T {refresh top to vcm, minimum size for little charge injection} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l13 lab=RPT}
C {lab_pin.sym} -20 200 0 0 {name=l14 lab=PHI1_B}
C {lab_pin.sym} 20 170 0 0 {name=l15 lab=VCM}
C {lab_pin.sym} 20 200 0 0 {name=l16 lab=VDD}
T {pmos half of the transmission gate} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l17 lab=RPB}
C {lab_pin.sym} 380 200 0 0 {name=l18 lab=PHI1}
C {lab_pin.sym} 420 230 0 0 {name=l19 lab=VBN}
C {lab_pin.sym} 420 200 0 0 {name=l20 lab=VSS}
T {refresh bottom to the sink bias, minimum size for little charge injection} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 200 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 230 0 0 {name=l21 lab=RPB}
C {lab_pin.sym} 780 200 0 0 {name=l22 lab=PHI1_B}
C {lab_pin.sym} 820 170 0 0 {name=l23 lab=VBN}
C {lab_pin.sym} 820 200 0 0 {name=l24 lab=VDD}
T {pmos half of the transmission gate} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l25 lab=RNT}
C {lab_pin.sym} 1180 200 0 0 {name=l26 lab=PHI1}
C {lab_pin.sym} 1220 230 0 0 {name=l27 lab=VCM}
C {lab_pin.sym} 1220 200 0 0 {name=l28 lab=VSS}
T {refresh top to vcm, minimum size for little charge injection} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 200 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 230 0 0 {name=l29 lab=RNT}
C {lab_pin.sym} 1580 200 0 0 {name=l30 lab=PHI1_B}
C {lab_pin.sym} 1620 170 0 0 {name=l31 lab=VCM}
C {lab_pin.sym} 1620 200 0 0 {name=l32 lab=VDD}
T {pmos half of the transmission gate} 1640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l33 lab=RNB}
C {lab_pin.sym} -20 400 0 0 {name=l34 lab=PHI1}
C {lab_pin.sym} 20 430 0 0 {name=l35 lab=VBN}
C {lab_pin.sym} 20 400 0 0 {name=l36 lab=VSS}
T {refresh bottom to the sink bias, minimum size for little charge injection} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 400 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l37 lab=RNB}
C {lab_pin.sym} 380 400 0 0 {name=l38 lab=PHI1_B}
C {lab_pin.sym} 420 370 0 0 {name=l39 lab=VBN}
C {lab_pin.sym} 420 400 0 0 {name=l40 lab=VDD}
T {pmos half of the transmission gate} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 400 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 370 0 0 {name=l41 lab=RPT}
C {lab_pin.sym} 780 400 0 0 {name=l42 lab=PHI2}
C {lab_pin.sym} 820 430 0 0 {name=l43 lab=OUTP}
C {lab_pin.sym} 820 400 0 0 {name=l44 lab=VSS}
T {refresh top to the output, minimum size for little charge injection} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l45 lab=RPT}
C {lab_pin.sym} 1180 400 0 0 {name=l46 lab=PHI2_B}
C {lab_pin.sym} 1220 370 0 0 {name=l47 lab=OUTP}
C {lab_pin.sym} 1220 400 0 0 {name=l48 lab=VDD}
T {pmos half of the transmission gate} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 400 0 0 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 370 0 0 {name=l49 lab=RPB}
C {lab_pin.sym} 1580 400 0 0 {name=l50 lab=PHI2}
C {lab_pin.sym} 1620 430 0 0 {name=l51 lab=CMC}
C {lab_pin.sym} 1620 400 0 0 {name=l52 lab=VSS}
T {refresh bottom to the control node, minimum size for little charge injection} 1640 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=MP6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 0 {name=l53 lab=RPB}
C {lab_pin.sym} -20 600 0 0 {name=l54 lab=PHI2_B}
C {lab_pin.sym} 20 570 0 0 {name=l55 lab=CMC}
C {lab_pin.sym} 20 600 0 0 {name=l56 lab=VDD}
T {pmos half of the transmission gate} 40 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 600 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 570 0 0 {name=l57 lab=RNT}
C {lab_pin.sym} 380 600 0 0 {name=l58 lab=PHI2}
C {lab_pin.sym} 420 630 0 0 {name=l59 lab=OUTN}
C {lab_pin.sym} 420 600 0 0 {name=l60 lab=VSS}
T {refresh top to the output, minimum size for little charge injection} 440 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 600 0 0 {name=MP7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 630 0 0 {name=l61 lab=RNT}
C {lab_pin.sym} 780 600 0 0 {name=l62 lab=PHI2_B}
C {lab_pin.sym} 820 570 0 0 {name=l63 lab=OUTN}
C {lab_pin.sym} 820 600 0 0 {name=l64 lab=VDD}
T {pmos half of the transmission gate} 840 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 0 {name=l65 lab=RNB}
C {lab_pin.sym} 1180 600 0 0 {name=l66 lab=PHI2}
C {lab_pin.sym} 1220 630 0 0 {name=l67 lab=CMC}
C {lab_pin.sym} 1220 600 0 0 {name=l68 lab=VSS}
T {refresh bottom to the control node, minimum size for little charge injection} 1240 540 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 600 0 0 {name=MP8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 630 0 0 {name=l69 lab=RNB}
C {lab_pin.sym} 1580 600 0 0 {name=l70 lab=PHI2_B}
C {lab_pin.sym} 1620 570 0 0 {name=l71 lab=CMC}
C {lab_pin.sym} 1620 600 0 0 {name=l72 lab=VDD}
T {pmos half of the transmission gate} 1640 540 0 0 0.2 0.2 {}
