* FOLLOWER LEVEL
* X2 sits at S2's follower level, the followers' input level of amp.cir.
Vlvl# x2dc# 0 {x_level}

* S1'S OUTPUTS
* ib1 and ib2 are the followers' output currents, out1 less R2's DC, as in the equalizer.
I1# 0 lout1# dc {ib1} ac 0
I2# 0 lout2# dc {ib2} ac 0

* X2 AND A LONE SOURCE COPY, EACH HELD AT THE FOLLOWER LEVEL
* Driven by ideal sources on purpose: the model needs the drive's short-circuit transfers and the
* admittances at X2, and it stamps S2 itself (model/equalizer.py). The drive holds its own copy at
* X2, and the lone one gives the copy's part of X2's admittance.
Vx2# x2# x2dc# dc 0 ac 0
Xdrive# lout1# lout2# x2# vdd 0 drive
Vcopy# copy# x2dc# dc 0 ac 0
Xcopy# copy# 0 source_copy
