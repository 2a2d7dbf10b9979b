* FOLLOWER LEVEL AND REPLICA LINE G2, AS IN AMP.CIR
Icf# vdd cf# 18u
XMcf# cf# cf# 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ig2# vdd g2# 18u
XMg2# g2# g2# gmid# gmid# sky130_fd_pr__nfet_01v8 w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMg1# gmid# gmid# 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* X AND VO FORCED ABOUT THEIR OPERATING POINTS
* Forced by ideal sources on purpose: the sweep reads the amplifier's own large-signal current,
* and the model applies it to the section with its source and loads.
* vo_offset is Vo's level above the follower level, from the amplifier's operating point.
Exdc# xdc# 0 cf# 0 1
Vx# x# xdc# 0
Evo# vodc# 0 cf# 0 1
Vvo# vo# vodc# {vo_offset}
Xdut# x# vop# g2# vdd 0 amp
Vio# vo# vop# 0
