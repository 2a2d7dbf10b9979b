impart-shift eq noise: ieq1 and ieq2 noise current density at 1.32 MHz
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
* 1 Ohm transresistance, so V/rtHz reads as A/rtHz
H3 sense3 0 Vsense3 1
H4 sense4 0 Vsense4 1

.control
set num_threads=1
noise v(sense3) Iin lin 3 1.31meg 1.33meg
setplot noise1
let eq1 = 1e12*onoise_spectrum[1]
echo "eq1_pa_rthz = $&eq1"
noise v(sense4) Iin lin 3 1.31meg 1.33meg
setplot noise3
let eq2 = 1e12*onoise_spectrum[1]
echo "eq2_pa_rthz = $&eq2"
.endc
.end
