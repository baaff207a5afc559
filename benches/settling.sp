first integrator settling, four element-unit steps each way
.include $ROOT/spice/integrator.spice

.param per=7.8125u half={per/2} gap=40n early=10n eu={0.8/7}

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

* phases, from sources with 2 ns edges through kit inverters
vphi1 phi1src 0 pulse({vdd} 0 {half} 2n 2n {half + gap - 2n} {per})
vphi1e phi1esrc 0 pulse({vdd} 0 {half - early} 2n 2n {half + gap + early - 2n} {per})
vphi2 phi2src 0 pulse(0 {vdd} {half + gap} 2n 2n {half - gap - 2n} {per})
vphi2e phi2esrc 0 pulse(0 {vdd} {half + gap} 2n 2n {half - gap - early - 2n} {per})
xiphi1 phi1src 0 0 vdd vdd phi1_b sky130_fd_sc_hd__inv_2
xiphi1b phi1_b 0 0 vdd vdd phi1 sky130_fd_sc_hd__inv_2
xiphi1e phi1esrc 0 0 vdd vdd phi1e_b sky130_fd_sc_hd__inv_2
xiphi1eb phi1e_b 0 0 vdd vdd phi1e sky130_fd_sc_hd__inv_2
xiphi2 phi2src 0 0 vdd vdd phi2_b sky130_fd_sc_hd__inv_2
xiphi2b phi2_b 0 0 vdd vdd phi2 sky130_fd_sc_hd__inv_2
xiphi2e phi2esrc 0 0 vdd vdd phi2e_b sky130_fd_sc_hd__inv_2
xiphi2eb phi2e_b 0 0 vdd vdd phi2e sky130_fd_sc_hd__inv_2

* element drive, changed 10 ns after phi1 falls: codes 5, 2, 6 in the first three cycles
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

* feedforward summing load on the first integrator, 400 ff a side sampled in phi1
xfp o1p phi1 fp 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfpp o1p phi1_b fp vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfpr fp phi2 vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfpc fp 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1
xfn o1n phi1 fn 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfnp o1n phi1_b fn vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfnr fn phi2 vcm 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xfnc fn 0 sky130_fd_pr__cap_mim_m3_1 W=14 L=14 MF=1 m=1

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
tran 2n 23.54u 0 2n
let i1 = v(o1p) - v(o1n)
wrdata settle.txt i1 phi2
.endc
.end
