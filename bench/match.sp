impart-shift match: output magnitude mismatch at f0, nominal trim code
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
Iin 0 iin dc 0 ac 1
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
save i(vsense1) i(vsense2)
ac lin 201 0.8meg 2meg
let ph2 = 180/pi*cph(i(vsense2))
let ratio = db(i(vsense1)) - db(i(vsense2))
meas ac f0 when ph2=-90
meas ac mismatch find ratio at=f0
echo "mismatch_db = $&mismatch"
.endc
.end
