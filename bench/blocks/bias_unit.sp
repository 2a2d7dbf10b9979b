bias generator alone: one nbias unit device

* SUPPLY AND REFERENCE
Vdd vdd 0 {vdd}
Iref 0 ibias 10u
Rref ibias 0 10Meg
Ven en 0 {vdd}

XB ibias en pd g2 xq nbias pbias feed vdd 0 bias

* LINE LOADS
Vds ds 0 {vdd}
Vdp dp 0 {vdd/2}
XDP dp pbias ds ds sky130_fd_pr__pfet_01v8 W=4 L=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
CG2 g2 0 10p
CXQ xq 0 10p
CPD pd 0 50f
Vfeed feed fdl 0
XFD fdl fdl 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58

* NBIAS UNIT
* Its drain sits at the follower input level.
Vdn dn 0 0.8
XDN dn nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
op
let nbias_ua = -i(vdn)*1e6
print nbias_ua
.endc
.end
