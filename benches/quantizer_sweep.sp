quantizer trip points referred to Y, with the clock generator
.include ../spice/quantizer.spice

.param per = 7.8125u
.param eu = {0.8 / 7}
.param steps = 41
.param span = 1

* supplies, measured apart
vddq vddq 0 {vdd}
vddc vddc 0 {vdd}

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

* y steps through a window of each threshold in turn, changing in the middle of phi2;
* cycle n sets threshold j = n mod 7 and step i = n div 7
vcal CAL_SHORT 0 0
bcycle cycle 0 v = floor((time - 200n - 0.75 * per) / per) + 1
bstep ystep 0 v = max(v(cycle), 0)
by y 0 v = (2 * (v(ystep) - 7 * floor(v(ystep) / 7)) - 6
+ + (floor(v(ystep) / 7) / (steps - 1) - 0.5) * span) * eu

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

* phase gaps in the second cycle
.meas tran p1fall when v(PHI1)='vdd / 2' fall=2
.meas tran p2rise when v(PHI2)='vdd / 2' rise=2
.meas tran p2fall when v(PHI2)='vdd / 2' fall=2
.meas tran p1rise when v(PHI1)='vdd / 2' rise=2
.meas tran e1fall when v(PHI1E)='vdd / 2' fall=2
.meas tran e2fall when v(PHI2E)='vdd / 2' fall=2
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
* transient is started here, over 7 * steps + 3 cycles of per / 40 steps
.control
tran 195.3125n 2265.625u
let sumdiff = v(xq.SUMP) - v(xq.SUMN)
wrdata quantizer.txt v(CLK) v(y) sumdiff v(COMP0) v(COMP1) v(COMP2) v(COMP3) v(COMP4) v(COMP5) v(COMP6)
quit
.endc
.end
