v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -420 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -370 0 0 {name=p2 lab=INN}
C {opin.sym} 2000 -300 0 0 {name=p3 lab=OUTP}
C {opin.sym} 2000 -350 0 0 {name=p4 lab=OUTN}
C {ipin.sym} -400 180 0 0 {name=p5 lab=CMC}
C {ipin.sym} -400 -720 0 0 {name=p6 lab=VBP}
C {ipin.sym} -400 -540 0 0 {name=p7 lab=VBPC}
C {ipin.sym} -400 130 0 0 {name=p8 lab=VBN}
C {ipin.sym} -400 -300 0 0 {name=p9 lab=VBNC}
C {iopin.sym} -400 -800 0 1 {name=p10 lab=VDD}
C {iopin.sym} -400 300 0 1 {name=p11 lab=VSS}
C {sky130_fd_pr/pfet3_01v8.sym} 360 -620 0 0 {name=MT L=10 W=80 nf=16 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 200 -420 0 0 {name=M1 L=3 W=120 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 500 -420 0 0 {name=M2 L=3 W=120 nf=12 mult=1 model=pfet_01v8_lvt spiceprefix=X}
C {lab_wire.sym} 300 -500 0 0 {name=l_tail lab=TAIL}
C {sky130_fd_pr/pfet3_01v8.sym} 900 -620 0 0 {name=MP1 L=10 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 900 -500 0 0 {name=MPC1 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {lab_wire.sym} 920 -560 0 0 {name=l_PN lab=PN}
C {sky130_fd_pr/nfet3_01v8.sym} 900 -220 0 0 {name=MNC1 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 900 -90 0 0 {name=MN1A L=20 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 900 30 0 0 {name=MN1B L=20 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_wire.sym} 920 -30 0 0 {name=l_SN lab=SN}
C {sky130_fd_pr/nfet3_01v8.sym} 1020 -90 0 0 {name=MC1A L=20 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1020 30 0 0 {name=MC1B L=20 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_wire.sym} 1040 -30 0 0 {name=l_CN lab=CN}
C {lab_wire.sym} 800 -150 0 0 {name=l_FN lab=FN}
C {sky130_fd_pr/pfet3_01v8.sym} 1500 -620 0 0 {name=MP2 L=10 W=20 nf=4 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8_lvt.sym} 1500 -500 0 0 {name=MPC2 L=1 W=8 nf=1 mult=1 model=pfet_01v8_lvt spiceprefix=X body=VDD}
C {lab_wire.sym} 1520 -560 0 0 {name=l_PP lab=PP}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 -220 0 0 {name=MNC2 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 -90 0 0 {name=MN2A L=20 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1500 30 0 0 {name=MN2B L=20 W=20 nf=4 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_wire.sym} 1520 -30 0 0 {name=l_SP lab=SP}
C {sky130_fd_pr/nfet3_01v8.sym} 1620 -90 0 0 {name=MC2A L=20 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1620 30 0 0 {name=MC2B L=20 W=10 nf=2 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_wire.sym} 1640 -30 0 0 {name=l_CP lab=CP}
C {lab_wire.sym} 1400 -170 0 0 {name=l_FP lab=FP}
N -400 -800 380 -800 {lab=VDD}
N 380 -800 920 -800 {lab=VDD}
N 920 -800 1520 -800 {lab=VDD}
N 1520 -800 1800 -800 {lab=VDD}
N -400 300 920 300 {lab=VSS}
N 920 300 1040 300 {lab=VSS}
N 1040 300 1520 300 {lab=VSS}
N 1520 300 1640 300 {lab=VSS}
N 1640 300 1800 300 {lab=VSS}
N 380 -800 380 -650 {lab=VDD}
N -400 -720 340 -720 {lab=VBP}
N 340 -720 880 -720 {lab=VBP}
N 880 -720 1480 -720 {lab=VBP}
N 340 -720 340 -620 {lab=VBP}
N 220 -500 220 -450 {lab=TAIL}
N 220 -500 250 -500 {lab=TAIL}
N 250 -500 300 -500 {lab=TAIL}
N 300 -500 380 -500 {lab=TAIL}
N 380 -500 520 -500 {lab=TAIL}
N 520 -500 550 -500 {lab=TAIL}
N 550 -500 550 -420 {lab=TAIL}
N 520 -420 550 -420 {lab=TAIL}
N 380 -590 380 -500 {lab=TAIL}
N 220 -420 250 -420 {lab=TAIL}
N 250 -500 250 -420 {lab=TAIL}
N 520 -500 520 -450 {lab=TAIL}
N -400 -420 180 -420 {lab=INP}
N -400 -370 460 -370 {lab=INN}
N 460 -420 460 -370 {lab=INN}
N 460 -420 480 -420 {lab=INN}
N 920 -800 920 -650 {lab=VDD}
N 880 -720 880 -620 {lab=VBP}
N 920 -590 920 -560 {lab=PN}
N 920 -560 920 -530 {lab=PN}
N 880 -540 880 -500 {lab=VBPC}
N 920 -470 920 -350 {lab=OUTN}
N 920 -350 920 -250 {lab=OUTN}
N 920 -350 2000 -350 {lab=OUTN}
N 880 -300 880 -220 {lab=VBNC}
N 920 -190 920 -150 {lab=FN}
N 920 -150 920 -120 {lab=FN}
N 920 -60 920 -30 {lab=SN}
N 920 -30 920 0 {lab=SN}
N 920 60 920 300 {lab=VSS}
N 880 -90 880 30 {lab=VBN}
N 880 30 880 130 {lab=VBN}
N 1040 -60 1040 -30 {lab=CN}
N 1040 -30 1040 0 {lab=CN}
N 1040 60 1040 300 {lab=VSS}
N 1000 -90 1000 30 {lab=CMC}
N 1000 30 1000 180 {lab=CMC}
N 220 -390 220 -150 {lab=FN}
N 220 -150 800 -150 {lab=FN}
N 800 -150 920 -150 {lab=FN}
N 920 -150 1040 -150 {lab=FN}
N 1040 -150 1040 -120 {lab=FN}
N 1520 -800 1520 -650 {lab=VDD}
N 1480 -720 1480 -620 {lab=VBP}
N 1520 -590 1520 -560 {lab=PP}
N 1520 -560 1520 -530 {lab=PP}
N 1480 -540 1480 -500 {lab=VBPC}
N 1520 -470 1520 -300 {lab=OUTP}
N 1520 -300 1520 -250 {lab=OUTP}
N 1520 -300 2000 -300 {lab=OUTP}
N 1480 -300 1480 -220 {lab=VBNC}
N 1520 -190 1520 -170 {lab=FP}
N 1520 -170 1520 -120 {lab=FP}
N 1520 -60 1520 -30 {lab=SP}
N 1520 -30 1520 0 {lab=SP}
N 1520 60 1520 300 {lab=VSS}
N 1480 -90 1480 30 {lab=VBN}
N 1480 30 1480 130 {lab=VBN}
N 1640 -60 1640 -30 {lab=CP}
N 1640 -30 1640 0 {lab=CP}
N 1640 60 1640 300 {lab=VSS}
N 1600 -90 1600 30 {lab=CMC}
N 1600 30 1600 180 {lab=CMC}
N 520 -390 520 -170 {lab=FP}
N 520 -170 1400 -170 {lab=FP}
N 1400 -170 1520 -170 {lab=FP}
N 1520 -170 1640 -170 {lab=FP}
N 1640 -170 1640 -120 {lab=FP}
N -400 -540 880 -540 {lab=VBPC}
N 880 -540 1480 -540 {lab=VBPC}
N -400 -300 880 -300 {lab=VBNC}
N 880 -300 1480 -300 {lab=VBNC}
N -400 130 880 130 {lab=VBN}
N 880 130 1480 130 {lab=VBN}
N -400 180 1000 180 {lab=CMC}
N 1000 180 1600 180 {lab=CMC}
T {tail, four units of the top source,
so one bias sets both} 410 -680 0 0 0.2 0.2 {}
T {input pair, weak inversion, about
1 pf of gate for the flicker optimum} -380 -260 0 0 0.2 0.2 {}
T {matched to m1} 570 -460 0 0 0.2 0.2 {}
T {top source, long against flicker noise} 940 -680 0 0 0.2 0.2 {}
T {pmos cascode, output resistance
for the dc gain} 940 -500 0 0 0.2 0.2 {}
T {nmos cascode, wide for a low
fold-node pole} 940 -250 0 0 0.2 0.2 {}
T {cmfb sink, two fingers like those of
the folding sink, so the bias replica
holds cmc at vbn} 1060 -110 0 0 0.2 0.2 {}
T {folding sink, 40 um in all against nfet flicker noise,
in two halves because the kit stops at 20 um} 600 210 0 0 0.2 0.2 {}
T {matched to mp1} 1540 -680 0 0 0.2 0.2 {}
T {matched to mpc1} 1540 -500 0 0 0.2 0.2 {}
T {matched to mnc1} 1540 -250 0 0 0.2 0.2 {}
T {mn2a, mn2b, mc2a and mc2b matched to the n side} 1200 210 0 0 0.2 0.2 {}
