loop gain of both integrator otas, differential and common mode, each phase held
.include $ROOT/spice/integrator.spice
.include $ROOT/spice/quantizer.spice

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
vhigh high 0 {vdd}
vlow low 0 0

* static element drive through kit inverters: code 4, the reference element parked
xiep high 0 0 vdd vdd lo sky130_fd_sc_hd__inv_2
xien low 0 0 vdd vdd hi sky130_fd_sc_hd__inv_2

* copy a: phi1 held, the phase lines from the clock generator's own output cells
xdrvaphi1 high 0 0 vdd vdd aphi1 sky130_fd_sc_hd__clkbuf_4
xdrvaphi1b high 0 0 vdd vdd aphi1_b sky130_fd_sc_hd__clkinv_4
xdrvaphi1e high 0 0 vdd vdd aphi1e sky130_fd_sc_hd__clkbuf_4
xdrvaphi1eb high 0 0 vdd vdd aphi1e_b sky130_fd_sc_hd__clkinv_4
xdrvaphi2 low 0 0 vdd vdd aphi2 sky130_fd_sc_hd__clkbuf_4
xdrvaphi2b low 0 0 vdd vdd aphi2_b sky130_fd_sc_hd__clkinv_4
xdrvaphi2e low 0 0 vdd vdd aphi2e sky130_fd_sc_hd__clkbuf_4
xdrvaphi2eb low 0 0 vdd vdd aphi2e_b sky130_fd_sc_hd__clkinv_4
xdrvalatch high 0 0 vdd vdd alatch sky130_fd_sc_hd__clkinv_2
ibiasa aibias 0 1u
xbiasa aibias avcmi avbp1 avbn1 avbp2 avbn2 avbpc avbnc vdd 0 bias
xi1a vinp vinn vrefp vrefn vcm avcmi avbp1 avbpc avbn1 avbnc ao1p ao1n as1p as1n ag1p ag1n ac1 ak1
+ hi hi hi hi lo lo lo lo lo lo lo lo hi hi hi lo lo
+ aphi1 aphi1_b aphi1e aphi1e_b aphi2 aphi2_b aphi2e aphi2e_b vdd 0 integ1_core
xi2a ao1p ao1n vcm avcmi avbp2 avbpc avbn2 avbnc ao2p ao2n as2p as2n ag2p ag2n ac2 ak2
+ aphi1 aphi1_b aphi1e aphi1e_b aphi2 aphi2_b aphi2e aphi2e_b vdd 0 integ2_core

* the quantizer on both integrator outputs
xqa vinp vinn ao1p ao1n ao2p ao2n vrefp vrefn vcm lo aphi1 aphi1_b aphi1e aphi1e_b
+ aphi2 aphi2_b aphi2e aphi2e_b alatch aq0 aq1 aq2 aq3 aq4 aq5 aq6 vdd 0 quantizer

* probes: a voltage source from the summing network to the ota input and a current
* source into the ota input, for the two runs of each loop

vpadm1p ag1p as1p dc 0 ac 0
vpadm1n ag1n as1n dc 0 ac 0
ipadm1p 0 ag1p dc 0 ac 0
ipadm1n 0 ag1n dc 0 ac 0
vpacm1 ak1 ac1 dc 0 ac 0
ipacm1 0 ak1 dc 0 ac 0
vpadm2p ag2p as2p dc 0 ac 0
vpadm2n ag2n as2n dc 0 ac 0
ipadm2p 0 ag2p dc 0 ac 0
ipadm2n 0 ag2n dc 0 ac 0
vpacm2 ak2 ac2 dc 0 ac 0
ipacm2 0 ak2 dc 0 ac 0

* The summing and cmfb control nodes hold charge only. Their operating point comes from
* these 1e12 H paths, which are shorts at dc and open at every analysed frequency.
* No gmin or shunt option is set. The rail clamps keep the solver out of a latched state
* with a control node above VDD.
ea1p ad1p 0 value={min(max(v(ao1p) - v(vcm) + v(avcmi), 0), vdd)}
ea1n ad1n 0 value={min(max(v(ao1n) - v(vcm) + v(avcmi), 0), vdd)}
ea1c ad1c 0 value={min(max((v(ao1p) + v(ao1n))/2 - v(vcm) + v(avbn1), 0), vdd)}
la1p ad1p as1p 1e12
la1n ad1n as1n 1e12
la1c ad1c ac1 1e12
ea2p ad2p 0 value={min(max(v(ao2p) - v(vcm) + v(avcmi), 0), vdd)}
ea2n ad2n 0 value={min(max(v(ao2n) - v(vcm) + v(avcmi), 0), vdd)}
ea2c ad2c 0 value={min(max((v(ao2p) + v(ao2n))/2 - v(vcm) + v(avbn2), 0), vdd)}
la2p ad2p as2p 1e12
la2n ad2n as2n 1e12
la2c ad2c ac2 1e12

