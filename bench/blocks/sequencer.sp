sequencer gate netlist at transistor level

* SUPPLY AND PINS
Vdd vdd 0 {vdd}
Vrst rst_n 0 {vdd}

* 80 clock periods: the clock stops at 4.01 us, just after wake falls at 4.0 us
Vclk clk 0 PULSE(0 {vdd} 10n 1n 1n 24n 50n 80)
Vwake wake 0 PWL(0 0 517.3n 0 518.3n {vdd} 4u {vdd} 4.001u 0)

XS clk rst_n wake en hold ready vdd 0 sequencer
CEN en 0 20f
CHOLD hold 0 20f
CREADY ready 0 20f

.control
set num_threads=1
save v(wake) v(en) v(hold) v(ready) v(vdd) i(vdd)
tran 1n 6u
meas tran vdd_level find v(vdd) at=0
let half = 0.5*vdd_level
meas tran t_wake when v(wake)=half rise=1
meas tran t_en_abs when v(en)=half rise=1
meas tran t_hold_abs when v(hold)=half fall=1
meas tran t_ready_abs when v(ready)=half rise=1
meas tran idd_stopped avg i(vdd) from=5u to=6u
meas tran en_end find v(en) at=6u
meas tran hold_end find v(hold) at=6u
let t_en_us = (t_en_abs - t_wake)*1e6
let t_hold_release_us = (t_hold_abs - t_wake)*1e6
let t_ready_us = (t_ready_abs - t_wake)*1e6
let idd_stopped_na = -idd_stopped*1e9
print t_en_us t_hold_release_us t_ready_us idd_stopped_na en_end hold_end
.endc
.end
