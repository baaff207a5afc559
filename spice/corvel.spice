* Corvel top: bias, two integrators, quantizer and clock generator

.include integrator.spice
.include quantizer.spice

.subckt corvel VINP VINN VREFP VREFN VCM IBIAS CLK COMP0 COMP1 COMP2 COMP3 COMP4 COMP5 COMP6
+ ELEM_P0 ELEM_P1 ELEM_P2 ELEM_P3 ELEM_P4 ELEM_P5 ELEM_P6 ELEM_P7
+ ELEM_N0 ELEM_N1 ELEM_N2 ELEM_N3 ELEM_N4 ELEM_N5 ELEM_N6 ELEM_N7 CAL_SHORT VDD VSS

xbias IBIAS VCMI VBP1 VBN1 VBP2 VBN2 VBPC VBNC VDD VSS bias

xint1 VINP VINN VREFP VREFN VCM VCMI VBP1 VBPC VBN1 VBNC I1P I1N
+ ELEM_P0 ELEM_P1 ELEM_P2 ELEM_P3 ELEM_P4 ELEM_P5 ELEM_P6 ELEM_P7
+ ELEM_N0 ELEM_N1 ELEM_N2 ELEM_N3 ELEM_N4 ELEM_N5 ELEM_N6 ELEM_N7 CAL_SHORT
+ PHI1 PHI1_B PHI1E PHI1E_B PHI2 PHI2_B PHI2E PHI2E_B VDD VSS integ1

xint2 I1P I1N VCM VCMI VBP2 VBPC VBN2 VBNC I2P I2N
+ PHI1 PHI1_B PHI1E PHI1E_B PHI2 PHI2_B PHI2E PHI2E_B VDD VSS integ2

xquant VINP VINN I1P I1N I2P I2N VREFP VREFN VCM CAL_SHORT
+ PHI1 PHI1_B PHI1E PHI1E_B PHI2 PHI2_B PHI2E PHI2E_B LATCH
+ COMP0 COMP1 COMP2 COMP3 COMP4 COMP5 COMP6 VDD VSS quantizer

xclk CLK PHI1 PHI1_B PHI1E PHI1E_B PHI2 PHI2_B PHI2E PHI2E_B LATCH VDD VSS clkgen

* wire loads of the phase lines, which run the length of the DAC array and both integrators
xwphi1 PHI1 VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xwphi2 PHI2 VSS sky130_fd_pr__cap_mim_m3_1 W=5 L=5 MF=1 m=1
xwphi1e PHI1E VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xwphi2e PHI2E VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
.ends corvel
