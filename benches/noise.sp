first integrator noise: ota 1 in its integrating-phase capacitor network

* supplies and bias
vdd vdd 0 {vdd}
vcm cmsrc 0 0.9
rcm cmsrc vcm 50
ibias ibias 0 1u
xbias ibias vcmi vbp1 vbn1 vbp2 vbn2 vbpc vbnc vdd 0 bias

* phi2 held, the phase lines from the clock generator's own output cells
vhigh high 0 {vdd}
vlow low 0 0
xdrvphi1 low 0 0 vdd vdd phi1 sky130_fd_sc_hd__clkbuf_4
xdrvphi1b low 0 0 vdd vdd phi1_b sky130_fd_sc_hd__clkinv_4
xdrvphi2 high 0 0 vdd vdd phi2 sky130_fd_sc_hd__clkbuf_4
xdrvphi2b high 0 0 vdd vdd phi2_b sky130_fd_sc_hd__clkinv_4

* ota 1 with its cmfb
xota sumn sump outp outn cmc vbp1 vbpc vbn1 vbnc vdd 0 ota
xcmfb outp outn cmc vcm vbn1 phi1 phi1_b phi2 phi2_b vdd 0 cmfb

* The switches are left out on purpose: held off, their leakage would feed the summing
* nodes a noise current that only ci absorbs, which the switched circuit never sees.
* The input is a differential source between the sampling-capacitor bottom plates,
* which sit on low-impedance nodes as in phi2.
vin botp botn dc 0 ac 1
rbotn botn vcm 50
* side p: cs of seven elements, the parked element and ci, in half units
xcsp0 sump botp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsp1 sump botp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsp2 sump botp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsp3 sump botp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsp4 sump botp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsp5 sump botp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsp6 sump botp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsp7 sump botp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsp8 sump botp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsp9 sump botp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsp10 sump botp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsp11 sump botp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsp12 sump botp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsp13 sump botp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xczp0 sump vcm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xczp1 sump vcm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcip0 sump outp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcip1 sump outp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcip2 sump outp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcip3 sump outp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcip4 sump outp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcip5 sump outp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcip6 sump outp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcip7 sump outp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcip8 sump outp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcip9 sump outp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcip10 sump outp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcip11 sump outp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcip12 sump outp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcip13 sump outp sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xwps sump 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xwpo outp 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1
* side n: cs of seven elements, the parked element and ci, in half units
xcsn0 sumn botn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsn1 sumn botn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsn2 sumn botn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsn3 sumn botn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsn4 sumn botn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsn5 sumn botn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsn6 sumn botn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsn7 sumn botn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsn8 sumn botn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsn9 sumn botn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsn10 sumn botn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsn11 sumn botn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsn12 sumn botn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsn13 sumn botn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xczn0 sumn vcm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xczn1 sumn vcm sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcin0 sumn outn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcin1 sumn outn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcin2 sumn outn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcin3 sumn outn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcin4 sumn outn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcin5 sumn outn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcin6 sumn outn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcin7 sumn outn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcin8 sumn outn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcin9 sumn outn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcin10 sumn outn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcin11 sumn outn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcin12 sumn outn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcin13 sumn outn sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xwns sumn 0 sky130_fd_pr__cap_mim_m3_1 W=3 L=3 MF=1 m=1
xwno outn 0 sky130_fd_pr__cap_mim_m3_1 W=4 L=4 MF=1 m=1

* bandwidth capacitor across the outputs, as in integ1
xcband outp outn sky130_fd_pr__cap_mim_m3_1 W=17.2 L=17.2 MF=1 m=1

* noiseless dc paths for the charge-held nodes, open at every analysed frequency
* The rail clamps keep the solver out of a latched state with a control node above VDD.
edp dp 0 value={min(max(v(outp) - v(vcm) + v(vcmi), 0), vdd)}
edn dn 0 value={min(max(v(outn) - v(vcm) + v(vcmi), 0), vdd)}
edc dcm 0 value={min(max((v(outp) + v(outn))/2 - v(vcm) + v(vbn1), 0), vdd)}
ldp dp sump 1e15
ldn dn sumn 1e15
ldc dcm cmc 1e15

* off top-plate switch for the leakage estimate, 10 mV across it
vleak leaktop 0 {0.55 + 0.01}
xleak leaktop 0 leakbot 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
vleakbot leakbot 0 0.55

* sampling capacitor alone, for its value at this corner
vcs cstop 0 dc 0 ac 1
xcsm0 cstop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsm1 cstop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsm2 cstop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsm3 cstop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsm4 cstop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsm5 cstop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsm6 cstop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsm7 cstop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsm8 cstop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsm9 cstop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsm10 cstop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsm11 cstop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsm12 cstop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xcsm13 cstop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1

* whole top plate of one dac side as it is sampled: the seven elements, the parked one and
* the drains of both top-plate switches, off, with their sources at vcmi
etop ctopdc 0 vcmi 0 1
vctop ctop ctopdc dc 0 ac 1
xctop0 ctop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xctop1 ctop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xctop2 ctop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xctop3 ctop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xctop4 ctop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xctop5 ctop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xctop6 ctop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xctop7 ctop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xctop8 ctop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xctop9 ctop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xctop10 ctop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xctop11 ctop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xctop12 ctop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xctop13 ctop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xctop14 ctop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xctop15 ctop 0 sky130_fd_pr__cap_mim_m3_1 W=6.92 L=6.92 MF=1 m=1
xctopsample ctop 0 ctopdc 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xctopshare ctop 0 ctopdc 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.option sparse
.control
op
let leak_g = abs(i(vleakbot)) / 0.01
echo "leak_siemens = $&leak_g"
noise v(outp,outn) vin dec 20 0.5 1g
setplot noise1
wrdata noise_out.txt onoise_spectrum
ac dec 20 0.5 1g
let gain = mag(v(outp) - v(outn))
let cs = mag(i(vcs)) / (2 * pi * real(frequency))
let ctop = mag(i(vctop)) / (2 * pi * real(frequency))
wrdata noise_gain.txt gain cs ctop
.endc
.end
