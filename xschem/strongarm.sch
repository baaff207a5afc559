v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {ipin.sym} -400 -400 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 0 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 -100 0 0 {name=p3 lab=REFP}
C {ipin.sym} -400 -50 0 0 {name=p4 lab=REFN}
C {ipin.sym} -400 410 0 0 {name=p5 lab=LATCH}
C {ipin.sym} -400 450 0 0 {name=p6 lab=PHI1}
C {ipin.sym} -400 -250 0 0 {name=p7 lab=NBIAS}
C {opin.sym} 4300 -450 0 0 {name=p8 lab=COMP}
C {iopin.sym} -400 -900 0 1 {name=p9 lab=VDD}
C {iopin.sym} -400 700 0 1 {name=p10 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 250 -760 0 0 {name=R2 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 750 -760 0 0 {name=R1 W=0.35 L=1000 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 230 -760 0 0 {name=l1 lab=VSS}
C {lab_pin.sym} 730 -760 0 0 {name=l2 lab=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 100 -400 0 0 {name=M1 L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 400 -400 0 1 {name=M2 L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 600 -400 0 0 {name=M3 L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 900 -400 0 1 {name=M4 L=2 W=6 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_wire.sym} 1040 -400 0 0 {name=l13 lab=an}
C {lab_wire.sym} 1000 -300 0 0 {name=l14 lab=ap}
C {sky130_fd_pr/nfet3_01v8.sym} 230 -250 0 0 {name=M5 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 730 -250 0 0 {name=M6 L=4 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_wire.sym} 180 -320 0 0 {name=l15 lab=ta}
C {lab_wire.sym} 680 -320 0 0 {name=l16 lab=tb}
C {sky130_fd_pr/pfet3_01v8.sym} 1200 -500 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1400 -500 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1620 -500 0 1 {name=M12 L=0.3 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 1860 -500 0 0 {name=M13 L=0.3 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 2080 -500 0 1 {name=M15 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {sky130_fd_pr/pfet3_01v8.sym} 2280 -500 0 1 {name=M17 L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X body=VDD}
C {lab_wire.sym} 1700 -620 0 0 {name=l22 lab=clk}
C {sky130_fd_pr/nfet3_01v8.sym} 1620 -300 0 1 {name=M10 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1860 -300 0 0 {name=M11 L=0.3 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1580 -100 0 0 {name=M7 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1860 -100 0 0 {name=M8 L=1 W=4 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 1720 40 0 0 {name=M9 L=2 W=0.5 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {lab_wire.sym} 1400 -220 0 0 {name=l17 lab=x}
C {lab_wire.sym} 2100 -220 0 0 {name=l18 lab=y}
C {lab_wire.sym} 1680 -20 0 0 {name=l19 lab=tail}
C {lab_wire.sym} 1520 -380 0 0 {name=l20 lab=outn}
C {lab_wire.sym} 2200 -420 0 0 {name=l21 lab=outp}
C {sky130_stdcells/inv_1.sym} 2500 -420 0 0 {name=x1 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {sky130_stdcells/inv_1.sym} 2500 -170 0 0 {name=x2 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {sky130_stdcells/inv_1.sym} 2740 -620 0 0 {name=x3 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 2900 -620 0 0 {name=MQP L=0.5 W=4 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 2900 -300 0 0 {name=MQN L=0.5 W=2 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 3020 -420 0 0 {name=CQ model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X}
C {sky130_stdcells/buf_2.sym} 3300 -450 0 0 {name=x5 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_wire.sym} 2560 -420 0 0 {name=l23 lab=rst}
C {lab_wire.sym} 2560 -170 0 0 {name=l24 lab=set}
C {lab_wire.sym} 2820 -620 0 0 {name=l25 lab=setb}
C {lab_wire.sym} 3120 -450 0 0 {name=l26 lab=q}
C {sky130_stdcells/inv_1.sym} 3400 250 0 0 {name=x4 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {sky130_stdcells/a22o_1.sym} 3640 100 0 0 {name=x6 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_wire.sym} 3460 250 0 0 {name=l27 lab=qb}
C {sky130_fd_pr/pfet3_01v8_hvt.sym} 3880 -100 0 0 {name=MOP L=0.5 W=1 nf=1 mult=1 model=pfet_01v8_hvt spiceprefix=X body=VDD}
C {sky130_fd_pr/nfet3_01v8.sym} 3880 250 0 0 {name=MOD L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/nfet3_01v8.sym} 3880 370 0 0 {name=MOL L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X body=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 4020 230 0 0 {name=COPEN model=cap_mim_m3_1 W=3 L=3 MF=1 spiceprefix=X}
C {lab_wire.sym} 3760 100 0 0 {name=l28 lab=decided}
C {lab_wire.sym} 3900 310 0 0 {name=l29 lab=mid}
C {lab_wire.sym} 2300 560 0 0 {name=l30 lab=open}
C {sky130_stdcells/and3_1.sym} 900 450 0 0 {name=x0 VGND=VSS VNB=VSS VPB=VDD VPWR=VDD}
C {lab_wire.sym} 2300 620 0 0 {name=l31 lab=LATCH}
N -400 -900 250 -900 {lab=VDD}
N 250 -900 750 -900 {lab=VDD}
N 750 -900 1220 -900 {lab=VDD}
N 1220 -900 1420 -900 {lab=VDD}
N 1420 -900 1600 -900 {lab=VDD}
N 1600 -900 1880 -900 {lab=VDD}
N 1880 -900 2060 -900 {lab=VDD}
N 2060 -900 2260 -900 {lab=VDD}
N 2260 -900 2920 -900 {lab=VDD}
N 2920 -900 3900 -900 {lab=VDD}
N 3900 -900 4100 -900 {lab=VDD}
N -400 700 250 700 {lab=VSS}
N 250 700 750 700 {lab=VSS}
N 750 700 1740 700 {lab=VSS}
N 1740 700 2920 700 {lab=VSS}
N 2920 700 3020 700 {lab=VSS}
N 3020 700 3900 700 {lab=VSS}
N 3900 700 4020 700 {lab=VSS}
N 4020 700 4100 700 {lab=VSS}
N 250 -900 250 -790 {lab=VDD}
N 750 -900 750 -790 {lab=VDD}
N 250 -730 250 -560 {lab=an}
N 120 -560 120 -430 {lab=an}
N 120 -560 250 -560 {lab=an}
N 250 -560 620 -560 {lab=an}
N 620 -560 1040 -560 {lab=an}
N 1040 -560 1040 -150 {lab=an}
N 1040 -150 1820 -150 {lab=an}
N 1820 -150 1820 -100 {lab=an}
N 1820 -100 1840 -100 {lab=an}
N 620 -560 620 -430 {lab=an}
N 750 -730 750 -500 {lab=ap}
N 380 -500 380 -430 {lab=ap}
N 380 -500 750 -500 {lab=ap}
N 750 -500 880 -500 {lab=ap}
N 880 -500 1000 -500 {lab=ap}
N 1000 -500 1000 -100 {lab=ap}
N 1000 -100 1560 -100 {lab=ap}
N 880 -500 880 -430 {lab=ap}
N 120 -370 120 -320 {lab=ta}
N 120 -320 250 -320 {lab=ta}
N 250 -320 380 -320 {lab=ta}
N 380 -370 380 -320 {lab=ta}
N 250 -320 250 -280 {lab=ta}
N 620 -370 620 -320 {lab=tb}
N 620 -320 750 -320 {lab=tb}
N 750 -320 880 -320 {lab=tb}
N 880 -370 880 -320 {lab=tb}
N 750 -320 750 -280 {lab=tb}
N 250 -220 250 700 {lab=VSS}
N 750 -220 750 700 {lab=VSS}
N -400 -250 170 -250 {lab=NBIAS}
N 170 -250 210 -250 {lab=NBIAS}
N 170 -250 170 -160 {lab=NBIAS}
N 170 -160 690 -160 {lab=NBIAS}
N 690 -250 690 -160 {lab=NBIAS}
N 690 -250 710 -250 {lab=NBIAS}
N -400 -400 80 -400 {lab=INP}
N -400 -100 440 -100 {lab=REFP}
N 440 -400 440 -100 {lab=REFP}
N 420 -400 440 -400 {lab=REFP}
N -400 -50 560 -50 {lab=REFN}
N 560 -400 560 -50 {lab=REFN}
N 560 -400 580 -400 {lab=REFN}
N -400 0 960 0 {lab=INN}
N 960 -400 960 0 {lab=INN}
N 920 -400 960 -400 {lab=INN}
N 1220 -900 1220 -530 {lab=VDD}
N 1420 -900 1420 -530 {lab=VDD}
N 1600 -900 1600 -530 {lab=VDD}
N 1880 -900 1880 -530 {lab=VDD}
N 2060 -900 2060 -530 {lab=VDD}
N 2260 -900 2260 -530 {lab=VDD}
N 1100 -620 1160 -620 {lab=clk}
N 1160 -620 1360 -620 {lab=clk}
N 1360 -620 2120 -620 {lab=clk}
N 2120 -620 2320 -620 {lab=clk}
N 1160 -500 1180 -500 {lab=clk}
N 1160 -620 1160 -500 {lab=clk}
N 1360 -500 1380 -500 {lab=clk}
N 1360 -620 1360 -500 {lab=clk}
N 2100 -500 2120 -500 {lab=clk}
N 2120 -620 2120 -500 {lab=clk}
N 2300 -500 2320 -500 {lab=clk}
N 2320 -620 2320 -500 {lab=clk}
N 1740 70 1740 700 {lab=VSS}
N 1600 -270 1600 -220 {lab=x}
N 1600 -220 1600 -130 {lab=x}
N 1220 -470 1220 -220 {lab=x}
N 1220 -220 1600 -220 {lab=x}
N 1880 -270 1880 -220 {lab=y}
N 1880 -220 1880 -130 {lab=y}
N 2260 -470 2260 -220 {lab=y}
N 1880 -220 2260 -220 {lab=y}
N 1600 -70 1600 -20 {lab=tail}
N 1600 -20 1740 -20 {lab=tail}
N 1740 -20 1880 -20 {lab=tail}
N 1880 -70 1880 -20 {lab=tail}
N 1740 -20 1740 10 {lab=tail}
N 1600 -470 1600 -380 {lab=outn}
N 1600 -380 1600 -330 {lab=outn}
N 1420 -470 1420 -380 {lab=outn}
N 1420 -380 1600 -380 {lab=outn}
N 1600 -380 1800 -380 {lab=outn}
N 1800 -500 1840 -500 {lab=outn}
N 1800 -500 1800 -380 {lab=outn}
N 1800 -380 1800 -300 {lab=outn}
N 1800 -300 1800 -170 {lab=outn}
N 1800 -170 2460 -170 {lab=outn}
N 1800 -300 1840 -300 {lab=outn}
N 1880 -470 1880 -420 {lab=outp}
N 1880 -420 1880 -330 {lab=outp}
N 2060 -470 2060 -420 {lab=outp}
N 1880 -420 2060 -420 {lab=outp}
N 1680 -420 1880 -420 {lab=outp}
N 1640 -500 1680 -500 {lab=outp}
N 1680 -500 1680 -420 {lab=outp}
N 1680 -420 1680 -300 {lab=outp}
N 1640 -300 1680 -300 {lab=outp}
N 2060 -420 2460 -420 {lab=outp}
N 1100 -620 1100 40 {lab=clk}
N 1100 40 1100 450 {lab=clk}
N 1100 40 1700 40 {lab=clk}
N 2920 -900 2920 -650 {lab=VDD}
N 2920 -270 2920 700 {lab=VSS}
N 3020 -390 3020 700 {lab=VSS}
N 2540 -170 2660 -170 {lab=set}
N 2660 -620 2660 -170 {lab=set}
N 2660 -620 2700 -620 {lab=set}
N 2780 -620 2880 -620 {lab=setb}
N 2540 -420 2600 -420 {lab=rst}
N 2600 -420 2600 -300 {lab=rst}
N 2600 -300 2880 -300 {lab=rst}
N 2920 -590 2920 -450 {lab=q}
N 2920 -450 2920 -330 {lab=q}
N 2920 -450 3020 -450 {lab=q}
N 3020 -450 3200 -450 {lab=q}
N 3200 -450 3260 -450 {lab=q}
N 3340 -450 4300 -450 {lab=COMP}
N 2660 -170 2660 40 {lab=set}
N 2660 40 3560 40 {lab=set}
N 3200 -450 3200 80 {lab=q}
N 3200 80 3200 250 {lab=q}
N 3200 250 3360 250 {lab=q}
N 3200 80 3560 80 {lab=q}
N 2600 -300 2600 120 {lab=rst}
N 2600 120 3560 120 {lab=rst}
N 3440 250 3500 250 {lab=qb}
N 3500 160 3500 250 {lab=qb}
N 3500 160 3560 160 {lab=qb}
N 3900 -900 3900 -130 {lab=VDD}
N 3900 400 3900 700 {lab=VSS}
N 4020 260 4020 700 {lab=VSS}
N 3720 100 3800 100 {lab=decided}
N 3800 100 3800 250 {lab=decided}
N 3800 250 3860 250 {lab=decided}
N 3900 280 3900 340 {lab=mid}
N 3900 -70 3900 150 {lab=open}
N 3900 150 3900 220 {lab=open}
N 3900 150 4020 150 {lab=open}
N 4020 150 4020 200 {lab=open}
N 4020 150 4120 150 {lab=open}
N 4120 150 4120 560 {lab=open}
N 800 560 4120 560 {lab=open}
N 800 490 800 560 {lab=open}
N -400 410 700 410 {lab=LATCH}
N 700 410 840 410 {lab=LATCH}
N -400 450 840 450 {lab=PHI1}
N 800 490 840 490 {lab=open}
N 960 450 1100 450 {lab=clk}
N 700 410 700 620 {lab=LATCH}
N 700 620 3820 620 {lab=LATCH}
N 3820 370 3820 620 {lab=LATCH}
N 3820 370 3860 370 {lab=LATCH}
N 3820 -100 3820 370 {lab=LATCH}
N 3820 -100 3860 -100 {lab=LATCH}
T {preamp} -100 -860 0 0 0.4 0.4 {}
T {loads about 1 megohm for a gain near 4,
the ratio to the bias resistor holds
the gain over corners} 320 -850 0 0 0.2 0.2 {}
T {input pairs sized for about 1 mv of mismatch,
each pair holds a signal side and its own tap
so both gates sit near one level at the trip point} -340 -560 0 0 0.2 0.2 {}
T {tails copy the bias diode} 770 -200 0 0 0.2 0.2 {}
T {strongarm latch} 1200 -860 0 0 0.4 0.4 {}
T {m14 to m17 reset outn, outp, x and y
so no decision is remembered} 1680 -780 0 0 0.2 0.2 {}
T {regeneration pull-ups} 1660 -680 0 0 0.2 0.2 {}
T {regeneration, longer than
minimum for matching} 1970 -330 0 0 0.2 0.2 {}
T {four times the area of the first inputs,
whose offset over the preamp gain was
1.6 mv at the summing node} 1970 -110 0 0 0.2 0.2 {}
T {latch tail} 1820 40 0 0 0.2 0.2 {}
T {output held on charge} 2460 -860 0 0 0.4 0.4 {}
T {equal loads on outp and outn,
so no decision is favoured} 2380 -110 0 0 0.2 0.2 {}
T {hvt and 0.5 um long, so it leaks a few pa at fs,
1.9 v and 70 c, where a minimum-length hvt device
leaks 0.9 na. 4 um wide to bring q to the rail
before the reset ends the drive} 2960 -760 0 0 0.2 0.2 {}
T {0.5 um long for a few pa at sf and 70 c,
2 um wide to pull q to ground within the drive} 2960 -270 0 0 0.2 0.2 {}
T {about 55 ff, q floats on it
between decisions} 3060 -390 0 0 0.2 0.2 {}
T {drives the logic
input and wiring} 3260 -530 0 0 0.2 0.2 {}
T {self-timed reset} 3300 -80 0 0 0.4 0.4 {}
T {high once q holds the side that crossed} 3560 -30 0 0 0.2 0.2 {}
T {precharges open while latch is low,
hvt and long like the q pull-up
because open floats low for a period} 3940 -130 0 0 0.2 0.2 {}
T {minimum length, so open falls well
past the and3 threshold before
the reset ends the pull-down} 3940 340 0 0 0.2 0.2 {}
T {open floats on it
until latch falls} 4060 190 0 0 0.2 0.2 {}
T {evaluates from the rise of latch until
a decision is made or phi1 falls} 860 330 0 0 0.2 0.2 {}
