impart-shift wake: wake request to both outputs settled, against an enabled copy
.include bench/fixture.spice
.include circuit/shifter.spice
.include circuit/impart_shift.spice

* KLU: the same waveforms as the default solver, in less time on the clocked sequencer
.options klu

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vtrim trim_drive 0 {vdd}
Rt0 trim_drive t0 500
Rt1 trim_drive t1 500
Rt2 trim_drive t2 500
Rt3 0 t3 500
* The clock starts one period before wake; before that wake holds the sequencer cleared, so a
* running clock would change nothing but the simulation time.
Vclk clk_drive 0 pulse(0 {vdd} 0.2u 2n 2n 23n 50n)
Rclk clk_drive clk 500
Vrst rst_drive 0 pwl(0 0 100n 0 102n {vdd})
Rrst rst_drive rst_n 500
* Wake rises just after a clock edge, the slowest phase for the synchronizer.
Vwake wake_drive 0 pwl(0 0 0.253u 0 0.255u {vdd})
Rwake wake_drive wake 500
Cready ready 0 20f

* INPUT, REFERENCE, LOADS
Iin 0 iin dc 0 sin(0 10u 1.32meg)
Vphase phase 0 sin(0 10u 1.32meg)
Xsource iin 0 source_impedance
* The reference comes up with wake, valid by the latest time the pin allows.
Iref 0 ibias pwl(0 0 0.435u 0 0.455u 10u)
Xref ibias 0 reference_shunt
Vsense1 iap1 load1 0
Vsense2 iap2 load2 0
Xload1 load1 0 output_load
Xload2 load2 0 output_load

Xdut iin iap1 iap2 ibias t0 t1 t2 t3 clk rst_n wake ready vdd 0 impart_shift

* ENABLED COPY FOR THE SETTLED RESPONSE
Vdd_copy vdd_copy 0 {vdd}
Ven_copy en_copy 0 {vdd}
Vhold_copy hold_copy 0 0
Iin_copy 0 iin_copy dc 0 sin(0 10u 1.32meg)
Xsource_copy iin_copy 0 source_impedance
Iref_copy 0 ibias_copy dc 10u
Xref_copy ibias_copy 0 reference_shunt
Vsense1_copy iap1_copy load1_copy 0
Vsense2_copy iap2_copy load2_copy 0
Xload1_copy load1_copy 0 output_load
Xload2_copy load2_copy 0 output_load
Xcopy iin_copy iap1_copy iap2_copy ibias_copy t0 t1 t2 t3 en_copy hold_copy vdd_copy 0 shifter

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(phase) v(ready) i(vsense1) i(vsense2) i(vsense1_copy) i(vsense2_copy)
tran 2n 4u 0 2n
meas tran supply_v find v(vdd) at=4u
linearize v(phase) v(ready) i(vsense1) i(vsense2) i(vsense1_copy) i(vsense2_copy)
wrdata wake.dat v(phase) v(ready) i(vsense1) i(vsense2) i(vsense1_copy) i(vsense2_copy)
.endc
.end
