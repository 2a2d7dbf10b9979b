impart-shift eq stab: loop gain of each of S2's followers' local loops, in circuit, order high
.include bench/fixture.spice
.include circuit/impart_shift_eq.spice

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 0
Vhigh high 0 {vdd}
Ren1 high en1 1k
Ren2 high en2 1k
Rhold 0 hold 1k
Rpin1 0 pin1 1k
Rdump1 0 dump1 1k
Rload1 high load1 1k
Rpin2 high pin2 1k
Rdump2 0 dump2 1k

* INPUT, REFERENCE, LOADS
Iin 0 iin dc 0 ac 0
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

* LOOP PROBES
* Each probe breaks one of S2's follower loops between the amplifier output (drive) and the
* cascode gate, as in the first section's stability bench.
Vprobe21 gate21 drive21 dc 0 ac 0
Iprobe21 0 drive21 dc 0 ac 0
Vprobe22 gate22 drive22 dc 0 ac 0
Iprobe22 0 drive22 dc 0 ac 0

Xdut iin iap1 iap2 ieq1 ieq2 ibias t0 t1 t2 t3 en1 en2 hold pin1 dump1 load1 pin2 dump2 vdd 0
+ drive21 gate21 drive22 gate22 equalizer_core

.control
set num_threads=1
save v(drive21) v(drive22) i(vprobe21) i(vprobe22)

* S2 FOLLOWER 1
alter vprobe21 acmag=1
ac dec 40 10k 2g
let v1 = v(drive21)
let i1 = -i(vprobe21)
set voltage_run = $curplot
alter vprobe21 acmag=0
alter iprobe21 acmag=1
ac dec 40 10k 2g
let v2 = v(drive21)
let i2 = -i(vprobe21)
let q = i2 - {$voltage_run}.v1 - 2*({$voltage_run}.i1*v2 - {$voltage_run}.v1*i2)
let loop_db = db(q/(1 - q))
let loop_phase = 180/pi*cph(q/(1 - q))
meas ac dc_eq1_db find loop_db at=10k
meas ac unity_eq1_hz when loop_db=0 fall=1
meas ac phase_eq1_deg find loop_phase when loop_db=0 fall=1
let pm1 = 180 + phase_eq1_deg
echo "pm_eq1_deg = $&pm1"
alter iprobe21 acmag=0

* S2 FOLLOWER 2
alter vprobe22 acmag=1
ac dec 40 10k 2g
let v1 = v(drive22)
let i1 = -i(vprobe22)
set voltage_run = $curplot
alter vprobe22 acmag=0
alter iprobe22 acmag=1
ac dec 40 10k 2g
let v2 = v(drive22)
let i2 = -i(vprobe22)
let q = i2 - {$voltage_run}.v1 - 2*({$voltage_run}.i1*v2 - {$voltage_run}.v1*i2)
let loop_db = db(q/(1 - q))
let loop_phase = 180/pi*cph(q/(1 - q))
meas ac dc_eq2_db find loop_db at=10k
meas ac unity_eq2_hz when loop_db=0 fall=1
meas ac phase_eq2_deg find loop_phase when loop_db=0 fall=1
let pm2 = 180 + phase_eq2_deg
echo "pm_eq2_deg = $&pm2"
.endc
.end
