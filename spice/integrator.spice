* The cores bring out both sides of the summing nodes (network, ota gate) and of the cmfb
* control net (cmfb, ota), so that the benches can break each loop. integ1 and integ2 join them.
.subckt integ1_core VINP VINN VREFP VREFN VCM VCMI VBP1 VBPC VBN1 VBNC OUTP OUTN SUMP SUMN GATEP GATEN CMC CMG
+ ELEM_P0 ELEM_P1 ELEM_P2 ELEM_P3 ELEM_P4 ELEM_P5 ELEM_P6 ELEM_P7 ELEM_N0 ELEM_N1 ELEM_N2 ELEM_N3 ELEM_N4 ELEM_N5 ELEM_N6 ELEM_N7 CAL_SHORT PHI1 PHI1_B PHI1E PHI1E_B PHI2 PHI2_B PHI2E PHI2E_B VDD VSS
xdrv ELEM_P0 ELEM_P1 ELEM_P2 ELEM_P3 ELEM_P4 ELEM_P5 ELEM_P6 ELEM_P7 ELEM_N0 ELEM_N1 ELEM_N2 ELEM_N3 ELEM_N4 ELEM_N5 ELEM_N6 ELEM_N7 CAL_SHORT PHI1_B PHI2 PHI2_B
+ SIN0 SIN1 SIN2 SIN3 SIN4 SIN5 SIN6 SIN7 SINB0 SINB1 SINB2 SINB3 SINB4 SINB5 SINB6 SINB7 SCM0 SCM1 SCM2 SCM3 SCM4 SCM5 SCM6 SCM7 SCMB0 SCMB1 SCMB2 SCMB3 SCMB4 SCMB5 SCMB6 SCMB7 SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SPB0 SPB1 SPB2 SPB3 SPB4 SPB5 SPB6 SPB7 SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SNB0 SNB1 SNB2 SNB3 SNB4 SNB5 SNB6 SNB7 VDD VSS dacdrv
xdac VINP VINN VREFP VREFN VCM VCMI SUMP SUMN PHI1E PHI2E
+ SIN0 SIN1 SIN2 SIN3 SIN4 SIN5 SIN6 SIN7 SINB0 SINB1 SINB2 SINB3 SINB4 SINB5 SINB6 SINB7 SCM0 SCM1 SCM2 SCM3 SCM4 SCM5 SCM6 SCM7 SCMB0 SCMB1 SCMB2 SCMB3 SCMB4 SCMB5 SCMB6 SCMB7 SP0 SP1 SP2 SP3 SP4 SP5 SP6 SP7 SPB0 SPB1 SPB2 SPB3 SPB4 SPB5 SPB6 SPB7 SN0 SN1 SN2 SN3 SN4 SN5 SN6 SN7 SNB0 SNB1 SNB2 SNB3 SNB4 SNB5 SNB6 SNB7 VDD VSS dac
xota GATEN GATEP OUTP OUTN CMG VBP1 VBPC VBN1 VBNC VDD VSS ota
xcmfb OUTP OUTN CMC VCM VBN1 PHI1 PHI1_B PHI2 PHI2_B VDD VSS cmfb

* ci1, fourteen dac half units a side
Xcip0 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcip1 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcip2 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcip3 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcip4 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcip5 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcip6 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcip7 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcip8 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcip9 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcip10 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcip11 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcip12 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcip13 SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcin0 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcin1 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcin2 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcin3 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcin4 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcin5 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcin6 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcin7 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcin8 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcin9 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcin10 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcin11 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcin12 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
Xcin13 SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1

* across the outputs, 1.2 pf a side in differential mode, so the loop bandwidth and with it
* the sampled thermal noise of the ota stay low
Xcband OUTP OUTN sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2 MF=1 m=1

* wire loads of the outputs; the summing nodes' wiring is in the extracted dac
Xwoutp OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=4.0 L=4.0 MF=1 m=1
Xwoutn OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=4.0 L=4.0 MF=1 m=1
.ends integ1_core

