impart-shift eq pd: supply current in power-down after a wake in order high, clock stopped at the wake fall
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
* The clock stops low after one more edge past the wake fall.
Vclkfree clk_free 0 pulse(0 {vdd} 0 2n 2n 23n 50n)
Bclk clk_drive 0 v = time < 3.04u ? v(clk_free) : 0
Rclk clk_drive clk 500
Vrst rst_drive 0 pwl(0 0 100n 0 102n {vdd})
Rrst rst_drive rst_n 500
Vwake wake_drive 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
Rwake wake_drive wake 500
Rorder trim_drive order 500
Cready ready 0 20f

* INPUT, REFERENCE, LOADS
Iin 0 iin dc 0
Xsource iin 0 source_impedance
* The chip switches the reference off with wake.
Iref 0 ibias pwl(0 10u 3.05u 10u 3.07u 0)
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
save i(vdd)
tran 5n 12u
meas tran idd avg i(vdd) from=10u to=12u
let idle = -1e6*idd
echo "idle_ua = $&idle"
.endc
.end
