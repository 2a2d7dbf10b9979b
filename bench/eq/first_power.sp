impart-shift eq first power: supply power in order low, the second section off, 10 uA peak at 1.32 MHz
.include bench/fixture.spice
.include circuit/impart_shift_eq.spice

* KLU: the same waveforms as the default solver to 0.2 uA, a quarter less time on the clocked macro
.options klu

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vtrim trim_drive 0 {vdd}
Rt0 trim_drive t0 500
Rt1 trim_drive t1 500
Rt2 trim_drive t2 500
Rt3 0 t3 500
Vclk clk_drive 0 pulse(0 {vdd} 0 2n 2n 23n 50n)
Rclk clk_drive clk 500
Vrst rst_drive 0 pwl(0 0 100n 0 102n {vdd})
Rrst rst_drive rst_n 500
Vwake wake_drive 0 pwl(0 0 201n 0 203n {vdd})
Rwake wake_drive wake 500
Rorder 0 order 500
Cready ready 0 20f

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

Xdut iin iap1 iap2 ieq1 ieq2 ibias t0 t1 t2 t3 clk rst_n wake order ready vdd 0 impart_shift_eq

.control
set num_threads=1
save i(vdd) v(vdd) v(ready)
tran 2n 5.4u
* three input periods, after ready at about 3.05 us
meas tran idd avg i(vdd) from=3.1273u to=5.4u
meas tran tready when v(ready)=0.9 rise=1
meas tran supply find v(vdd) at=5.4u
let active = -1e3*idd*supply
echo "active_mw = $&active"
.endc
.end
