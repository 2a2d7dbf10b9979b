bias generator block bench

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref 0 ibias 10u
Rref ibias 0 10Meg

* en is high for the operating point, low from 1 us to 21 us, then high again
Ven en 0 PULSE({vdd} 0 1u 1n 1n 20u 100u)

XB ibias en pd g2 xq nbias pbias feed vdd 0 bias

* DUMMY USERS
* Own supplies keep the dummies out of the bias supply current.
Vdn dn 0 {vdd/2}
XDN dn nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
Vds ds 0 {vdd}
Vdp dp 0 {vdd/2}
XDP dp pbias ds ds sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; a quarter of the diode, 10 uA
CG2 g2 0 10p
CXQ xq 0 10p
CPD pd 0 50f
Vfeed feed fdl 0
XFD fdl fdl 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1

op
let i_nbias_ua = -i(vdn)*1e6
let i_pbias_ua = i(vdp)*1e6
let vg2_v = v(g2)
let vr_v = v(xb.r)
let vxq_v = v(xq)
let vibias_v = v(ibias)
let i_feed_ua = i(vfeed)*1e6
let ivdd_ua = -i(vdd)*1e6
print i_nbias_ua i_pbias_ua vg2_v vr_v vxq_v vibias_v i_feed_ua ivdd_ua
set g2_final = "$&vg2_v"

save v(g2) i(vdd)
tran 5n 25u 0 20n
meas tran ivdd_pd avg i(vdd) from=16u to=21u
let ivdd_pd_na = -ivdd_pd*1e9
print ivdd_pd_na

* g2 settling against the enabled operating point, printed only if g2 ends inside the band
let g2_error = abs(v(g2)/$g2_final - 1)
meas tran t_last when g2_error=0.01 cross=last
meas tran g2_error_end find g2_error at=25u
if g2_error_end < 0.01
  let tsettle_g2_us = (t_last - 21u)*1e6
  print tsettle_g2_us
else
  echo "g2 outside the 1% band at the end of the run"
end
.endc
.end
