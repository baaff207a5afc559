* Corvel logic as its own gate netlist, with bridges and drivers to the modulator

* gate netlists of both builds, written from rtl/ by make rtl
.include ../build/logic_exchange.spice
.include ../build/logic_normal.spice

* bridges and drivers, shared by every build of the logic
.subckt logic_pins CLK RST_N CAL_START COMP0 COMP1 COMP2 COMP3 COMP4 COMP5 COMP6 ELEM_P0 ELEM_P1
+ ELEM_P2 ELEM_P3 ELEM_P4 ELEM_P5 ELEM_P6 ELEM_P7 ELEM_N0 ELEM_N1 ELEM_N2 ELEM_N3 ELEM_N4 ELEM_N5
+ ELEM_N6 ELEM_N7 CAL_SHORT CAL_DONE CAL_FAIL CODE0 CODE1 CODE2 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5
+ DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 DOUT16 DOUT17 DOUT18 DOUT19 VDD
+ VSS clk_d rst_n_d cal_start_d comp0_d comp1_d comp2_d comp3_d comp4_d comp5_d comp6_d elem_p0_d
+ elem_p1_d elem_p2_d elem_p3_d elem_p4_d elem_p5_d elem_p6_d elem_p7_d elem_n0_d elem_n1_d
+ elem_n2_d elem_n3_d elem_n4_d elem_n5_d elem_n6_d elem_n7_d cal_short_d cal_done_d cal_fail_d
+ code0_d code1_d code2_d dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d
+ dout9_d dout10_d dout11_d dout12_d dout13_d dout14_d dout15_d dout16_d dout17_d dout18_d dout19_d

aread [CLK RST_N CAL_START COMP0 COMP1 COMP2 COMP3 COMP4 COMP5 COMP6]
+ [clk_d rst_n_d cal_start_d comp0_d comp1_d comp2_d comp3_d comp4_d comp5_d comp6_d] logic_read
.model logic_read adc_bridge in_low={vdd / 2} in_high={vdd / 2}

* element drive through standard cells, as the routed logic would drive it
adrive [elem_p0_d elem_p1_d elem_p2_d elem_p3_d elem_p4_d elem_p5_d elem_p6_d elem_p7_d
+ elem_n0_d elem_n1_d elem_n2_d elem_n3_d elem_n4_d elem_n5_d elem_n6_d elem_n7_d cal_short_d]
+ [p0_a p1_a p2_a p3_a p4_a p5_a p6_a p7_a n0_a n1_a n2_a n3_a n4_a n5_a n6_a n7_a short_a] logic_write
xbp0 p0_a VSS VSS VDD VDD ELEM_P0 sky130_fd_sc_hd__buf_2
xbp1 p1_a VSS VSS VDD VDD ELEM_P1 sky130_fd_sc_hd__buf_2
xbp2 p2_a VSS VSS VDD VDD ELEM_P2 sky130_fd_sc_hd__buf_2
xbp3 p3_a VSS VSS VDD VDD ELEM_P3 sky130_fd_sc_hd__buf_2
xbp4 p4_a VSS VSS VDD VDD ELEM_P4 sky130_fd_sc_hd__buf_2
xbp5 p5_a VSS VSS VDD VDD ELEM_P5 sky130_fd_sc_hd__buf_2
xbp6 p6_a VSS VSS VDD VDD ELEM_P6 sky130_fd_sc_hd__buf_2
xbp7 p7_a VSS VSS VDD VDD ELEM_P7 sky130_fd_sc_hd__buf_2
xbn0 n0_a VSS VSS VDD VDD ELEM_N0 sky130_fd_sc_hd__buf_2
xbn1 n1_a VSS VSS VDD VDD ELEM_N1 sky130_fd_sc_hd__buf_2
xbn2 n2_a VSS VSS VDD VDD ELEM_N2 sky130_fd_sc_hd__buf_2
xbn3 n3_a VSS VSS VDD VDD ELEM_N3 sky130_fd_sc_hd__buf_2
xbn4 n4_a VSS VSS VDD VDD ELEM_N4 sky130_fd_sc_hd__buf_2
xbn5 n5_a VSS VSS VDD VDD ELEM_N5 sky130_fd_sc_hd__buf_2
xbn6 n6_a VSS VSS VDD VDD ELEM_N6 sky130_fd_sc_hd__buf_2
xbn7 n7_a VSS VSS VDD VDD ELEM_N7 sky130_fd_sc_hd__buf_2
xbshort short_a VSS VSS VDD VDD CAL_SHORT sky130_fd_sc_hd__buf_2

* recorded results
arecord [cal_done_d cal_fail_d code0_d code1_d code2_d dout0_d dout1_d dout2_d dout3_d dout4_d
+ dout5_d dout6_d dout7_d dout8_d dout9_d dout10_d dout11_d dout12_d dout13_d dout14_d dout15_d
+ dout16_d dout17_d dout18_d dout19_d]
+ [CAL_DONE CAL_FAIL CODE0 CODE1 CODE2 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9
+ DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 DOUT16 DOUT17 DOUT18 DOUT19] logic_write
.model logic_write dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.ends

* The logic runs as XSPICE gates, because ngspice backs their state up with the analog solution
* whenever it rejects a timestep. d_cosim cannot take a step back and lost outputs in whole runs.

