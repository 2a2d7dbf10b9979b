impart-shift eq match: ieq1 against ieq2 in magnitude at f0, nominal trim code
.include bench/fixture.spice
.include circuit/impart_shift_eq.spice

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 0
Vhigh high 0 {vdd}
* order high as the sequencer decodes it after hold: S1 on its on-chip loads, S2 on its pins
Ren1 high en1 1k
Ren2 high en2 1k
Rhold 0 hold 1k
Rpin1 0 pin1 1k
Rdump1 0 dump1 1k
Rload1 high load1 1k
Rpin2 high pin2 1k
Rdump2 0 dump2 1k

* INPUT, REFERENCE, LOADS
Iin 0 iin dc 0 ac 1
Xsource iin 0 source_impedance
Iref 0 ibias dc 10u
Xref ibias 0 reference_shunt
Vsense1 iap1 load1p 0
Vsense2 iap2 load2p 0
Vsense3 ieq1 load3p 0
Vsense4 ieq2 load4p 0
Xload1 load1p 0 output_load
Xload2 load2p 0 output_load
Xload3 load3p 0 output_load
Xload4 load4p 0 output_load

Xdut iin iap1 iap2 ieq1 ieq2 ibias t0 t1 t2 t3 en1 en2 hold pin1 dump1 load1 pin2 dump2 vdd 0 equalizer

.control
set num_threads=1
save i(vsense3) i(vsense4) v(xdut.xcore.lout2)
ac lin 241 0.6meg 2.4meg
let ph2 = 180/pi*cph(i(vsense4))
let ratio = db(i(vsense3)) - db(i(vsense4))
meas ac f0 when ph2=-180
meas ac mismatch find ratio at=f0
echo "mismatch_db = $&mismatch"

* EACH SECTION'S OWN F0
* S1's from the voltage on its on-chip Iap2 load, which follows the load current; S2's from ieq2
* against that voltage, which adds the drive's own phase of about -0.5 deg to both runs alike.
let ph_s1 = 180/pi*cph(v(xdut.xcore.lout2))
let ph_s2 = ph2 - ph_s1
meas ac f0_s1 when ph_s1=-90
meas ac f0_s2 when ph_s2=-90
let sections = 100*(f0_s2/f0_s1 - 1)
echo "f0_s2_over_s1_pct = $&sections"
.endc
.end
