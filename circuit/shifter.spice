* The followers' loops are brought out as drive and gate pins so that the stability bench can
* break them in circuit. shifter ties each pair together.
.subckt shifter_core iin iap1 iap2 ibias t0 t1 t2 t3 en hold vdd vss drive1 gate1 drive2 gate2

* CORE
Xamp iin vo g2 vdd vss amp
Xnetwork iin vo cf1 cf2 xq t0 t1 t2 t3 vdd vss network

* FOLLOWERS
* The on-chip switch is tied off and its output joined to the pin; the pin switch takes holdb.
Xfollower1 cf1 iap1 iap1 hold holdb1 holdb1 hold vss pd nbias pbias vdd vss drive1 gate1 follower_core
Xfollower2 cf2 iap2 iap2 hold holdb2 holdb2 hold vss pd nbias pbias vdd vss drive2 gate2 follower_core

* BIAS
Xbias ibias en pd g2 xq nbias pbias iin vdd vss bias

* WIRING ESTIMATE
Cwire_iin iin vss 40f     ; X runs across the core to M1, R1 and the C1 bank
Cwire_vo vo vss 40f
Cwire_cf1 cf1 vss 30f
Cwire_cf2 cf2 vss 30f
Cwire_g2 g2 vss 20f
Cwire_xq xq vss 20f
Cwire_nbias nbias vss 30f
Cwire_pbias pbias vss 30f
Cwire_pd pd vss 15f
.ends shifter_core

.subckt shifter iin iap1 iap2 ibias t0 t1 t2 t3 en hold vdd vss
Xcore iin iap1 iap2 ibias t0 t1 t2 t3 en hold vdd vss gate1 gate1 gate2 gate2 shifter_core
.ends shifter
