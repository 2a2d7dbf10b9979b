amp block bench: beta, Ro, Cx and bias at the corner, biased as in the core

.param r2val=11.53k

* SUPPLY
Vdd vdd 0 {vdd}
Vsup vdd vdda 0

* FOLLOWER INPUT LEVEL
* One unit finger at 18 uA gives the follower level. Ma's two fingers carry about 40 uA at tt, but
* at Ma's higher drain voltage, so M1 lands near 18 uA a finger in the core.
Icf vdd cf 18u
XMcf cf cf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ecf cfbuf 0 cf 0 1

* REPLICA LINE G2
* Two M2 fingers in their own p-well, as the bias block's replica, on a finger at the follower level, at M1's finger current.
Ig2 vdd g2 18u
XMg2 g2 g2 gmid gmid sky130_fd_pr__nfet_01v8 w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMg1 gmid gmid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cg2 g2 0 1n

* X AT THE FOLLOWER LEVEL
* The source feed cancels the DC drop in R1, so X sits on the follower level in the core.
Exdc xdc 0 cf 0 1
Vx xdrv xdc dc 0 ac 1
Vxs xdrv x 0

* DEVICE
Xdut x vo g2 vdda 0 amp
R2 vo r2n {r2val}
Vr2 r2n cfbuf 0
Iro 0 vo dc 0 ac 0

.control
set num_threads=1
save v(x) v(vo) v(cf) i(vsup) i(vr2) i(vxs)
op
let i_m1_ua = (i(vsup) - i(vr2))*1e6
let vgs_m1 = v(x)
let vo_minus_cf_mv = (v(vo) - v(cf))*1e3
print i_m1_ua vgs_m1 vo_minus_cf_mv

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
