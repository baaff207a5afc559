* Corvel logic through d_cosim, with bridges and drivers to the modulator

* bridges and drivers, shared by every build of the logic
.subckt logic_pins CLK RST_N CAL_START COMP0 COMP1 COMP2 COMP3 COMP4 COMP5 COMP6
+ ELEM_P0 ELEM_P1 ELEM_P2 ELEM_P3 ELEM_P4 ELEM_P5 ELEM_P6 ELEM_P7
+ ELEM_N0 ELEM_N1 ELEM_N2 ELEM_N3 ELEM_N4 ELEM_N5 ELEM_N6 ELEM_N7
+ CAL_SHORT CAL_DONE CAL_FAIL CODE0 CODE1 CODE2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9
+ DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 DOUT16 DOUT17 DOUT18 DOUT19 VDD VSS
+ clk_d rst_n_d cal_start_d comp6_d comp5_d comp4_d comp3_d comp2_d comp1_d comp0_d
+ p7_d p6_d p5_d p4_d p3_d p2_d p1_d p0_d n7_d n6_d n5_d n4_d n3_d n2_d n1_d n0_d short_d
+ done_d fail_d code2_d code1_d code0_d
+ dout19_d dout18_d dout17_d dout16_d dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d

aread [CLK RST_N CAL_START COMP6 COMP5 COMP4 COMP3 COMP2 COMP1 COMP0]
+ [clk_d rst_n_d cal_start_d comp6_d comp5_d comp4_d comp3_d comp2_d comp1_d comp0_d] logic_read
.model logic_read adc_bridge in_low={vdd / 2} in_high={vdd / 2}

* element drive through standard cells, as the routed logic would drive it
adrive [p7_d p6_d p5_d p4_d p3_d p2_d p1_d p0_d n7_d n6_d n5_d n4_d n3_d n2_d n1_d n0_d short_d]
+ [p7_a p6_a p5_a p4_a p3_a p2_a p1_a p0_a n7_a n6_a n5_a n4_a n3_a n2_a n1_a n0_a short_a]
+ logic_write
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
arecord [done_d fail_d code2_d code1_d code0_d
+ dout19_d dout18_d dout17_d dout16_d dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d]
+ [CAL_DONE CAL_FAIL CODE2 CODE1 CODE0
+ DOUT19 DOUT18 DOUT17 DOUT16 DOUT15 DOUT14 DOUT13 DOUT12 DOUT11 DOUT10
+ DOUT9 DOUT8 DOUT7 DOUT6 DOUT5 DOUT4 DOUT3 DOUT2 DOUT1 DOUT0] logic_write
.model logic_write dac_bridge out_low=0 out_high={vdd} t_rise=2n t_fall=2n
.ends

* Each build is one compiled image, because the d_cosim model names its file. The images
* take their inputs most significant bit first, as the Icarus shim orders them.

* The logic's outputs leave 10 ns after the input change that caused them, one tick of its
* time precision. With the default of 1 ns d_cosim sends most outputs through a cut timestep,
* and an output sent that way is lost when ngspice rejects the next step (design notes).

