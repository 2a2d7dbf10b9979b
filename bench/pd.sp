impart-shift pd: supply current in power-down, clock stopped at the wake fall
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
* The clock stops low after one more edge past the wake fall.
Vclkfree clk_free 0 pulse(0 {vdd} 0 2n 2n 23n 50n)
Bclk clk_drive 0 v = time < 3.04u ? v(clk_free) : 0
Rclk clk_drive clk 500
Vrst rst_drive 0 pwl(0 0 100n 0 102n {vdd})
Rrst rst_drive rst_n 500
Vwake wake_drive 0 pwl(0 {vdd} 3u {vdd} 3.002u 0)
Rwake wake_drive wake 500
Cready ready 0 20f

* INPUT, REFERENCE, LOADS
Iin 0 iin dc 0
Xsource iin 0 source_impedance
* The chip switches the reference off with wake.
Iref 0 ibias pwl(0 10u 3.05u 10u 3.07u 0)
Xref ibias 0 reference_shunt
Vsense1 iap1 load1 0
Vsense2 iap2 load2 0
Xload1 load1 0 output_load
Xload2 load2 0 output_load

Xdut iin iap1 iap2 ibias t0 t1 t2 t3 clk rst_n wake ready vdd 0 impart_shift

.control
set num_threads=1
save i(vdd)
tran 5n 12u
meas tran idd avg i(vdd) from=10u to=12u
let idle = -1e6*idd
echo "idle_ua = $&idle"
.endc
.end
