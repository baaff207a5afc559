v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 0 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 40 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 80 0 0 {name=p3 lab=REFP}
C {ipin.sym} -400 120 0 0 {name=p4 lab=REFN}
C {ipin.sym} -400 160 0 0 {name=p5 lab=LATCH}
C {opin.sym} -400 200 0 0 {name=p6 lab=COMP}
C {iopin.sym} -400 240 0 0 {name=p7 lab=VDD}
C {iopin.sym} -400 280 0 0 {name=p8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l9 lab=x}
C {lab_pin.sym} -20 0 0 0 {name=l10 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l11 lab=tail}
C {lab_pin.sym} 20 0 0 1 {name=l12 lab=VSS}
T {signal input, large area for about 1 mv of threshold mismatch, the offset budget is 0.3 eu at y} 70 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l13 lab=y}
C {lab_pin.sym} 380 0 0 0 {name=l14 lab=INN}
C {lab_pin.sym} 420 30 0 1 {name=l15 lab=tail}
C {lab_pin.sym} 420 0 0 1 {name=l16 lab=VSS}
T {signal input, same as m1} 470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l17 lab=x}
C {lab_pin.sym} 780 0 0 0 {name=l18 lab=REFN}
C {lab_pin.sym} 820 30 0 1 {name=l19 lab=tail}
C {lab_pin.sym} 820 0 0 1 {name=l20 lab=VSS}
T {threshold input, same size as the signal pair so both see the same kickback} 870 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=2 W=8 nf=2 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l21 lab=y}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=REFP}
C {lab_pin.sym} 1220 30 0 1 {name=l23 lab=tail}
C {lab_pin.sym} 1220 0 0 1 {name=l24 lab=VSS}
T {threshold input, same as m3} 1270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l25 lab=tail}
C {lab_pin.sym} 1580 0 0 0 {name=l26 lab=LATCH}
C {lab_pin.sym} 1620 30 0 1 {name=l27 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l28 lab=VSS}
T {long tail, low current slows the integration so the input builds up before regeneration} 1670 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l29 lab=outn}
C {lab_pin.sym} 1980 0 0 0 {name=l30 lab=outp}
C {lab_pin.sym} 2020 30 0 1 {name=l31 lab=x}
C {lab_pin.sym} 2020 0 0 1 {name=l32 lab=VSS}
T {regeneration, longer than minimum for matching} 2070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M7 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 270 0 1 {name=l33 lab=outp}
C {lab_pin.sym} -20 300 0 0 {name=l34 lab=outn}
C {lab_pin.sym} 20 330 0 1 {name=l35 lab=y}
C {lab_pin.sym} 20 300 0 1 {name=l36 lab=VSS}
T {regeneration, same as m6} 70 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 300 0 0 {name=M8 L=0.3 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 330 0 1 {name=l37 lab=outn}
C {lab_pin.sym} 380 300 0 0 {name=l38 lab=outp}
C {lab_pin.sym} 420 270 0 1 {name=l39 lab=VDD}
C {lab_pin.sym} 420 300 0 1 {name=l40 lab=VDD}
T {regeneration pull-up} 470 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 300 0 0 {name=M9 L=0.3 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 330 0 1 {name=l41 lab=outp}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=outn}
C {lab_pin.sym} 820 270 0 1 {name=l43 lab=VDD}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=VDD}
T {regeneration pull-up, same as m8} 870 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 300 0 0 {name=M10 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 330 0 1 {name=l45 lab=outn}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=LATCH}
C {lab_pin.sym} 1220 270 0 1 {name=l47 lab=VDD}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=VDD}
T {output reset} 1270 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 300 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 330 0 1 {name=l49 lab=outp}
C {lab_pin.sym} 1580 300 0 0 {name=l50 lab=LATCH}
C {lab_pin.sym} 1620 270 0 1 {name=l51 lab=VDD}
C {lab_pin.sym} 1620 300 0 1 {name=l52 lab=VDD}
T {output reset} 1670 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 300 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 330 0 1 {name=l53 lab=x}
C {lab_pin.sym} 1980 300 0 0 {name=l54 lab=LATCH}
C {lab_pin.sym} 2020 270 0 1 {name=l55 lab=VDD}
C {lab_pin.sym} 2020 300 0 1 {name=l56 lab=VDD}
T {resets x so no decision is remembered} 2070 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 600 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 630 0 1 {name=l57 lab=y}
C {lab_pin.sym} -20 600 0 0 {name=l58 lab=LATCH}
C {lab_pin.sym} 20 570 0 1 {name=l59 lab=VDD}
C {lab_pin.sym} 20 600 0 1 {name=l60 lab=VDD}
T {resets y so no decision is remembered} 70 640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 600 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 360 600 0 0 {name=l61 lab=outp}
C {lab_pin.sym} 440 600 0 1 {name=l62 lab=rst}
T {isolates the latch node from the set-reset state} 470 640 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 800 600 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 760 600 0 0 {name=l63 lab=outn}
C {lab_pin.sym} 840 600 0 1 {name=l64 lab=set}
T {same load as x1, so no decision is favoured} 870 640 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1200 600 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1140 580 0 0 {name=l65 lab=rst}
C {lab_pin.sym} 1140 620 0 0 {name=l66 lab=qb}
C {lab_pin.sym} 1260 600 0 1 {name=l67 lab=q}
T {set-reset latch holds the decision through the reset} 1270 640 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1600 600 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1540 580 0 0 {name=l68 lab=set}
C {lab_pin.sym} 1540 620 0 0 {name=l69 lab=q}
C {lab_pin.sym} 1660 600 0 1 {name=l70 lab=qb}
T {other half of the set-reset latch} 1670 640 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 2000 600 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1960 600 0 0 {name=l71 lab=q}
C {lab_pin.sym} 2040 600 0 1 {name=l72 lab=COMP}
T {drives the logic input and wiring} 2070 640 0 0 0.2 0.2 {}
