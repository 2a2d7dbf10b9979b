impart-shift macro: whole macro woken from power-down by its own sequencer, split after READY
.include bench/fixture.spice

* KLU: the same waveforms as the default solver, in less time on the clocked sequencer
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
Vrst rst_drive 0 pwl(0 0 30n 0 32n {vdd})
Rrst rst_drive rst_n 500
* Wake rises just after a clock edge, the slowest phase for the synchronizer.
Vwake wake_drive 0 pwl(0 0 53n 0 55n {vdd})
Rwake wake_drive wake 500
Cready ready 0 20f             ; a gate input of the chip's logic and its wire

* INPUT, REFERENCE, LOADS
Iin 0 iin dc 0 sin(0 10u 1.32meg)
Vphase phase 0 sin(0 10u 1.32meg)
Xsource iin 0 source_impedance
* The reference comes up with wake, valid by the latest time the pin allows.
Iref 0 ibias pwl(0 0 235n 0 255n 10u)
Xref ibias 0 reference_shunt
Vsense1 iap1 load1 0
Vsense2 iap2 load2 0
Xload1 load1 0 output_load
Xload2 load2 0 output_load

Xdut iin iap1 iap2 ibias t0 t1 t2 t3 clk rst_n wake ready vdd 0 impart_shift

* READY rises on the clock edge at 2.65 us, so the run stops two input periods (1.515 us) later
* with some 30 ns to spare.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(phase) v(ready) i(vsense1) i(vsense2)
tran 2n 4.2u 0 2n
meas tran supply_v find v(vdd) at=4.2u
linearize v(phase) v(ready) i(vsense1) i(vsense2)
wrdata macro.dat v(phase) v(ready) i(vsense1) i(vsense2)
.endc
.end
