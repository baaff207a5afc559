Corvel dc: whole modulator from a supply ramp at a DC input

.include ../spice/corvel.spice
.include ../spice/logic.spice

.param dc_input=0.5
.param period=7.8125u
.param ramp=10u
.param settle=32
* Only the mean code at +0.5 FS is held over 256 cycles. The runs at -0.5 and 0 FS serve the
* bubble count and the agreement with the model, where a 64-cycle triangle leaves a residue of
* 0.004 eu against the 0.035 eu of the agreement row, so they stop after 64 cycles.
.param window={abs(dc_input - 0.5) < 1e-3 ? 256 : 64}
.param tstop={(settle + window + 3) * period}

* supply ramp, then references, input and bias through their bench impedances
vsup vdd 0 pwl(0 0 {ramp} {vdd})
vrefp refp_src 0 1.3
rrefp refp_src vrefp 50
vrefn refn_src 0 0.5
rrefn refn_src vrefn 50
vcm cm_src 0 0.9
rcm cm_src vcm 50
vinp inp_src 0 {0.9 + 0.4 * dc_input}
rinp inp_src vinp 1k
vinn inn_src 0 {0.9 - 0.4 * dc_input}
rinn inn_src vinn 1k
ibias ibias 0 1u

* the clock rises a quarter period in, so samples at whole periods fall in mid-phi2
vclk clk 0 pulse(0 {vdd} {period / 4} 2n 2n {period / 2 - 2n} {period})
vrst rst_n 0 pwl(0 0 {ramp + period} 0 {ramp + period + 2n} {vdd})
vcal cal_start 0 0

xdut vinp vinn vrefp vrefn vcm ibias clk comp0 comp1 comp2 comp3 comp4 comp5 comp6
+ ep0 ep1 ep2 ep3 ep4 ep5 ep6 ep7 en0 en1 en2 en3 en4 en5 en6 en7 cal_short vdd 0 corvel
xlogic clk rst_n cal_start comp0 comp1 comp2 comp3 comp4 comp5 comp6
+ ep0 ep1 ep2 ep3 ep4 ep5 ep6 ep7 en0 en1 en2 en3 en4 en5 en6 en7 cal_short cal_done cal_fail
+ code0 code1 code2 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 d16 d17 d18 d19 vdd 0 logic_normal

* klu and relaxed tolerances
.options klu reltol=3e-3 vntol=1e-5 abstol=1e-10
.tran {period} {tstop}

* window length for the post script
.meas tran settle_cycles param='settle'
.meas tran window_cycles param='window'

* power while converting, over the mean-code window
.meas tran isup avg i(vsup) from={(settle + 2) * period} to={(settle + window + 2) * period}
.meas tran irefp avg i(vrefp) from={(settle + 2) * period} to={(settle + window + 2) * period}
.meas tran irefn avg i(vrefn) from={(settle + 2) * period} to={(settle + window + 2) * period}
.meas tran icm avg i(vcm) from={(settle + 2) * period} to={(settle + window + 2) * period}
.meas tran power_uw param='-(isup * vdd + irefp * 1.3 + irefn * 0.5 + icm * 0.9) * 1e6'

* the xspice bridges cut trtol to 1 for the whole circuit, so the default of 7 is put back
.control
set xtrtol=7
run
rusage time
let cm1 = (v(xdut.i1p) + v(xdut.i1n)) / 2
let cm2 = (v(xdut.i2p) + v(xdut.i2n)) / 2
linearize comp0 comp1 comp2 comp3 comp4 comp5 comp6 cm1 cm2 ep0 ep1 ep2 ep3 ep4 ep5 ep6 ep7 en0 en1 en2 en3 en4 en5 en6 en7
wrdata cycles.txt comp0 comp1 comp2 comp3 comp4 comp5 comp6 cm1 cm2 ep0 ep1 ep2 ep3 ep4 ep5 ep6 ep7 en0 en1 en2 en3 en4 en5 en6 en7
quit
.endc
.end
