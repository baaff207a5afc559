first integrator settling, four element-unit steps each way
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/quantizer.spice

.param per=7.8125u half={per/2} eu={0.8/7}

* supplies, references and bias
vdd vdd 0 {vdd}
vrefp refp 0 1.3
vrefn refn 0 0.5
vcm cmsrc 0 0.9
rrefp refp vrefp 50
rrefn refn vrefn 50
rcm cmsrc vcm 50
ibias ibias 0 1u

* input of plus one element unit, so the codes 5, 2, 6 give steps of -2, +4, -4 eu
vinp inpsrc 0 {0.9 + eu/2}
vinn innsrc 0 {0.9 - eu/2}
rinp inpsrc vinp 1k
rinn innsrc vinn 1k

* bench clock, phi1 while high, and the clock generator
vclk clk 0 pulse({vdd} 0 {half} 2n 2n {half - 2n} {per})
xclk clk phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b latch vdd 0 clkgen

* element drive, changed 10 ns after the clock falls when the latches have decided: codes 5, 2, 6
* in the first three cycles
.param t1={half + 10n} t2={half + per + 10n} t3={half + 2*per + 10n}
vmid midsrc 0 pwl(0 0 {t2} 0 {t2 + 2n} {vdd} {t3} {vdd} {t3 + 2n} 0)
vlate latesrc 0 pwl(0 {vdd} {t3} {vdd} {t3 + 2n} 0)
vhigh highsrc 0 0
vlow lowsrc 0 {vdd}
xie0p highsrc 0 0 vdd vdd ep0 sky130_fd_sc_hd__inv_2
xie0n lowsrc 0 0 vdd vdd en0 sky130_fd_sc_hd__inv_2
xie1p highsrc 0 0 vdd vdd ep1 sky130_fd_sc_hd__inv_2
xie1n lowsrc 0 0 vdd vdd en1 sky130_fd_sc_hd__inv_2
xie2p midsrc 0 0 vdd vdd ep2 sky130_fd_sc_hd__inv_2
xie2n midn 0 0 vdd vdd en2 sky130_fd_sc_hd__inv_2
xie3p midsrc 0 0 vdd vdd ep3 sky130_fd_sc_hd__inv_2
xie3n midn 0 0 vdd vdd en3 sky130_fd_sc_hd__inv_2
xie4p midsrc 0 0 vdd vdd ep4 sky130_fd_sc_hd__inv_2
xie4n midn 0 0 vdd vdd en4 sky130_fd_sc_hd__inv_2
xiemid midsrc 0 0 vdd vdd midn sky130_fd_sc_hd__inv_2
xie5p latesrc 0 0 vdd vdd ep5 sky130_fd_sc_hd__inv_2
xie5n laten 0 0 vdd vdd en5 sky130_fd_sc_hd__inv_2
xielate latesrc 0 0 vdd vdd laten sky130_fd_sc_hd__inv_2
xie6p lowsrc 0 0 vdd vdd ep6 sky130_fd_sc_hd__inv_2
xie6n highsrc 0 0 vdd vdd en6 sky130_fd_sc_hd__inv_2
xie7p lowsrc 0 0 vdd vdd ep7 sky130_fd_sc_hd__inv_2
xie7n lowsrc 0 0 vdd vdd en7 sky130_fd_sc_hd__inv_2
xical lowsrc 0 0 vdd vdd calshort sky130_fd_sc_hd__inv_2

* design under test
xbias ibias vcmi vbp1 vbn1 vbp2 vbn2 vbpc vbnc vdd 0 bias
xi1 vinp vinn vrefp vrefn vcm vcmi vbp1 vbpc vbn1 vbnc o1p o1n s1p s1n s1p s1n c1 c1
+ ep0 ep1 ep2 ep3 ep4 ep5 ep6 ep7 en0 en1 en2 en3 en4 en5 en6 en7 calshort
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b vdd 0 integ1_core
xi2 o1p o1n vcm vcmi vbp2 vbpc vbn2 vbnc o2p o2n s2p s2n s2p s2n c2 c2
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b vdd 0 integ2_core

* the quantizer on both integrator outputs, its outputs into logic inputs
xq vinp vinn o1p o1n o2p o2n vrefp vrefn vcm calshort phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b
+ latch comp0 comp1 comp2 comp3 comp4 comp5 comp6 vdd 0 quantizer
xlc0 comp0 0 0 vdd vdd lc0 sky130_fd_sc_hd__buf_1
xlc1 comp1 0 0 vdd vdd lc1 sky130_fd_sc_hd__buf_1
xlc2 comp2 0 0 vdd vdd lc2 sky130_fd_sc_hd__buf_1
xlc3 comp3 0 0 vdd vdd lc3 sky130_fd_sc_hd__buf_1
xlc4 comp4 0 0 vdd vdd lc4 sky130_fd_sc_hd__buf_1
xlc5 comp5 0 0 vdd vdd lc5 sky130_fd_sc_hd__buf_1
xlc6 comp6 0 0 vdd vdd lc6 sky130_fd_sc_hd__buf_1

* The summing and cmfb control nodes hold charge only. Their operating point at t = 0
* (phi1, I1 = I2 = 0) is set through these paths, which open 1 ns into the run.
* Large inductors in their place stall the time step at the phase edges.
* The rail clamps keep the solver out of a latched state with a control node above VDD.
vdcon dcon 0 pwl(0 1 1n 1 2n 0)
.model dconly sw vt=0.5 vh=0.1 ron=1k roff=1e15
e1p d1p 0 value={min(max(v(o1p) - v(vcm) + v(vcmi), 0), vdd)}
e1n d1n 0 value={min(max(v(o1n) - v(vcm) + v(vcmi), 0), vdd)}
e1c d1c 0 value={min(max((v(o1p) + v(o1n))/2 - v(vcm) + v(vbn1), 0), vdd)}
s1p d1p s1p dcon 0 dconly
s1n d1n s1n dcon 0 dconly
s1c d1c c1 dcon 0 dconly
e2p d2p 0 value={min(max(v(o2p) - v(vcm) + v(vcmi), 0), vdd)}
e2n d2n 0 value={min(max(v(o2n) - v(vcm) + v(vcmi), 0), vdd)}
e2c d2c 0 value={min(max((v(o2p) + v(o2n))/2 - v(vcm) + v(vbn2), 0), vdd)}
s2p d2p s2p dcon 0 dconly
s2n d2n s2n dcon 0 dconly
s2c d2c c2 dcon 0 dconly

.control
save o1p o1n phi2
tran 20n 23.54u 0 20n
rusage time
let i1 = v(o1p) - v(o1n)
wrdata settle.txt i1 phi2
.endc
.end
