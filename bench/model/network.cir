* FOLLOWER LEVEL
* The followers' input level at the corner, from the follower bench, as in amp.cir.
Vlvl# lvl# 0 {x_level}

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
