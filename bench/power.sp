impart-shift power: supply power while enabled, 10 uA peak at 1.32 MHz
.include bench/fixture.spice
.include circuit/shifter.spice
.include circuit/impart_shift.spice

* KLU: the same waveforms as the default solver, in less time on the clocked sequencer
.options klu

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 0
Vclk clk_drive 0 pulse(0 {vdd} 0 2n 2n 23n 50n)
Rclk clk_drive clk 500
Vrst rst_drive 0 pwl(0 0 100n 0 102n {vdd})
Rrst rst_drive rst_n 500
Vwake wake_drive 0 pwl(0 0 201n 0 203n {vdd})
Rwake wake_drive wake 500
Cready ready 0 20f

* INPUT, REFERENCE, LOADS
Iin 0 iin dc 0 sin(0 10u 1.32meg)
Xsource iin 0 source_impedance
Iref 0 ibias dc 10u
Xref ibias 0 reference_shunt
Vsense1 iap1 load1 0
Vsense2 iap2 load2 0
Xload1 load1 0 output_load
Xload2 load2 0 output_load

Xdut iin iap1 iap2 ibias t0 t1 t2 t3 clk rst_n wake ready vdd 0 impart_shift

.control
set num_threads=1
save i(vdd) v(vdd) v(ready)
tran 2n 6.5u
* three input periods, after ready at about 2.8 us
meas tran idd avg i(vdd) from=4.2273u to=6.5u
meas tran tready when v(ready)=0.9 rise=1
meas tran supply find v(vdd) at=6u
let active = -1e3*idd*supply
echo "active_mw = $&active"

* SUPPLY CURRENT AT F0
let cosine = i(vdd)*cos(2*pi*1.32e6*time)
let sine = i(vdd)*sin(2*pi*1.32e6*time)
meas tran cosine_integral integ cosine from=4.2273u to=6.5u
meas tran sine_integral integ sine from=4.2273u to=6.5u
let window = 6.5u - 4.2273u
let idd_f0 = 1e6*2/window*sqrt(cosine_integral^2 + sine_integral^2)
echo "idd_f0_ua = $&idd_f0"
.endc
.end
