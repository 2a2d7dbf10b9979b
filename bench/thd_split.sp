impart-shift distortion split: second harmonic of Vo, X, each follower's input current and each output
.include bench/fixture.spice

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 0
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vhold hold_drive 0 0
Rhold hold_drive hold 1k

* INPUT, REFERENCE, LOADS
* The tran bench's stimulus, nominal code
Iin 0 x dc 0 sin(0 10u 1.32meg)
Vphase phase 0 sin(0 10u 1.32meg)
Xsource x 0 source_impedance
Iref 0 ibias dc 10u
Xref ibias 0 reference_shunt
Vsense1 iap1 load1 0
Vsense2 iap2 load2 0
Xload1 load1 0 output_load
Xload2 load2 0 output_load

* SHIFTER, OPENED BETWEEN THE NETWORK AND EACH FOLLOWER
* The blocks and wire estimates of shifter_core, with a sense source at each follower input.
Xamp x vo g2 vdd 0 amp
Xnetwork x vo cf1n cf2n xq t0 t1 t2 t3 vdd 0 network
Vin1 cf1n cf1 0
Vin2 cf2n cf2 0
Xfollower1 cf1 iap1 iap1 hold holdb1 holdb1 hold 0 pd nbias pbias vdd 0 gate1 gate1 follower_core
Xfollower2 cf2 iap2 iap2 hold holdb2 holdb2 hold 0 pd nbias pbias vdd 0 gate2 gate2 follower_core
Xbias ibias en pd g2 xq nbias pbias x vdd 0 bias
Cwire_x x 0 40f
Cwire_vo vo 0 40f
Cwire_cf1 cf1 0 30f
Cwire_cf2 cf2 0 30f
Cwire_g2 g2 0 20f
Cwire_xq xq 0 20f
Cwire_nbias nbias 0 30f
Cwire_pbias pbias 0 30f
Cwire_pd pd 0 15f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(phase) v(x) v(vo) v(g2) i(vin1) i(vin2) i(vsense1) i(vsense2)
tran 2n 10u 0 2n
linearize v(phase) v(x) v(vo) v(g2) i(vin1) i(vin2) i(vsense1) i(vsense2)
wrdata split.dat v(phase) v(x) v(vo) v(g2) i(vin1) i(vin2) i(vsense1) i(vsense2)
.endc
.end
