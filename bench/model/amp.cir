* LEVELS
* X and R2's far end sit at the followers' input level and g2 at the bias block's line, both read
* from the follower bench at the corner, so that M1 and M2 carry their currents in the core.
Vcf# cf# 0 {x_level}

* X AND G2 DRIVES
* The ports are driven by ideal sources on purpose: the model needs the block's short-circuit
* admittances, and it stamps the source impedance, the g2 line and the next stages itself
* (model/section.py). The model bench's whole-circuit run keeps the fixture's source and loads.
Vx# x# 0 dc {x_level} ac 0
Vg2# g2# 0 dc {g2_level} ac 0

* VO AND G2 PINS
* R2 sets the DC level as in the core. The 1 F capacitor shorts Vo at AC, or drives it from Vvo.
* Vio and Vig2 sense the amplifier's own currents at Vo and at M2's gate.
Xdut# x# vop# g2p# vdd 0 amp
Vig2# g2# g2p# 0
Vio# vo# vop# 0
R2# vo# cf# {r2_value}
Cshort# vo# vac# 1
Vvo# vac# 0 dc 0 ac 0
Hnoise# nsense# 0 Vio# 1
