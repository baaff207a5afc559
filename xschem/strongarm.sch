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
C {ipin.sym} -400 200 0 0 {name=p6 lab=PHI1}
C {ipin.sym} -400 240 0 0 {name=p7 lab=NBIAS}
C {opin.sym} -400 280 0 0 {name=p8 lab=COMP}
C {iopin.sym} -400 320 0 0 {name=p9 lab=VDD}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=M1 L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -30 0 1 {name=l11 lab=an}
C {lab_pin.sym} -20 0 0 0 {name=l12 lab=INP}
C {lab_pin.sym} 20 30 0 1 {name=l13 lab=ta}
C {lab_pin.sym} 20 0 0 1 {name=l14 lab=VSS}
T {preamp input, area for about 1 mv of pair mismatch} 70 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 0 0 0 {name=M2 L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -30 0 1 {name=l15 lab=ap}
C {lab_pin.sym} 380 0 0 0 {name=l16 lab=REFP}
C {lab_pin.sym} 420 30 0 1 {name=l17 lab=ta}
C {lab_pin.sym} 420 0 0 1 {name=l18 lab=VSS}
T {same as m1, pairs a signal side with its own tap so both gates sit near one level at the trip point} 470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 0 0 0 {name=M3 L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -30 0 1 {name=l19 lab=an}
C {lab_pin.sym} 780 0 0 0 {name=l20 lab=REFN}
C {lab_pin.sym} 820 30 0 1 {name=l21 lab=tb}
C {lab_pin.sym} 820 0 0 1 {name=l22 lab=VSS}
T {same as m1} 870 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=M4 L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -30 0 1 {name=l23 lab=ap}
C {lab_pin.sym} 1180 0 0 0 {name=l24 lab=INN}
C {lab_pin.sym} 1220 30 0 1 {name=l25 lab=tb}
C {lab_pin.sym} 1220 0 0 1 {name=l26 lab=VSS}
T {same as m1} 1270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 0 0 0 {name=M5 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 -30 0 1 {name=l27 lab=ta}
C {lab_pin.sym} 1580 0 0 0 {name=l28 lab=NBIAS}
C {lab_pin.sym} 1620 30 0 1 {name=l29 lab=VSS}
C {lab_pin.sym} 1620 0 0 1 {name=l30 lab=VSS}
T {preamp tail, copies the bias diode} 1670 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 0 0 0 {name=M6 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 -30 0 1 {name=l31 lab=tb}
C {lab_pin.sym} 1980 0 0 0 {name=l32 lab=NBIAS}
C {lab_pin.sym} 2020 30 0 1 {name=l33 lab=VSS}
C {lab_pin.sym} 2020 0 0 1 {name=l34 lab=VSS}
T {preamp tail, same as m5} 2070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R1 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l35 lab=VDD}
C {lab_pin.sym} 0 330 0 0 {name=l36 lab=ap}
C {lab_pin.sym} -20 300 0 0 {name=l37 lab=VSS}
T {preamp load, about 1 megohm for a gain near 4, ratio to the bias resistor holds the gain over corners} 70 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R2 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l38 lab=VDD}
C {lab_pin.sym} 400 330 0 0 {name=l39 lab=an}
C {lab_pin.sym} 380 300 0 0 {name=l40 lab=VSS}
T {preamp load, about 1 megohm for a gain near 4, ratio to the bias resistor holds the gain over corners} 470 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 300 0 0 {name=M7 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 270 0 1 {name=l41 lab=x}
C {lab_pin.sym} 780 300 0 0 {name=l42 lab=ap}
C {lab_pin.sym} 820 330 0 1 {name=l43 lab=tail}
C {lab_pin.sym} 820 300 0 1 {name=l44 lab=VSS}
T {latch input, small because the preamp gain divides its offset} 870 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 300 0 0 {name=M8 L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 270 0 1 {name=l45 lab=y}
C {lab_pin.sym} 1180 300 0 0 {name=l46 lab=an}
C {lab_pin.sym} 1220 330 0 1 {name=l47 lab=tail}
C {lab_pin.sym} 1220 300 0 1 {name=l48 lab=VSS}
T {latch input, same as m7} 1270 340 0 0 0.2 0.2 {}
C {sky130_stdcells/and3_1.sym} 1600 300 0 0 {name=x0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1540 260 0 0 {name=l49 lab=LATCH}
C {lab_pin.sym} 1540 300 0 0 {name=l50 lab=PHI1}
C {lab_pin.sym} 1540 340 0 0 {name=l51 lab=open}
C {lab_pin.sym} 1660 300 0 1 {name=l52 lab=clk}
T {evaluates from the rise of latch until a decision is made or phi1 falls} 1670 340 0 0 0.2 0.2 {}
C {sky130_stdcells/a22o_1.sym} 2000 300 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1920 240 0 0 {name=l53 lab=set}
C {lab_pin.sym} 1920 280 0 0 {name=l54 lab=q}
C {lab_pin.sym} 1920 320 0 0 {name=l55 lab=rst}
C {lab_pin.sym} 1920 360 0 0 {name=l56 lab=qb}
C {lab_pin.sym} 2080 300 0 1 {name=l57 lab=decided}
T {high once the set-reset latch holds the side that crossed, so a short pulse cannot be lost} 2070 340 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_1.sym} 0 600 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} -40 600 0 0 {name=l58 lab=LATCH}
C {lab_pin.sym} 40 600 0 1 {name=l59 lab=idle}
T {clears the done latch during reset} 70 640 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 400 600 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 340 580 0 0 {name=l60 lab=decided}
C {lab_pin.sym} 340 620 0 0 {name=l61 lab=done}
C {lab_pin.sym} 460 600 0 1 {name=l62 lab=open}
T {done latch, ends the evaluation once the decision has reached the set-reset latch} 470 640 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 800 600 0 0 {name=x9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 740 580 0 0 {name=l63 lab=idle}
C {lab_pin.sym} 740 620 0 0 {name=l64 lab=open}
C {lab_pin.sym} 860 600 0 1 {name=l65 lab=done}
T {other half of the done latch} 870 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 600 0 0 {name=M9 L=2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 570 0 1 {name=l66 lab=tail}
C {lab_pin.sym} 1180 600 0 0 {name=l67 lab=clk}
C {lab_pin.sym} 1220 630 0 1 {name=l68 lab=VSS}
C {lab_pin.sym} 1220 600 0 1 {name=l69 lab=VSS}
T {latch tail} 1270 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 600 0 0 {name=M10 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 570 0 1 {name=l70 lab=outn}
C {lab_pin.sym} 1580 600 0 0 {name=l71 lab=outp}
C {lab_pin.sym} 1620 630 0 1 {name=l72 lab=x}
C {lab_pin.sym} 1620 600 0 1 {name=l73 lab=VSS}
T {regeneration, longer than minimum for matching} 1670 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2000 600 0 0 {name=M11 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 570 0 1 {name=l74 lab=outp}
C {lab_pin.sym} 1980 600 0 0 {name=l75 lab=outn}
C {lab_pin.sym} 2020 630 0 1 {name=l76 lab=y}
C {lab_pin.sym} 2020 600 0 1 {name=l77 lab=VSS}
T {regeneration, same as m10} 2070 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 900 0 0 {name=M12 L=0.3 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 930 0 1 {name=l78 lab=outn}
C {lab_pin.sym} -20 900 0 0 {name=l79 lab=outp}
C {lab_pin.sym} 20 870 0 1 {name=l80 lab=VDD}
C {lab_pin.sym} 20 900 0 1 {name=l81 lab=VDD}
T {regeneration pull-up} 70 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 900 0 0 {name=M13 L=0.3 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 930 0 1 {name=l82 lab=outp}
C {lab_pin.sym} 380 900 0 0 {name=l83 lab=outn}
C {lab_pin.sym} 420 870 0 1 {name=l84 lab=VDD}
C {lab_pin.sym} 420 900 0 1 {name=l85 lab=VDD}
T {regeneration pull-up, same as m12} 470 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 800 900 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 930 0 1 {name=l86 lab=outn}
C {lab_pin.sym} 780 900 0 0 {name=l87 lab=clk}
C {lab_pin.sym} 820 870 0 1 {name=l88 lab=VDD}
C {lab_pin.sym} 820 900 0 1 {name=l89 lab=VDD}
T {output reset} 870 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 900 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 930 0 1 {name=l90 lab=outp}
C {lab_pin.sym} 1180 900 0 0 {name=l91 lab=clk}
C {lab_pin.sym} 1220 870 0 1 {name=l92 lab=VDD}
C {lab_pin.sym} 1220 900 0 1 {name=l93 lab=VDD}
T {output reset} 1270 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 900 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1620 930 0 1 {name=l94 lab=x}
C {lab_pin.sym} 1580 900 0 0 {name=l95 lab=clk}
C {lab_pin.sym} 1620 870 0 1 {name=l96 lab=VDD}
C {lab_pin.sym} 1620 900 0 1 {name=l97 lab=VDD}
T {resets x so no decision is remembered} 1670 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2000 900 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 2020 930 0 1 {name=l98 lab=y}
C {lab_pin.sym} 1980 900 0 0 {name=l99 lab=clk}
C {lab_pin.sym} 2020 870 0 1 {name=l100 lab=VDD}
C {lab_pin.sym} 2020 900 0 1 {name=l101 lab=VDD}
T {resets y so no decision is remembered} 2070 940 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 0 1200 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} -40 1200 0 0 {name=l102 lab=outp}
C {lab_pin.sym} 40 1200 0 1 {name=l103 lab=rst}
T {isolates the latch node from the set-reset state} 70 1240 0 0 0.2 0.2 {}
C {sky130_stdcells/inv_1.sym} 400 1200 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 360 1200 0 0 {name=l104 lab=outn}
C {lab_pin.sym} 440 1200 0 1 {name=l105 lab=set}
T {same load as x1, so no decision is favoured} 470 1240 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 800 1200 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 740 1180 0 0 {name=l106 lab=rst}
C {lab_pin.sym} 740 1220 0 0 {name=l107 lab=qb}
C {lab_pin.sym} 860 1200 0 1 {name=l108 lab=q}
T {set-reset latch holds the decision through the reset} 870 1240 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 1200 1200 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1140 1180 0 0 {name=l109 lab=set}
C {lab_pin.sym} 1140 1220 0 0 {name=l110 lab=q}
C {lab_pin.sym} 1260 1200 0 1 {name=l111 lab=qb}
T {other half of the set-reset latch} 1270 1240 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 1600 1200 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_pin.sym} 1560 1200 0 0 {name=l112 lab=q}
C {lab_pin.sym} 1640 1200 0 1 {name=l113 lab=COMP}
T {drives the logic input and wiring} 1670 1240 0 0 0.2 0.2 {}
