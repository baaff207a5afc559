Corvel startup_cal: start-up sequence with one exchange, then the corrected mean at +0.5 FS

.include ../spice/corvel.spice
.include ../spice/logic.spice

.param period=7.8125u
.param ramp=10u
.param window=64
* A code of 0 restarts a pair of accumulations, which costs up to 158 cycles, so the run
* leaves room for one restart before the corrected window at its end. The window is 64 cycles,
* whose triangle leaves at most 0.004 eu (0.06 %FS), to keep this longest run of CI short.
.param tstop={456 * period}
* the input steps to -0.5 FS during accumulation A and to +0.5 FS during B, which must not
* reach the loop while the input is shorted
.param step_low={100 * period}
.param step_high={175 * period}
.param extra_side=3.0
.param half_side=6.92

vsup vdd 0 pwl(0 0 {ramp} {vdd})
vrefp refp_src 0 1.3
rrefp refp_src vrefp 50
vrefn refn_src 0 0.5
rrefn refn_src vrefn 50
vcm cm_src 0 0.9
rcm cm_src vcm 50
vinp inp_src 0 pwl(0 0.9 {step_low} 0.9 {step_low + 2n} 0.7 {step_high} 0.7 {step_high + 2n} 1.1)
rinp inp_src vinp 1k
vinn inn_src 0 pwl(0 0.9 {step_low} 0.9 {step_low + 2n} 1.1 {step_high} 1.1 {step_high + 2n} 0.7)
rinn inn_src vinn 1k
ibias ibias 0 1u

vclk clk 0 pulse(0 {vdd} {period / 4} 2n 2n {period / 2 - 2n} {period})
vrst rst_n 0 pwl(0 0 {ramp + period} 0 {ramp + period + 2n} {vdd})
vcal cal_start 0 0

xdut vinp vinn vrefp vrefn vcm ibias clk comp0 comp1 comp2 comp3 comp4 comp5 comp6
+ ep0 ep1 ep2 ep3 ep4 ep5 ep6 ep7 en0 en1 en2 en3 en4 en5 en6 en7 cal_short vdd 0 corvel
xlogic clk rst_n cal_start comp0 comp1 comp2 comp3 comp4 comp5 comp6
+ ep0 ep1 ep2 ep3 ep4 ep5 ep6 ep7 en0 en1 en2 en3 en4 en5 en6 en7 cal_short cal_done cal_fail
+ code0 code1 code2 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 vdd 0 logic_exchange

* element 0 made about 10% larger on both sides, so the exchange has a known error to find
xextrap xdut.xint1.xcore.xdac.botp0 xdut.xint1.xcore.xdac.topp sky130_fd_pr__cap_mim_m3_1 w={extra_side} l={extra_side}
xextran xdut.xint1.xcore.xdac.botn0 xdut.xint1.xcore.xdac.topn sky130_fd_pr__cap_mim_m3_1 w={extra_side} l={extra_side}
.meas tran known_error_eu param='(extra_side + sw_cap_mim_dw * 1e6) ** 2 / (2 * (half_side + sw_cap_mim_dw * 1e6) ** 2)'

* klu and relaxed tolerances
.options klu reltol=3e-3 vntol=1e-5 abstol=1e-10
.tran {period} {tstop}

* the xspice bridges cut trtol to 1 for the whole circuit, so the default of 7 is put back
.control
set xtrtol=7
run
rusage time
linearize cal_done cal_fail code0 code1 code2 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 comp0 comp1 comp2 comp3 comp4 comp5 comp6 ep0 ep1 ep2 ep3 ep4 ep5 ep6 ep7 en0 en1 en2 en3 en4 en5 en6 en7
wrdata cycles.txt cal_done cal_fail code0 code1 code2 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 comp0 comp1 comp2 comp3 comp4 comp5 comp6 ep0 ep1 ep2 ep3 ep4 ep5 ep6 ep7 en0 en1 en2 en3 en4 en5 en6 en7
quit
.endc
.end
