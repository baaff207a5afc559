quantizer trip points referred to Y by bisection, with the clock generator
.include ../spice/quantizer.spice

.param per = 7.8125u
.param eu = {0.8 / 7}
.param tests = 5
.param reach = 1
.param warmup = 2

* supplies, measured apart. Both ramp up before the clock starts, so the comparators' held
* outputs start from the ramp as they do in the modulator runs.
vddq vddq 0 pwl(0 0 150n {vdd})
vddc vddc 0 pwl(0 0 150n {vdd})

* references and common mode through 50 ohm
vrefp refp_src 0 1.3
vrefn refn_src 0 0.5
vcm vcm_src 0 0.9
rrefp refp_src VREFP 50
rrefn refn_src VREFN 50
rcm vcm_src VCM 50

* bench clock, phi1 while high
vclk CLK 0 pulse(0 {vdd} 200n 2n 2n {per / 2 - 2n} {per})
xclk CLK PHI1 PHI1_B PHI1E PHI1E_B PHI2 PHI2_B PHI2E PHI2E_B LATCH vddc 0 clkgen

* rest of the modulator on the phase lines, 1 pf each
.subckt phaseload line
xc line 0 sky130_fd_pr__cap_mim_m3_1 W=22 L=22 MF=1 m=1
.ends phaseload
xl1 PHI1 phaseload
xl2 PHI1_B phaseload
xl3 PHI1E phaseload
xl4 PHI1E_B phaseload
xl5 PHI2 phaseload
xl6 PHI2_B phaseload
xl7 PHI2E phaseload
xl8 PHI2E_B phaseload

* y searches each threshold in turn by bisection, tests decisions a threshold. The state s(j) of
* threshold j (eu) moves by reach / 2^(k+1) against decision k within a window of phi2, and y
* moves on to the next threshold in the middle of phi2. The counters are node voltages that the
* solver sets only within its tolerance, so each is read with half a count of margin.
vcal CAL_SHORT 0 0
bcycle cycle 0 v = floor((time - 200n - 0.75 * per) / per) + 1
bgroup group 0 v = min(max(floor((v(cycle) - warmup + 0.5) / tests), 0), 6)
bactive active 0 v = (v(cycle) > warmup - 0.5) * (v(cycle) < warmup + 7 * tests - 0.5)
bsize size 0 v = reach * pow(2, -(v(cycle) - warmup - tests * v(group) + 1))
vwindow window 0 pulse(0 1 {200n + 0.58 * per} 200n 200n {0.1 * per - 200n} {per})

* moves of each search, against the decision of its own latch
bmove0 0 s0 i = v(window) * v(active) * (abs(v(group) - 0) < 0.5) * v(size) * (1 - 2 * v(COMP0) / vdd) / (0.1 * per)
bmove1 0 s1 i = v(window) * v(active) * (abs(v(group) - 1) < 0.5) * v(size) * (1 - 2 * v(COMP1) / vdd) / (0.1 * per)
bmove2 0 s2 i = v(window) * v(active) * (abs(v(group) - 2) < 0.5) * v(size) * (1 - 2 * v(COMP2) / vdd) / (0.1 * per)
bmove3 0 s3 i = v(window) * v(active) * (abs(v(group) - 3) < 0.5) * v(size) * (1 - 2 * v(COMP3) / vdd) / (0.1 * per)
bmove4 0 s4 i = v(window) * v(active) * (abs(v(group) - 4) < 0.5) * v(size) * (1 - 2 * v(COMP4) / vdd) / (0.1 * per)
bmove5 0 s5 i = v(window) * v(active) * (abs(v(group) - 5) < 0.5) * v(size) * (1 - 2 * v(COMP5) / vdd) / (0.1 * per)
bmove6 0 s6 i = v(window) * v(active) * (abs(v(group) - 6) < 0.5) * v(size) * (1 - 2 * v(COMP6) / vdd) / (0.1 * per)

* search states, 1 F so that a volt is an eu
cstate0 s0 0 1
rstate0 s0 0 1e12
cstate1 s1 0 1
rstate1 s1 0 1e12
cstate2 s2 0 1
rstate2 s2 0 1e12
cstate3 s3 0 1
rstate3 s3 0 1e12
cstate4 s4 0 1
rstate4 s4 0 1e12
cstate5 s5 0 1
rstate5 s5 0 1e12
cstate6 s6 0 1
rstate6 s6 0 1e12

* y at the threshold under search plus its state
by y 0 v = (2 * v(group) - 6 + (abs(v(group)) < 0.5) * v(s0) + (abs(v(group) - 1) < 0.5) * v(s1)
+ + (abs(v(group) - 2) < 0.5) * v(s2) + (abs(v(group) - 3) < 0.5) * v(s3) + (abs(v(group) - 4) < 0.5) * v(s4)
+ + (abs(v(group) - 5) < 0.5) * v(s5) + (abs(v(group) - 6) < 0.5) * v(s6)) * eu

