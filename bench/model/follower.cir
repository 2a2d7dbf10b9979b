* BIAS BLOCK, ENABLED, AS IN THE CORE
Iref# 0 ibias# dc 10u
Rref# ibias# 0 10meg
Xbias# ibias# vdd pd# g2# xq# nbias# pbias# feed# vdd 0 bias
Vfeed# feed# feedload# 0
Rfeed# feedload# 0 200k
Ifeed# 0 feedload# dc 0 ac 0
* g2 carries no M2 gate here, because the model stamps the gate from the amplifier bench. Ig2
* drives the line at AC for its own admittance.
Ig2# 0 g2# dc 0 ac 0
Hfeed# nfeed# 0 Vfeed# 1

* BOTH FOLLOWERS
* Each input sees 12 kOhm and 10 pF to an AC ground that is open at DC, near the network's
* impedance at cf1 and cf2, and each output a diode-connected mirror input.
Xf1# in1# out1# out1# 0 holdb1# holdb1# 0 0 pd# nbias# pbias# vdd 0 loop1# loop1# follower_core
Xf2# in2# out2# out2# 0 holdb2# holdb2# 0 0 pd# nbias# pbias# vdd 0 loop2# loop2# follower_core
Iin1# 0 net1# dc 0 ac 0
Rnet1# net1# return1# 12k
Cnet1# net1# return1# 10p
Cblock1# return1# 0 1
Vin1# net1# in1# 0
Iin2# 0 net2# dc 0 ac 0
Rnet2# net2# return2# 12k
Cnet2# net2# return2# 10p
Cblock2# return2# 0 1
Vin2# net2# in2# 0
Vout1# out1# load1# 0
Vout2# out2# load2# 0
Xload1# load1# 0 output_load
Xload2# load2# 0 output_load
Hnoise1# nsense1# 0 Vout1# 1
Hnoise2# nsense2# 0 Vout2# 1
