* Two sections of the shifter in cascade. S1 takes iin and S2 takes X2, which the inter-stage drive
* feeds from S1's two outputs. Every follower has its pin, dump and on-chip switches on their own
* gates. S2's on-chip switches are tied off, with their outputs joined to the pins. S2's follower
* loops are brought out as drive and gate pins for the stability bench; equalizer ties each pair.
.subckt equalizer_core iin iap1 iap2 ieq1 ieq2 ibias t0 t1 t2 t3 en1 en2 hold pin1 dump1 load1 pin2
+ dump2 vdd vss drive21 gate21 drive22 gate22

* FIRST SECTION
Xamp1 iin vo1 g21 vdd vss amp
Xnetwork1 iin vo1 cf11 cf21 xq1 t0 t1 t2 t3 vdd vss network
Xfollower11 cf11 iap1 lout1 hold holdb11 pin1 dump1 load1 pd1 nbias1 pbias1 vdd vss loop11 loop11
+ follower_core
Xfollower12 cf21 iap2 lout2 hold holdb12 pin1 dump1 load1 pd1 nbias1 pbias1 vdd vss loop12 loop12
+ follower_core
Xbias1 ibias1 en1 pd1 g21 xq1 nbias1 pbias1 iin vdd vss bias

* REFERENCE
Xreference ibias en1 en2 ibias1 ibias2 vdd vss reference

* INTER-STAGE DRIVE
Xdrive lout1 lout2 x2 vdd vss drive

* SECOND SECTION
Xamp2 x2 vo2 g22 vdd vss amp
Xnetwork2 x2 vo2 cf12 cf22 xq2 t0 t1 t2 t3 vdd vss network
Xfollower21 cf12 ieq1 ieq1 hold holdb21 pin2 dump2 vss pd2 nbias2 pbias2 vdd vss drive21 gate21
+ follower_core
Xfollower22 cf22 ieq2 ieq2 hold holdb22 pin2 dump2 vss pd2 nbias2 pbias2 vdd vss drive22 gate22
+ follower_core
Xbias2 ibias2 en2 pd2 g22 xq2 nbias2 pbias2 x2 vdd vss bias

* WIRING ESTIMATE
* Each section's own nets as in the shifter. S1's outputs run to the drive beside S2, and X2 and
* the switch gates cross both sections.
Cwire_iin iin vss 40f
Cwire_vo1 vo1 vss 40f
Cwire_cf11 cf11 vss 30f
Cwire_cf21 cf21 vss 30f
Cwire_g21 g21 vss 20f
Cwire_xq1 xq1 vss 20f
Cwire_nbias1 nbias1 vss 30f
Cwire_pbias1 pbias1 vss 30f
Cwire_pd1 pd1 vss 15f
Cwire_x2 x2 vss 30f
Cwire_vo2 vo2 vss 40f
Cwire_cf12 cf12 vss 30f
Cwire_cf22 cf22 vss 30f
Cwire_g22 g22 vss 20f
Cwire_xq2 xq2 vss 20f
Cwire_nbias2 nbias2 vss 30f
Cwire_pbias2 pbias2 vss 30f
Cwire_pd2 pd2 vss 15f
Cwire_lout1 lout1 vss 40f
Cwire_lout2 lout2 vss 40f
Cwire_ibias1 ibias1 vss 20f
Cwire_ibias2 ibias2 vss 20f
.ends equalizer_core

.subckt equalizer iin iap1 iap2 ieq1 ieq2 ibias t0 t1 t2 t3 en1 en2 hold pin1 dump1 load1 pin2 dump2
+ vdd vss
Xcore iin iap1 iap2 ieq1 ieq2 ibias t0 t1 t2 t3 en1 en2 hold pin1 dump1 load1 pin2 dump2 vdd vss
+ gate21 gate21 gate22 gate22 equalizer_core
.ends equalizer

.subckt impart_shift_eq iin iap1 iap2 ieq1 ieq2 ibias t0 t1 t2 t3 clk rst_n wake order ready vdd vss
Xequalizer iin iap1 iap2 ieq1 ieq2 ibias t0 t1 t2 t3 en1 en2 hold pin1 dump1 load1 pin2 dump2 vdd
+ vss equalizer
Xsequencer clk rst_n wake order en1 en2 hold ready pin1 dump1 load1 pin2 dump2 vdd vss sequencer_eq
Cwire_en1 en1 vss 10f
Cwire_en2 en2 vss 15f
Cwire_hold hold vss 25f
Cwire_pin1 pin1 vss 15f
Cwire_dump1 dump1 vss 15f
Cwire_load1 load1 vss 15f
Cwire_pin2 pin2 vss 20f
Cwire_dump2 dump2 vss 20f
.ends impart_shift_eq
