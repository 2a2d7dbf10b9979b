impart-shift operating point: DC in R2, M1's current, the g2 headroom, the output bias and the followers' headroom
.include bench/fixture.spice

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 0
Ven en 0 {vdd}
Vhold hold 0 0

* INPUT, REFERENCE, LOADS
Xsource x 0 source_impedance
Iref 0 ibias dc 10u
Xref ibias 0 reference_shunt
Vsense1 iap1 load1 0
Vsense2 iap2 load2 0
Xload1 load1 0 output_load
Xload2 load2 0 output_load

* SHIFTER, OPENED AT CF1 AND AT THE AMPLIFIER'S SUPPLY
* At DC the network's only current into cf1 is the current in R2.
Vamp vdd vdda 0
Xamp x vo g2 vdda 0 amp
Xnetwork x vo cf1n cf2 xq t0 t1 t2 t3 vdd 0 network
Vr2 cf1n cf1 0
Xfollower1 cf1 iap1 iap1 hold holdb1 holdb1 hold 0 pd nbias pbias vdd 0 gate1 gate1 follower_core
Xfollower2 cf2 iap2 iap2 hold holdb2 holdb2 hold 0 pd nbias pbias vdd 0 gate2 gate2 follower_core
Xbias ibias en pd g2 xq nbias pbias x vdd 0 bias

.control
set num_threads=1
op
let i_r2_ua = i(vr2)*1e6
let i_m1_ua = i(vamp)*1e6 - i_r2_ua
let vo_minus_cf1_mv = (v(vo) - v(cf1))*1e3
let x_minus_cf2_mv = (v(x) - v(cf2))*1e3
let g2_headroom_mv = (v(vdd) - v(g2))*1e3
echo "i_r2_ua = $&i_r2_ua"
echo "i_m1_ua = $&i_m1_ua"
echo "vo_minus_cf1_mv = $&vo_minus_cf1_mv"
echo "x_minus_cf2_mv = $&x_minus_cf2_mv"
echo "g2_headroom_mv = $&g2_headroom_mv"
let iap1_ua = i(vsense1)*1e6
let iap2_ua = i(vsense2)*1e6
echo "iap1_ua = $&iap1_ua"
echo "iap2_ua = $&iap2_ua"

* FOLLOWER 1: CASCODE GATE, WHICH IS ALSO ITS AMPLIFIER'S OUTPUT, AND THE PULL-UP
let cascode_gate_v = v(gate1)
let pullup_vsd_mv = (v(vdd) - v(gate1))*1e3
let pullup_vdsat_mv = abs(@m.xfollower1.xmload.msky130_fd_pr__pfet_01v8[vdsat])*1e3
echo "cascode_gate_v = $&cascode_gate_v"
echo "pullup_vsd_mv = $&pullup_vsd_mv"
echo "pullup_vdsat_mv = $&pullup_vdsat_mv"
.endc
.end
