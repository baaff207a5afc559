dac element capacitances, one element driven at a time through its reference switch
* Instance pK drives element K's p-side bottom plate from VREFP (element code P) and reads
* the current into SUMP through the phi2e switch. Instance nK does the same for the n side
* (element code N) and reads SUMN. Every other element sits at VCM, the input switches are
* open and phi1e is low. The imaginary part of the current, over omega, is the capacitance
* from the driven node to the top plate, so the switch resistance drops out.

* supplies, references and gate levels
vdd vdd 0 {vdd}
vhi hi 0 {vdd}
vlo lo 0 0
vrefp vrefp 0 dc 1.3 ac 1
vrefn vrefn 0 0.5
vcm vcm 0 0.9
vcmi vcmi 0 0.45

* one copy of the array for each element and side
xp0 vcm vcm vrefp vrefn vcm vcmi sp_p0 sn_p0 lo hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ lo hi hi hi hi hi hi hi
+ hi lo lo lo lo lo lo lo
+ hi lo lo lo lo lo lo lo
+ lo hi hi hi hi hi hi hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ vdd 0 dac
vsp_p0 sp_p0 0 0.45
vsn_p0 sn_p0 0 0.45
xp1 vcm vcm vrefp vrefn vcm vcmi sp_p1 sn_p1 lo hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ hi lo hi hi hi hi hi hi
+ lo hi lo lo lo lo lo lo
+ lo hi lo lo lo lo lo lo
+ hi lo hi hi hi hi hi hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ vdd 0 dac
vsp_p1 sp_p1 0 0.45
vsn_p1 sn_p1 0 0.45
xp2 vcm vcm vrefp vrefn vcm vcmi sp_p2 sn_p2 lo hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ hi hi lo hi hi hi hi hi
+ lo lo hi lo lo lo lo lo
+ lo lo hi lo lo lo lo lo
+ hi hi lo hi hi hi hi hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ vdd 0 dac
vsp_p2 sp_p2 0 0.45
vsn_p2 sn_p2 0 0.45
xp3 vcm vcm vrefp vrefn vcm vcmi sp_p3 sn_p3 lo hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ hi hi hi lo hi hi hi hi
+ lo lo lo hi lo lo lo lo
+ lo lo lo hi lo lo lo lo
+ hi hi hi lo hi hi hi hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ vdd 0 dac
vsp_p3 sp_p3 0 0.45
vsn_p3 sn_p3 0 0.45
xp4 vcm vcm vrefp vrefn vcm vcmi sp_p4 sn_p4 lo hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ hi hi hi hi lo hi hi hi
+ lo lo lo lo hi lo lo lo
+ lo lo lo lo hi lo lo lo
+ hi hi hi hi lo hi hi hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ vdd 0 dac
vsp_p4 sp_p4 0 0.45
vsn_p4 sn_p4 0 0.45
xp5 vcm vcm vrefp vrefn vcm vcmi sp_p5 sn_p5 lo hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ hi hi hi hi hi lo hi hi
+ lo lo lo lo lo hi lo lo
+ lo lo lo lo lo hi lo lo
+ hi hi hi hi hi lo hi hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ vdd 0 dac
vsp_p5 sp_p5 0 0.45
vsn_p5 sn_p5 0 0.45
xp6 vcm vcm vrefp vrefn vcm vcmi sp_p6 sn_p6 lo hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ hi hi hi hi hi hi lo hi
+ lo lo lo lo lo lo hi lo
+ lo lo lo lo lo lo hi lo
+ hi hi hi hi hi hi lo hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ vdd 0 dac
vsp_p6 sp_p6 0 0.45
vsn_p6 sn_p6 0 0.45
xp7 vcm vcm vrefp vrefn vcm vcmi sp_p7 sn_p7 lo hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ hi hi hi hi hi hi hi lo
+ lo lo lo lo lo lo lo hi
+ lo lo lo lo lo lo lo hi
+ hi hi hi hi hi hi hi lo
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ vdd 0 dac
vsp_p7 sp_p7 0 0.45
vsn_p7 sn_p7 0 0.45
xn0 vcm vcm vrefp vrefn vcm vcmi sp_n0 sn_n0 lo hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ lo hi hi hi hi hi hi hi
+ hi lo lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ hi lo lo lo lo lo lo lo
+ lo hi hi hi hi hi hi hi
+ vdd 0 dac
vsp_n0 sp_n0 0 0.45
vsn_n0 sn_n0 0 0.45
xn1 vcm vcm vrefp vrefn vcm vcmi sp_n1 sn_n1 lo hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ hi lo hi hi hi hi hi hi
+ lo hi lo lo lo lo lo lo
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ lo hi lo lo lo lo lo lo
+ hi lo hi hi hi hi hi hi
+ vdd 0 dac
vsp_n1 sp_n1 0 0.45
vsn_n1 sn_n1 0 0.45
xn2 vcm vcm vrefp vrefn vcm vcmi sp_n2 sn_n2 lo hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ hi hi lo hi hi hi hi hi
+ lo lo hi lo lo lo lo lo
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ lo lo hi lo lo lo lo lo
+ hi hi lo hi hi hi hi hi
+ vdd 0 dac
vsp_n2 sp_n2 0 0.45
vsn_n2 sn_n2 0 0.45
xn3 vcm vcm vrefp vrefn vcm vcmi sp_n3 sn_n3 lo hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ hi hi hi lo hi hi hi hi
+ lo lo lo hi lo lo lo lo
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ lo lo lo hi lo lo lo lo
+ hi hi hi lo hi hi hi hi
+ vdd 0 dac
vsp_n3 sp_n3 0 0.45
vsn_n3 sn_n3 0 0.45
xn4 vcm vcm vrefp vrefn vcm vcmi sp_n4 sn_n4 lo hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ hi hi hi hi lo hi hi hi
+ lo lo lo lo hi lo lo lo
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ lo lo lo lo hi lo lo lo
+ hi hi hi hi lo hi hi hi
+ vdd 0 dac
vsp_n4 sp_n4 0 0.45
vsn_n4 sn_n4 0 0.45
xn5 vcm vcm vrefp vrefn vcm vcmi sp_n5 sn_n5 lo hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ hi hi hi hi hi lo hi hi
+ lo lo lo lo lo hi lo lo
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ lo lo lo lo lo hi lo lo
+ hi hi hi hi hi lo hi hi
+ vdd 0 dac
vsp_n5 sp_n5 0 0.45
vsn_n5 sn_n5 0 0.45
xn6 vcm vcm vrefp vrefn vcm vcmi sp_n6 sn_n6 lo hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ hi hi hi hi hi hi lo hi
+ lo lo lo lo lo lo hi lo
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ lo lo lo lo lo lo hi lo
+ hi hi hi hi hi hi lo hi
+ vdd 0 dac
vsp_n6 sp_n6 0 0.45
vsn_n6 sn_n6 0 0.45
xn7 vcm vcm vrefp vrefn vcm vcmi sp_n7 sn_n7 lo hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ hi hi hi hi hi hi hi lo
+ lo lo lo lo lo lo lo hi
+ lo lo lo lo lo lo lo lo
+ hi hi hi hi hi hi hi hi
+ lo lo lo lo lo lo lo hi
+ hi hi hi hi hi hi hi lo
+ vdd 0 dac
vsp_n7 sp_n7 0 0.45
vsn_n7 sn_n7 0 0.45

