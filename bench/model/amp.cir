* FOLLOWER LEVEL
* One unit finger at M1's in-circuit finger current, as in the amplifier block bench. The 1 F
* capacitor keeps its noise off X, which it drives.
Icf# vdd cf# 18u
XMcf# cf# cf# 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ccf# cf# 0 1
Ecf# cfbuf# 0 cf# 0 1

* REPLICA LINE G2
* The 1 F capacitor holds g2 at the replica's DC level and lets Vg2 drive it at AC, so the bench
* gives the transfer from g2 to the current at Vo. The line's own noise comes from the bias block.
Ig2# vdd g2# 18u
XMg2# g2# g2# gmid# gmid# sky130_fd_pr__nfet_01v8 w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMg1# gmid# gmid# 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cg2# g2# g2ac# 1
Vg2# g2ac# 0 dc 0 ac 0

* X DRIVE AT THE FOLLOWER LEVEL
* The ports are driven by ideal sources on purpose: the model needs the block's short-circuit
* admittances, and it stamps the source impedance and the next stages itself (model/section.py).
* The model bench's whole-circuit run keeps the fixture's source and loads.
Exdc# xdc# 0 cf# 0 1
Vx# x# xdc# dc 0 ac 0

* VO
* R2 sets the DC level as in the core. The 1 F capacitor shorts Vo at AC, or drives it from Vvo,
* and Vio senses the amplifier's own current.
Xdut# x# vop# g2# vdd 0 amp
Vio# vo# vop# 0
R2# vo# cfbuf# 9.6k
Cshort# vo# vac# 1
Vvo# vac# 0 dc 0 ac 0
Hnoise# nsense# 0 Vio# 1