.subckt integ1 VINP VINN VREFP VREFN VCM VCMI VBP1 VBPC VBN1 VBNC OUTP OUTN ELEM_P0 ELEM_P1 ELEM_P2 ELEM_P3 ELEM_P4 ELEM_P5 ELEM_P6 ELEM_P7 ELEM_N0 ELEM_N1 ELEM_N2 ELEM_N3 ELEM_N4 ELEM_N5 ELEM_N6 ELEM_N7 CAL_SHORT PHI1 PHI1_B PHI1E PHI1E_B PHI2 PHI2_B PHI2E PHI2E_B VDD VSS
xcore VINP VINN VREFP VREFN VCM VCMI VBP1 VBPC VBN1 VBNC OUTP OUTN SUMP SUMN SUMP SUMN CMC CMC
+ ELEM_P0 ELEM_P1 ELEM_P2 ELEM_P3 ELEM_P4 ELEM_P5 ELEM_P6 ELEM_P7 ELEM_N0 ELEM_N1 ELEM_N2 ELEM_N3 ELEM_N4 ELEM_N5 ELEM_N6 ELEM_N7 CAL_SHORT PHI1 PHI1_B PHI1E PHI1E_B PHI2 PHI2_B PHI2E PHI2E_B VDD VSS integ1_core
.ends integ1

.subckt integ2_core INP INN VCM VCMI VBP2 VBPC VBN2 VBNC OUTP OUTN SUMP SUMN GATEP GATEN CMC CMG PHI1 PHI1_B PHI1E PHI1E_B PHI2 PHI2_B PHI2E PHI2E_B VDD VSS
xota GATEN GATEP OUTP OUTN CMG VBP2 VBPC VBN2 VBNC VDD VSS ota
xcmfb OUTP OUTN CMC VCM VBN2 PHI1 PHI1_B PHI2 PHI2_B VDD VSS cmfb

* cs2 and ci2, 300 ff each
Xcsp TOPP BOTP sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1
Xcip SUMP OUTP sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1
Xmbsp BOTP PHI1 INP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xmbspp BOTP PHI1_B INP VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xmbip BOTP PHI2 VCM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xmbipp BOTP PHI2_B VCM VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xmtsp TOPP PHI1E VCMI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
Xmtip TOPP PHI2E SUMP VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
Xcsn TOPN BOTN sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1
Xcin SUMN OUTN sky130_fd_pr__cap_mim_m3_1 W=12.1 L=12.1 MF=1 m=1
Xmbsn BOTN PHI1 INN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xmbspn BOTN PHI1_B INN VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xmbin BOTN PHI2 VCM VSS sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xmbipn BOTN PHI2_B VCM VDD sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1
Xmtsn TOPN PHI1E VCMI VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1
Xmtin TOPN PHI2E SUMN VSS sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58 sa=0 sb=0 sd=0 mult=1 m=1

* wire loads
Xwsump SUMP VSS sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0 MF=1 m=1
Xwsumn SUMN VSS sky130_fd_pr__cap_mim_m3_1 W=2.0 L=2.0 MF=1 m=1
Xwoutp OUTP VSS sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1 m=1
Xwoutn OUTN VSS sky130_fd_pr__cap_mim_m3_1 W=3.0 L=3.0 MF=1 m=1
.ends integ2_core

.subckt integ2 INP INN VCM VCMI VBP2 VBPC VBN2 VBNC OUTP OUTN PHI1 PHI1_B PHI1E PHI1E_B PHI2 PHI2_B PHI2E PHI2E_B VDD VSS
xcore INP INN VCM VCMI VBP2 VBPC VBN2 VBNC OUTP OUTN SUMP SUMN SUMP SUMN CMC CMC PHI1 PHI1_B PHI1E PHI1E_B PHI2 PHI2_B PHI2E PHI2E_B VDD VSS integ2_core
.ends integ2