* copy b: phi2 held, the phase lines from the clock generator's own output cells
xdrvbphi1 low 0 0 vdd vdd bphi1 sky130_fd_sc_hd__clkbuf_4
xdrvbphi1b low 0 0 vdd vdd bphi1_b sky130_fd_sc_hd__clkinv_4
xdrvbphi1e low 0 0 vdd vdd bphi1e sky130_fd_sc_hd__clkbuf_4
xdrvbphi1eb low 0 0 vdd vdd bphi1e_b sky130_fd_sc_hd__clkinv_4
xdrvbphi2 high 0 0 vdd vdd bphi2 sky130_fd_sc_hd__clkbuf_4
xdrvbphi2b high 0 0 vdd vdd bphi2_b sky130_fd_sc_hd__clkinv_4
xdrvbphi2e high 0 0 vdd vdd bphi2e sky130_fd_sc_hd__clkbuf_4
xdrvbphi2eb high 0 0 vdd vdd bphi2e_b sky130_fd_sc_hd__clkinv_4
xdrvblatch low 0 0 vdd vdd blatch sky130_fd_sc_hd__clkinv_2
ibiasb bibias 0 1u
xbiasb bibias bvcmi bvbp1 bvbn1 bvbp2 bvbn2 bvbpc bvbnc vdd 0 bias
xi1b vinp vinn vrefp vrefn vcm bvcmi bvbp1 bvbpc bvbn1 bvbnc bo1p bo1n bs1p bs1n bg1p bg1n bc1 bk1
+ hi hi hi hi lo lo lo lo lo lo lo lo hi hi hi lo lo
+ bphi1 bphi1_b bphi1e bphi1e_b bphi2 bphi2_b bphi2e bphi2e_b vdd 0 integ1_core
xi2b bo1p bo1n vcm bvcmi bvbp2 bvbpc bvbn2 bvbnc bo2p bo2n bs2p bs2n bg2p bg2n bc2 bk2
+ bphi1 bphi1_b bphi1e bphi1e_b bphi2 bphi2_b bphi2e bphi2e_b vdd 0 integ2_core

* the quantizer on both integrator outputs
xqb vinp vinn bo1p bo1n bo2p bo2n vrefp vrefn vcm lo bphi1 bphi1_b bphi1e bphi1e_b
+ bphi2 bphi2_b bphi2e bphi2e_b blatch bq0 bq1 bq2 bq3 bq4 bq5 bq6 vdd 0 quantizer

* probes: a voltage source from the summing network to the ota input and a current
* source into the ota input, for the two runs of each loop

vpbdm1p bg1p bs1p dc 0 ac 0
vpbdm1n bg1n bs1n dc 0 ac 0
ipbdm1p 0 bg1p dc 0 ac 0
ipbdm1n 0 bg1n dc 0 ac 0
vpbcm1 bk1 bc1 dc 0 ac 0
ipbcm1 0 bk1 dc 0 ac 0
vpbdm2p bg2p bs2p dc 0 ac 0
vpbdm2n bg2n bs2n dc 0 ac 0
ipbdm2p 0 bg2p dc 0 ac 0
ipbdm2n 0 bg2n dc 0 ac 0
vpbcm2 bk2 bc2 dc 0 ac 0
ipbcm2 0 bk2 dc 0 ac 0

* The summing and cmfb control nodes hold charge only. Their operating point comes from
* these 1e12 H paths, which are shorts at dc and open at every analysed frequency.
* No gmin or shunt option is set. The rail clamps keep the solver out of a latched state
* with a control node above VDD.
eb1p bd1p 0 value={min(max(v(bo1p) - v(vcm) + v(bvcmi), 0), vdd)}
eb1n bd1n 0 value={min(max(v(bo1n) - v(vcm) + v(bvcmi), 0), vdd)}
eb1c bd1c 0 value={min(max((v(bo1p) + v(bo1n))/2 - v(vcm) + v(bvbn1), 0), vdd)}
lb1p bd1p bs1p 1e12
lb1n bd1n bs1n 1e12
lb1c bd1c bc1 1e12
eb2p bd2p 0 value={min(max(v(bo2p) - v(vcm) + v(bvcmi), 0), vdd)}
eb2n bd2n 0 value={min(max(v(bo2n) - v(vcm) + v(bvcmi), 0), vdd)}
eb2c bd2c 0 value={min(max((v(bo2p) + v(bo2n))/2 - v(vcm) + v(bvbn2), 0), vdd)}
lb2p bd2p bs2p 1e12
lb2n bd2n bs2n 1e12
lb2c bd2c bc2 1e12

