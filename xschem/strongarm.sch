v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -300 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 120 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -40 0 0 {name=p3 lab=REFP}
C {ipin.sym} -400 0 0 0 {name=p4 lab=REFN}
C {ipin.sym} -400 240 0 0 {name=p5 lab=LATCH}
C {ipin.sym} -400 280 0 0 {name=p6 lab=PHI1}
C {ipin.sym} -400 -140 0 0 {name=p7 lab=NBIAS}
C {opin.sym} 3120 -400 0 0 {name=p8 lab=COMP}
C {iopin.sym} -400 -700 0 1 {name=p9 lab=VDD}
C {iopin.sym} -400 400 0 1 {name=p10 lab=VSS}
T {preamp} -100 -760 0 0 0.4 0.4 {}
T {strongarm latch} 1200 -820 0 0 0.4 0.4 {}
T {set-reset latch} 2460 -560 0 0 0.4 0.4 {}
C {sky130_fd_pr/res_high_po.sym} 250 -560 0 0 {name=R2 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 230 -560 0 0 {name=l1 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 750 -560 0 0 {name=R1 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 200 -620 0 0 {name=l2 lab=VDD}
N 200 -620 250 -620 {lab=VDD}
N 250 -620 750 -620 {lab=VDD}
N 250 -620 250 -590 {lab=VDD}
N 750 -620 750 -590 {lab=VDD}
C {lab_pin.sym} 730 -560 0 0 {name=l3 lab=VSS}
T {loads about 1 megohm for a gain near 4,
the ratio to the bias resistor holds
the gain over corners} 320 -680 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 100 -300 0 0 {name=M1 L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 400 -300 0 1 {name=M2 L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 600 -300 0 0 {name=M3 L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 900 -300 0 1 {name=M4 L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
T {input pairs sized for about 1 mv of mismatch,
each pair holds a signal side and its own tap
so both gates sit near one level at the trip point} -340 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 230 -140 0 0 {name=M5 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 250 -110 250 -90 {lab=VSS}
C {lab_pin.sym} 250 -90 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 730 -140 0 0 {name=M6 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 750 -110 750 -90 {lab=VSS}
C {lab_pin.sym} 750 -90 0 1 {name=l5 lab=VSS}
T {tails copy the bias diode} 770 -75 0 0 0.2 0.2 {}
N -400 -300 80 -300 {lab=INP}
N 120 -330 120 -460 {lab=an}
N 120 -460 250 -460 {lab=an}
N 250 -530 250 -460 {lab=an}
N 250 -460 620 -460 {lab=an}
N 620 -330 620 -460 {lab=an}
N 620 -460 1040 -460 {lab=an}
N 1040 -460 1040 -150 {lab=an}
N 1040 -150 1820 -150 {lab=an}
N 1820 -150 1820 -100 {lab=an}
N 1820 -100 1840 -100 {lab=an}
N 380 -330 380 -420 {lab=ap}
N 380 -420 750 -420 {lab=ap}
N 750 -530 750 -420 {lab=ap}
N 750 -420 880 -420 {lab=ap}
N 880 -330 880 -420 {lab=ap}
N 880 -420 1000 -420 {lab=ap}
N 1000 -420 1000 -100 {lab=ap}
N 1000 -100 1560 -100 {lab=ap}
N 120 -270 120 -220 {lab=ta}
N 380 -270 380 -220 {lab=ta}
N 120 -220 250 -220 {lab=ta}
N 250 -220 380 -220 {lab=ta}
N 250 -220 250 -170 {lab=ta}
N 620 -270 620 -220 {lab=tb}
N 880 -270 880 -220 {lab=tb}
N 620 -220 750 -220 {lab=tb}
N 750 -220 880 -220 {lab=tb}
N 750 -220 750 -170 {lab=tb}
N -400 -140 190 -140 {lab=NBIAS}
N 190 -140 210 -140 {lab=NBIAS}
N 190 -140 190 60 {lab=NBIAS}
N 190 60 690 60 {lab=NBIAS}
N 690 60 690 -140 {lab=NBIAS}
N 690 -140 710 -140 {lab=NBIAS}
N -400 -40 440 -40 {lab=REFP}
N 440 -40 440 -300 {lab=REFP}
N 440 -300 420 -300 {lab=REFP}
N -400 0 560 0 {lab=REFN}
N 560 0 560 -300 {lab=REFN}
N 560 -300 580 -300 {lab=REFN}
N -400 120 940 120 {lab=INN}
N 940 120 940 -300 {lab=INN}
N 940 -300 920 -300 {lab=INN}
C {sky130_stdcells/and3_1.sym} 1020 280 0 0 {name=x0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
T {evaluates from the rise of latch until
a decision is made or phi1 falls} 1140 170 0 0 0.2 0.2 {}
N -400 240 900 240 {lab=LATCH}
N 900 240 960 240 {lab=LATCH}
N -400 280 960 280 {lab=PHI1}
N 1080 280 1120 280 {lab=clk}
N 1120 280 1120 40 {lab=clk}
N 1120 40 1700 40 {lab=clk}
N 1120 40 1120 -500 {lab=clk}
N 1120 -500 1180 -500 {lab=clk}
N 1120 -500 1120 -700 {lab=clk}
N 1120 -700 1360 -700 {lab=clk}
N 1360 -700 1360 -500 {lab=clk}
N 1360 -500 1380 -500 {lab=clk}
N 1360 -700 2120 -700 {lab=clk}
N 2120 -700 2120 -500 {lab=clk}
N 2120 -500 2100 -500 {lab=clk}
N 2120 -700 2320 -700 {lab=clk}
N 2320 -700 2320 -500 {lab=clk}
N 2320 -500 2300 -500 {lab=clk}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 -500 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
N 1220 -530 1220 -550 {lab=VDD}
C {lab_pin.sym} 1220 -550 0 1 {name=l6 lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 -500 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
N 1420 -530 1420 -550 {lab=VDD}
C {lab_pin.sym} 1420 -550 0 1 {name=l7 lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1620 -500 0 1 {name=M12 L=0.3 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
N 1600 -530 1600 -550 {lab=VDD}
C {lab_pin.sym} 1600 -550 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1860 -500 0 0 {name=M13 L=0.3 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
N 1880 -530 1880 -550 {lab=VDD}
C {lab_pin.sym} 1880 -550 0 1 {name=l9 lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 2080 -500 0 1 {name=M15 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
N 2060 -530 2060 -550 {lab=VDD}
C {lab_pin.sym} 2060 -550 0 0 {name=l10 lab=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 2280 -500 0 1 {name=M17 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
N 2260 -530 2260 -550 {lab=VDD}
C {lab_pin.sym} 2260 -550 0 0 {name=l11 lab=VDD}
T {m14 to m17 reset outn, outp, x and y
so no decision is remembered} 1680 -800 0 0 0.2 0.2 {}
T {regeneration pull-ups} 1660 -630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1620 -300 0 1 {name=M10 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1860 -300 0 0 {name=M11 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
T {regeneration, longer than
minimum for matching} 1970 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1580 -100 0 0 {name=M7 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1860 -100 0 0 {name=M8 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
T {four times the area of the first inputs,
whose offset over the preamp gain was
1.6 mv at the summing node} 1970 -110 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet3_01v8.sym} 1720 40 0 0 {name=M9 L=2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
N 1740 70 1740 90 {lab=VSS}
C {lab_pin.sym} 1740 90 0 1 {name=l12 lab=VSS}
T {latch tail} 1820 40 0 0 0.2 0.2 {}
N 1600 -470 1600 -380 {lab=outn}
N 1600 -380 1600 -330 {lab=outn}
N 1420 -470 1420 -380 {lab=outn}
N 1420 -380 1600 -380 {lab=outn}
N 1600 -380 1800 -380 {lab=outn}
N 1840 -500 1800 -500 {lab=outn}
N 1800 -500 1800 -380 {lab=outn}
N 1800 -380 1800 -300 {lab=outn}
N 1800 -300 1840 -300 {lab=outn}
N 1800 -300 1800 -170 {lab=outn}
N 1800 -170 2460 -170 {lab=outn}
N 1880 -470 1880 -420 {lab=outp}
N 1880 -420 1880 -330 {lab=outp}
N 2060 -470 2060 -420 {lab=outp}
N 2060 -420 1880 -420 {lab=outp}
N 1880 -420 1680 -420 {lab=outp}
N 1640 -500 1680 -500 {lab=outp}
N 1680 -500 1680 -420 {lab=outp}
N 1680 -420 1680 -300 {lab=outp}
N 1680 -300 1640 -300 {lab=outp}
N 2060 -420 2460 -420 {lab=outp}
N 1600 -270 1600 -220 {lab=x}
N 1600 -220 1600 -130 {lab=x}
N 1220 -470 1220 -220 {lab=x}
N 1220 -220 1600 -220 {lab=x}
N 1880 -270 1880 -220 {lab=y}
N 1880 -220 1880 -130 {lab=y}
N 2260 -470 2260 -220 {lab=y}
N 2260 -220 1880 -220 {lab=y}
N 1600 -70 1600 -20 {lab=tail}
N 1880 -70 1880 -20 {lab=tail}
N 1600 -20 1740 -20 {lab=tail}
N 1740 -20 1880 -20 {lab=tail}
N 1740 -20 1740 10 {lab=tail}
C {sky130_stdcells/inv_1.sym} 2500 -420 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {sky130_stdcells/inv_1.sym} 2500 -170 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
T {isolate the latch nodes from the
set-reset state, equal loads so
no decision is favoured} 2360 -110 0 0 0.2 0.2 {}
C {sky130_stdcells/nor2_1.sym} 2760 -400 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {sky130_stdcells/nor2_1.sym} 2760 -190 2 1 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
T {holds the decision
through the reset} 2700 -500 0 0 0.2 0.2 {}
C {sky130_stdcells/buf_2.sym} 3000 -400 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
T {drives the logic
input and wiring} 2960 -480 0 0 0.2 0.2 {}
N 2540 -420 2600 -420 {lab=rst}
N 2600 -420 2700 -420 {lab=rst}
N 2540 -170 2680 -170 {lab=set}
N 2680 -170 2700 -170 {lab=set}
N 2820 -400 2860 -400 {lab=q}
N 2860 -400 2920 -400 {lab=q}
N 2920 -400 2960 -400 {lab=q}
N 2860 -400 2860 -320 {lab=q}
N 2860 -320 2640 -320 {lab=q}
N 2640 -320 2640 -210 {lab=q}
N 2640 -210 2700 -210 {lab=q}
N 2820 -190 2840 -190 {lab=qb}
N 2840 -190 2840 -280 {lab=qb}
N 2840 -280 2670 -280 {lab=qb}
N 2670 -280 2670 -380 {lab=qb}
N 2670 -380 2700 -380 {lab=qb}
N 3040 -400 3120 -400 {lab=COMP}
C {lab_wire.sym} 1000 -460 0 0 {name=l13 lab=an}
C {lab_wire.sym} 960 -420 0 0 {name=l14 lab=ap}
C {lab_wire.sym} 180 -220 0 0 {name=l15 lab=ta}
C {lab_wire.sym} 680 -220 0 0 {name=l16 lab=tb}
C {lab_wire.sym} 1400 -220 0 0 {name=l17 lab=x}
C {lab_wire.sym} 2100 -220 0 0 {name=l18 lab=y}
C {lab_wire.sym} 1680 -20 0 0 {name=l19 lab=tail}
C {lab_wire.sym} 1520 -380 0 0 {name=l20 lab=outn}
C {lab_wire.sym} 2200 -420 0 0 {name=l21 lab=outp}
C {lab_wire.sym} 1700 -700 0 0 {name=l22 lab=clk}
C {lab_wire.sym} 2620 -420 0 0 {name=l23 lab=rst}
C {lab_wire.sym} 2620 -170 0 0 {name=l24 lab=set}
C {lab_wire.sym} 2910 -400 0 0 {name=l25 lab=q}
C {lab_wire.sym} 2760 -280 0 0 {name=l26 lab=qb}
N 2840 -190 2940 -190 {lab=qb}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2920 -330 0 0 {name=CQ model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 2920 -400 2920 -360 {lab=q}
N 2920 -300 2920 -280 {lab=VSS}
C {lab_pin.sym} 2920 -280 0 1 {name=l27 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3000 -30 0 0 {name=CQB model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
N 2940 -190 2940 -60 {lab=qb}
N 2940 -60 3000 -60 {lab=qb}
N 3000 0 3000 20 {lab=VSS}
C {lab_pin.sym} 3000 20 0 1 {name=l28 lab=VSS}
T {hold capacitance, so a flip of a held state
shows in the solver's truncation-error test.
without it one long step can carry the latch across} 2980 50 0 0 0.2 0.2 {}
T {self-timed reset} 1580 460 0 0 0.4 0.4 {}
T {the strongarm resets itself about 2 ns after deciding
and the set-reset latch holds the decision through phi2,
because a decided strongarm held for long flips under
long solver steps} 1580 510 0 0 0.2 0.2 {}
C {sky130_stdcells/a22o_1.sym} 2780 160 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
T {high once the set-reset latch holds the side
that crossed, so a short pulse cannot be lost} 2560 360 0 0 0.2 0.2 {}
N 2680 -170 2680 100 {lab=set}
N 2680 100 2700 100 {lab=set}
N 2640 -210 2640 140 {lab=q}
N 2640 140 2700 140 {lab=q}
N 2600 -420 2600 180 {lab=rst}
N 2600 180 2700 180 {lab=rst}
N 2940 -60 2940 280 {lab=qb}
N 2940 280 2660 280 {lab=qb}
N 2660 280 2660 220 {lab=qb}
N 2660 220 2700 220 {lab=qb}
N 2860 160 2900 160 {lab=decided}
N 2900 160 2900 340 {lab=decided}
N 1320 340 2900 340 {lab=decided}
C {lab_wire.sym} 2300 340 0 0 {name=l29 lab=decided}
C {sky130_stdcells/nor2_1.sym} 1400 400 0 0 {name=x8 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {sky130_stdcells/nor2_1.sym} 1400 610 2 1 {name=x9 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
T {done latch, ends the evaluation once
the decision has reached the set-reset latch} 1540 390 0 0 0.2 0.2 {}
N 1320 340 1320 380 {lab=decided}
N 1320 380 1340 380 {lab=decided}
N 1460 400 1500 400 {lab=open}
N 1500 400 1500 480 {lab=open}
N 1500 480 1260 480 {lab=open}
N 1260 480 1260 590 {lab=open}
N 1260 590 1340 590 {lab=open}
N 960 320 940 320 {lab=open}
N 940 320 940 360 {lab=open}
N 940 360 1060 360 {lab=open}
N 1060 360 1260 360 {lab=open}
N 1260 360 1260 480 {lab=open}
C {lab_wire.sym} 1160 360 0 0 {name=l30 lab=open}
N 1460 610 1480 610 {lab=done}
N 1480 610 1480 520 {lab=done}
N 1480 520 1290 520 {lab=done}
N 1290 520 1290 420 {lab=done}
N 1290 420 1340 420 {lab=done}
C {lab_wire.sym} 1400 520 0 0 {name=l31 lab=done}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1060 420 0 0 {name=COPEN model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
N 1060 360 1060 390 {lab=open}
N 1060 450 1060 470 {lab=VSS}
C {lab_pin.sym} 1060 470 0 1 {name=l32 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1540 640 0 0 {name=CDONE model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
N 1480 610 1540 610 {lab=done}
N 1540 670 1540 690 {lab=VSS}
C {lab_pin.sym} 1540 690 0 1 {name=l33 lab=VSS}
T {hold capacitance, as on q and qb} 1580 700 0 0 0.2 0.2 {}
C {sky130_stdcells/clkinv_1.sym} 1000 630 0 0 {name=x7 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
T {clears the done latch during reset} 920 670 0 0 0.2 0.2 {}
N 900 240 900 630 {lab=LATCH}
N 900 630 960 630 {lab=LATCH}
N 1040 630 1340 630 {lab=idle}
C {lab_wire.sym} 1200 630 0 0 {name=l34 lab=idle}
