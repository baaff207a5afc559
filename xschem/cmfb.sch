v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -200 -360 0 0 {name=p1 lab=OUTP}
C {ipin.sym} -200 360 0 0 {name=p2 lab=OUTN}
C {opin.sym} 1400 0 0 0 {name=p3 lab=CMC}
C {ipin.sym} -200 -20 0 0 {name=p4 lab=VCM}
C {ipin.sym} -200 20 0 0 {name=p5 lab=VBN}
C {ipin.sym} -200 -560 0 0 {name=p6 lab=PHI1}
C {ipin.sym} -200 -530 0 0 {name=p7 lab=PHI1_B}
C {ipin.sym} -200 -500 0 0 {name=p8 lab=PHI2}
C {ipin.sym} -200 -470 0 0 {name=p9 lab=PHI2_B}
C {iopin.sym} -200 -640 0 1 {name=p10 lab=VDD}
C {iopin.sym} -200 560 0 1 {name=p11 lab=VSS}
N -200 -360 150 -360 {lab=OUTP}
N 150 -360 570 -360 {lab=OUTP}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -360 3 0 {name=CSP model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
N 630 -360 1050 -360 {lab=CMC}
N 1050 -360 1300 -360 {lab=CMC}
C {sky130_fd_pr/nfet3_01v8.sym} 50 -260 2 1 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 250 -260 0 1 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
N 70 -290 70 -310 {}
N 230 -290 230 -310 {}
N 70 -310 150 -310 {}
N 150 -310 230 -310 {}
N 70 -230 70 -210 {}
N 230 -230 230 -210 {}
N 70 -210 150 -210 {}
N 150 -210 230 -210 {}
N 30 -260 10 -260 {}
C {lab_pin.sym} 10 -260 0 0 {name=l1 lab=PHI2}
N 270 -260 290 -260 {}
C {lab_pin.sym} 290 -260 0 1 {name=l2 lab=PHI2_B}
N 150 -310 150 -360 {}
N 150 -210 150 -180 {}
N 150 -180 350 -180 {lab=RPT}
N 350 -180 570 -180 {lab=RPT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 -180 3 0 {name=CRP model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
N 630 -180 850 -180 {lab=RPB}
N 850 -180 1050 -180 {lab=RPB}
C {sky130_fd_pr/nfet3_01v8.sym} 950 -260 2 1 {name=MN6 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1150 -260 0 1 {name=MP6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
N 970 -290 970 -310 {}
N 1130 -290 1130 -310 {}
N 970 -310 1050 -310 {}
N 1050 -310 1130 -310 {}
N 970 -230 970 -210 {}
N 1130 -230 1130 -210 {}
N 970 -210 1050 -210 {}
N 1050 -210 1130 -210 {}
N 930 -260 910 -260 {}
C {lab_pin.sym} 910 -260 0 0 {name=l3 lab=PHI2}
N 1170 -260 1190 -260 {}
C {lab_pin.sym} 1190 -260 0 1 {name=l4 lab=PHI2_B}
N 1050 -310 1050 -360 {}
N 1050 -210 1050 -180 {}
C {sky130_fd_pr/nfet3_01v8.sym} 250 -100 0 0 {name=MN1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 450 -100 2 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
N 270 -130 270 -150 {}
N 430 -130 430 -150 {}
N 270 -150 350 -150 {}
N 350 -150 430 -150 {}
N 270 -70 270 -50 {}
N 430 -70 430 -50 {}
N 270 -50 350 -50 {}
N 350 -50 430 -50 {}
N 230 -100 210 -100 {}
C {lab_pin.sym} 210 -100 0 0 {name=l5 lab=PHI1}
N 470 -100 490 -100 {}
C {lab_pin.sym} 490 -100 0 1 {name=l6 lab=PHI1_B}
N 350 -180 350 -150 {}
N 350 -50 350 -20 {}
C {sky130_fd_pr/nfet3_01v8.sym} 750 -100 0 0 {name=MN2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 950 -100 2 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
N 770 -130 770 -150 {}
N 930 -130 930 -150 {}
N 770 -150 850 -150 {}
N 850 -150 930 -150 {}
N 770 -70 770 -50 {}
N 930 -70 930 -50 {}
N 770 -50 850 -50 {}
N 850 -50 930 -50 {}
N 730 -100 710 -100 {}
C {lab_pin.sym} 710 -100 0 0 {name=l7 lab=PHI1}
N 970 -100 990 -100 {}
C {lab_pin.sym} 990 -100 0 1 {name=l8 lab=PHI1_B}
N 850 -180 850 -150 {}
N 850 -50 850 20 {}
N -200 360 150 360 {lab=OUTN}
N 150 360 570 360 {lab=OUTN}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 360 3 0 {name=CSN model=cap_mim_m3_1 W=9.85 L=9.85 MF=1 spiceprefix=X}
N 630 360 1050 360 {lab=CMC}
N 1050 360 1300 360 {lab=CMC}
C {sky130_fd_pr/nfet3_01v8.sym} 50 260 0 0 {name=MN7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 250 260 2 0 {name=MP7 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
N 70 230 70 210 {}
N 230 230 230 210 {}
N 70 210 150 210 {}
N 150 210 230 210 {}
N 70 290 70 310 {}
N 230 290 230 310 {}
N 70 310 150 310 {}
N 150 310 230 310 {}
N 30 260 10 260 {}
C {lab_pin.sym} 10 260 0 0 {name=l9 lab=PHI2}
N 270 260 290 260 {}
C {lab_pin.sym} 290 260 0 1 {name=l10 lab=PHI2_B}
N 150 310 150 360 {}
N 150 210 150 180 {}
N 150 180 350 180 {lab=RNT}
N 350 180 570 180 {lab=RNT}
C {sky130_fd_pr/cap_mim_m3_1.sym} 600 180 3 0 {name=CRN model=cap_mim_m3_1 W=6.92 L=6.92 MF=1 spiceprefix=X}
N 630 180 850 180 {lab=RNB}
N 850 180 1050 180 {lab=RNB}
C {sky130_fd_pr/nfet3_01v8.sym} 950 260 0 0 {name=MN8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1150 260 2 0 {name=MP8 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
N 970 230 970 210 {}
N 1130 230 1130 210 {}
N 970 210 1050 210 {}
N 1050 210 1130 210 {}
N 970 290 970 310 {}
N 1130 290 1130 310 {}
N 970 310 1050 310 {}
N 1050 310 1130 310 {}
N 930 260 910 260 {}
C {lab_pin.sym} 910 260 0 0 {name=l11 lab=PHI2}
N 1170 260 1190 260 {}
C {lab_pin.sym} 1190 260 0 1 {name=l12 lab=PHI2_B}
N 1050 310 1050 360 {}
N 1050 210 1050 180 {}
C {sky130_fd_pr/nfet3_01v8.sym} 250 100 2 1 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 450 100 0 1 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
N 270 70 270 50 {}
N 430 70 430 50 {}
N 270 50 350 50 {}
N 350 50 430 50 {}
N 270 130 270 150 {}
N 430 130 430 150 {}
N 270 150 350 150 {}
N 350 150 430 150 {}
N 230 100 210 100 {}
C {lab_pin.sym} 210 100 0 0 {name=l13 lab=PHI1}
N 470 100 490 100 {}
C {lab_pin.sym} 490 100 0 1 {name=l14 lab=PHI1_B}
N 350 180 350 150 {}
N 350 50 350 -20 {}
C {sky130_fd_pr/nfet3_01v8.sym} 750 100 2 1 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 950 100 0 1 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
N 770 70 770 50 {}
N 930 70 930 50 {}
N 770 50 850 50 {}
N 850 50 930 50 {}
N 770 130 770 150 {}
N 930 130 930 150 {}
N 770 150 850 150 {}
N 850 150 930 150 {}
N 730 100 710 100 {}
C {lab_pin.sym} 710 100 0 0 {name=l15 lab=PHI1}
N 970 100 990 100 {}
C {lab_pin.sym} 990 100 0 1 {name=l16 lab=PHI1_B}
N 850 180 850 150 {}
N 850 50 850 20 {}
N -200 -20 350 -20 {lab=VCM}
C {lab_wire.sym} 250 -180 0 0 {name=wPt lab=RPT}
C {lab_wire.sym} 750 -180 0 0 {name=wPb lab=RPB}
C {lab_wire.sym} 250 180 0 0 {name=wNt lab=RNT}
C {lab_wire.sym} 750 180 0 0 {name=wNb lab=RNB}
T {sense, 200 fF, twice the refresh cap for a short cm settling} 520 -420 0 0 0.2 0.2 {}
T {refresh, 100 fF, a light load on the output in phi2} 640 -250 0 0 0.2 0.2 {}
T {0.42/0.15 switches throughout,} -150 -150 0 0 0.2 0.2 {}
T {the smallest, for little charge injection} -150 -130 0 0 0.2 0.2 {}
T {refresh bottom to the sink bias, so cmc} -150 50 0 0 0.2 0.2 {}
T {sits at vbn with the output cm at vcm} -150 70 0 0 0.2 0.2 {}
N -200 20 850 20 {lab=VBN}
N 1300 -360 1300 0 {lab=CMC}
N 1300 0 1300 360 {lab=CMC}
N 1300 0 1400 0 {lab=CMC}
