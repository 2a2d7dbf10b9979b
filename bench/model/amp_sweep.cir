* LEVELS, AS IN AMP.CIR
Vcf# cf# 0 {x_level}
Vg2# g2# 0 {g2_level}

* X AND VO FORCED ABOUT THEIR OPERATING POINTS
* Forced by ideal sources on purpose: the sweep reads the amplifier's own large-signal current,
* and the model applies it to the section with its source and loads.
* vo_offset is Vo's level above the follower level, from the amplifier's operating point, and Vx
* and Vvo step about the operating point by the same grid.
Vx# x# cf# 0
Voffset# vooffset# cf# {vo_offset}
Vvo# vo# vooffset# 0
Xdut# x# vop# g2# vdd 0 amp
Vio# vo# vop# 0
