amp block bench: beta, Ro, Cx and bias at the corner

.param r1val=12k r2val=9.649k rsrc=200k itarget=450u

* SUPPLY
Vdd vdd 0 {vdd}
Vsup vdd vdda 0

* REPLICA LINE G2
Ig2 vdd g2 25u
XMg2 g2 g2 gmid 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMg1 gmid gmid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cg2 g2 0 1n

* FOLLOWER INPUT LEVEL
Icf vdd cf 25u
XMcf cf cf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.25 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ecf cfbuf 0 cf 0 1

* X SERVO
* The servo node integrates the error of M1's current. Its 1 F capacitor keeps the X drive
* an AC voltage source, so the .ac runs see the amplifier alone.
Bsrv 0 srv i = {itarget} - (i(vsup) - i(vr2))
Csrv srv 0 1
Exdc xdc 0 srv 0 1
Vx xdrv xdc dc 0 ac 1
Vxs xdrv x 0

* DEVICE
Xdut x vo g2 vdda 0 amp
R2 vo r2n {r2val}
Vr2 r2n cfbuf 0
Iro 0 vo dc 0 ac 0

* SAME AMPLIFIER WITH X FROM THE FOLLOWER LEVEL
* X stands below the follower input by the source current's drop in R1, as in the core.
Exc xc 0 cf 0 {rsrc/(rsrc+r1val)}
Vsupc vdd vddc 0
Xcore xc voc g2 vddc 0 amp
R2c voc r2c {r2val}
Vr2c r2c cfbuf 0

.control
set num_threads=1
save v(x) v(vo) v(cf) v(xc) i(vsup) i(vr2) i(vxs) i(vsupc) i(vr2c)
op
let i_m1_ua = (i(vsup) - i(vr2))*1e6
let vgs_m1 = v(x)
let vo_minus_cf_mv = (v(vo) - v(cf))*1e3
let vx_core = v(xc)
let i_m1_core_ua = (i(vsupc) - i(vr2c))*1e6
print i_m1_ua vgs_m1 vo_minus_cf_mv vx_core i_m1_core_ua

ac dec 20 10k 10meg
meas ac beta find vm(vo) at=10k
let cxv = imag(i(vxs))/(2*pi*frequency)*1e15
meas ac cx_ff find cxv at=1.32meg

alter vx acmag=0
alter iro acmag=1
ac dec 20 10k 10meg
let zamp = vm(vo)/mag(1 - i(vr2))
meas ac ro_ohm find zamp at=10k
.endc
.end
