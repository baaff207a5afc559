* quantizer: ladder, feedforward summing and seven latches

.subckt quantizer VINP VINN I1P I1N I2P I2N VREFP VREFN VCM CAL_SHORT PHI1 PHI1_B PHI1E PHI1E_B
+ PHI2 PHI2_B PHI2E PHI2E_B LATCH COMP0 COMP1 COMP2 COMP3 COMP4 COMP5 COMP6 VDD VSS

xsum VINP VINN I1P I1N I2P I2N VCM CAL_SHORT PHI1 PHI1_B PHI2 PHI2_B PHI2E PHI2E_B SUMP SUMN VDD VSS ffsum
xladder VREFP VREFN T0 T1 T2 T3 T4 T5 T6 VSS ladder

* preamp bias near 0.3 ua, the resistor tracks the preamp loads so the gain holds over corners
xrbias VDD NBIAS VSS sky130_fd_pr__res_high_po W=0.35 L=3500 mult=1 m=1
xmbias NBIAS NBIAS VSS VSS sky130_fd_pr__nfet_01v8 L=4 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29 sa=0 sb=0 sd=0 mult=1 m=1

* latch j compares SUMP - SUMN with T(j) - T(6-j)
xlatch0 SUMP SUMN T0 T6 LATCH PHI1 NBIAS COMP0 VDD VSS strongarm
xlatch1 SUMP SUMN T1 T5 LATCH PHI1 NBIAS COMP1 VDD VSS strongarm
xlatch2 SUMP SUMN T2 T4 LATCH PHI1 NBIAS COMP2 VDD VSS strongarm
xlatch3 SUMP SUMN T3 T3 LATCH PHI1 NBIAS COMP3 VDD VSS strongarm
xlatch4 SUMP SUMN T4 T2 LATCH PHI1 NBIAS COMP4 VDD VSS strongarm
xlatch5 SUMP SUMN T5 T1 LATCH PHI1 NBIAS COMP5 VDD VSS strongarm
xlatch6 SUMP SUMN T6 T0 LATCH PHI1 NBIAS COMP6 VDD VSS strongarm

* summing node wiring to seven latches, estimated
xwirep SUMP VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
xwiren SUMN VSS sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1

.ends quantizer
