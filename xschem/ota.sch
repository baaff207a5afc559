v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -300 -440 0 0 {name=p1 lab=INP}
C {ipin.sym} -300 -360 0 0 {name=p2 lab=INN}
C {opin.sym} 1500 -300 0 0 {name=p3 lab=OUTP}
C {opin.sym} 1500 -350 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -300 -20 0 0 {name=p5 lab=CMC}
C {ipin.sym} -300 -620 0 0 {name=p6 lab=VBP}
C {ipin.sym} -300 -590 0 0 {name=p7 lab=VBPC}
C {ipin.sym} -300 -50 0 0 {name=p8 lab=VBN}
C {ipin.sym} -300 -80 0 0 {name=p9 lab=VBNC}
C {iopin.sym} -300 -700 0 1 {name=p10 lab=VDD}
C {iopin.sym} -300 200 0 1 {name=p11 lab=VSS}
N -300 -700 1120 -700 {lab=VDD}
N -300 200 1220 200 {lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 360 -600 0 0 {name=MT L=10 W=80 nf=16 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} 340 -600 0 0 {name=l1 lab=VBP}
N 380 -700 380 -630 {lab=VDD}
N 380 -570 380 -520 {lab=TAIL}
N 220 -520 550 -520 {lab=TAIL}
C {lab_pin.sym} 220 -520 0 0 {name=l2 lab=TAIL}
T {tail, four units of the top source so one bias sets both} 420 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -440 0 0 {name=M1 L=3 W=120 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -300 -440 180 -440 {lab=INP}
N 220 -520 220 -470 {lab=TAIL}
N 220 -440 250 -440 {lab=TAIL}
N 250 -440 250 -520 {lab=TAIL}
N 220 -410 220 -120 {lab=FN}
N 220 -120 720 -120 {lab=FN}
T {input pair, weak inversion,} -20 -520 0 0 0.2 0.2 {}
T {about 1 pf of gate for the flicker optimum} -20 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -440 0 0 {name=M2 L=3 W=120 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
N -300 -360 460 -360 {lab=INN}
N 460 -360 460 -440 {lab=INN}
N 460 -440 480 -440 {lab=INN}
N 520 -520 520 -470 {lab=TAIL}
N 520 -440 550 -440 {lab=TAIL}
N 550 -440 550 -520 {lab=TAIL}
N 520 -410 520 -160 {lab=FP}
N 520 -160 1120 -160 {lab=FP}
T {matched to m1} 560 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 700 -600 0 0 {name=MP1 L=10 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} 680 -600 0 0 {name=l3 lab=VBP}
N 720 -700 720 -630 {lab=VDD}
N 720 -570 720 -510 {lab=PN}
C {lab_pin.sym} 720 -540 0 1 {name=l4 lab=PN}
T {top source, long against flicker noise} 760 -650 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 700 -480 0 0 {name=MPC1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {lab_pin.sym} 680 -480 0 0 {name=l5 lab=VBPC}
N 720 -450 720 -250 {lab=OUTN}
N 720 -350 1500 -350 {lab=OUTN}
T {pmos cascode, output resistance for the dc gain} 760 -510 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 700 -220 0 0 {name=MNC1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 680 -220 0 0 {name=l6 lab=VBNC}
N 720 -190 720 -120 {lab=FN}
C {lab_pin.sym} 720 -140 0 1 {name=l7 lab=FN}
T {nmos cascode, wide for a low fold-node pole} 760 -270 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 700 -90 0 0 {name=MN1A L=20 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 680 -90 0 0 {name=l8 lab=VBN}
N 720 -60 720 -20 {lab=SN}
C {lab_pin.sym} 720 -40 0 0 {name=l9 lab=SN}
C {sky130_fd_pr/nfet3_01v8.sym} 700 10 0 0 {name=MN1B L=20 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 680 10 0 0 {name=l10 lab=VBN}
N 720 40 720 200 {lab=VSS}
T {folding sink, 40 um in all against nfet flicker noise,} 560 80 0 0 0.2 0.2 {}
T {two halves because the kit stops at 20 um} 560 100 0 0 0.2 0.2 {}
N 720 -120 820 -120 {lab=FN}
C {sky130_fd_pr/nfet3_01v8.sym} 800 -90 0 0 {name=MC1A L=20 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 780 -90 0 0 {name=l11 lab=CMC}
N 820 -60 820 -20 {lab=CN}
C {lab_pin.sym} 820 -40 0 1 {name=l12 lab=CN}
C {sky130_fd_pr/nfet3_01v8.sym} 800 10 0 0 {name=MC1B L=20 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 780 10 0 0 {name=l13 lab=CMC}
N 820 40 820 200 {lab=VSS}
T {cmfb sink, two fingers of the folding sink,} 860 -20 0 0 0.2 0.2 {}
T {so the bias replica holds cmc at vbn} 860 0 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8.sym} 1100 -600 0 0 {name=MP2 L=10 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_pin.sym} 1080 -600 0 0 {name=l14 lab=VBP}
N 1120 -700 1120 -630 {lab=VDD}
N 1120 -570 1120 -510 {lab=PP}
C {lab_pin.sym} 1120 -540 0 1 {name=l15 lab=PP}
T {matched to mp1} 1160 -620 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1100 -480 0 0 {name=MPC2 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {lab_pin.sym} 1080 -480 0 0 {name=l16 lab=VBPC}
N 1120 -450 1120 -250 {lab=OUTP}
N 1120 -300 1500 -300 {lab=OUTP}
T {matched to mpc1} 1160 -500 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 -220 0 0 {name=MNC2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 1080 -220 0 0 {name=l17 lab=VBNC}
N 1120 -190 1120 -120 {lab=FP}
C {lab_pin.sym} 1120 -140 0 1 {name=l18 lab=FP}
T {matched to mnc1} 1160 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 -90 0 0 {name=MN2A L=20 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 1080 -90 0 0 {name=l19 lab=VBN}
N 1120 -60 1120 -20 {lab=SP}
C {lab_pin.sym} 1120 -40 0 0 {name=l20 lab=SP}
C {sky130_fd_pr/nfet3_01v8.sym} 1100 10 0 0 {name=MN2B L=20 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 1080 10 0 0 {name=l21 lab=VBN}
N 1120 40 1120 200 {lab=VSS}
T {matched to mn1a and mn1b} 960 80 0 0 0.2 0.2 {}
N 1120 -120 1220 -120 {lab=FP}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 -90 0 0 {name=MC2A L=20 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 1180 -90 0 0 {name=l22 lab=CMC}
N 1220 -60 1220 -20 {lab=CP}
C {lab_pin.sym} 1220 -40 0 1 {name=l23 lab=CP}
C {sky130_fd_pr/nfet3_01v8.sym} 1200 10 0 0 {name=MC2B L=20 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_pin.sym} 1180 10 0 0 {name=l24 lab=CMC}
N 1220 40 1220 200 {lab=VSS}
T {matched to mc1a and mc1b} 1260 80 0 0 0.2 0.2 {}
