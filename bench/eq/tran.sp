impart-shift eq tran: order high, 10 uA peak at 1.32 MHz, nominal trim code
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
Iin 0 iin dc 0 sin(0 10u 1.32meg)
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
Vphase phase 0 sin(0 10u 1.32meg)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(phase) i(vsense3) i(vsense4)
tran 2n 10u 0 2n
linearize v(phase) i(vsense3) i(vsense4)
wrdata tran.dat v(phase) i(vsense3) i(vsense4)
.endc
.end
