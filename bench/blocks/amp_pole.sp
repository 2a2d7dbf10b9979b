amp second pole: Vo over Vx with the network's load, C2 at code 15 and R2 to a virtual ground


* SUPPLY
Vdd vdd 0 {vdd}
Vsup vdd vdda 0

* FOLLOWER INPUT LEVEL
* One unit finger at M1's in-circuit finger current, as in the amplifier block bench.
* C2 and R2 end on its buffered copy.
Icf vdd cf 18u
XMcf cf cf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ecf cfbuf 0 cf 0 1

* X AT THE FOLLOWER LEVEL
* The source feed cancels the DC drop in R1, so X sits on the follower level in the core.
Exdc xdc 0 cf 0 1
Vx xdrv xdc dc 0 ac 1
Vxs xdrv x 0

* REPLICA LINE G2
* Two M2 fingers in their own p-well, as the bias block's replica, on a finger at the follower level, at M1's finger current.
Ig2 vdd g2 18u
XMg2 g2 g2 gmid gmid sky130_fd_pr__nfet_01v8 w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMg1 gmid gmid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cg2 g2 0 1n

* DEVICE AND LOAD
Xdut x vo g2 vdda 0 amp
* R2 and C2 at code 15 as kit devices, so that they follow the corner
XR2u0 vo r2n1 0 sky130_fd_pr__res_high_po_1p41 l=6.35
XR2u1 r2n1 r2n2 0 sky130_fd_pr__res_high_po_1p41 l=6.35
XR2u2 r2n2 r2n3 0 sky130_fd_pr__res_high_po_1p41 l=6.35
XR2u3 r2n3 r2n4 0 sky130_fd_pr__res_high_po_1p41 l=6.35
XR2u4 r2n4 r2n 0 sky130_fd_pr__res_high_po_1p41 l=6.35
Vr2 r2n cfbuf 0
XC2q0 vo cfbuf sky130_fd_pr__cap_mim_m3_1 w=47.8 l=47.8
XC2q1 vo cfbuf sky130_fd_pr__cap_mim_m3_1 w=47.8 l=47.8
XC2q2 vo cfbuf sky130_fd_pr__cap_mim_m3_1 w=47.8 l=47.8
XC2q3 vo cfbuf sky130_fd_pr__cap_mim_m3_1 w=47.8 l=47.8

.control
set num_threads=1
save v(x) v(vo) v(g2) v(cf) i(vsup) i(vr2)
op
let i_m1_ua = (i(vsup) - i(vr2))*1e6
let vx_dc = v(x)
let vo_dc = v(vo)
let vg2_dc = v(g2)
print i_m1_ua vx_dc vo_dc vg2_dc

* POLE
* -3 dB point of Vo/Vx against its value at 100 kHz
ac dec 100 100k 10g
let gain_db = db(v(vo)/v(x))
meas ac lf_gain_db find gain_db at=100k
let edge_db = lf_gain_db - 3
meas ac fpole when gain_db=$&edge_db
let pole2_mhz = fpole/1e6
print pole2_mhz
.endc
.end
