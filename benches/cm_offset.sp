both integrators' output common mode under the switched-capacitor cmfb, input at vcm
.include $ROOT/spice/integrator.spice

.param per=7.8125u half={per/2} cycles=16

* supplies, references and bias
vdd vdd 0 {vdd}
vrefp refp 0 1.3
vrefn refn 0 0.5
vcm cmsrc 0 0.9
rrefp refp vrefp 50
rrefn refn vrefn 50
rcm cmsrc vcm 50
vinp inpsrc 0 0.9
vinn innsrc 0 0.9
rinp inpsrc vinp 1k
rinn innsrc vinn 1k
ibias ibias 0 1u

* bench clock, phi1 while high, and the clock generator
vclk clk 0 pulse({vdd} 0 {half} 2n 2n {half - 2n} {per})
xclk clk phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b latch vdd 0 clkgen

* every element parked, so the dac adds no charge and the integrators hold at zero
vhigh high 0 {vdd}
xiep high 0 0 vdd vdd lo sky130_fd_sc_hd__inv_2

* design under test
xbias ibias vcmi vbp1 vbn1 vbp2 vbn2 vbpc vbnc vdd 0 bias
xi1 vinp vinn vrefp vrefn vcm vcmi vbp1 vbpc vbn1 vbnc o1p o1n s1p s1n s1p s1n c1 c1
+ lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo lo
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b vdd 0 integ1_core
xi2 o1p o1n vcm vcmi vbp2 vbpc vbn2 vbnc o2p o2n s2p s2n s2p s2n c2 c2
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b vdd 0 integ2_core

* The summing and cmfb control nodes start from the operating point that these paths set,
* which is the balance of an ideal cmfb. The paths open 1 ns into the run, so the record
* ends on the common mode that the switched cmfb itself holds, switch charge included.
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

* common modes at the operating point, which is the balance of an ideal cmfb, and in
* mid-phi2 of the last two cycles, as the dc deck samples them
.csparam tstop={cycles * per}
.csparam tlast={(cycles - 0.25) * per}
.csparam tbefore={(cycles - 1.25) * per}

.control
save o1p o1n o2p o2n c1 c2 vbn1 vbn2
tran 20n $&tstop 0 20n
rusage time
meas tran o1p_start find v(o1p) at=0
meas tran o1n_start find v(o1n) at=0
meas tran o2p_start find v(o2p) at=0
meas tran o2n_start find v(o2n) at=0
meas tran o1p_last find v(o1p) at=$&tlast
meas tran o1n_last find v(o1n) at=$&tlast
meas tran o2p_last find v(o2p) at=$&tlast
meas tran o2n_last find v(o2n) at=$&tlast
meas tran o1p_before find v(o1p) at=$&tbefore
meas tran o1n_before find v(o1n) at=$&tbefore
meas tran o2p_before find v(o2p) at=$&tbefore
meas tran o2n_before find v(o2n) at=$&tbefore
meas tran ctl1 find v(c1) at=$&tlast
meas tran ctl2 find v(c2) at=$&tlast
meas tran ref1 find v(vbn1) at=$&tlast
meas tran ref2 find v(vbn2) at=$&tlast
let cm1_balance_mv = ((o1p_start + o1n_start) / 2 - 0.9) * 1000
let cm2_balance_mv = ((o2p_start + o2n_start) / 2 - 0.9) * 1000
let cm1_offset_mv = ((o1p_last + o1n_last) / 2 - 0.9) * 1000
let cm2_offset_mv = ((o2p_last + o2n_last) / 2 - 0.9) * 1000
let cm1_drift_mv = ((o1p_last + o1n_last) - (o1p_before + o1n_before)) * 500
let cm2_drift_mv = ((o2p_last + o2n_last) - (o2p_before + o2n_before)) * 500
let cmc1_mv = (ctl1 - ref1) * 1000
let cmc2_mv = (ctl2 - ref2) * 1000
let dm1_mv = (o1p_last - o1n_last) * 1000
let dm2_mv = (o2p_last - o2n_last) * 1000
echo "cm1_balance_mv = $&cm1_balance_mv"
echo "cm2_balance_mv = $&cm2_balance_mv"
echo "cm1_offset_mv = $&cm1_offset_mv"
echo "cm2_offset_mv = $&cm2_offset_mv"
echo "cm1_drift_mv = $&cm1_drift_mv"
echo "cm2_drift_mv = $&cm2_drift_mv"
echo "cmc1_mv = $&cmc1_mv"
echo "cmc2_mv = $&cmc2_mv"
echo "dm1_mv = $&dm1_mv"
echo "dm2_mv = $&dm2_mv"
.endc
.end