* one exchange of element 0 with N = 64, for the start-up run
.subckt logic_exchange CLK RST_N CAL_START COMP0 COMP1 COMP2 COMP3 COMP4 COMP5 COMP6 ELEM_P0 ELEM_P1
+ ELEM_P2 ELEM_P3 ELEM_P4 ELEM_P5 ELEM_P6 ELEM_P7 ELEM_N0 ELEM_N1 ELEM_N2 ELEM_N3 ELEM_N4 ELEM_N5
+ ELEM_N6 ELEM_N7 CAL_SHORT CAL_DONE CAL_FAIL CODE0 CODE1 CODE2 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5
+ DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 DOUT16 DOUT17 DOUT18 DOUT19 VDD
+ VSS
xpins CLK RST_N CAL_START COMP0 COMP1 COMP2 COMP3 COMP4 COMP5 COMP6 ELEM_P0 ELEM_P1 ELEM_P2 ELEM_P3
+ ELEM_P4 ELEM_P5 ELEM_P6 ELEM_P7 ELEM_N0 ELEM_N1 ELEM_N2 ELEM_N3 ELEM_N4 ELEM_N5 ELEM_N6 ELEM_N7
+ CAL_SHORT CAL_DONE CAL_FAIL CODE0 CODE1 CODE2 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 DOUT16 DOUT17 DOUT18 DOUT19 VDD VSS clk_d
+ rst_n_d cal_start_d comp0_d comp1_d comp2_d comp3_d comp4_d comp5_d comp6_d elem_p0_d elem_p1_d
+ elem_p2_d elem_p3_d elem_p4_d elem_p5_d elem_p6_d elem_p7_d elem_n0_d elem_n1_d elem_n2_d
+ elem_n3_d elem_n4_d elem_n5_d elem_n6_d elem_n7_d cal_short_d cal_done_d cal_fail_d code0_d
+ code1_d code2_d dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d dout9_d
+ dout10_d dout11_d dout12_d dout13_d dout14_d dout15_d dout16_d dout17_d dout18_d dout19_d
+ logic_pins
xgates clk_d rst_n_d cal_start_d comp0_d comp1_d comp2_d comp3_d comp4_d comp5_d comp6_d elem_p0_d
+ elem_p1_d elem_p2_d elem_p3_d elem_p4_d elem_p5_d elem_p6_d elem_p7_d elem_n0_d elem_n1_d
+ elem_n2_d elem_n3_d elem_n4_d elem_n5_d elem_n6_d elem_n7_d cal_short_d cal_done_d cal_fail_d
+ code0_d code1_d code2_d dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d
+ dout9_d dout10_d dout11_d dout12_d dout13_d dout14_d dout15_d dout16_d dout17_d dout18_d dout19_d
+ logic_exchange_gates
.ends

* no calibration, so normal operation on the raw path from reset
.subckt logic_normal CLK RST_N CAL_START COMP0 COMP1 COMP2 COMP3 COMP4 COMP5 COMP6 ELEM_P0 ELEM_P1
+ ELEM_P2 ELEM_P3 ELEM_P4 ELEM_P5 ELEM_P6 ELEM_P7 ELEM_N0 ELEM_N1 ELEM_N2 ELEM_N3 ELEM_N4 ELEM_N5
+ ELEM_N6 ELEM_N7 CAL_SHORT CAL_DONE CAL_FAIL CODE0 CODE1 CODE2 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5
+ DOUT6 DOUT7 DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 DOUT16 DOUT17 DOUT18 DOUT19 VDD
+ VSS
xpins CLK RST_N CAL_START COMP0 COMP1 COMP2 COMP3 COMP4 COMP5 COMP6 ELEM_P0 ELEM_P1 ELEM_P2 ELEM_P3
+ ELEM_P4 ELEM_P5 ELEM_P6 ELEM_P7 ELEM_N0 ELEM_N1 ELEM_N2 ELEM_N3 ELEM_N4 ELEM_N5 ELEM_N6 ELEM_N7
+ CAL_SHORT CAL_DONE CAL_FAIL CODE0 CODE1 CODE2 DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7
+ DOUT8 DOUT9 DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 DOUT16 DOUT17 DOUT18 DOUT19 VDD VSS clk_d
+ rst_n_d cal_start_d comp0_d comp1_d comp2_d comp3_d comp4_d comp5_d comp6_d elem_p0_d elem_p1_d
+ elem_p2_d elem_p3_d elem_p4_d elem_p5_d elem_p6_d elem_p7_d elem_n0_d elem_n1_d elem_n2_d
+ elem_n3_d elem_n4_d elem_n5_d elem_n6_d elem_n7_d cal_short_d cal_done_d cal_fail_d code0_d
+ code1_d code2_d dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d dout9_d
+ dout10_d dout11_d dout12_d dout13_d dout14_d dout15_d dout16_d dout17_d dout18_d dout19_d
+ logic_pins
xgates clk_d rst_n_d cal_start_d comp0_d comp1_d comp2_d comp3_d comp4_d comp5_d comp6_d elem_p0_d
+ elem_p1_d elem_p2_d elem_p3_d elem_p4_d elem_p5_d elem_p6_d elem_p7_d elem_n0_d elem_n1_d
+ elem_n2_d elem_n3_d elem_n4_d elem_n5_d elem_n6_d elem_n7_d cal_short_d cal_done_d cal_fail_d
+ code0_d code1_d code2_d dout0_d dout1_d dout2_d dout3_d dout4_d dout5_d dout6_d dout7_d dout8_d
+ dout9_d dout10_d dout11_d dout12_d dout13_d dout14_d dout15_d dout16_d dout17_d dout18_d dout19_d
+ logic_normal_gates
.ends
