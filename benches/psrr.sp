first integrator supply rejection, integrating phase held
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/quantizer.spice

* rails: each carries its own tone source, switched on in its own run
vdd vdd 0 dc {vdd} ac 0
vss vss 0 dc 0 ac 0

* references, with the differential tone of the signal run on them
vrefp refp 0 dc 1.3 ac 0
vrefn refn 0 dc 0.5 ac 0
vcm cmsrc 0 0.9
rrefp refp vrefp 50
rrefn refn vrefn 50
rcm cmsrc vcm 50
vinp inpsrc 0 0.9
vinn innsrc 0 0.9
rinp inpsrc vinp 1k
rinn innsrc vinn 1k
ibias ibias vss 1u

* phi2 held and code 7, so every active element takes the reference tone in full, with the
* phase lines driven by the clock generator's own output cells
vhigh high vss {vdd}
vlow low vss 0
xdrvphi1 low vss vss vdd vdd phi1 sky130_fd_sc_hd__clkbuf_4
xdrvphi1b low vss vss vdd vdd phi1_b sky130_fd_sc_hd__clkinv_4
xdrvphi1e low vss vss vdd vdd phi1e sky130_fd_sc_hd__clkbuf_4
xdrvphi1eb low vss vss vdd vdd phi1e_b sky130_fd_sc_hd__clkinv_4
xdrvphi2 high vss vss vdd vdd phi2 sky130_fd_sc_hd__clkbuf_4
xdrvphi2b high vss vss vdd vdd phi2_b sky130_fd_sc_hd__clkinv_4
xdrvphi2e high vss vss vdd vdd phi2e sky130_fd_sc_hd__clkbuf_4
xdrvphi2eb high vss vss vdd vdd phi2e_b sky130_fd_sc_hd__clkinv_4
xdrvlatch low vss vss vdd vdd latch sky130_fd_sc_hd__clkinv_2
xielo high vss vss vdd vdd lo sky130_fd_sc_hd__inv_2
xiehi low vss vss vdd vdd hi sky130_fd_sc_hd__inv_2

* design under test, loaded by the second integrator
xbias ibias vcmi vbp1 vbn1 vbp2 vbn2 vbpc vbnc vdd vss bias
xi1 vinp vinn vrefp vrefn vcm vcmi vbp1 vbpc vbn1 vbnc o1p o1n s1p s1n s1p s1n c1 c1
+ hi hi hi hi hi hi hi lo lo lo lo lo lo lo lo lo lo
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b vdd vss integ1_core
xi2 o1p o1n vcm vcmi vbp2 vbpc vbn2 vbnc o2p o2n s2p s2n s2p s2n c2 c2
+ phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b vdd vss integ2_core

* the quantizer on both integrator outputs
xq vinp vinn o1p o1n o2p o2n vrefp vrefn vcm lo phi1 phi1_b phi1e phi1e_b phi2 phi2_b phi2e phi2e_b
+ latch q0 q1 q2 q3 q4 q5 q6 vdd vss quantizer

* The summing and cmfb control nodes hold charge only. Their operating point comes from
* these 1e12 H paths, which are shorts at dc and open at 1 kHz and above. No gmin or
* shunt option is set.
* The rail clamps keep the solver out of a latched state with a control node above VDD.
e1p d1p 0 value={min(max(v(o1p) - v(vcm) + v(vcmi), 0), vdd)}
e1n d1n 0 value={min(max(v(o1n) - v(vcm) + v(vcmi), 0), vdd)}
e1c d1c 0 value={min(max((v(o1p) + v(o1n))/2 - v(vcm) + v(vbn1), 0), vdd)}
l1p d1p s1p 1e12
l1n d1n s1n 1e12
l1c d1c c1 1e12
e2p d2p 0 value={min(max(v(o2p) - v(vcm) + v(vcmi), 0), vdd)}
e2n d2n 0 value={min(max(v(o2n) - v(vcm) + v(vcmi), 0), vdd)}
e2c d2c 0 value={min(max((v(o2p) + v(o2n))/2 - v(vcm) + v(vbn2), 0), vdd)}
l2p d2p s2p 1e12
l2n d2n s2n 1e12
l2c d2c c2 1e12