.control
ac lin 1 100k 100k
let omega = 2 * pi * 100e3
let c_p0 = abs(imag(i(vsp_p0))) / omega * 1e15
let c_p1 = abs(imag(i(vsp_p1))) / omega * 1e15
let c_p2 = abs(imag(i(vsp_p2))) / omega * 1e15
let c_p3 = abs(imag(i(vsp_p3))) / omega * 1e15
let c_p4 = abs(imag(i(vsp_p4))) / omega * 1e15
let c_p5 = abs(imag(i(vsp_p5))) / omega * 1e15
let c_p6 = abs(imag(i(vsp_p6))) / omega * 1e15
let c_p7 = abs(imag(i(vsp_p7))) / omega * 1e15
let c_n0 = abs(imag(i(vsn_n0))) / omega * 1e15
let c_n1 = abs(imag(i(vsn_n1))) / omega * 1e15
let c_n2 = abs(imag(i(vsn_n2))) / omega * 1e15
let c_n3 = abs(imag(i(vsn_n3))) / omega * 1e15
let c_n4 = abs(imag(i(vsn_n4))) / omega * 1e15
let c_n5 = abs(imag(i(vsn_n5))) / omega * 1e15
let c_n6 = abs(imag(i(vsn_n6))) / omega * 1e15
let c_n7 = abs(imag(i(vsn_n7))) / omega * 1e15
let mean_p = (c_p0 + c_p1 + c_p2 + c_p3 + c_p4 + c_p5 + c_p6) / 7
let worst_p = 0
let deviation = 100 * abs(c_p0 - mean_p) / mean_p
if deviation > worst_p
  let worst_p = deviation
