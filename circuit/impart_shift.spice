.subckt impart_shift iin iap1 iap2 ibias t0 t1 t2 t3 clk rst_n wake ready vdd vss
Xshifter iin iap1 iap2 ibias t0 t1 t2 t3 en hold vdd vss shifter
Xsequencer clk rst_n wake en hold ready vdd vss sequencer
Cwire_en en vss 10f
Cwire_hold hold vss 15f
.ends impart_shift
