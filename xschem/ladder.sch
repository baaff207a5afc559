v {xschem version=3.4.6 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -2200 0 1 {name=p1 lab=VREFP}
C {iopin.sym} -400 1000 0 1 {name=p2 lab=VREFN}
C {opin.sym} 1700 60 0 0 {name=p3 lab=T0}
C {opin.sym} 1700 -100 0 0 {name=p4 lab=T1}
C {opin.sym} 1700 -260 0 0 {name=p5 lab=T2}
C {opin.sym} 1700 -420 0 0 {name=p6 lab=T3}
C {opin.sym} 1700 -580 0 0 {name=p7 lab=T4}
C {opin.sym} 1700 -740 0 0 {name=p8 lab=T5}
C {opin.sym} 1700 -900 0 0 {name=p9 lab=T6}
C {iopin.sym} -400 1200 0 1 {name=p10 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 0 -2100 0 0 {name=R70 W=0.35 L=6.25 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -2020 0 0 {name=R69 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -1940 0 0 {name=R68 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -1860 0 0 {name=R67 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -1780 0 0 {name=R66 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -1700 0 0 {name=R65 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -1620 0 0 {name=R64 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -1540 0 0 {name=R63 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -1460 0 0 {name=R62 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 -1380 0 0 {name=R61 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_wire.sym} 0 -2060 0 0 {name=l70 lab=n68}
C {lab_wire.sym} 0 -1980 0 0 {name=l69 lab=n67}
C {lab_wire.sym} 0 -1900 0 0 {name=l68 lab=n66}
C {lab_wire.sym} 0 -1820 0 0 {name=l67 lab=n65}
C {lab_wire.sym} 0 -1740 0 0 {name=l66 lab=n64}
C {lab_wire.sym} 0 -1660 0 0 {name=l65 lab=n63}
C {lab_wire.sym} 0 -1580 0 0 {name=l64 lab=n62}
C {lab_wire.sym} 0 -1500 0 0 {name=l63 lab=n61}
C {lab_wire.sym} 0 -1420 0 0 {name=l62 lab=n60}
C {sky130_fd_pr/res_high_po.sym} 300 -1380 2 0 {name=R60 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -1460 2 0 {name=R59 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -1540 2 0 {name=R58 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -1620 2 0 {name=R57 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -1700 2 0 {name=R56 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -1780 2 0 {name=R55 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -1860 2 0 {name=R54 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -1940 2 0 {name=R53 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -2020 2 0 {name=R52 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 -2100 2 0 {name=R51 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_wire.sym} 300 -1420 0 0 {name=l60 lab=n58}
C {lab_wire.sym} 300 -1500 0 0 {name=l59 lab=n57}
C {lab_wire.sym} 300 -1580 0 0 {name=l58 lab=n56}
C {lab_wire.sym} 300 -1660 0 0 {name=l57 lab=n55}
C {lab_wire.sym} 300 -1740 0 0 {name=l56 lab=n54}
C {lab_wire.sym} 300 -1820 0 0 {name=l55 lab=n53}
C {lab_wire.sym} 300 -1900 0 0 {name=l54 lab=n52}
C {lab_wire.sym} 300 -1980 0 0 {name=l53 lab=n51}
C {lab_wire.sym} 300 -2060 0 0 {name=l52 lab=n50}
C {sky130_fd_pr/res_high_po.sym} 600 -2100 0 0 {name=R50 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 -2020 0 0 {name=R49 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 -1940 0 0 {name=R48 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 -1860 0 0 {name=R47 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 -1780 0 0 {name=R46 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 -1700 0 0 {name=R45 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 -1620 0 0 {name=R44 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 -1540 0 0 {name=R43 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 -1460 0 0 {name=R42 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_wire.sym} 600 -2060 0 0 {name=l50 lab=n48}
C {lab_wire.sym} 600 -1980 0 0 {name=l49 lab=n47}
C {lab_wire.sym} 600 -1900 0 0 {name=l48 lab=n46}
C {lab_wire.sym} 600 -1820 0 0 {name=l47 lab=n45}
C {lab_wire.sym} 600 -1740 0 0 {name=l46 lab=n44}
C {lab_wire.sym} 600 -1660 0 0 {name=l45 lab=n43}
C {lab_wire.sym} 600 -1580 0 0 {name=l44 lab=n42}
C {lab_wire.sym} 600 -1500 0 0 {name=l43 lab=n41}
C {lab_wire.sym} 150 -1320 0 0 {name=l100 lab=n59}
C {lab_wire.sym} 450 -2160 0 0 {name=l101 lab=n49}
C {sky130_fd_pr/res_high_po.sym} 1200 -860 0 0 {name=R41 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1200 -780 0 0 {name=R40 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1200 -700 0 0 {name=R39 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1200 -620 0 0 {name=R38 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1200 -540 0 0 {name=R37 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1200 -460 0 0 {name=R36 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1200 -380 0 0 {name=R35 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1200 -300 0 0 {name=R34 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1200 -220 0 0 {name=R33 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1200 -140 0 0 {name=R32 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1200 -60 0 0 {name=R31 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 1200 20 0 0 {name=R30 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_wire.sym} 1200 -820 0 0 {name=l41 lab=n39}
C {lab_wire.sym} 1200 -740 0 0 {name=l40 lab=T5}
C {lab_wire.sym} 1200 -660 0 0 {name=l39 lab=n37}
C {lab_wire.sym} 1200 -580 0 0 {name=l38 lab=T4}
C {lab_wire.sym} 1200 -500 0 0 {name=l37 lab=n35}
C {lab_wire.sym} 1200 -420 0 0 {name=l36 lab=T3}
C {lab_wire.sym} 1200 -340 0 0 {name=l35 lab=n33}
C {lab_wire.sym} 1200 -260 0 0 {name=l34 lab=T2}
C {lab_wire.sym} 1200 -180 0 0 {name=l33 lab=n31}
C {lab_wire.sym} 1200 -100 0 0 {name=l32 lab=T1}
C {lab_wire.sym} 1200 -20 0 0 {name=l31 lab=n29}
C {sky130_fd_pr/res_high_po.sym} 600 200 0 0 {name=R29 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 280 0 0 {name=R28 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 360 0 0 {name=R27 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 440 0 0 {name=R26 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 520 0 0 {name=R25 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 600 0 0 {name=R24 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 680 0 0 {name=R23 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 760 0 0 {name=R22 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 600 840 0 0 {name=R21 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_wire.sym} 600 240 0 0 {name=l29 lab=n27}
C {lab_wire.sym} 600 320 0 0 {name=l28 lab=n26}
C {lab_wire.sym} 600 400 0 0 {name=l27 lab=n25}
C {lab_wire.sym} 600 480 0 0 {name=l26 lab=n24}
C {lab_wire.sym} 600 560 0 0 {name=l25 lab=n23}
C {lab_wire.sym} 600 640 0 0 {name=l24 lab=n22}
C {lab_wire.sym} 600 720 0 0 {name=l23 lab=n21}
C {lab_wire.sym} 600 800 0 0 {name=l22 lab=n20}
C {sky130_fd_pr/res_high_po.sym} 300 840 2 0 {name=R20 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 760 2 0 {name=R19 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 680 2 0 {name=R18 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 600 2 0 {name=R17 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 520 2 0 {name=R16 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 440 2 0 {name=R15 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 360 2 0 {name=R14 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 280 2 0 {name=R13 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 200 2 0 {name=R12 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 300 120 2 0 {name=R11 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {lab_wire.sym} 300 800 0 0 {name=l20 lab=n18}
C {lab_wire.sym} 300 720 0 0 {name=l19 lab=n17}
C {lab_wire.sym} 300 640 0 0 {name=l18 lab=n16}
C {lab_wire.sym} 300 560 0 0 {name=l17 lab=n15}
C {lab_wire.sym} 300 480 0 0 {name=l16 lab=n14}
C {lab_wire.sym} 300 400 0 0 {name=l15 lab=n13}
C {lab_wire.sym} 300 320 0 0 {name=l14 lab=n12}
C {lab_wire.sym} 300 240 0 0 {name=l13 lab=n11}
C {lab_wire.sym} 300 160 0 0 {name=l12 lab=n10}
C {sky130_fd_pr/res_high_po.sym} 0 120 0 0 {name=R10 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 200 0 0 {name=R9 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 280 0 0 {name=R8 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 360 0 0 {name=R7 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 440 0 0 {name=R6 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 520 0 0 {name=R5 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 600 0 0 {name=R4 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 680 0 0 {name=R3 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 760 0 0 {name=R2 W=0.35 L=5 model=res_high_po spiceprefix=X mult=1}
C {sky130_fd_pr/res_high_po.sym} 0 840 0 0 {name=R1 W=0.35 L=6.25 model=res_high_po spiceprefix=X mult=1}
C {lab_wire.sym} 0 160 0 0 {name=l10 lab=n8}
C {lab_wire.sym} 0 240 0 0 {name=l9 lab=n7}
C {lab_wire.sym} 0 320 0 0 {name=l8 lab=n6}
C {lab_wire.sym} 0 400 0 0 {name=l7 lab=n5}
C {lab_wire.sym} 0 480 0 0 {name=l6 lab=n4}
C {lab_wire.sym} 0 560 0 0 {name=l5 lab=n3}
C {lab_wire.sym} 0 640 0 0 {name=l4 lab=n2}
C {lab_wire.sym} 0 720 0 0 {name=l3 lab=n1}
C {lab_wire.sym} 0 800 0 0 {name=l2 lab=n0}
C {lab_wire.sym} 450 900 0 0 {name=l102 lab=n19}
C {lab_wire.sym} 150 60 0 0 {name=l103 lab=n9}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 90 0 0 {name=C0 model=cap_mim_m3_1 W=26.0 L=26.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -70 0 0 {name=C1 model=cap_mim_m3_1 W=26.0 L=26.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -230 0 0 {name=C2 model=cap_mim_m3_1 W=26.0 L=26.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -390 0 0 {name=C3 model=cap_mim_m3_1 W=26.0 L=26.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -550 0 0 {name=C4 model=cap_mim_m3_1 W=26.0 L=26.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -710 0 0 {name=C5 model=cap_mim_m3_1 W=26.0 L=26.0 MF=1 spiceprefix=X}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1400 -870 0 0 {name=C6 model=cap_mim_m3_1 W=26.0 L=26.0 MF=1 spiceprefix=X}
N -400 1200 -20 1200 {lab=VSS}
N -20 1200 320 1200 {lab=VSS}
N 320 1200 580 1200 {lab=VSS}
N 580 1200 1180 1200 {lab=VSS}
N 1180 1200 1550 1200 {lab=VSS}
N 1550 1200 1600 1200 {lab=VSS}
N 0 -2070 0 -2060 {lab=chain}
N 0 -2060 0 -2050 {lab=chain}
N 0 -1990 0 -1980 {lab=chain}
N 0 -1980 0 -1970 {lab=chain}
N 0 -1910 0 -1900 {lab=chain}
N 0 -1900 0 -1890 {lab=chain}
N 0 -1830 0 -1820 {lab=chain}
N 0 -1820 0 -1810 {lab=chain}
N 0 -1750 0 -1740 {lab=chain}
N 0 -1740 0 -1730 {lab=chain}
N 0 -1670 0 -1660 {lab=chain}
N 0 -1660 0 -1650 {lab=chain}
N 0 -1590 0 -1580 {lab=chain}
N 0 -1580 0 -1570 {lab=chain}
N 0 -1510 0 -1500 {lab=chain}
N 0 -1500 0 -1490 {lab=chain}
N 0 -1430 0 -1420 {lab=chain}
N 0 -1420 0 -1410 {lab=chain}
N -20 -2100 -20 -2020 {lab=VSS}
N -20 -2020 -20 -1940 {lab=VSS}
N -20 -1940 -20 -1860 {lab=VSS}
N -20 -1860 -20 -1780 {lab=VSS}
N -20 -1780 -20 -1700 {lab=VSS}
N -20 -1700 -20 -1620 {lab=VSS}
N -20 -1620 -20 -1540 {lab=VSS}
N -20 -1540 -20 -1460 {lab=VSS}
N -20 -1460 -20 -1380 {lab=VSS}
N -20 -1380 -20 120 {lab=VSS}
N -20 120 -20 200 {lab=VSS}
N -20 200 -20 280 {lab=VSS}
N -20 280 -20 360 {lab=VSS}
N -20 360 -20 440 {lab=VSS}
N -20 440 -20 520 {lab=VSS}
N -20 520 -20 600 {lab=VSS}
N -20 600 -20 680 {lab=VSS}
N -20 680 -20 760 {lab=VSS}
N -20 760 -20 840 {lab=VSS}
N -20 840 -20 1200 {lab=VSS}
N 300 -1430 300 -1420 {lab=chain}
N 300 -1420 300 -1410 {lab=chain}
N 300 -1510 300 -1500 {lab=chain}
N 300 -1500 300 -1490 {lab=chain}
N 300 -1590 300 -1580 {lab=chain}
N 300 -1580 300 -1570 {lab=chain}
N 300 -1670 300 -1660 {lab=chain}
N 300 -1660 300 -1650 {lab=chain}
N 300 -1750 300 -1740 {lab=chain}
N 300 -1740 300 -1730 {lab=chain}
N 300 -1830 300 -1820 {lab=chain}
N 300 -1820 300 -1810 {lab=chain}
N 300 -1910 300 -1900 {lab=chain}
N 300 -1900 300 -1890 {lab=chain}
N 300 -1990 300 -1980 {lab=chain}
N 300 -1980 300 -1970 {lab=chain}
N 300 -2070 300 -2060 {lab=chain}
N 300 -2060 300 -2050 {lab=chain}
N 320 -2100 320 -2020 {lab=VSS}
N 320 -2020 320 -1940 {lab=VSS}
N 320 -1940 320 -1860 {lab=VSS}
N 320 -1860 320 -1780 {lab=VSS}
N 320 -1780 320 -1700 {lab=VSS}
N 320 -1700 320 -1620 {lab=VSS}
N 320 -1620 320 -1540 {lab=VSS}
N 320 -1540 320 -1460 {lab=VSS}
N 320 -1460 320 -1380 {lab=VSS}
N 320 -1380 320 120 {lab=VSS}
N 320 120 320 200 {lab=VSS}
N 320 200 320 280 {lab=VSS}
N 320 280 320 360 {lab=VSS}
N 320 360 320 440 {lab=VSS}
N 320 440 320 520 {lab=VSS}
N 320 520 320 600 {lab=VSS}
N 320 600 320 680 {lab=VSS}
N 320 680 320 760 {lab=VSS}
N 320 760 320 840 {lab=VSS}
N 320 840 320 1200 {lab=VSS}
N 600 -2070 600 -2060 {lab=chain}
N 600 -2060 600 -2050 {lab=chain}
N 600 -1990 600 -1980 {lab=chain}
N 600 -1980 600 -1970 {lab=chain}
N 600 -1910 600 -1900 {lab=chain}
N 600 -1900 600 -1890 {lab=chain}
N 600 -1830 600 -1820 {lab=chain}
N 600 -1820 600 -1810 {lab=chain}
N 600 -1750 600 -1740 {lab=chain}
N 600 -1740 600 -1730 {lab=chain}
N 600 -1670 600 -1660 {lab=chain}
N 600 -1660 600 -1650 {lab=chain}
N 600 -1590 600 -1580 {lab=chain}
N 600 -1580 600 -1570 {lab=chain}
N 600 -1510 600 -1500 {lab=chain}
N 600 -1500 600 -1490 {lab=chain}
N 580 -2100 580 -2020 {lab=VSS}
N 580 -2020 580 -1940 {lab=VSS}
N 580 -1940 580 -1860 {lab=VSS}
N 580 -1860 580 -1780 {lab=VSS}
N 580 -1780 580 -1700 {lab=VSS}
N 580 -1700 580 -1620 {lab=VSS}
N 580 -1620 580 -1540 {lab=VSS}
N 580 -1540 580 -1460 {lab=VSS}
N 580 -1460 580 200 {lab=VSS}
N 580 200 580 280 {lab=VSS}
N 580 280 580 360 {lab=VSS}
N 580 360 580 440 {lab=VSS}
N 580 440 580 520 {lab=VSS}
N 580 520 580 600 {lab=VSS}
N 580 600 580 680 {lab=VSS}
N 580 680 580 760 {lab=VSS}
N 580 760 580 840 {lab=VSS}
N 580 840 580 1200 {lab=VSS}
N -400 -2200 0 -2200 {lab=VREFP}
N 0 -2200 0 -2130 {lab=VREFP}
N 0 -1350 0 -1320 {lab=chain}
N 0 -1320 150 -1320 {lab=chain}
N 150 -1320 300 -1320 {lab=chain}
N 300 -1350 300 -1320 {lab=chain}
N 300 -2160 300 -2130 {lab=chain}
N 300 -2160 450 -2160 {lab=chain}
N 450 -2160 600 -2160 {lab=chain}
N 600 -2160 600 -2130 {lab=chain}
N 1200 -830 1200 -820 {lab=chain}
N 1200 -820 1200 -810 {lab=chain}
N 1200 -750 1200 -740 {lab=chain}
N 1200 -740 1200 -730 {lab=chain}
N 1200 -670 1200 -660 {lab=chain}
N 1200 -660 1200 -650 {lab=chain}
N 1200 -590 1200 -580 {lab=chain}
N 1200 -580 1200 -570 {lab=chain}
N 1200 -510 1200 -500 {lab=chain}
N 1200 -500 1200 -490 {lab=chain}
N 1200 -430 1200 -420 {lab=chain}
N 1200 -420 1200 -410 {lab=chain}
N 1200 -350 1200 -340 {lab=chain}
N 1200 -340 1200 -330 {lab=chain}
N 1200 -270 1200 -260 {lab=chain}
N 1200 -260 1200 -250 {lab=chain}
N 1200 -190 1200 -180 {lab=chain}
N 1200 -180 1200 -170 {lab=chain}
N 1200 -110 1200 -100 {lab=chain}
N 1200 -100 1200 -90 {lab=chain}
N 1200 -30 1200 -20 {lab=chain}
N 1200 -20 1200 -10 {lab=chain}
N 1180 -860 1180 -780 {lab=VSS}
N 1180 -780 1180 -700 {lab=VSS}
N 1180 -700 1180 -620 {lab=VSS}
N 1180 -620 1180 -540 {lab=VSS}
N 1180 -540 1180 -460 {lab=VSS}
N 1180 -460 1180 -380 {lab=VSS}
N 1180 -380 1180 -300 {lab=VSS}
N 1180 -300 1180 -220 {lab=VSS}
N 1180 -220 1180 -140 {lab=VSS}
N 1180 -140 1180 -60 {lab=VSS}
N 1180 -60 1180 20 {lab=VSS}
N 1180 20 1180 1200 {lab=VSS}
N 600 -1430 600 -1000 {lab=T6}
N 600 -1000 1200 -1000 {lab=T6}
N 1200 -1000 1200 -900 {lab=T6}
N 1200 -900 1200 -890 {lab=T6}
N 600 230 600 240 {lab=chain}
N 600 240 600 250 {lab=chain}
N 600 310 600 320 {lab=chain}
N 600 320 600 330 {lab=chain}
N 600 390 600 400 {lab=chain}
N 600 400 600 410 {lab=chain}
N 600 470 600 480 {lab=chain}
N 600 480 600 490 {lab=chain}
N 600 550 600 560 {lab=chain}
N 600 560 600 570 {lab=chain}
N 600 630 600 640 {lab=chain}
N 600 640 600 650 {lab=chain}
N 600 710 600 720 {lab=chain}
N 600 720 600 730 {lab=chain}
N 600 790 600 800 {lab=chain}
N 600 800 600 810 {lab=chain}
N 580 200 580 280 {lab=VSS}
N 580 280 580 360 {lab=VSS}
N 580 360 580 440 {lab=VSS}
N 580 440 580 520 {lab=VSS}
N 580 520 580 600 {lab=VSS}
N 580 600 580 680 {lab=VSS}
N 580 680 580 760 {lab=VSS}
N 580 760 580 840 {lab=VSS}
N 580 840 580 1200 {lab=VSS}
N 300 790 300 800 {lab=chain}
N 300 800 300 810 {lab=chain}
N 300 710 300 720 {lab=chain}
N 300 720 300 730 {lab=chain}
N 300 630 300 640 {lab=chain}
N 300 640 300 650 {lab=chain}
N 300 550 300 560 {lab=chain}
N 300 560 300 570 {lab=chain}
N 300 470 300 480 {lab=chain}
N 300 480 300 490 {lab=chain}
N 300 390 300 400 {lab=chain}
N 300 400 300 410 {lab=chain}
N 300 310 300 320 {lab=chain}
N 300 320 300 330 {lab=chain}
N 300 230 300 240 {lab=chain}
N 300 240 300 250 {lab=chain}
N 300 150 300 160 {lab=chain}
N 300 160 300 170 {lab=chain}
N 320 120 320 200 {lab=VSS}
N 320 200 320 280 {lab=VSS}
N 320 280 320 360 {lab=VSS}
N 320 360 320 440 {lab=VSS}
N 320 440 320 520 {lab=VSS}
N 320 520 320 600 {lab=VSS}
N 320 600 320 680 {lab=VSS}
N 320 680 320 760 {lab=VSS}
N 320 760 320 840 {lab=VSS}
N 320 840 320 1200 {lab=VSS}
N 0 150 0 160 {lab=chain}
N 0 160 0 170 {lab=chain}
N 0 230 0 240 {lab=chain}
N 0 240 0 250 {lab=chain}
N 0 310 0 320 {lab=chain}
N 0 320 0 330 {lab=chain}
N 0 390 0 400 {lab=chain}
N 0 400 0 410 {lab=chain}
N 0 470 0 480 {lab=chain}
N 0 480 0 490 {lab=chain}
N 0 550 0 560 {lab=chain}
N 0 560 0 570 {lab=chain}
N 0 630 0 640 {lab=chain}
N 0 640 0 650 {lab=chain}
N 0 710 0 720 {lab=chain}
N 0 720 0 730 {lab=chain}
N 0 790 0 800 {lab=chain}
N 0 800 0 810 {lab=chain}
N -20 120 -20 200 {lab=VSS}
N -20 200 -20 280 {lab=VSS}
N -20 280 -20 360 {lab=VSS}
N -20 360 -20 440 {lab=VSS}
N -20 440 -20 520 {lab=VSS}
N -20 520 -20 600 {lab=VSS}
N -20 600 -20 680 {lab=VSS}
N -20 680 -20 760 {lab=VSS}
N -20 760 -20 840 {lab=VSS}
N -20 840 -20 1200 {lab=VSS}
N 1200 50 1200 60 {lab=T0}
N 1200 60 1200 140 {lab=T0}
N 600 140 1200 140 {lab=T0}
N 600 140 600 170 {lab=T0}
N 600 870 600 900 {lab=chain}
N 300 900 450 900 {lab=chain}
N 450 900 600 900 {lab=chain}
N 300 870 300 900 {lab=chain}
N 300 60 300 90 {lab=chain}
N 0 60 150 60 {lab=chain}
N 150 60 300 60 {lab=chain}
N 0 60 0 90 {lab=chain}
N 0 870 0 1000 {lab=VREFN}
N -400 1000 0 1000 {lab=VREFN}
N 1200 60 1400 60 {lab=T0}
N 1400 60 1700 60 {lab=T0}
N 1400 120 1550 120 {lab=VSS}
N 1200 -100 1400 -100 {lab=T1}
N 1400 -100 1700 -100 {lab=T1}
N 1400 -40 1550 -40 {lab=VSS}
N 1200 -260 1400 -260 {lab=T2}
N 1400 -260 1700 -260 {lab=T2}
N 1400 -200 1550 -200 {lab=VSS}
N 1200 -420 1400 -420 {lab=T3}
N 1400 -420 1700 -420 {lab=T3}
N 1400 -360 1550 -360 {lab=VSS}
N 1200 -580 1400 -580 {lab=T4}
N 1400 -580 1700 -580 {lab=T4}
N 1400 -520 1550 -520 {lab=VSS}
N 1200 -740 1400 -740 {lab=T5}
N 1400 -740 1700 -740 {lab=T5}
N 1400 -680 1550 -680 {lab=VSS}
N 1200 -900 1400 -900 {lab=T6}
N 1400 -900 1700 -900 {lab=T6}
N 1400 -840 1550 -840 {lab=VSS}
N 1550 -840 1550 -680 {lab=VSS}
N 1550 -680 1550 -520 {lab=VSS}
N 1550 -520 1550 -360 {lab=VSS}
N 1550 -360 1550 -200 {lab=VSS}
N 1550 -200 1550 -40 {lab=VSS}
N 1550 -40 1550 120 {lab=VSS}
N 1550 120 1550 1200 {lab=VSS}
T {res_high_po string, 0.35 um wide units of 5 um, each its own instance so its mismatch
is its own; equal units keep the tap ratios} -340 -2420 0 0 0.2 0.2 {}
T {a quarter unit longer at each end,
so the thresholds fit the typical
summing gain of 0.794} 40 -2100 0 0 0.2 0.2 {}
T {a quarter unit longer, as r70} 40 800 0 0 0.2 0.2 {}
T {about 1.4 pf a tap, filters coupling from
the preamp outputs through two gates} 1440 -820 0 0 0.2 0.2 {}
