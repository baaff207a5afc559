quantizer trip points referred to Y by bisection with phi1 held, for mismatch samples
.include ../spice/quantizer.spice

.param eu = {0.8 / 7}
.param reach = 0.5
.param slot = 500n
.param group = {4 * slot}
.param edge = 0.5n

vddq vddq 0 {vdd}

* references and common mode through 50 ohm
vrefp refp_src 0 1.3
vrefn refn_src 0 0.5
vcm vcm_src 0 0.9
rrefp refp_src VREFP 50
rrefn refn_src VREFN 50
rcm vcm_src VCM 50

* the summing node is reset once in phi2 and sampled as phi2e, phi2 and then phi1 fall and rise
* in the order that the clock generator gives them. phi1 then stays high, so the top plates float
* and the summing node follows y, as it does when the bottom plates take the inputs in phi1.
vphi2 PHI2 0 pwl(0 {vdd} {slot - 130n} {vdd} {slot - 130n + edge} 0)
vphi2b PHI2_B 0 pwl(0 0 {slot - 130n} 0 {slot - 130n + edge} {vdd})
vphi2e PHI2E 0 pwl(0 {vdd} {slot - 160n} {vdd} {slot - 160n + edge} 0)
vphi2eb PHI2E_B 0 pwl(0 0 {slot - 160n} 0 {slot - 160n + edge} {vdd})
vphi1 PHI1 0 pwl(0 0 {slot - 100n} 0 {slot - 100n + edge} {vdd})
vphi1b PHI1_B 0 pwl(0 {vdd} {slot - 100n} {vdd} {slot - 100n + edge} 0)
vphi1e PHI1E 0 0
vphi1eb PHI1E_B 0 {vdd}
vcal CAL_SHORT 0 0

* after the reset slot each threshold takes a group of four slots, each ending in a decision.
* The latch clock is high for 35 ns, as from the fall of phi1e to that of phi1, and mark falls at
* each decision for the post script. Its corners 0.5 and 4 ns after each edge are breakpoints,
* which keep the solver's steps short while the latches decide and reset: with one long step
* after the edge, the self-timed pair of a comparator was found flipped at ff before its latch
* had decided.
.func count(t) {floor(t / slot) - 1}
.func place(t) {count(t) - 4 * floor(count(t) / 4 + 0.1)}
.func band(t) {floor(count(t) / 4 + 0.1)}
vtrain train 0 pwl(0 0 {slot - 50n} 0 {slot - 50n + edge} 1 {slot - 46n} 1
+ {slot - 15n} 1 {slot - 15n + edge} 0 {slot - 11n} 0 {slot} 0) r=0
blatch LATCH 0 v = vdd * v(train) * (count(time) > -0.5)
bmark mark 0 v = vdd - v(LATCH)

* y moves 20 to 140 ns into the slot after a decision, by reach / 2 and then by half the move
* before, against the decision of the latch under search. The window is a triangle, which the
* trapezoidal rule integrates exactly between its breakpoints. A pulse with a flat top of 1 ps
* cost a third of the run's timepoints in the steps after its two close corners.
* With reach 0.5 the four decisions bracket a trip point within 0.0625 eu over 0.44 eu either
* side of its threshold. One farther out is split against the next group's decisions and reads
* about 1 eu off, so it fails the rows.
.func move(t, j) {(abs(band(t) - j) < 0.5) * (place(t) > 0.5) * reach * pow(2, -place(t)) / 60n}
vwindow window 0 pwl(0 0 20n 0 80n 1 140n 0 {slot} 0) r=0
bmove0 0 s0 i = v(window) * move(time, 0) * (1 - 2 * v(COMP0) / vdd)
bmove1 0 s1 i = v(window) * move(time, 1) * (1 - 2 * v(COMP1) / vdd)
bmove2 0 s2 i = v(window) * move(time, 2) * (1 - 2 * v(COMP2) / vdd)
bmove3 0 s3 i = v(window) * move(time, 3) * (1 - 2 * v(COMP3) / vdd)
bmove4 0 s4 i = v(window) * move(time, 4) * (1 - 2 * v(COMP4) / vdd)
bmove5 0 s5 i = v(window) * move(time, 5) * (1 - 2 * v(COMP5) / vdd)
bmove6 0 s6 i = v(window) * move(time, 6) * (1 - 2 * v(COMP6) / vdd)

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

* y at the threshold under search plus its state, taking up the next threshold over 20 ns from
* 20 ns into its group, which leaves the preamplifiers 310 ns to settle before the first decision
.func on(t, j) {min(1, max(0, (t - slot - j * group - 20n) / 20n))}
by y 0 v = eu * ((1 - on(time, 1)) * (v(s0) - 6) + (on(time, 1) - on(time, 2)) * (v(s1) - 4)
+ + (on(time, 2) - on(time, 3)) * (v(s2) - 2) + (on(time, 3) - on(time, 4)) * v(s3)
+ + (on(time, 4) - on(time, 5)) * (v(s4) + 2) + (on(time, 5) - on(time, 6)) * (v(s5) + 4) + on(time, 6) * (v(s6) + 6))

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

.save v(mark) v(y) v(xq.SUMP) v(xq.SUMN) v(COMP0) v(COMP1) v(COMP2) v(COMP3) v(COMP4) v(COMP5) v(COMP6)

* seven groups and the last decision's output
.control
tran 50n 14.6u
rusage time
let sumdiff = v(xq.SUMP) - v(xq.SUMN)
wrdata quantizer.txt v(mark) v(y) sumdiff v(COMP0) v(COMP1) v(COMP2) v(COMP3) v(COMP4) v(COMP5) v(COMP6)
quit
.endc
.end
