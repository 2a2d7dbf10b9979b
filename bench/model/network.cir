* FOLLOWER LEVEL
Icf# vdd cf# 18u
XMcf# cf# cf# 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ccf# cf# 0 1
Elvl# lvl# 0 cf# 0 1

* PORTS, EACH HELD AT THE FOLLOWER LEVEL AND DRIVEN IN TURN
* The ports are driven by ideal sources on purpose: the model needs the block's short-circuit
* admittances, and it stamps the source impedance and the next stages itself (model/section.py).
* The model bench's whole-circuit run keeps the fixture's source and loads.
Vx# x# lvl# dc 0 ac 0
Vvo# vo# lvl# dc 0 ac 0
Vcf1# cf1# lvl# dc 0 ac 0
Vcf2# cf2# lvl# dc 0 ac 0
Vxq# xq# lvl# 0

Xnet# x# vo# cf1# cf2# xq# t0 t1 t2 t3 vdd 0 network