* First guess of the operating point, which every ac run repeats. Without it each one reaches
* the point only through gmin stepping. The phase lines sit at the rails and the references at
* their sources. The bias outputs hold within about 0.1 V of these values at every corner (vbn1
* 0.77 to 0.81 V, vbpc 0.81 to 1.03 V below vdd), and each preamplifier output sits 0.28 to
* 0.36 V below vdd at balance. A nodeset only starts Newton, so the summing and cmfb nodes are still set by the
* paths above.
.nodeset v(lo)=0 v(hi)={vdd} v(vrefp)=1.3 v(vrefn)=0.5 v(vcm)=0.9 v(vinp)=0.9 v(vinn)=0.9
.nodeset v(aphi1)={vdd} v(aphi1_b)=0 v(aphi1e)={vdd} v(aphi1e_b)=0 v(aphi2)=0 v(aphi2_b)={vdd}
+ v(aphi2e)=0 v(aphi2e_b)={vdd} v(alatch)=0
.nodeset v(bphi1)=0 v(bphi1_b)={vdd} v(bphi1e)=0 v(bphi1e_b)={vdd} v(bphi2)={vdd} v(bphi2_b)=0
+ v(bphi2e)={vdd} v(bphi2e_b)=0 v(blatch)={vdd}
.nodeset v(avbn1)=0.8 v(avbn2)=0.7 v(avbnc)=1.0 v(avbp1)={vdd-1.2} v(avbp2)={vdd-1.13}
+ v(avbpc)={vdd-0.9} v(avcmi)=0.55
.nodeset v(bvbn1)=0.8 v(bvbn2)=0.7 v(bvbnc)=1.0 v(bvbp1)={vdd-1.2} v(bvbp2)={vdd-1.13}
+ v(bvbpc)={vdd-0.9} v(bvcmi)=0.55
.nodeset v(xqa.xlatch0.ap)={vdd-0.3} v(xqa.xlatch0.an)={vdd-0.3} v(xqa.xlatch1.ap)={vdd-0.3} v(xqa.xlatch1.an)={vdd-0.3}
+ v(xqa.xlatch2.ap)={vdd-0.3} v(xqa.xlatch2.an)={vdd-0.3} v(xqa.xlatch3.ap)={vdd-0.3} v(xqa.xlatch3.an)={vdd-0.3}
+ v(xqa.xlatch4.ap)={vdd-0.3} v(xqa.xlatch4.an)={vdd-0.3} v(xqa.xlatch5.ap)={vdd-0.3} v(xqa.xlatch5.an)={vdd-0.3}
+ v(xqa.xlatch6.ap)={vdd-0.3} v(xqa.xlatch6.an)={vdd-0.3}
.nodeset v(xqb.xlatch0.ap)={vdd-0.3} v(xqb.xlatch0.an)={vdd-0.3} v(xqb.xlatch1.ap)={vdd-0.3} v(xqb.xlatch1.an)={vdd-0.3}
+ v(xqb.xlatch2.ap)={vdd-0.3} v(xqb.xlatch2.an)={vdd-0.3} v(xqb.xlatch3.ap)={vdd-0.3} v(xqb.xlatch3.an)={vdd-0.3}
+ v(xqb.xlatch4.ap)={vdd-0.3} v(xqb.xlatch4.an)={vdd-0.3} v(xqb.xlatch5.ap)={vdd-0.3} v(xqb.xlatch5.an)={vdd-0.3}
+ v(xqb.xlatch6.ap)={vdd-0.3} v(xqb.xlatch6.an)={vdd-0.3}

