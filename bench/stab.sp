impart-shift stab: loop gain of each follower's local loop, in circuit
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
Iin 0 iin dc 0 ac 0
Xsource iin 0 source_impedance
Iref 0 ibias dc 10u
Xref ibias 0 reference_shunt
Vsense1 iap1 load1 0
Vsense2 iap2 load2 0
Xload1 load1 0 output_load
Xload2 load2 0 output_load

* LOOP PROBES
* Each probe breaks a follower's loop between the amplifier output (drive) and the cascode gate.
* Tian's double injection: an ac run with the series source, one with the shunt source, and the
* return ratio from v(drive) and the probe current of both runs.
Vprobe1 gate1 drive1 dc 0 ac 0
Iprobe1 0 drive1 dc 0 ac 0
Vprobe2 gate2 drive2 dc 0 ac 0
Iprobe2 0 drive2 dc 0 ac 0

Xdut iin iap1 iap2 ibias t0 t1 t2 t3 en hold vdd 0 drive1 gate1 drive2 gate2 shifter_core

.control
set num_threads=1
save v(drive1) v(drive2) i(vprobe1) i(vprobe2)

* FOLLOWER 1
alter vprobe1 acmag=1
ac dec 40 10k 2g
let v1 = v(drive1)
let i1 = -i(vprobe1)
set voltage_run = $curplot
alter vprobe1 acmag=0
alter iprobe1 acmag=1
ac dec 40 10k 2g
let v2 = v(drive1)
let i2 = -i(vprobe1)
let q = i2 - {$voltage_run}.v1 - 2*({$voltage_run}.i1*v2 - {$voltage_run}.v1*i2)
let loop_db = db(q/(1 - q))
let loop_phase = 180/pi*cph(q/(1 - q))
meas ac dc_cf1_db find loop_db at=10k
meas ac unity_cf1_hz when loop_db=0 fall=1
meas ac phase_cf1_deg find loop_phase when loop_db=0 fall=1
let pm1 = 180 + phase_cf1_deg
echo "pm_cf1_deg = $&pm1"
alter iprobe1 acmag=0

* FOLLOWER 2
alter vprobe2 acmag=1
ac dec 40 10k 2g
let v1 = v(drive2)
let i1 = -i(vprobe2)
set voltage_run = $curplot
alter vprobe2 acmag=0
alter iprobe2 acmag=1
ac dec 40 10k 2g
let v2 = v(drive2)
let i2 = -i(vprobe2)
let q = i2 - {$voltage_run}.v1 - 2*({$voltage_run}.i1*v2 - {$voltage_run}.v1*i2)
let loop_db = db(q/(1 - q))
let loop_phase = 180/pi*cph(q/(1 - q))
meas ac dc_cf2_db find loop_db at=10k
meas ac unity_cf2_hz when loop_db=0 fall=1
meas ac phase_cf2_deg find loop_phase when loop_db=0 fall=1
let pm2 = 180 + phase_cf2_deg
echo "pm_cf2_deg = $&pm2"
.endc
.end
