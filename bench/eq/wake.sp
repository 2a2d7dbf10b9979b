impart-shift eq wake: order high, wake request to ieq1 and ieq2 settled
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
* The clock starts one period before wake; before that wake holds the sequencer cleared.
Vclk clk_drive 0 pulse(0 {vdd} 0.2u 2n 2n 23n 50n)
Rclk clk_drive clk 500
Vrst rst_drive 0 pwl(0 0 100n 0 102n {vdd})
Rrst rst_drive rst_n 500
* Wake rises just after a clock edge, the slowest phase for the synchronizer.
Vwake wake_drive 0 pwl(0 0 0.253u 0 0.255u {vdd})
Rwake wake_drive wake 500
Rorder trim_drive order 500
Cready ready 0 20f

* INPUT, REFERENCE, LOADS
Iin 0 iin dc 0 sin(0 10u 1.32meg)
Vphase phase 0 sin(0 10u 1.32meg)
Xsource iin 0 source_impedance
* The reference comes up with wake, valid by the latest time the pin allows.
Iref 0 ibias pwl(0 0 0.435u 0 0.455u 10u)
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
set wr_singlescale
set wr_vecnames
save v(vdd) v(phase) v(ready) i(vsense3) i(vsense4)
tran 2n 4u 0 2n
meas tran supply_v find v(vdd) at=4u
linearize v(phase) v(ready) i(vsense3) i(vsense4)
wrdata wake.dat v(phase) v(ready) i(vsense3) i(vsense4)
.endc
.end