* First guess of the operating point, which every ac run repeats. Without it each one reaches
* the point only through gmin stepping. The phase lines sit at the rails and the references at
* their sources. The bias outputs hold within about 0.1 V of these values at every corner (vbn1
* 0.77 to 0.81 V, vbpc 0.81 to 1.03 V below vdd), and each preamplifier output sits 0.28 to
* 0.36 V below vdd at balance. A nodeset only starts Newton, so the summing and cmfb nodes are still set by the
* paths above.
.nodeset v(phi1)=0 v(phi1_b)={vdd} v(phi1e)=0 v(phi1e_b)={vdd} v(phi2)={vdd} v(phi2_b)=0
+ v(phi2e)={vdd} v(phi2e_b)=0 v(latch)={vdd} v(lo)=0 v(hi)={vdd}
.nodeset v(vrefp)=1.3 v(vrefn)=0.5 v(vcm)=0.9 v(vinp)=0.9 v(vinn)=0.9
.nodeset v(vbn1)=0.8 v(vbn2)=0.7 v(vbnc)=1.0 v(vbp1)={vdd-1.2} v(vbp2)={vdd-1.13}
+ v(vbpc)={vdd-0.9} v(vcmi)=0.55
.nodeset v(xq.xlatch0.ap)={vdd-0.3} v(xq.xlatch0.an)={vdd-0.3} v(xq.xlatch1.ap)={vdd-0.3}
+ v(xq.xlatch1.an)={vdd-0.3} v(xq.xlatch2.ap)={vdd-0.3} v(xq.xlatch2.an)={vdd-0.3}
+ v(xq.xlatch3.ap)={vdd-0.3} v(xq.xlatch3.an)={vdd-0.3} v(xq.xlatch4.ap)={vdd-0.3}
+ v(xq.xlatch4.an)={vdd-0.3} v(xq.xlatch5.ap)={vdd-0.3} v(xq.xlatch5.an)={vdd-0.3}
+ v(xq.xlatch6.ap)={vdd-0.3} v(xq.xlatch6.an)={vdd-0.3}

.control
save o1p o1n
alter @vrefp[acmag] = 0.5
alter @vrefn[acmag] = 0.5
alter @vrefn[acphase] = 180
ac dec 1 1k 1meg
alter @vrefp[acmag] = 0
alter @vrefn[acmag] = 0
alter @vdd[acmag] = 1
ac dec 1 1k 1meg
alter @vdd[acmag] = 0
alter @vss[acmag] = 1
ac dec 1 1k 1meg
let signal = mag(ac1.v(o1p) - ac1.v(o1n))
let from_vdd = db(signal / mag(ac2.v(o1p) - ac2.v(o1n)))
let from_vss = db(signal / mag(ac3.v(o1p) - ac3.v(o1n)))
let vdd_1k = from_vdd[0]
let vss_1k = from_vss[0]
let vdd_1m = from_vdd[3]
let vss_1m = from_vss[3]
let worst_1k = vdd_1k
if vss_1k < vdd_1k
  let worst_1k = vss_1k
end
let worst_1m = vdd_1m
if vss_1m < vdd_1m
  let worst_1m = vss_1m
end
echo "psrr_vdd_1k_db = $&vdd_1k"
echo "psrr_vss_1k_db = $&vss_1k"
echo "psrr_vdd_1m_db = $&vdd_1m"
echo "psrr_vss_1m_db = $&vss_1m"
echo "psrr_1k_db = $&worst_1k"
echo "psrr_1m_db = $&worst_1m"
.endc
.end