* u, i1 and i2 carry 0.5, 0.2 and 0.1 of y, so y = u + 2 i1 + i2
bup up 0 v = 0.9 + 0.25 * v(y)
bun un 0 v = 0.9 - 0.25 * v(y)
b1p i1p_src 0 v = 0.9 + 0.1 * v(y)
b1n i1n_src 0 v = 0.9 - 0.1 * v(y)
b2p i2p_src 0 v = 0.9 + 0.05 * v(y)
b2n i2n_src 0 v = 0.9 - 0.05 * v(y)
rup up VINP 1k
run un VINN 1k
r1p i1p_src I1P 1k
r1n i1n_src I1N 1k
r2p i2p_src I2P 1k
r2n i2n_src I2N 1k

xq VINP VINN I1P I1N I2P I2N VREFP VREFN VCM CAL_SHORT PHI1 PHI1_B PHI1E PHI1E_B PHI2 PHI2_B PHI2E PHI2E_B
+ LATCH COMP0 COMP1 COMP2 COMP3 COMP4 COMP5 COMP6 vddq 0 quantizer

* logic inputs on the outputs
.subckt logicin a vdd
x1 a 0 0 vdd vdd y sky130_fd_sc_hd__buf_1
.ends logicin
xin0 COMP0 vddq logicin
xin1 COMP1 vddq logicin
xin2 COMP2 vddq logicin
xin3 COMP3 vddq logicin
xin4 COMP4 vddq logicin
xin5 COMP5 vddq logicin
xin6 COMP6 vddq logicin

.save v(CLK) v(y) v(xq.SUMP) v(xq.SUMN) v(COMP0) v(COMP1) v(COMP2) v(COMP3) v(COMP4) v(COMP5) v(COMP6)
.save v(PHI1) v(PHI2) v(PHI1E) v(PHI2E) vddq#branch vddc#branch vrefp#branch vrefn#branch vcm#branch
.save v(LATCH) v(xq.xlatch0.q) v(xq.xlatch1.q) v(xq.xlatch2.q) v(xq.xlatch3.q) v(xq.xlatch4.q)
+ v(xq.xlatch5.q) v(xq.xlatch6.q) v(xq.xlatch0.open) v(xq.xlatch1.open) v(xq.xlatch2.open)
+ v(xq.xlatch3.open) v(xq.xlatch4.open) v(xq.xlatch5.open) v(xq.xlatch6.open)

* phase gaps in the second cycle, whose clock rises at 8.0125 us; the edges are counted from
* there because the phases cross mid-supply once more on the supply ramp
.meas tran p1fall when v(PHI1)='vdd / 2' fall=1 td=8u
.meas tran p2rise when v(PHI2)='vdd / 2' rise=1 td=8u
.meas tran p2fall when v(PHI2)='vdd / 2' fall=1 td=8u
.meas tran p1rise when v(PHI1)='vdd / 2' rise=1 td=8u
.meas tran e1fall when v(PHI1E)='vdd / 2' fall=1 td=8u
.meas tran e2fall when v(PHI2E)='vdd / 2' fall=1 td=8u
.meas tran gap12_ns param='(p2rise - p1fall) * 1e9'
.meas tran gap21_ns param='(p1rise - p2fall) * 1e9'
.meas tran early1_ns param='(p1fall - e1fall) * 1e9'
.meas tran early2_ns param='(p2fall - e2fall) * 1e9'

* power over four whole cycles after the second
.meas tran iq avg i(vddq) from=15.825u to=47.075u
.meas tran ic avg i(vddc) from=15.825u to=47.075u
.meas tran irp avg i(vrefp) from=15.825u to=47.075u
.meas tran irn avg i(vrefn) from=15.825u to=47.075u
.meas tran icm avg i(vcm) from=15.825u to=47.075u
.meas tran quantizer_uw param='-(iq * vdd + irp * 1.3 + irn * 0.5 + icm * 0.9) * 1e6'
.meas tran clkgen_uw param='-ic * vdd * 1e6'

* trapezoidal ringing on the clock edges let latches settle in a wrong state within one long
* step, so the stiffly stable method is used
.option method=gear

* batch mode runs a dot analysis once more after the control block, so the
* transient is started here, and it ends 0.25 of a period after the last decision
.control
tran 195.3125n 287.5u
rusage time
let sumdiff = v(xq.SUMP) - v(xq.SUMN)
wrdata quantizer.txt v(CLK) v(y) sumdiff v(COMP0) v(COMP1) v(COMP2) v(COMP3) v(COMP4) v(COMP5) v(COMP6)
let q0 = v(xq.xlatch0.q)
let q1 = v(xq.xlatch1.q)
let q2 = v(xq.xlatch2.q)
let q3 = v(xq.xlatch3.q)
let q4 = v(xq.xlatch4.q)
let q5 = v(xq.xlatch5.q)
let q6 = v(xq.xlatch6.q)
let open0 = v(xq.xlatch0.open)
let open1 = v(xq.xlatch1.open)
let open2 = v(xq.xlatch2.open)
let open3 = v(xq.xlatch3.open)
let open4 = v(xq.xlatch4.open)
let open5 = v(xq.xlatch5.open)
let open6 = v(xq.xlatch6.open)
wrdata hold.txt v(PHI1) v(LATCH) q0 q1 q2 q3 q4 q5 q6 open0 open1 open2 open3 open4 open5 open6
quit
.endc
.end
