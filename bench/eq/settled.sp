impart-shift eq settled: the enabled equalizer at its final state, operating point and response at 1.32 MHz
.include bench/fixture.spice
.include circuit/impart_shift_eq.spice

.param order_high=1

* SUPPLY AND CONTROL
* the switch gates as the sequencer decodes them after hold, in either order
Vdd vdd 0 {vdd}
Vtrim trim 0 {vdd}
Ven1 en1 0 {vdd}
Ven2 en2 0 {vdd*order_high}
Vhold hold 0 0
Vpin1 pin1 0 {vdd*(1 - order_high)}
Vdump1 dump1 0 0
Vload1 load1 0 {vdd*order_high}
Vpin2 pin2 0 {vdd*order_high}
Vdump2 dump2 0 {vdd*(1 - order_high)}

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

Xdut iin iap1 iap2 ieq1 ieq2 ibias trim trim trim 0 en1 en2 hold pin1 dump1 load1 pin2 dump2 vdd 0 equalizer

.control
set num_threads=1
op
let bias1 = 1e6*i(vsense1)
echo "bias1_ua = $&bias1"
let bias2 = 1e6*i(vsense2)
echo "bias2_ua = $&bias2"
let bias3 = 1e6*i(vsense3)
echo "bias3_ua = $&bias3"
let bias4 = 1e6*i(vsense4)
echo "bias4_ua = $&bias4"
ac lin 1 1.32meg 1.32meg
let gain1 = db(i(vsense1))
let phase1 = 180/pi*ph(i(vsense1))
echo "gain1_db = $&gain1"
echo "phase1_deg = $&phase1"
let gain2 = db(i(vsense2))
let phase2 = 180/pi*ph(i(vsense2))
echo "gain2_db = $&gain2"
echo "phase2_deg = $&phase2"
let gain3 = db(i(vsense3))
let phase3 = 180/pi*ph(i(vsense3))
echo "gain3_db = $&gain3"
echo "phase3_deg = $&phase3"
let gain4 = db(i(vsense4))
let phase4 = 180/pi*ph(i(vsense4))
echo "gain4_db = $&gain4"
echo "phase4_deg = $&phase4"
.endc
