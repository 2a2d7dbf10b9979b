impart-shift eq startup: 10 us supply ramp with wake and order high
.include bench/fixture.spice
.include circuit/impart_shift_eq.spice

* KLU: the same waveforms as the default solver to 0.2 uA, a quarter less time on the clocked macro
.options klu

* SUPPLY AND CONTROL
Vdd vdd 0 pwl(0 0 10u {vdd})
Vtrim trim_drive 0 pwl(0 0 10u {vdd})
Rt0 trim_drive t0 500
Rt1 trim_drive t1 500
Rt2 trim_drive t2 500
Rt3 0 t3 500
* The clock starts 100 ns after the power-on reset ends. During the ramp the reset holds the
* sequencer, so a running clock there changes nothing but the simulation time.
Vclk clk_free 0 pulse(0 1 10.1u 2n 2n 23n 50n)
Bclk clk_drive 0 v = v(clk_free)*v(vdd)
Rclk clk_drive clk 500
Vrst rst_drive 0 pwl(0 0 10u 0 10.002u {vdd})
Rrst rst_drive rst_n 500
Rwake trim_drive wake 500
Rorder trim_drive order 500
Cready ready 0 20f

* INPUT, REFERENCE, LOADS
Iin 0 iin dc 0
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
set wr_singlescale
set wr_vecnames
save i(vsense3) i(vsense4)
tran 5n 16u
linearize i(vsense3) i(vsense4)
wrdata startup.dat i(vsense3) i(vsense4)
.endc
.end