end
let deviation = 100 * abs(c_p1 - mean_p) / mean_p
if deviation > worst_p
  let worst_p = deviation
end
let deviation = 100 * abs(c_p2 - mean_p) / mean_p
if deviation > worst_p
  let worst_p = deviation
end
let deviation = 100 * abs(c_p3 - mean_p) / mean_p
if deviation > worst_p
  let worst_p = deviation
end
let deviation = 100 * abs(c_p4 - mean_p) / mean_p
if deviation > worst_p
  let worst_p = deviation
end
let deviation = 100 * abs(c_p5 - mean_p) / mean_p
if deviation > worst_p
  let worst_p = deviation
end
let deviation = 100 * abs(c_p6 - mean_p) / mean_p
if deviation > worst_p
  let worst_p = deviation
end
let mean_n = (c_n0 + c_n1 + c_n2 + c_n3 + c_n4 + c_n5 + c_n6) / 7
let worst_n = 0
let deviation = 100 * abs(c_n0 - mean_n) / mean_n
if deviation > worst_n
  let worst_n = deviation
end
let deviation = 100 * abs(c_n1 - mean_n) / mean_n
if deviation > worst_n
  let worst_n = deviation
end
let deviation = 100 * abs(c_n2 - mean_n) / mean_n
if deviation > worst_n
  let worst_n = deviation
end
let deviation = 100 * abs(c_n3 - mean_n) / mean_n
if deviation > worst_n
  let worst_n = deviation
end
let deviation = 100 * abs(c_n4 - mean_n) / mean_n
if deviation > worst_n
  let worst_n = deviation
end
let deviation = 100 * abs(c_n5 - mean_n) / mean_n
if deviation > worst_n
  let worst_n = deviation
end
let deviation = 100 * abs(c_n6 - mean_n) / mean_n
if deviation > worst_n
  let worst_n = deviation
end
let worst = worst_p
if worst_n > worst_p
  let worst = worst_n
end
echo "cap_p0_ff = $&c_p0"
echo "cap_p1_ff = $&c_p1"
echo "cap_p2_ff = $&c_p2"
echo "cap_p3_ff = $&c_p3"
echo "cap_p4_ff = $&c_p4"
echo "cap_p5_ff = $&c_p5"
echo "cap_p6_ff = $&c_p6"
echo "cap_p7_ff = $&c_p7"
echo "cap_n0_ff = $&c_n0"
echo "cap_n1_ff = $&c_n1"
echo "cap_n2_ff = $&c_n2"
echo "cap_n3_ff = $&c_n3"
echo "cap_n4_ff = $&c_n4"
echo "cap_n5_ff = $&c_n5"
echo "cap_n6_ff = $&c_n6"
echo "cap_n7_ff = $&c_n7"
echo "element_error_p_pct = $&worst_p"
echo "element_error_n_pct = $&worst_n"
echo "element_error_pct = $&worst"
.endc
.end
