v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 0 0 0 {name=p1 lab=VREFP}
C {iopin.sym} -400 40 0 0 {name=p2 lab=VREFN}
C {opin.sym} -400 80 0 0 {name=p3 lab=T0}
C {opin.sym} -400 120 0 0 {name=p4 lab=T1}
C {opin.sym} -400 160 0 0 {name=p5 lab=T2}
C {opin.sym} -400 200 0 0 {name=p6 lab=T3}
C {opin.sym} -400 240 0 0 {name=p7 lab=T4}
C {opin.sym} -400 280 0 0 {name=p8 lab=T5}
C {opin.sym} -400 320 0 0 {name=p9 lab=T6}
C {iopin.sym} -400 360 0 0 {name=p10 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 0 0 0 {name=R1 W=0.35 L=6.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 -30 0 0 {name=l11 lab=n0}
C {lab_pin.sym} 0 30 0 0 {name=l12 lab=VREFN}
C {lab_pin.sym} -20 0 0 0 {name=l13 lab=VSS}
T {a quarter unit longer at each end, so the
thresholds fit the typical summing gain of 0.794} 70 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 0 0 0 {name=R2 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 -30 0 0 {name=l14 lab=n1}
C {lab_pin.sym} 400 30 0 0 {name=l15 lab=n0}
C {lab_pin.sym} 380 0 0 0 {name=l16 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 470 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 0 0 0 {name=R3 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 -30 0 0 {name=l17 lab=n2}
C {lab_pin.sym} 800 30 0 0 {name=l18 lab=n1}
C {lab_pin.sym} 780 0 0 0 {name=l19 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 870 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 0 0 0 {name=R4 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 -30 0 0 {name=l20 lab=n3}
C {lab_pin.sym} 1200 30 0 0 {name=l21 lab=n2}
C {lab_pin.sym} 1180 0 0 0 {name=l22 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 1270 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 0 0 0 {name=R5 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 -30 0 0 {name=l23 lab=n4}
C {lab_pin.sym} 1600 30 0 0 {name=l24 lab=n3}
C {lab_pin.sym} 1580 0 0 0 {name=l25 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 1670 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 0 0 0 {name=R6 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 -30 0 0 {name=l26 lab=n5}
C {lab_pin.sym} 2000 30 0 0 {name=l27 lab=n4}
C {lab_pin.sym} 1980 0 0 0 {name=l28 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 2070 40 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 300 0 0 {name=R7 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 270 0 0 {name=l29 lab=n6}
C {lab_pin.sym} 0 330 0 0 {name=l30 lab=n5}
C {lab_pin.sym} -20 300 0 0 {name=l31 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 70 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 300 0 0 {name=R8 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 270 0 0 {name=l32 lab=n7}
C {lab_pin.sym} 400 330 0 0 {name=l33 lab=n6}
C {lab_pin.sym} 380 300 0 0 {name=l34 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 470 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 300 0 0 {name=R9 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 270 0 0 {name=l35 lab=n8}
C {lab_pin.sym} 800 330 0 0 {name=l36 lab=n7}
C {lab_pin.sym} 780 300 0 0 {name=l37 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 870 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 300 0 0 {name=R10 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 270 0 0 {name=l38 lab=n9}
C {lab_pin.sym} 1200 330 0 0 {name=l39 lab=n8}
C {lab_pin.sym} 1180 300 0 0 {name=l40 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 1270 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 300 0 0 {name=R11 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 270 0 0 {name=l41 lab=n10}
C {lab_pin.sym} 1600 330 0 0 {name=l42 lab=n9}
C {lab_pin.sym} 1580 300 0 0 {name=l43 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 1670 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 300 0 0 {name=R12 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 270 0 0 {name=l44 lab=n11}
C {lab_pin.sym} 2000 330 0 0 {name=l45 lab=n10}
C {lab_pin.sym} 1980 300 0 0 {name=l46 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 2070 340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R13 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 570 0 0 {name=l47 lab=n12}
C {lab_pin.sym} 0 630 0 0 {name=l48 lab=n11}
C {lab_pin.sym} -20 600 0 0 {name=l49 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 70 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 600 0 0 {name=R14 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 570 0 0 {name=l50 lab=n13}
C {lab_pin.sym} 400 630 0 0 {name=l51 lab=n12}
C {lab_pin.sym} 380 600 0 0 {name=l52 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 470 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 600 0 0 {name=R15 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 570 0 0 {name=l53 lab=n14}
C {lab_pin.sym} 800 630 0 0 {name=l54 lab=n13}
C {lab_pin.sym} 780 600 0 0 {name=l55 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 870 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 600 0 0 {name=R16 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 570 0 0 {name=l56 lab=n15}
C {lab_pin.sym} 1200 630 0 0 {name=l57 lab=n14}
C {lab_pin.sym} 1180 600 0 0 {name=l58 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 1270 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 600 0 0 {name=R17 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 570 0 0 {name=l59 lab=n16}
C {lab_pin.sym} 1600 630 0 0 {name=l60 lab=n15}
C {lab_pin.sym} 1580 600 0 0 {name=l61 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 1670 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 600 0 0 {name=R18 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 570 0 0 {name=l62 lab=n17}
C {lab_pin.sym} 2000 630 0 0 {name=l63 lab=n16}
C {lab_pin.sym} 1980 600 0 0 {name=l64 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 2070 640 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 900 0 0 {name=R19 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 870 0 0 {name=l65 lab=n18}
C {lab_pin.sym} 0 930 0 0 {name=l66 lab=n17}
C {lab_pin.sym} -20 900 0 0 {name=l67 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 70 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 900 0 0 {name=R20 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 870 0 0 {name=l68 lab=n19}
C {lab_pin.sym} 400 930 0 0 {name=l69 lab=n18}
C {lab_pin.sym} 380 900 0 0 {name=l70 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 470 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 900 0 0 {name=R21 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 870 0 0 {name=l71 lab=n20}
C {lab_pin.sym} 800 930 0 0 {name=l72 lab=n19}
C {lab_pin.sym} 780 900 0 0 {name=l73 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 870 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 900 0 0 {name=R22 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 870 0 0 {name=l74 lab=n21}
C {lab_pin.sym} 1200 930 0 0 {name=l75 lab=n20}
C {lab_pin.sym} 1180 900 0 0 {name=l76 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 1270 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 900 0 0 {name=R23 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 870 0 0 {name=l77 lab=n22}
C {lab_pin.sym} 1600 930 0 0 {name=l78 lab=n21}
C {lab_pin.sym} 1580 900 0 0 {name=l79 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 1670 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 900 0 0 {name=R24 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 870 0 0 {name=l80 lab=n23}
C {lab_pin.sym} 2000 930 0 0 {name=l81 lab=n22}
C {lab_pin.sym} 1980 900 0 0 {name=l82 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 2070 940 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1200 0 0 {name=R25 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1170 0 0 {name=l83 lab=n24}
C {lab_pin.sym} 0 1230 0 0 {name=l84 lab=n23}
C {lab_pin.sym} -20 1200 0 0 {name=l85 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 70 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1200 0 0 {name=R26 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1170 0 0 {name=l86 lab=n25}
C {lab_pin.sym} 400 1230 0 0 {name=l87 lab=n24}
C {lab_pin.sym} 380 1200 0 0 {name=l88 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 470 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1200 0 0 {name=R27 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1170 0 0 {name=l89 lab=n26}
C {lab_pin.sym} 800 1230 0 0 {name=l90 lab=n25}
C {lab_pin.sym} 780 1200 0 0 {name=l91 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 870 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1200 0 0 {name=R28 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1170 0 0 {name=l92 lab=n27}
C {lab_pin.sym} 1200 1230 0 0 {name=l93 lab=n26}
C {lab_pin.sym} 1180 1200 0 0 {name=l94 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 1270 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1200 0 0 {name=R29 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1170 0 0 {name=l95 lab=T0}
C {lab_pin.sym} 1600 1230 0 0 {name=l96 lab=n27}
C {lab_pin.sym} 1580 1200 0 0 {name=l97 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 1670 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1200 0 0 {name=R30 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1170 0 0 {name=l98 lab=n29}
C {lab_pin.sym} 2000 1230 0 0 {name=l99 lab=T0}
C {lab_pin.sym} 1980 1200 0 0 {name=l100 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 2070 1240 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1500 0 0 {name=R31 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1470 0 0 {name=l101 lab=T1}
C {lab_pin.sym} 0 1530 0 0 {name=l102 lab=n29}
C {lab_pin.sym} -20 1500 0 0 {name=l103 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 70 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1500 0 0 {name=R32 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1470 0 0 {name=l104 lab=n31}
C {lab_pin.sym} 400 1530 0 0 {name=l105 lab=T1}
C {lab_pin.sym} 380 1500 0 0 {name=l106 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 470 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1500 0 0 {name=R33 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1470 0 0 {name=l107 lab=T2}
C {lab_pin.sym} 800 1530 0 0 {name=l108 lab=n31}
C {lab_pin.sym} 780 1500 0 0 {name=l109 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 870 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1500 0 0 {name=R34 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1470 0 0 {name=l110 lab=n33}
C {lab_pin.sym} 1200 1530 0 0 {name=l111 lab=T2}
C {lab_pin.sym} 1180 1500 0 0 {name=l112 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 1270 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1500 0 0 {name=R35 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1470 0 0 {name=l113 lab=T3}
C {lab_pin.sym} 1600 1530 0 0 {name=l114 lab=n33}
C {lab_pin.sym} 1580 1500 0 0 {name=l115 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 1670 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1500 0 0 {name=R36 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1470 0 0 {name=l116 lab=n35}
C {lab_pin.sym} 2000 1530 0 0 {name=l117 lab=T3}
C {lab_pin.sym} 1980 1500 0 0 {name=l118 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 2070 1540 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 1800 0 0 {name=R37 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 1770 0 0 {name=l119 lab=T4}
C {lab_pin.sym} 0 1830 0 0 {name=l120 lab=n35}
C {lab_pin.sym} -20 1800 0 0 {name=l121 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 70 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 1800 0 0 {name=R38 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 1770 0 0 {name=l122 lab=n37}
C {lab_pin.sym} 400 1830 0 0 {name=l123 lab=T4}
C {lab_pin.sym} 380 1800 0 0 {name=l124 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 470 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 1800 0 0 {name=R39 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 1770 0 0 {name=l125 lab=T5}
C {lab_pin.sym} 800 1830 0 0 {name=l126 lab=n37}
C {lab_pin.sym} 780 1800 0 0 {name=l127 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 870 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 1800 0 0 {name=R40 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 1770 0 0 {name=l128 lab=n39}
C {lab_pin.sym} 1200 1830 0 0 {name=l129 lab=T5}
C {lab_pin.sym} 1180 1800 0 0 {name=l130 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 1270 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 1800 0 0 {name=R41 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 1770 0 0 {name=l131 lab=T6}
C {lab_pin.sym} 1600 1830 0 0 {name=l132 lab=n39}
C {lab_pin.sym} 1580 1800 0 0 {name=l133 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 1670 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 1800 0 0 {name=R42 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 1770 0 0 {name=l134 lab=n41}
C {lab_pin.sym} 2000 1830 0 0 {name=l135 lab=T6}
C {lab_pin.sym} 1980 1800 0 0 {name=l136 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 2070 1840 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2100 0 0 {name=R43 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2070 0 0 {name=l137 lab=n42}
C {lab_pin.sym} 0 2130 0 0 {name=l138 lab=n41}
C {lab_pin.sym} -20 2100 0 0 {name=l139 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 70 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2100 0 0 {name=R44 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2070 0 0 {name=l140 lab=n43}
C {lab_pin.sym} 400 2130 0 0 {name=l141 lab=n42}
C {lab_pin.sym} 380 2100 0 0 {name=l142 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 470 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 2100 0 0 {name=R45 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 2070 0 0 {name=l143 lab=n44}
C {lab_pin.sym} 800 2130 0 0 {name=l144 lab=n43}
C {lab_pin.sym} 780 2100 0 0 {name=l145 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 870 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2100 0 0 {name=R46 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2070 0 0 {name=l146 lab=n45}
C {lab_pin.sym} 1200 2130 0 0 {name=l147 lab=n44}
C {lab_pin.sym} 1180 2100 0 0 {name=l148 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 1270 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2100 0 0 {name=R47 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2070 0 0 {name=l149 lab=n46}
C {lab_pin.sym} 1600 2130 0 0 {name=l150 lab=n45}
C {lab_pin.sym} 1580 2100 0 0 {name=l151 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 1670 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2100 0 0 {name=R48 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2070 0 0 {name=l152 lab=n47}
C {lab_pin.sym} 2000 2130 0 0 {name=l153 lab=n46}
C {lab_pin.sym} 1980 2100 0 0 {name=l154 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 2070 2140 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2400 0 0 {name=R49 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2370 0 0 {name=l155 lab=n48}
C {lab_pin.sym} 0 2430 0 0 {name=l156 lab=n47}
C {lab_pin.sym} -20 2400 0 0 {name=l157 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 70 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2400 0 0 {name=R50 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2370 0 0 {name=l158 lab=n49}
C {lab_pin.sym} 400 2430 0 0 {name=l159 lab=n48}
C {lab_pin.sym} 380 2400 0 0 {name=l160 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 470 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 2400 0 0 {name=R51 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 2370 0 0 {name=l161 lab=n50}
C {lab_pin.sym} 800 2430 0 0 {name=l162 lab=n49}
C {lab_pin.sym} 780 2400 0 0 {name=l163 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 870 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2400 0 0 {name=R52 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2370 0 0 {name=l164 lab=n51}
C {lab_pin.sym} 1200 2430 0 0 {name=l165 lab=n50}
C {lab_pin.sym} 1180 2400 0 0 {name=l166 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 1270 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2400 0 0 {name=R53 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2370 0 0 {name=l167 lab=n52}
C {lab_pin.sym} 1600 2430 0 0 {name=l168 lab=n51}
C {lab_pin.sym} 1580 2400 0 0 {name=l169 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 1670 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2400 0 0 {name=R54 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2370 0 0 {name=l170 lab=n53}
C {lab_pin.sym} 2000 2430 0 0 {name=l171 lab=n52}
C {lab_pin.sym} 1980 2400 0 0 {name=l172 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 2070 2440 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 2700 0 0 {name=R55 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2670 0 0 {name=l173 lab=n54}
C {lab_pin.sym} 0 2730 0 0 {name=l174 lab=n53}
C {lab_pin.sym} -20 2700 0 0 {name=l175 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 70 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 2700 0 0 {name=R56 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2670 0 0 {name=l176 lab=n55}
C {lab_pin.sym} 400 2730 0 0 {name=l177 lab=n54}
C {lab_pin.sym} 380 2700 0 0 {name=l178 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 470 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 2700 0 0 {name=R57 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 2670 0 0 {name=l179 lab=n56}
C {lab_pin.sym} 800 2730 0 0 {name=l180 lab=n55}
C {lab_pin.sym} 780 2700 0 0 {name=l181 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 870 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 2700 0 0 {name=R58 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2670 0 0 {name=l182 lab=n57}
C {lab_pin.sym} 1200 2730 0 0 {name=l183 lab=n56}
C {lab_pin.sym} 1180 2700 0 0 {name=l184 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 1270 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 2700 0 0 {name=R59 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2670 0 0 {name=l185 lab=n58}
C {lab_pin.sym} 1600 2730 0 0 {name=l186 lab=n57}
C {lab_pin.sym} 1580 2700 0 0 {name=l187 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 1670 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 2700 0 0 {name=R60 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2670 0 0 {name=l188 lab=n59}
C {lab_pin.sym} 2000 2730 0 0 {name=l189 lab=n58}
C {lab_pin.sym} 1980 2700 0 0 {name=l190 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 2070 2740 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3000 0 0 {name=R61 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 2970 0 0 {name=l191 lab=n60}
C {lab_pin.sym} 0 3030 0 0 {name=l192 lab=n59}
C {lab_pin.sym} -20 3000 0 0 {name=l193 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 70 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 3000 0 0 {name=R62 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 2970 0 0 {name=l194 lab=n61}
C {lab_pin.sym} 400 3030 0 0 {name=l195 lab=n60}
C {lab_pin.sym} 380 3000 0 0 {name=l196 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 470 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 3000 0 0 {name=R63 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 2970 0 0 {name=l197 lab=n62}
C {lab_pin.sym} 800 3030 0 0 {name=l198 lab=n61}
C {lab_pin.sym} 780 3000 0 0 {name=l199 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 870 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 3000 0 0 {name=R64 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 2970 0 0 {name=l200 lab=n63}
C {lab_pin.sym} 1200 3030 0 0 {name=l201 lab=n62}
C {lab_pin.sym} 1180 3000 0 0 {name=l202 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 1270 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1600 3000 0 0 {name=R65 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1600 2970 0 0 {name=l203 lab=n64}
C {lab_pin.sym} 1600 3030 0 0 {name=l204 lab=n63}
C {lab_pin.sym} 1580 3000 0 0 {name=l205 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 1670 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2000 3000 0 0 {name=R66 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 2000 2970 0 0 {name=l206 lab=n65}
C {lab_pin.sym} 2000 3030 0 0 {name=l207 lab=n64}
C {lab_pin.sym} 1980 3000 0 0 {name=l208 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 2070 3040 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 0 3300 0 0 {name=R67 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 0 3270 0 0 {name=l209 lab=n66}
C {lab_pin.sym} 0 3330 0 0 {name=l210 lab=n65}
C {lab_pin.sym} -20 3300 0 0 {name=l211 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 70 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 400 3300 0 0 {name=R68 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 400 3270 0 0 {name=l212 lab=n67}
C {lab_pin.sym} 400 3330 0 0 {name=l213 lab=n66}
C {lab_pin.sym} 380 3300 0 0 {name=l214 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 470 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 800 3300 0 0 {name=R69 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 800 3270 0 0 {name=l215 lab=n68}
C {lab_pin.sym} 800 3330 0 0 {name=l216 lab=n67}
C {lab_pin.sym} 780 3300 0 0 {name=l217 lab=VSS}
T {unit resistor, equal units keep the tap ratios} 870 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 1200 3300 0 0 {name=R70 W=0.35 L=6.25 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} 1200 3270 0 0 {name=l218 lab=VREFP}
C {lab_pin.sym} 1200 3330 0 0 {name=l219 lab=n68}
C {lab_pin.sym} 1180 3300 0 0 {name=l220 lab=VSS}
T {a quarter unit longer at each end, so the
thresholds fit the typical summing gain of 0.794} 1270 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 3300 0 0 {name=C0 model=cap_mim_m3_1 W=26.0 L=26.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 3270 0 0 {name=l221 lab=T0}
C {lab_pin.sym} 1600 3330 0 0 {name=l222 lab=VSS}
T {filters coupling from the preamp outputs through two gates} 1670 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2000 3300 0 0 {name=C1 model=cap_mim_m3_1 W=26.0 L=26.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 2000 3270 0 0 {name=l223 lab=T1}
C {lab_pin.sym} 2000 3330 0 0 {name=l224 lab=VSS}
T {filters coupling from the preamp outputs through two gates} 2070 3340 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 3600 0 0 {name=C2 model=cap_mim_m3_1 W=26.0 L=26.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 0 3570 0 0 {name=l225 lab=T2}
C {lab_pin.sym} 0 3630 0 0 {name=l226 lab=VSS}
T {filters coupling from the preamp outputs through two gates} 70 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 3600 0 0 {name=C3 model=cap_mim_m3_1 W=26.0 L=26.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 400 3570 0 0 {name=l227 lab=T3}
C {lab_pin.sym} 400 3630 0 0 {name=l228 lab=VSS}
T {filters coupling from the preamp outputs through two gates} 470 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 800 3600 0 0 {name=C4 model=cap_mim_m3_1 W=26.0 L=26.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 800 3570 0 0 {name=l229 lab=T4}
C {lab_pin.sym} 800 3630 0 0 {name=l230 lab=VSS}
T {filters coupling from the preamp outputs through two gates} 870 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1200 3600 0 0 {name=C5 model=cap_mim_m3_1 W=26.0 L=26.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1200 3570 0 0 {name=l231 lab=T5}
C {lab_pin.sym} 1200 3630 0 0 {name=l232 lab=VSS}
T {filters coupling from the preamp outputs through two gates} 1270 3640 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 3600 0 0 {name=C6 model=cap_mim_m3_1 W=26.0 L=26.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 1600 3570 0 0 {name=l233 lab=T6}
C {lab_pin.sym} 1600 3630 0 0 {name=l234 lab=VSS}
T {filters coupling from the preamp outputs through two gates} 1670 3640 0 0 0.2 0.2 {}
