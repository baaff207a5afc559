v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -440 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -360 0 0 {name=p2 lab=INN}
C {opin.sym} 2000 -300 0 0 {name=p3 lab=OUTP}
C {opin.sym} 2000 -350 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 -20 0 0 {name=p5 lab=CMC}
C {ipin.sym} -400 -620 0 0 {name=p6 lab=VBP}
C {ipin.sym} -400 -590 0 0 {name=p7 lab=VBPC}
C {ipin.sym} -400 -50 0 0 {name=p8 lab=VBN}
C {ipin.sym} -400 -80 0 0 {name=p9 lab=VBNC}
C {iopin.sym} -400 -700 0 1 {name=p10 lab=VDD}
C {iopin.sym} -400 200 0 1 {name=p11 lab=VSS}
N -400 -700 1500 -700 {lab=VDD}
N -400 200 1620 200 {lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 360 -600 0 0 {name=MT L=10 W=80 nf=16 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} 340 -600 0 0 {name=l1 lab=VBP}
N 380 -700 380 -630 {lab=VDD}
N 380 -570 380 -520 {lab=TAIL}
N 220 -520 550 -520 {lab=TAIL}
C {lab_pin.sym} 220 -520 0 0 {name=l2 lab=TAIL}
T {tail, four units of the top source,} 410 -620 0 0 0.2 0.2 {}
T {so one bias sets both} 410 -600 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -440 0 0 {name=M1 L=3 W=120 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -400 -440 180 -440 {lab=INP}
N 220 -520 220 -470 {lab=TAIL}
N 220 -440 250 -440 {lab=TAIL}
N 250 -440 250 -520 {lab=TAIL}
N 220 -410 220 -120 {lab=FN}
N 220 -120 900 -120 {lab=FN}
T {input pair, weak inversion, about} -380 -300 0 0 0.2 0.2 {}
T {1 pf of gate for the flicker optimum} -380 -280 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -440 0 0 {name=M2 L=3 W=120 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -400 -360 460 -360 {lab=INN}
N 460 -360 460 -440 {lab=INN}
N 460 -440 480 -440 {lab=INN}
N 520 -520 520 -470 {lab=TAIL}
N 520 -440 550 -440 {lab=TAIL}
N 550 -440 550 -520 {lab=TAIL}
N 520 -410 520 -160 {lab=FP}
N 520 -160 1500 -160 {lab=FP}
T {matched to m1} 570 -460 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 880 -600 0 0 {name=MP1 L=10 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} 860 -600 0 0 {name=l3 lab=VBP}
N 900 -700 900 -630 {lab=VDD}
N 900 -570 900 -510 {lab=PN}
C {lab_pin.sym} 900 -540 0 1 {name=l4 lab=PN}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 880 -480 0 0 {name=MPC1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {lab_pin.sym} 860 -480 0 0 {name=l5 lab=VBPC}
N 900 -450 900 -250 {lab=OUTN}
N 900 -350 2000 -350 {lab=OUTN}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -220 0 0 {name=MNC1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 860 -220 0 0 {name=l6 lab=VBNC}
N 900 -190 900 -120 {lab=FN}
C {lab_pin.sym} 900 -140 0 1 {name=l7 lab=FN}
C {sky130_fd_pr/nfet3_01v8.sym} 880 -90 0 0 {name=MN1A L=20 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 860 -90 0 0 {name=l8 lab=VBN}
N 900 -60 900 -20 {lab=SN}
C {lab_pin.sym} 900 -40 0 0 {name=l9 lab=SN}
C {sky130_fd_pr/nfet3_01v8.sym} 880 10 0 0 {name=MN1B L=20 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 860 10 0 0 {name=l10 lab=VBN}
N 900 40 900 200 {lab=VSS}
N 900 -120 1020 -120 {lab=FN}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 -90 0 0 {name=MC1A L=20 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 980 -90 0 0 {name=l11 lab=CMC}
N 1020 -60 1020 -20 {lab=CN}
C {lab_pin.sym} 1020 -40 0 1 {name=l12 lab=CN}
C {sky130_fd_pr/nfet3_01v8.sym} 1000 10 0 0 {name=MC1B L=20 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 980 10 0 0 {name=l13 lab=CMC}
N 1020 40 1020 200 {lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 1480 -600 0 0 {name=MP2 L=10 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} 1460 -600 0 0 {name=l14 lab=VBP}
N 1500 -700 1500 -630 {lab=VDD}
N 1500 -570 1500 -510 {lab=PP}
C {lab_pin.sym} 1500 -540 0 1 {name=l15 lab=PP}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1480 -480 0 0 {name=MPC2 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {lab_pin.sym} 1460 -480 0 0 {name=l16 lab=VBPC}
N 1500 -450 1500 -250 {lab=OUTP}
N 1500 -300 2000 -300 {lab=OUTP}
C {sky130_fd_pr/nfet3_01v8.sym} 1480 -220 0 0 {name=MNC2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 1460 -220 0 0 {name=l17 lab=VBNC}
N 1500 -190 1500 -120 {lab=FP}
C {lab_pin.sym} 1500 -140 0 1 {name=l18 lab=FP}
C {sky130_fd_pr/nfet3_01v8.sym} 1480 -90 0 0 {name=MN2A L=20 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 1460 -90 0 0 {name=l19 lab=VBN}
N 1500 -60 1500 -20 {lab=SP}
C {lab_pin.sym} 1500 -40 0 0 {name=l20 lab=SP}
C {sky130_fd_pr/nfet3_01v8.sym} 1480 10 0 0 {name=MN2B L=20 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 1460 10 0 0 {name=l21 lab=VBN}
N 1500 40 1500 200 {lab=VSS}
N 1500 -120 1620 -120 {lab=FP}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 -90 0 0 {name=MC2A L=20 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 1580 -90 0 0 {name=l22 lab=CMC}
N 1620 -60 1620 -20 {lab=CP}
C {lab_pin.sym} 1620 -40 0 1 {name=l23 lab=CP}
C {sky130_fd_pr/nfet3_01v8.sym} 1600 10 0 0 {name=MC2B L=20 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 1580 10 0 0 {name=l24 lab=CMC}
N 1620 40 1620 200 {lab=VSS}
T {top source, long against flicker noise} 940 -620 0 0 0.2 0.2 {}
T {pmos cascode, output resistance} 940 -500 0 0 0.2 0.2 {}
T {for the dc gain} 940 -480 0 0 0.2 0.2 {}
T {nmos cascode, wide for a low} 940 -250 0 0 0.2 0.2 {}
T {fold-node pole} 940 -230 0 0 0.2 0.2 {}
T {cmfb sink, two fingers like those of} 1060 -100 0 0 0.2 0.2 {}
T {the folding sink, so the bias replica} 1060 -80 0 0 0.2 0.2 {}
T {holds cmc at vbn} 1060 -60 0 0 0.2 0.2 {}
T {folding sink, 40 um in all against nfet flicker noise,} 600 230 0 0 0.2 0.2 {}
T {in two halves because the kit stops at 20 um} 600 250 0 0 0.2 0.2 {}
T {matched to mp1} 1540 -620 0 0 0.2 0.2 {}
T {matched to mpc1} 1540 -500 0 0 0.2 0.2 {}
T {matched to mnc1} 1540 -250 0 0 0.2 0.2 {}
T {mn2a, mn2b, mc2a and mc2b matched to the n side} 1200 230 0 0 0.2 0.2 {}