* one exchange of element 0 with N = 64, for the start-up run
.subckt logic_exchange CLK RST_N CAL_START COMP0 COMP1 COMP2 COMP3 COMP4 COMP5 COMP6
+ ELEM_P0 ELEM_P1 ELEM_P2 ELEM_P3 ELEM_P4 ELEM_P5 ELEM_P6 ELEM_P7
+ ELEM_N0 ELEM_N1 ELEM_N2 ELEM_N3 ELEM_N4 ELEM_N5 ELEM_N6 ELEM_N7
+ CAL_SHORT CAL_DONE CAL_FAIL CODE0 CODE1 CODE2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9
+ DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 DOUT16 DOUT17 DOUT18 DOUT19 VDD VSS
xpins CLK RST_N CAL_START COMP0 COMP1 COMP2 COMP3 COMP4 COMP5 COMP6
+ ELEM_P0 ELEM_P1 ELEM_P2 ELEM_P3 ELEM_P4 ELEM_P5 ELEM_P6 ELEM_P7
+ ELEM_N0 ELEM_N1 ELEM_N2 ELEM_N3 ELEM_N4 ELEM_N5 ELEM_N6 ELEM_N7
+ CAL_SHORT CAL_DONE CAL_FAIL CODE0 CODE1 CODE2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9
+ DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 DOUT16 DOUT17 DOUT18 DOUT19 VDD VSS
+ clk_d rst_n_d cal_start_d comp6_d comp5_d comp4_d comp3_d comp2_d comp1_d comp0_d
+ p7_d p6_d p5_d p4_d p3_d p2_d p1_d p0_d n7_d n6_d n5_d n4_d n3_d n2_d n1_d n0_d short_d
+ done_d fail_d code2_d code1_d code0_d
+ dout19_d dout18_d dout17_d dout16_d dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d logic_pins
acore [clk_d rst_n_d cal_start_d comp6_d comp5_d comp4_d comp3_d comp2_d comp1_d comp0_d]
+ [p7_d p6_d p5_d p4_d p3_d p2_d p1_d p0_d n7_d n6_d n5_d n4_d n3_d n2_d n1_d n0_d short_d
+ done_d fail_d code2_d code1_d code0_d
+ dout19_d dout18_d dout17_d dout16_d dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] logic_exchange_image
.model logic_exchange_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic_exchange.vvp"] delay=10n
.ends

* no calibration, so normal operation on the raw path from reset
.subckt logic_normal CLK RST_N CAL_START COMP0 COMP1 COMP2 COMP3 COMP4 COMP5 COMP6
+ ELEM_P0 ELEM_P1 ELEM_P2 ELEM_P3 ELEM_P4 ELEM_P5 ELEM_P6 ELEM_P7
+ ELEM_N0 ELEM_N1 ELEM_N2 ELEM_N3 ELEM_N4 ELEM_N5 ELEM_N6 ELEM_N7
+ CAL_SHORT CAL_DONE CAL_FAIL CODE0 CODE1 CODE2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9
+ DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 DOUT16 DOUT17 DOUT18 DOUT19 VDD VSS
xpins CLK RST_N CAL_START COMP0 COMP1 COMP2 COMP3 COMP4 COMP5 COMP6
+ ELEM_P0 ELEM_P1 ELEM_P2 ELEM_P3 ELEM_P4 ELEM_P5 ELEM_P6 ELEM_P7
+ ELEM_N0 ELEM_N1 ELEM_N2 ELEM_N3 ELEM_N4 ELEM_N5 ELEM_N6 ELEM_N7
+ CAL_SHORT CAL_DONE CAL_FAIL CODE0 CODE1 CODE2
+ DOUT0 DOUT1 DOUT2 DOUT3 DOUT4 DOUT5 DOUT6 DOUT7 DOUT8 DOUT9
+ DOUT10 DOUT11 DOUT12 DOUT13 DOUT14 DOUT15 DOUT16 DOUT17 DOUT18 DOUT19 VDD VSS
+ clk_d rst_n_d cal_start_d comp6_d comp5_d comp4_d comp3_d comp2_d comp1_d comp0_d
+ p7_d p6_d p5_d p4_d p3_d p2_d p1_d p0_d n7_d n6_d n5_d n4_d n3_d n2_d n1_d n0_d short_d
+ done_d fail_d code2_d code1_d code0_d
+ dout19_d dout18_d dout17_d dout16_d dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d logic_pins
acore [clk_d rst_n_d cal_start_d comp6_d comp5_d comp4_d comp3_d comp2_d comp1_d comp0_d]
+ [p7_d p6_d p5_d p4_d p3_d p2_d p1_d p0_d n7_d n6_d n5_d n4_d n3_d n2_d n1_d n0_d short_d
+ done_d fail_d code2_d code1_d code0_d
+ dout19_d dout18_d dout17_d dout16_d dout15_d dout14_d dout13_d dout12_d dout11_d dout10_d
+ dout9_d dout8_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d dout0_d] logic_normal_image
.model logic_normal_image d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic_normal.vvp"] delay=10n
.ends
