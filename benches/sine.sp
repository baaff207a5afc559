Corvel sine: whole modulator converting a -3 dBFS sine at 1 kHz

.include ../spice/corvel.spice
.include ../spice/logic.spice

.param period=7.8125u
.param ramp=10u
.param settle=32
.param record=192
.param tstop={(settle + record + 1) * period}
* -3 dBFS: 0.708 of 0.4 V peak a side
.param amplitude={0.4 * 0.7079}

vsup vdd 0 pwl(0 0 {ramp} {vdd})
vrefp refp_src 0 1.3
rrefp refp_src vrefp 50
vrefn refn_src 0 0.5
rrefn refn_src vrefn 50
vcm cm_src 0 0.9
rcm cm_src vcm 50
vinp inp_src 0 sin(0.9 {amplitude} 1k 0)
rinp inp_src vinp 1k
vinn inn_src 0 sin(0.9 {-amplitude} 1k 0)
rinn inn_src vinn 1k
ibias ibias 0 1u

* the differential input as the modulator sees it: it is sampled a quarter period before each sample here
vsampled sampled 0 sin(0 {2 * amplitude} 1k {period / 4})
rsampled sampled 0 1meg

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

* the xspice bridges cut trtol to 1 for the whole circuit, so the default of 7 is put back
.control
set xtrtol=7
run
rusage time
let input = v(sampled)
linearize comp0 comp1 comp2 comp3 comp4 comp5 comp6 input ep0 ep1 ep2 ep3 ep4 ep5 ep6 ep7 en0 en1 en2 en3 en4 en5 en6 en7
wrdata cycles.txt comp0 comp1 comp2 comp3 comp4 comp5 comp6 input ep0 ep1 ep2 ep3 ep4 ep5 ep6 ep7 en0 en1 en2 en3 en4 en5 en6 en7
quit
.endc
.end