.control
set filetype=ascii
alter @vpadm1p[acmag] = 0.5
alter @vpadm1n[acmag] = 0.5
alter @vpadm1n[acphase] = 180
alter @vpbdm1p[acmag] = 0.5
alter @vpbdm1n[acmag] = 0.5
alter @vpbdm1n[acphase] = 180
ac dec 20 100 1g
alter @vpadm1p[acmag] = 0.0
alter @vpadm1n[acmag] = 0.0
alter @vpadm1n[acphase] = 180
alter @vpbdm1p[acmag] = 0.0
alter @vpbdm1n[acmag] = 0.0
alter @vpbdm1n[acphase] = 180
alter @ipadm1p[acmag] = 0.5
alter @ipadm1n[acmag] = 0.5
alter @ipadm1n[acphase] = 180
alter @ipbdm1p[acmag] = 0.5
alter @ipbdm1n[acmag] = 0.5
alter @ipbdm1n[acphase] = 180
ac dec 20 100 1g
alter @ipadm1p[acmag] = 0.0
alter @ipadm1n[acmag] = 0.0
alter @ipadm1n[acphase] = 180
alter @ipbdm1p[acmag] = 0.0
alter @ipbdm1n[acmag] = 0.0
alter @ipbdm1n[acphase] = 180
let tv = -(ac1.v(as1p) - ac1.v(as1n)) / (ac1.v(ag1p) - ac1.v(ag1n))
let iv = ac2.i(vpadm1p) - ac2.i(vpadm1n)
let ti = iv / (1 - iv)
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_dm_ota1_phi1.txt tv_re tv_im ti_re ti_im
let tv = -(ac1.v(bs1p) - ac1.v(bs1n)) / (ac1.v(bg1p) - ac1.v(bg1n))
let iv = ac2.i(vpbdm1p) - ac2.i(vpbdm1n)
let ti = iv / (1 - iv)
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_dm_ota1_phi2.txt tv_re tv_im ti_re ti_im
alter @vpacm1[acmag] = 1
alter @vpbcm1[acmag] = 1
ac dec 20 100 1g
alter @vpacm1[acmag] = 0
alter @vpbcm1[acmag] = 0
alter @ipacm1[acmag] = 1
alter @ipbcm1[acmag] = 1
ac dec 20 100 1g
alter @ipacm1[acmag] = 0
alter @ipbcm1[acmag] = 0
let tv = -ac3.v(ac1) / ac3.v(ak1)
let iv = ac4.i(vpacm1)
let ti = iv / (1 - iv)
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_cm_ota1_phi1.txt tv_re tv_im ti_re ti_im
let tv = -ac3.v(bc1) / ac3.v(bk1)
let iv = ac4.i(vpbcm1)
let ti = iv / (1 - iv)
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_cm_ota1_phi2.txt tv_re tv_im ti_re ti_im
alter @vpadm2p[acmag] = 0.5
alter @vpadm2n[acmag] = 0.5
alter @vpadm2n[acphase] = 180
alter @vpbdm2p[acmag] = 0.5
alter @vpbdm2n[acmag] = 0.5
alter @vpbdm2n[acphase] = 180
ac dec 20 100 1g
alter @vpadm2p[acmag] = 0.0
alter @vpadm2n[acmag] = 0.0
alter @vpadm2n[acphase] = 180
alter @vpbdm2p[acmag] = 0.0
alter @vpbdm2n[acmag] = 0.0
alter @vpbdm2n[acphase] = 180
alter @ipadm2p[acmag] = 0.5
alter @ipadm2n[acmag] = 0.5
alter @ipadm2n[acphase] = 180
alter @ipbdm2p[acmag] = 0.5
alter @ipbdm2n[acmag] = 0.5
alter @ipbdm2n[acphase] = 180
ac dec 20 100 1g
alter @ipadm2p[acmag] = 0.0
alter @ipadm2n[acmag] = 0.0
alter @ipadm2n[acphase] = 180
alter @ipbdm2p[acmag] = 0.0
alter @ipbdm2n[acmag] = 0.0
alter @ipbdm2n[acphase] = 180
let tv = -(ac5.v(as2p) - ac5.v(as2n)) / (ac5.v(ag2p) - ac5.v(ag2n))
let iv = ac6.i(vpadm2p) - ac6.i(vpadm2n)
let ti = iv / (1 - iv)
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_dm_ota2_phi1.txt tv_re tv_im ti_re ti_im
let tv = -(ac5.v(bs2p) - ac5.v(bs2n)) / (ac5.v(bg2p) - ac5.v(bg2n))
let iv = ac6.i(vpbdm2p) - ac6.i(vpbdm2n)
let ti = iv / (1 - iv)
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_dm_ota2_phi2.txt tv_re tv_im ti_re ti_im
alter @vpacm2[acmag] = 1
alter @vpbcm2[acmag] = 1
ac dec 20 100 1g
alter @vpacm2[acmag] = 0
alter @vpbcm2[acmag] = 0
alter @ipacm2[acmag] = 1
alter @ipbcm2[acmag] = 1
ac dec 20 100 1g
alter @ipacm2[acmag] = 0
alter @ipbcm2[acmag] = 0
let tv = -ac7.v(ac2) / ac7.v(ak2)
let iv = ac8.i(vpacm2)
let ti = iv / (1 - iv)
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_cm_ota2_phi1.txt tv_re tv_im ti_re ti_im
let tv = -ac7.v(bc2) / ac7.v(bk2)
let iv = ac8.i(vpbcm2)
let ti = iv / (1 - iv)
let tv_re = real(tv)
let tv_im = imag(tv)
let ti_re = real(ti)
let ti_im = imag(ti)
wrdata loop_cm_ota2_phi2.txt tv_re tv_im ti_re ti_im
.endc
.end
