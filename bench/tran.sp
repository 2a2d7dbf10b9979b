impart-shift tran: 10 uA peak at 1.32 MHz, nominal trim code
.include bench/fixture.spice
.include circuit/shifter.spice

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
Iin 0 iin dc 0 sin(0 10u 1.32meg)
Vphase phase 0 sin(0 10u 1.32meg)
Xsource iin 0 source_impedance
Iref 0 ibias dc 10u
Xref ibias 0 reference_shunt
Vsense1 iap1 load1 0
Vsense2 iap2 load2 0
Xload1 load1 0 output_load
Xload2 load2 0 output_load

Xdut iin iap1 iap2 ibias t0 t1 t2 t3 en hold vdd 0 shifter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(phase) i(vsense1) i(vsense2)
tran 2n 10u 0 2n
linearize v(phase) i(vsense1) i(vsense2)
wrdata tran.dat v(phase) i(vsense1) i(vsense2)
.endc
.end
