v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} 0 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} 120 -400 0 0 {name=p2 lab=INN}
C {opin.sym} 240 -400 0 0 {name=p3 lab=OUTP}
C {opin.sym} 360 -400 0 0 {name=p4 lab=OUTN}
C {ipin.sym} 480 -400 0 0 {name=p5 lab=CMC}
C {ipin.sym} 600 -400 0 0 {name=p6 lab=VBP}
C {ipin.sym} 720 -400 0 0 {name=p7 lab=VBPC}
C {ipin.sym} 840 -400 0 0 {name=p8 lab=VBN}
C {ipin.sym} 960 -400 0 0 {name=p9 lab=VBNC}
C {iopin.sym} 1080 -400 0 0 {name=p10 lab=VDD}
C {iopin.sym} 1200 -400 0 0 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MT L=10 W=80 nf=16 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l1 lab=TAIL}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=VBP}
C {lab_pin.sym} 20 -30 0 0 {name=l3 lab=VDD}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=VDD}
T {tail, four units of the top source so one bias sets both} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 0 0 0 {name=M1 L=3 W=120 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l5 lab=FN}
C {lab_pin.sym} 380 0 0 0 {name=l6 lab=INP}
C {lab_pin.sym} 420 -30 0 0 {name=l7 lab=TAIL}
C {lab_pin.sym} 420 0 0 0 {name=l8 lab=TAIL}
T {input pair, weak inversion, about 1 pf of gate for the flicker optimum} 440 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 0 0 0 {name=M2 L=3 W=120 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 30 0 0 {name=l9 lab=FP}
C {lab_pin.sym} 780 0 0 0 {name=l10 lab=INN}
C {lab_pin.sym} 820 -30 0 0 {name=l11 lab=TAIL}
C {lab_pin.sym} 820 0 0 0 {name=l12 lab=TAIL}
T {input pair, matched to m1} 840 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN1A L=20 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 0 {name=l13 lab=FN}
C {lab_pin.sym} 1180 0 0 0 {name=l14 lab=VBN}
C {lab_pin.sym} 1220 30 0 0 {name=l15 lab=SN}
C {lab_pin.sym} 1220 0 0 0 {name=l16 lab=VSS}
T {folding sink upper half, 40 um in all against nfet flicker noise} 1240 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=MN1B L=20 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 0 {name=l17 lab=SN}
C {lab_pin.sym} 1580 0 0 0 {name=l18 lab=VBN}
C {lab_pin.sym} 1620 30 0 0 {name=l19 lab=VSS}
C {lab_pin.sym} 1620 0 0 0 {name=l20 lab=VSS}
T {folding sink lower half, the kit stops at 20 um} 1640 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN2A L=20 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 170 0 0 {name=l21 lab=FP}
C {lab_pin.sym} -20 200 0 0 {name=l22 lab=VBN}
C {lab_pin.sym} 20 230 0 0 {name=l23 lab=SP}
C {lab_pin.sym} 20 200 0 0 {name=l24 lab=VSS}
T {folding sink upper half, matched to mn1a} 40 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 200 0 0 {name=MN2B L=20 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 170 0 0 {name=l25 lab=SP}
C {lab_pin.sym} 380 200 0 0 {name=l26 lab=VBN}
C {lab_pin.sym} 420 230 0 0 {name=l27 lab=VSS}
C {lab_pin.sym} 420 200 0 0 {name=l28 lab=VSS}
T {folding sink lower half, matched to mn1b} 440 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 200 0 0 {name=MC1 L=20 W=3.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 170 0 0 {name=l29 lab=FN}
C {lab_pin.sym} 780 200 0 0 {name=l30 lab=CMC}
C {lab_pin.sym} 820 230 0 0 {name=l31 lab=VSS}
C {lab_pin.sym} 820 200 0 0 {name=l32 lab=VSS}
T {cmfb sink, a quarter of the fold current, small gate for the sense divider} 840 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MC2 L=20 W=3.3 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l33 lab=FP}
C {lab_pin.sym} 1180 200 0 0 {name=l34 lab=CMC}
C {lab_pin.sym} 1220 230 0 0 {name=l35 lab=VSS}
C {lab_pin.sym} 1220 200 0 0 {name=l36 lab=VSS}
T {cmfb sink, matched to mc1} 1240 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 200 0 0 {name=MNC1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 170 0 0 {name=l37 lab=OUTN}
C {lab_pin.sym} 1580 200 0 0 {name=l38 lab=VBNC}
C {lab_pin.sym} 1620 230 0 0 {name=l39 lab=FN}
C {lab_pin.sym} 1620 200 0 0 {name=l40 lab=VSS}
T {nmos cascode, wide for a low fold-node pole} 1640 140 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MNC2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 370 0 0 {name=l41 lab=OUTP}
C {lab_pin.sym} -20 400 0 0 {name=l42 lab=VBNC}
C {lab_pin.sym} 20 430 0 0 {name=l43 lab=FP}
C {lab_pin.sym} 20 400 0 0 {name=l44 lab=VSS}
T {nmos cascode, matched to mnc1} 40 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 400 0 0 {name=MPC1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 420 430 0 0 {name=l45 lab=OUTN}
C {lab_pin.sym} 380 400 0 0 {name=l46 lab=VBPC}
C {lab_pin.sym} 420 370 0 0 {name=l47 lab=PN}
C {lab_pin.sym} 420 400 0 0 {name=l48 lab=VDD}
T {pmos cascode, output resistance for the dc gain} 440 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 800 400 0 0 {name=MPC2 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 820 430 0 0 {name=l49 lab=OUTP}
C {lab_pin.sym} 780 400 0 0 {name=l50 lab=VBPC}
C {lab_pin.sym} 820 370 0 0 {name=l51 lab=PP}
C {lab_pin.sym} 820 400 0 0 {name=l52 lab=VDD}
T {pmos cascode, matched to mpc1} 840 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MP1 L=10 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 430 0 0 {name=l53 lab=PN}
C {lab_pin.sym} 1180 400 0 0 {name=l54 lab=VBP}
C {lab_pin.sym} 1220 370 0 0 {name=l55 lab=VDD}
C {lab_pin.sym} 1220 400 0 0 {name=l56 lab=VDD}
T {top source, long against flicker noise} 1240 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 400 0 0 {name=MP2 L=10 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 430 0 0 {name=l57 lab=PP}
C {lab_pin.sym} 1580 400 0 0 {name=l58 lab=VBP}
C {lab_pin.sym} 1620 370 0 0 {name=l59 lab=VDD}
C {lab_pin.sym} 1620 400 0 0 {name=l60 lab=VDD}
T {top source, matched to mp1} 1640 340 0 0 0.2 0.2 {}
