impart-shift noise: output noise current density at 1.32 MHz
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

* 1 Ohm transresistance, so V/rtHz reads as A/rtHz
H1 sense1 0 Vsense1 1
H2 sense2 0 Vsense2 1

Xdut iin iap1 iap2 ibias t0 t1 t2 t3 en hold vdd 0 shifter

.control
set num_threads=1
noise v(sense1) Iin lin 3 1.31meg 1.33meg
setplot noise1
let ap1 = 1e12*onoise_spectrum[1]
echo "ap1_pa_rthz = $&ap1"
noise v(sense2) Iin lin 3 1.31meg 1.33meg
setplot noise3
let ap2 = 1e12*onoise_spectrum[1]
echo "ap2_pa_rthz = $&ap2"
.endc
.end
