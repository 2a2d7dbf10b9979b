impart-shift startup: 10 us supply ramp with wake high, against an enabled operating point
.include bench/fixture.spice
.include circuit/shifter.spice
.include circuit/impart_shift.spice

* KLU: the same waveforms as the default solver, in less time on the clocked sequencer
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
* Power-on reset holds the sequencer until the ramp ends.
Vrst rst_drive 0 pwl(0 0 10u 0 10.002u {vdd})
Rrst rst_drive rst_n 500
Vwake wake_drive 0 pwl(0 0 10u {vdd})
Rwake wake_drive wake 500
Cready ready 0 20f

* INPUT, REFERENCE, LOADS
Iin 0 iin dc 0
Xsource iin 0 source_impedance
Iref 0 ibias dc 10u
Xref ibias 0 reference_shunt
Vsense1 iap1 load1 0
Vsense2 iap2 load2 0
Xload1 load1 0 output_load
Xload2 load2 0 output_load

Xdut iin iap1 iap2 ibias t0 t1 t2 t3 clk rst_n wake ready vdd 0 impart_shift

* ENABLED COPY FOR THE FINAL BIAS CURRENTS
Vdd_copy vdd_copy 0 {vdd}
Vtrim_copy trim_copy 0 {vdd}
Ven_copy en_copy 0 {vdd}
Vhold_copy hold_copy 0 0
Xsource_copy iin_copy 0 source_impedance
Iref_copy 0 ibias_copy dc 10u
Xref_copy ibias_copy 0 reference_shunt
Vsense1_copy iap1_copy load1_copy 0
Vsense2_copy iap2_copy load2_copy 0
Xload1_copy load1_copy 0 output_load
Xload2_copy load2_copy 0 output_load
Xcopy iin_copy iap1_copy iap2_copy ibias_copy trim_copy trim_copy trim_copy 0 en_copy hold_copy vdd_copy 0 shifter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
op
let final1 = 1e6*i(vsense1_copy)
let final2 = 1e6*i(vsense2_copy)
echo "final_ap1_ua = $&final1"
echo "final_ap2_ua = $&final2"
save i(vsense1) i(vsense2)
tran 5n 16u
linearize i(vsense1) i(vsense2)
wrdata startup.dat i(vsense1) i(vsense2)
.endc
.end
