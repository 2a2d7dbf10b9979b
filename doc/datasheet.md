# impart-shift datasheet

impart-shift is a current-mode quadrature phase shifter for an inductive position sensor, a hard macro on sky130A.
The excitation current enters pin iin and leaves as two opposite first-order all-pass copies, Iap1 (inverting) and Iap2 (non-inverting).
Iap2 lags the input by 90 degrees at f0 = 1.32 MHz, and both outputs keep the same magnitude over the band.
The all-pass is the current-mode section on a two-NMOS inverting amplifier of Yuce et al., "Realization of first-order current-mode filters with low number of MOS transistors" (section 2), with R2 = beta R1 and C1 = beta C2.
Regulated-cascode current followers deliver both outputs, a 4-bit MIM bank in C1 and C2 trims f0, and a wake-up sequencer on sky130_fd_sc_hd enables the bias, holds the outputs and raises READY on a fixed count.

Every analog block is drawn in Magic and extracted: the amplifier pair, the R1, R2, C1, C2 network with its trim banks, the follower (follower_core, one cell for both outputs) and the bias generator.
Every transistor figure below comes from the whole circuit with those four extracted cells in place, the amplifier and the network finger by finger, the follower and the bias block with parallel fingers merged into one device each (scripts/merge_fingers.py).
In those figures the sequencer is the transistor netlist typed out from its routed flow run, with each net's capacitance from that run, and the wiring between the blocks keeps its estimated loads (signoff/impart_shift.toml).
The drawn macro, extracted whole with every block, the sequencer's standard cells and the wiring between them, is judged on its own row in signoff/macro.toml (Whole macro, below); only the figures of that section come from it.
A second macro, impart_shift_eq, cascades two sections of the same cells into a second-order equalizer with a pin that selects the order; it is built on transistors and not drawn yet (Second-order equalizer, below).

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for the analog blocks and the sequencer |
| iin | current in | near one M1 gate-source voltage | excitation current, from 200 kOhm in parallel with 0.5 pF returning to vss |
| iap1, iap2 | current out | into a diode-connected NMOS mirror input of the fixture's size (nfet_01v8, W = 10 um, L = 1 um, two fingers); at ss_cold a wider one (W = 20 um) pulls the pins low enough that the ripple row fails | 76 to 104 uA of bias over the corners (`make dr_runs` on commit fb04e81) plus the all-pass signal, sourced by the macro |
| ibias | current in | about 0.98 V at tt, 0.94 to 1.02 V over the corners and crossings (bias block bench) | 10 uA reference, sunk by the macro, valid no later than 200 ns after the wake rise |
| t0 to t3 | digital in | static, vdd levels | binary trim code of the C1 and C2 banks (t3 is the MSB); a higher code lowers f0 |
| clk | digital in | 20 MHz, no faster | sequencer clock; it must be stopped in power-down, because the power-down current row holds only with clk stopped and fails with the 20 MHz clock running |
| rst_n | digital in | active low | asynchronous reset of the sequencer; rst_n or wake must be low while vdd rises, because the sequencer has no power-on reset and can otherwise start with ready high and the outputs not working |
| wake | digital in | asynchronous | high requests operation, low is power-down |
| ready | digital out | vdd levels | high once both outputs have settled |

## Operation

A rising wake passes a two-flop synchronizer and raises en, which starts the bias block.
The sequencer releases hold 30 clock cycles after en and raises ready 50 cycles after en, so READY follows the wake rise by 2.55 to 2.65 us, depending on the clock phase.
The clock must run no faster than 20 MHz: a faster clock can raise ready before the outputs settle on slow devices at 85 C and 1.62 V. A slower one delays hold release and ready in proportion to its period, and the wake row's 3 us is given for the 20 MHz clock only.
While hold is high each follower's output goes to an internal dump load, and switches bypass the filter resistors of the followers' bias lines so that the lines settle within the hold time.
wake low or rst_n low clears the sequencer at once, without a clock edge, and the macro returns to power-down.

The outputs are valid only once ready is high.
At hold release each output steps from its dump load to its pin, with a transient before ready rises (iap1 peaks at 197 uA at tt against a settled peak of 97 uA, in the wake run of the plot below).
Both outputs are within 0.5 dB and 3 degrees of settled 2.42 to 2.46 us after the wake rise, at least 0.13 us before ready (rows wake and ready_after_settle below).

![Wake-up at tt: input, both outputs and ready](wake.png)

The wake plot is from `signoff sim signoff/impart_shift.toml wake --corner tt` (`make plots` at commit fb04e81), the bench whose figures are in the table below.

## Performance

Each row holds at every corner of the specification: tt (1.8 V, 27 C), ss_cold (ss devices, 1.62 V, -40 C, high R and C) and ff_hot (ff devices, 1.98 V, 85 C, low R and C).
The mismatch entry is the mean less and plus 3 sigma of 30 fixed-seed samples at tt.
A dash marks a row that the specification gives at typical only, or a figure that the bench prints once for all corners.
Rows marked stretch gate nothing, and the missed ones stand in signoff/pending.
The sign-off marks the rows of the benches that hold the sequencer (power, pd, wake and startup) as met on the schematic, because signoff/impart_shift.toml gives the sequencer its routed transistor netlist and no layout key; the four analog cells are extracted in those benches as in every other.

<!-- BEGIN corner table -->
Generated by scripts/datasheet_tables.py from the spec/values.csv of the signoff run of .ci/run on a clean clone of commit fb04e81.

| Row | Unit | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| f0_trim | % | at least -5, at most 5 | -0.7584 | -0.2095 | 1.412 | transistors, extracted blocks |
| trim_code |  | at least 0, at most 15 (stretch) | 6 | 2 | 11 | transistors, extracted blocks |
| trim_span |  | at least 1.5 | 1.947 | 1.971 | 1.919 | transistors, extracted blocks |
| ripple_ap1 | dB | at least -0.5, at most 0.5 | -0.0582 | -0.2632 | 0.05895 | transistors, extracted blocks |
| ripple_ap2 | dB | at least -0.5, at most 0.5 | 0.02983 | 0.1109 | -0.1008 | transistors, extracted blocks |
| split | deg | at least -3, at most 3 | 0.7667 | 1.181 | 0.4583 | transistors, extracted blocks |
| mismatch | dB | at least -0.3, at most 0.3 | -0.0656 (3sigma of 30 samples) and 0.09454 (3sigma of 30 samples) | - | - | transistors, extracted blocks |
| active_power | mW | at most 2.2 | 1.923 | - | - | transistors, extracted blocks, routed sequencer netlist |
| pd_current | uA | at least 0, at most 1 | 0.002363 | - | - | transistors, extracted blocks, routed sequencer netlist |
| wake | us | at least 0, at most 3 | 2.424 | 2.424 | 2.462 | transistors, extracted blocks, routed sequencer netlist |
| ready_after_settle | us | at least 0 | 0.1728 | 0.1748 | 0.1349 | transistors, extracted blocks, routed sequencer netlist |
| function_tt | deg | at least -95, at most -85 | -92.97 | - | - | transistors, extracted blocks |
| function_split | deg | at least -3, at most 3 | 0.1949 | 0.333 | -0.1089 | transistors, extracted blocks |
| function_gain | dB | at least -1, at most 1 | -0.8968 | -0.944 | -0.9151 | transistors, extracted blocks |
| thd_ap1 | dB | at most -40 (stretch) | -48.53 | -46.76 | -49.91 | transistors, extracted blocks |
| thd_ap2 | dB | at most -40 (stretch) | -42.34 | -38.21 | -45.92 | transistors, extracted blocks |
| noise_ap1 | pA/rtHz | at most 8 (stretch) | 11.37 | 10.03 | 12.51 | transistors, extracted blocks |
| noise_ap2 | pA/rtHz | at most 8 (stretch) | 11.25 | 10.51 | 11.53 | transistors, extracted blocks |
| stability_cf1 | deg | at least 45 | 63.33 | 72.78 | 69.14 | transistors, extracted blocks |
| stability_cf2 | deg | at least 45 | 74.08 | 79.95 | 71.76 | transistors, extracted blocks |
| startup | us | at least 0, at most 5 | 1.81 | 1.705 | 1.845 | transistors, extracted blocks, routed sequencer netlist |
| model_f0 | % | at least -2, at most 2 | 0.2045 | 0.2151 | 0.222 | model from block benches (extracted blocks), against transistors |
| model_yield | % | at least 99.73 (stretch) | 100 | - | - | model from block benches (extracted blocks), against transistors |
| seq_bench |  | at most 0 | 0 | - | - | RTL and routed netlist in Icarus |
| seq_reset |  | at most 0 | 0 | - | - | RTL and routed netlist in Icarus |
| seq_setup | ns | at least 0 | 47.32 | - | - | routed sky130_fd_sc_hd layout (OpenROAD) |
| seq_hold | ns | at least 0 | 0.2283 | - | - | routed sky130_fd_sc_hd layout (OpenROAD) |
| seq_route |  | at most 0 | 0 | - | - | routed sky130_fd_sc_hd layout (OpenROAD) |
| psrr_ap1 | uA/V | at most 3 (stretch) | 11.75 | 17.4 | 12 | transistors, extracted blocks |
| psrr_ap2 | uA/V | at most 3 (stretch) | 11.81 | 20.23 | 11.56 | transistors, extracted blocks |
<!-- END corner table -->

The f0 and response rows come from the ac bench's trim search at each corner: it tries all 16 codes and keeps the one nearest to 1.32 MHz.
The transient rows (function_tt, function_split, function_gain, thd) use the nominal code 7 at every corner.

![Magnitude and phase of both outputs at the chosen codes](response.png)

![Split error against frequency](split.png)

Both plots are from `signoff sim signoff/impart_shift.toml ac --corner C` at the three corners (`make plots` at commit fb04e81).
Both outputs sit 0.78 to 1.12 dB below the input from 100 kHz to 5 MHz, the loss that function_gain reports.
Above 2.64 MHz the split error grows to about 4.5 degrees at 10 MHz at ff_hot, outside the specified band.

## Crossings

Beyond the three corners, the ac and stability benches and each block's bench ran once at six crossings of the specification's ranges (slow devices at 85 C with high and with low R and C, slow devices at -40 C with low R and C, fast devices at -40 C with low and with high R and C, and fast devices at 85 C with 1.62 V), all with the four drawn blocks extracted.
Every ac and stability row holds there: f0 within 1.19 % at codes 1 to 13, ripple within 0.21 dB, split within 1.46 deg, and phase margins of at least 60.6 deg on cf1 and 72.0 deg on cf2.
The equalizer's ac bench (order high) holds its rows there too: f0 within 1.29 %, ripple within 0.24 dB, ieq2's phase within 4.50 deg of -4 atan(f/f0) (ss_hot_rc_low, against 5 deg) and split within 1.44 deg.
The figures are in doc/crossings.md (`make crossings` on commit fb04e81, and the follower block bench again on commit c81c6ee, once it took the specification's two-finger load; the other benches and circuits are the same in both).

## Trim

The trim code adds binary-weighted units to C1 and C2 together, from 0 (highest f0) to 15.
The table gives f0 at every code from the model bench's own whole-circuit ac run (transistors) and from the model.
Over codes 0 to 15 the model lies 0.21 to 1.63 % above the transistors, most at the low codes at ff_hot.
The model carries no capacitance of the levels above the blocks, nor that of the bias block's feed wire on X (some 120 fF in its merged extraction), which the whole circuit sees at X beside C1; with the bias block drawn the gap grew from within -0.02 to +0.47 %.

<!-- BEGIN trim table -->
Generated by scripts/datasheet_tables.py from records/model (make model_records).

| Code | tt transistors | tt model | ss_cold transistors | ss_cold model | ff_hot transistors | ff_hot model |
|---|---|---|---|---|---|---|
| 0 | 1.8126 | 1.8175 | 1.4902 | 1.4938 | 2.2490 | 2.2560 |
| 1 | 1.7020 | 1.7065 | 1.3977 | 1.4009 | 2.1151 | 2.1212 |
| 2 | 1.6066 | 1.6107 | 1.3177 | 1.3205 | 1.9993 | 2.0048 |
| 3 | 1.5217 | 1.5254 | 1.2465 | 1.2491 | 1.8958 | 1.9011 |
| 4 | 1.4411 | 1.4444 | 1.1794 | 1.1818 | 1.7972 | 1.8019 |
| 5 | 1.3718 | 1.3747 | 1.1214 | 1.1238 | 1.7127 | 1.7168 |
| 6 | 1.3104 | 1.3131 | 1.0701 | 1.0724 | 1.6381 | 1.6416 |
| 7 | 1.2541 | 1.2568 | 1.0236 | 1.0255 | 1.5695 | 1.5729 |
| 8 | 1.1990 | 1.2017 | 0.9783 | 0.9800 | 1.5014 | 1.5049 |
| 9 | 1.1508 | 1.1530 | 0.9379 | 0.9397 | 1.4421 | 1.4451 |
| 10 | 1.1071 | 1.1092 | 0.9016 | 0.9033 | 1.3886 | 1.3913 |
| 11 | 1.0664 | 1.0687 | 0.8684 | 0.8699 | 1.3386 | 1.3416 |
| 12 | 1.0283 | 1.0301 | 0.8365 | 0.8380 | 1.2915 | 1.2940 |
| 13 | 0.9929 | 0.9948 | 0.8074 | 0.8088 | 1.2480 | 1.2504 |
| 14 | 0.9609 | 0.9626 | 0.7809 | 0.7822 | 1.2085 | 1.2108 |
| 15 | 0.9310 | 0.9325 | 0.7559 | 0.7574 | 1.1717 | 1.1738 |
<!-- END trim table -->

![f0 against trim code](trim.png)

At every corner of the specification and at the six crossings in doc/crossings.md, the chosen code lies between 1 and 14, so one code of margin remains at each end.
The span f0(0)/f0(15) is 1.92 to 1.97, against 1.5 needed for plus and minus 20 %.
The code is chosen at the operating supply and temperature. A code chosen at 27 C and then held is not covered by the f0 row, and on slow devices at 85 C and 1.62 V it leaves f0 more than 5 % low.

## Model

The Python model in model/ describes one section by its nodal equations: R1, R2, the shunt at X, C1 and C2 at the trim code with their series resistance, the capacitance of each port, the amplifier as gm, Ro, Cx and the capacitance from X to Vo and at Vo, the followers by their input impedance Rp + j w L and current gain with one pole, and the 200 kOhm and 0.5 pF source.
Its parameters come from block benches at the same corner, run by `model/bench.py` through the configured netlist (so the drawn cells are simulated as extracted), which also runs bench/ac.sp on the whole circuit and compares f0 at the trim code that the circuit chose.
The pole at Vo is Ro against C2 and the node's own capacitance, about 58 to 87 MHz.

<!-- BEGIN parameter table -->
Generated by scripts/datasheet_tables.py from records/model (make model_records).

| Parameter | tt | ss_cold | ff_hot |
|---|---|---|---|
| trim code | 6 | 2 | 11 |
| beta | 0.9881 | 0.9927 | 0.9844 |
| Ro (Ohm) | 163.1 | 154.3 | 170.3 |
| gm of M1 (mS) | 6.060 | 6.433 | 5.780 |
| Cx of M1 (fF) | 401.9 | 410.1 | 397.3 |
| Cgd of M1 (fF) | 38.8 | 37.7 | 39.9 |
| C at Vo, amplifier (fF) | 391.2 | 405.9 | 377.9 |
| pole at Vo with C2 (MHz) | 68.0 | 78.6 | 60.0 |
| R1 (kOhm) | 9.013 | 9.912 | 7.994 |
| R2 (kOhm) | 8.702 | 9.571 | 7.718 |
| C1 at the code (pF) | 13.312 | 11.814 | 14.779 |
| C2 at the code (pF) | 13.651 | 12.331 | 15.002 |
| network C at X (fF) | 92.5 | 119.8 | 52.1 |
| follower input resistance (Ohm) | 17.65 | 38.89 | 19.72 |
| follower current gain | 0.9932 | 0.9894 | 0.9936 |
| model noise of Iap1 (pA/rtHz) | 11.68 | 10.03 | 13.36 |
| model noise of Iap2 (pA/rtHz) | 11.69 | 10.04 | 13.26 |
<!-- END parameter table -->

The error terms compensate each other by design: R2, C2 and the shunt are sized for the measured beta, Ro, Rp and Cx.
The table takes out one term at a time at each corner's chosen code, with the rest as extracted, and shows what that term contributes to the ripple, the split and f0.
In the split, the amplifier's Ro and the series resistance of C1, which is set against it, each move the split by about 1 deg in opposite directions. In the ripple and in f0 the matching shunt carries the largest share.

<!-- BEGIN term table -->
Generated by scripts/datasheet_tables.py from records/model (make model_records).

| Corner | Taken out | Ripple Iap1 (dB) | Ripple Iap2 (dB) | Split (deg) | f0 shift (%) |
|---|---|---|---|---|---|
| tt | none (full model) | -0.0276 | 0.0504 | 0.7211 | 0.000 |
| tt | amplifier Ro and capacitances | -0.0639 | 0.3470 | 0.8158 | 1.440 |
| tt | amplifier capacitances | 0.2335 | 0.3139 | 0.6784 | 1.684 |
| tt | follower input impedance | -0.0192 | 0.0692 | 0.7220 | 0.670 |
| tt | follower gain and pole | -0.0269 | 0.0550 | 0.7211 | 0.995 |
| tt | source | -0.0849 | -0.0213 | 0.7211 | -0.317 |
| tt | matching shunt | -0.4351 | -0.3663 | 0.7211 | -2.474 |
| tt | C1 and C2 series resistance | 0.1744 | 0.1324 | 1.8478 | -0.549 |
| tt | network port capacitances | 0.0165 | 0.0971 | 0.7044 | 0.362 |
| tt | g2 line (M2's gate held) | -0.0197 | -0.2522 | -0.4583 | -0.224 |
| tt | source feed at X | 0.0370 | 0.1072 | 0.7211 | 0.366 |
| ss_cold | none (full model) | -0.2271 | 0.1432 | 1.1271 | 0.000 |
| ss_cold | amplifier Ro and capacitances | -0.1944 | 0.4380 | 1.5476 | 1.578 |
| ss_cold | amplifier capacitances | 0.0588 | 0.4402 | 1.1111 | 1.898 |
| ss_cold | follower input impedance | -0.1483 | 0.2245 | 1.1273 | 1.049 |
| ss_cold | follower gain and pole | -0.2202 | 0.1502 | 1.1271 | 1.055 |
| ss_cold | source | -0.2937 | 0.0768 | 1.1271 | -0.324 |
| ss_cold | matching shunt | -0.6500 | -0.2797 | 1.1271 | -2.537 |
| ss_cold | C1 and C2 series resistance | -0.0350 | 0.2210 | 2.2330 | -0.540 |
| ss_cold | network port capacitances | -0.1735 | 0.2114 | 1.1256 | 0.520 |
| ss_cold | g2 line (M2's gate held) | -0.2187 | -0.1476 | 0.7032 | -0.307 |
| ss_cold | source feed at X | -0.1626 | 0.2078 | 1.1271 | 0.411 |
| ff_hot | none (full model) | 0.0978 | -0.0888 | 0.4143 | 0.000 |
| ff_hot | amplifier Ro and capacitances | -0.0204 | 0.2462 | -0.6771 | 1.309 |
| ff_hot | amplifier capacitances | 0.3254 | 0.1578 | -0.3869 | 1.513 |
| ff_hot | follower input impedance | 0.1166 | -0.0628 | 0.4122 | 0.874 |
| ff_hot | follower gain and pole | 0.1050 | -0.0816 | 0.4143 | 1.083 |
| ff_hot | source | 0.0467 | -0.1425 | 0.4143 | -0.251 |
| ff_hot | matching shunt | -0.3073 | -0.4939 | 0.4143 | -2.409 |
| ff_hot | C1 and C2 series resistance | 0.2899 | 0.0143 | 1.5073 | -0.551 |
| ff_hot | network port capacitances | 0.1071 | -0.0754 | 0.4085 | 0.203 |
| ff_hot | g2 line (M2's gate held) | 0.0968 | -0.3885 | -1.1596 | -0.154 |
| ff_hot | source feed at X | 0.1493 | -0.0373 | 0.4143 | 0.327 |
<!-- END term table -->

The noise figures of the model add, as uncorrelated powers, the thermal noise of the source, the shunt, R1 and R2, the amplifier's short-circuit noise at Vo, the g2 line's noise through M2, the feed and xq lines' noise at X, and each follower's own output noise current and input noise voltage, the latter driven through the section's impedances.
At the noise bench's code 7 the model bench gives 11.76 and 11.94 pA/rtHz at tt against the noise bench's 11.37 and 11.25, and lies 0.3 to 0.5 dB above the transistors at every corner (`make model_records` on commit fb04e81); the rest is not traced.

The model carries the g2 line as a node with the bias block's admittance and noise, because M2's gate follows Vo by 1.3 to 2 % near f0 through its gate capacitance and Ro rises with frequency (doc/failures.md gives the trace). Its nominal mismatch is 0.0036, -0.0810 and 0.0699 dB at tt, ss_cold and ff_hot against the ac response of the transistors at the same code, 0.0058, -0.0702 and 0.0697 dB, and its Iap2 ripple 0.050, 0.143 and -0.089 dB against 0.030, 0.111 and -0.101 dB (the model bench, which prints both, in `make model_records` on commit fb04e81).

The model's tests (tests/test_model.py) check the exact all-pass with ideal parts at the designed f0, and that a factor of 2 in R1 or a swapped sign in the amplifier or a follower is caught.
A planted fault, the wire estimate on X typed as 4p instead of 40f in the top level (tests/faults/x_wire_estimate.patch), is seen by the whole circuit and by no block bench: the trim search still reaches 1.32 MHz, at code 3 instead of 6 at tt, and the model then lies 13.6 to 16.3 % above the circuit, so model_f0 fails (the faults check of the same run).

## Mismatch and yield

The transistor figure is 30 fixed-seed samples of the whole circuit at tt (the match bench), with the kit's mismatch models: mean plus and minus 3 sigma within -0.066 and 0.095 dB, so a mean of 0.015 dB and a sigma of about 0.027 dB.

The model takes the spread of each parameter from 30 copies of each block bench in one run with the kit's mismatch switched on (fixed seeds): beta and Ro of the amplifier, R1, R2, C1 and C2 at the chosen code, and the gain and input resistance of each follower.
It then draws 2,000 sections from independent normal spreads (seed 2024) and evaluates the output mismatch at the nominal f0.

| Estimate | Samples | Mean (dB) | Sigma (dB) | Within 0.3 dB |
|---|---|---|---|---|
| transistors, match bench | 30 | 0.015 | 0.027 | every sample |
| model, independent draws | 2,000 | 0.004 | 0.029 | 100 % |
| model, block copies joined index by index | 30 | -0.000 | 0.028 | every sample |

The model's sigma now matches the transistors'.
The model's mean is its nominal mismatch at code 6, 0.004 dB, where the 30 transistor samples at code 7 average 0.015 dB.
The model's yield of the mismatch row is 100 % of 2,000 draws (model_yield, a stretch row, at least 99.73 %), from the model bench at tt in the sign-off run of the performance table; the figures of this section's table are from records/model/yield.csv.
The model bench runs the yield at tt only, where the specification gives the mismatch row, and skips it at ss_cold and ff_hot.

### Gradient between C1 and C2

The kit's mismatch models carry no gradient, and C1 and C2 are two common-centroid arrays some 300 um apart, so a linear capacitance gradient across the macro changes their ratio by the gradient times the distance between their centroids.
model/gradient.py reads the MIM units from build/gds/network.gds, labels them with the core maps of layout/network.tcl and takes the area-weighted centroid of the units that each capacitor uses at the trim code.
At the nominal code 7, C1's centroid lies at (124.3, 61.8) um and C2's at (441.3, 59.8) um, 316.95 um apart (316.83 um at code 6).

A gradient of 0.1 % per 100 um along that line, which is the worst direction, changes C1/C2 by 0.317 %.
In the section model at tt this moves the mismatch row by 0.013 dB and the split row by 0.074 deg, and no point of the split between 100 kHz and 2.64 MHz moves by more than 0.091 deg.
That section is the tt row of records/model/parameters.csv (code 6) with C1 and C2 scaled to code 7 by their MIM area.
The row holds no shunt, no series resistance of C1 and C2, no follower inductance and no g2 line (its nominal mismatch reads 0.20 dB where the model bench now reads 0.004 dB, and only the change under the gradient is used), so the same gradient was also applied to a section of ideal parts with the same R1, beta and f0, which gives 0.014 dB and 0.091 deg.
We take 0.014 dB and 0.091 deg as the bound (`make gradient` on commit fb04e81, records/model/gradient.csv). Added to the transistor figures above, it gives at most 0.109 dB of mismatch and 1.27 deg of split, against limits of 0.3 dB and 3 deg.

Inside one array the gradient cancels to first order.
The centroids of bits 1 to 3 lie exactly at the centre of the core, and the units in use at code 7 have theirs within 1.8 um (C1) and 2.6 um (C2) of it, because bit 0 sits 14.7 um off centre and the fixed strip has no partner.
For a capacitance that is linear in position this residue is already part of the centroid distance above.
If the capacitance went instead as 1/(1 + g r), as a thickness gradient would give, each array would gain a second-order term of 0.22 ppm (C1) and 0.24 ppm (C2) in its worst direction.
The ratio's own second-order term, g^2 d^2 / 2 with the gradient's zero midway between the arrays, is about 5 ppm.

The figures are from `make gradient` on the layout of commit cc29f70 and are written to records/model/gradient.csv.
tests/test_model.py checks that a zero gradient leaves both rows unchanged and that twice the gradient gives twice the ratio error.

## Power

Active power at tt is 1.92 mW with a 10 uA peak input (limit 2.2 mW), 1.56 mW at ss_cold and 2.25 mW at ff_hot, where no row applies.
The input signal draws a supply current at f0, because M1's current follows X: 336 uA peak at tt, 345 uA at ss_cold and 318 uA at ff_hot for the 10 uA peak input (idd_f0_ua of the power bench), coherent with the excitation.
In power-down, with clk stopped, the supply current is 0.0024 uA at tt and 27 C (limit 1 uA), 0.0013 uA at ss_cold and 0.15 uA at ff_hot.
The tt figures are from the sign-off run of the table above. The others are from `signoff sim signoff/impart_shift.toml power` and `pd` at ss_cold and ff_hot on the circuit of commit 7723b73, where no row judges them.

## Supply rejection

The specification gives no supply rejection, so the project holds its own stretch rows, psrr_ap1 and psrr_ap2, at 3 uA of output per volt of supply ripple at 1.32 MHz, where an excitation driver on the same supply puts its ripple.
The psrr bench applies 1 V ac to vdd at the trim code that the ac bench chooses, with the input's ac off and its source impedance in place.

<!-- BEGIN psrr table -->
Generated by scripts/datasheet_tables.py from the psrr bench's logs of the signoff run of .ci/run on a clean clone of commit fb04e81.

| Corner | Ripple frequency | Iap1 (uA/V) | Iap2 (uA/V) |
|---|---|---|---|
| tt | 100 kHz | 22.74 | 22.44 |
| tt | 1.32 MHz | 11.75 | 11.81 |
| tt | 5 MHz | 17.28 | 38.10 |
| ss_cold | 100 kHz | 37.48 | 31.05 |
| ss_cold | 1.32 MHz | 17.40 | 20.23 |
| ss_cold | 5 MHz | 14.05 | 50.04 |
| ff_hot | 100 kHz | 22.00 | 21.62 |
| ff_hot | 1.32 MHz | 12.00 | 11.56 |
| ff_hot | 5 MHz | 16.47 | 41.86 |
<!-- END psrr table -->

At 100 kHz the pbias line, which does not follow vdd, carries most of the ripple into the followers' output sources. At 1.32 MHz the followers' output sources dominate at tt and ff_hot, and the g2 line at ss_cold, where its replica's pull-up has less than 0.1 V. The drawn follower and bias block add the capacitance of their bias and filter lines to the supplies, which raised the figures at tt from 4.3 and 6.1 uA/V on the schematics to 11.6 uA/V on both outputs (doc/failures.md).

## Distortion

THD at 10 uA peak, the specification's stretch row, is met on Iap1 at every corner and on Iap2 at tt and ff_hot, and missed on Iap2 at ss_cold.
The second harmonic dominates. It is made at Vo, where M2 carries the network's load current over a gm that swings with M1's current, and C2 doubles it in Iap2; the followers add none (`make dr_runs` on commit fb04e81, bench thd_split, and doc/failures.md).
The model computes the harmonics from the amplifier's large-signal characteristic (a 51 by 51 grid of its Vo current against X and Vo from the amplifier block bench) through the linear section, and is then shifted by a fixed offset at each corner to meet the transistor THD at 10 uA.

<!-- BEGIN thd table -->
Generated by scripts/datasheet_tables.py from records/model (make model_records).

| Corner | Iap1 transistors | Iap1 model | Iap2 transistors | Iap2 model |
|---|---|---|---|---|
| tt | -48.53 | -55.25 | -42.34 | -48.47 |
| ss_cold | -46.76 | -59.14 | -38.21 | -50.44 |
| ff_hot | -49.91 | -52.52 | -45.92 | -47.82 |
<!-- END thd table -->

The model's THD lies 0.4 to 4.2 dB below the transistors'. Its amplifier bench biases M1 at 18 uA a finger at every corner, while M1 carries some 15 uA a finger at ss_cold in circuit, where the gap is largest.
By the anchored model, both outputs meet -40 dB at every corner up to 7 uA peak (records/model/thd_amplitude.csv).

![THD against input amplitude](thd.png)

## Limits of use

- The outputs are valid only once ready is high.
- The source must return to vss at DC, because the macro feeds X the current that the source's 200 kOhm draws.
- The ripple depends on the source resistance, because the network is corrected for 200 kOhm. The model gives the table below at each corner's chosen code, with 0.5 pF in parallel. The split does not depend on the source, because both outputs scale with the voltage at X.
- From the model, the ripple row holds for a source of 100 kOhm to 1 MOhm at tt and at ff_hot, where 100 kOhm takes Iap1 to 0.38 dB and 1 MOhm takes Iap2 to -0.33 dB. At ss_cold it fails for Iap1 with a source of 500 kOhm or more: the model gives -0.45 dB at 500 kOhm, within its error of the 0.5 dB limit, and -0.52 dB at 1 MOhm. A 50 kOhm source takes the ripple to about 1.0 dB and shifts f0 by 5 to 6.3 % at every corner. At 200 kOhm the model's ripple lies up to 0.22 dB from the transistors' (ac bench), so these ranges are estimates.

<!-- BEGIN source table -->
Generated by scripts/datasheet_tables.py from records/model (make model_records).

| Corner | Code | Source (kOhm) | Ripple Iap1 (dB) | Ripple Iap2 (dB) | Split (deg) | f0 shift (%) |
|---|---|---|---|---|---|---|
| tt | 6 | 50 | 0.9000 | 0.9688 | 0.7211 | 5.777 |
| tt | 6 | 100 | 0.2997 | 0.3685 | 0.7211 | 1.967 |
| tt | 6 | 200 | -0.0276 | 0.0504 | 0.7211 | 0.000 |
| tt | 6 | 300 | -0.1312 | -0.0624 | 0.7211 | -0.666 |
| tt | 6 | 500 | -0.2206 | -0.1518 | 0.7211 | -1.202 |
| tt | 6 | 700 | -0.2592 | -0.1904 | 0.7211 | -1.432 |
| tt | 6 | 1000 | -0.2884 | -0.2196 | 0.7211 | -1.606 |
| ss_cold | 2 | 50 | 0.7723 | 1.1427 | 1.1271 | 6.321 |
| ss_cold | 2 | 100 | 0.1224 | 0.4927 | 1.1271 | 2.156 |
| ss_cold | 2 | 200 | -0.2271 | 0.1432 | 1.1271 | 0.000 |
| ss_cold | 2 | 300 | -0.3476 | 0.0228 | 1.1271 | -0.730 |
| ss_cold | 2 | 500 | -0.4454 | -0.0831 | 1.1271 | -1.319 |
| ss_cold | 2 | 700 | -0.4878 | -0.1176 | 1.1271 | -1.573 |
| ss_cold | 2 | 1000 | -0.5197 | -0.1494 | 1.1271 | -1.763 |
| ff_hot | 11 | 50 | 0.9244 | 0.7379 | 0.4143 | 5.140 |
| ff_hot | 11 | 100 | 0.3843 | 0.2014 | 0.4143 | 1.747 |
| ff_hot | 11 | 200 | 0.0978 | -0.0888 | 0.4143 | 0.000 |
| ff_hot | 11 | 300 | -0.0105 | -0.1870 | 0.4143 | -0.590 |
| ff_hot | 11 | 500 | -0.0800 | -0.2665 | 0.4143 | -1.065 |
| ff_hot | 11 | 700 | -0.1144 | -0.3009 | 0.4143 | -1.270 |
| ff_hot | 11 | 1000 | -0.1402 | -0.3268 | 0.4143 | -1.423 |
<!-- END source table -->

- Output noise is 10.0 to 12.5 pA/rtHz at 1.32 MHz, above the 8 pA/rtHz stretch row, THD at 10 uA reaches -38.2 dB on Iap2 at ss_cold, and supply ripple at f0 reaches the outputs at 11.3 to 19.9 uA/V, above the project's aim of 3 uA/V (see signoff/pending and doc/failures.md).
- R2 carries 3.9 to 8.1 uA of DC, since Vo sits 38 to 62 mV under cf1, so Iap1's bias is that much below Iap2's (`make dr_runs` on commit fb04e81).

## Sequencer

The sequencer (rtl/sequencer.sv) goes through the OpenROAD flow on sky130hd (flow/sequencer, bench/logic/flow_sequencer.py) in a fixed 50 by 50 um die with fixed pins, because the macro's top layout wires to them by their coordinates.
`make` runs the flow and keeps its routed GDS, netlist (with every buffer that the flow inserts) and parasitics in build/sequencer/, and scripts/sequencer_spice.py types the routed netlist out at transistor level, with each net's capacitance from the flow's parasitics, for the whole-circuit benches and the macro's LVS schematic.
The GDS that the macro places and the netlist that the benches simulate therefore come from one run, which the macro's LVS confirms.
Hold repair uses plain buffers, because the flow platform's GDS copies of the delay cells differ from the kit's, and the flow maps for area with plain gates and a clock tree of clkbuf_1, which keeps the transistor-level benches that clock the sequencer within the CI budget (doc/failures.md).
A self-checking testbench (bench/logic/tb_sequencer.sv) runs the RTL and the routed netlist against a reference model through 400 fixed-seed random sequences (54,612 checks each), and a reset test (bench/logic/tb_reset.sv) checks that no output is unknown after reset in 24 cases; the sequencer bench runs its own flow for that, since benches share no results.
The same bench checks the macro's view for digital simulation (rtl/impart_shift.sv, bench/logic/tb_view.sv): its ports and their directions equal the LEF's pins, and ready rises within one clock period of the wake bench's ready_us (2.597 us at tt).
In the CI run of commit fb04e81 the routed sequencer holds 58 cells (537 transistors) in its 50 by 50 um die, with setup slack 47.3 ns at the slow corner, hold slack 0.23 ns at the fast corner and no routing violation; the order logic's parameter, off here, costs one cell of hierarchy against the 57 of the earlier RTL. The equalizer's sequencer holds 88 cells (787 transistors) in a 50 by 60 um die, with 46.5 ns of setup slack and 0.24 ns of hold slack.
The flow times both corners with the flow's one nominal RC extraction.
A planted logic fault (tests/faults/sequencer_hold_late.patch) releases hold one cycle late and fails the sequencer bench.

## Whole macro

signoff/macro.toml judges the macro as drawn: DRC in KLayout's deck and Magic's full rules, LVS with the sequencer's standard cells inside, the LEF against the layout, and the locked row macro_split on the extracted macro.
Its LVS schematic is typed out by scripts/macro_schematic.py from the leaf schematics, the routed sequencer and the two upper levels, without the upper levels' wire estimates, which no layout can match; signoff/impart_shift.toml keeps those estimates and the X wire-estimate fault.
The bench (bench/macro.sp) simulates the extracted macro with parallel fingers merged (build/merged/impart_shift.spice, 545 MOS devices for 1,570 fingers in the CI run of commit fb04e81): it wakes the macro from power-down through its own sequencer on a 20 MHz clock with 2 ns edges, feeds the 10 uA reference 200 ns after wake, and measures over the two periods of the 10 uA peak input that follow READY, at the nominal code (t3 to t0 = 0111, not the corner's chosen code, so the phases move with the corner).
The settling time counts from the wake rise against the window after READY, in steps of a twentieth of a period.

<!-- BEGIN macro table -->
Generated by scripts/datasheet_tables.py from the macro bench's logs of the signoff run of .ci/run on a clean clone of commit fb04e81.

| Figure | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| Iap1 against Iap2, less 180 deg (macro_split, -3 to 3) | deg | 0.102 | 0.353 | -0.381 |
| gain of Iap1 | dB | -0.859 | -0.926 | -0.865 |
| gain of Iap2 | dB | -0.912 | -0.958 | -0.922 |
| phase of Iap1 | deg | 87.16 | 75.72 | 99.89 |
| phase of Iap2 | deg | -92.94 | -104.64 | -79.73 |
| READY after the wake rise | us | 2.599 | 2.599 | 2.597 |
| both outputs settled after the wake rise | us | 2.462 | 2.424 | 2.462 |
<!-- END macro table -->

These are the only figures of this datasheet that come from the fully extracted macro; every other transistor figure comes from signoff/impart_shift.toml, with the four cells extracted, the routed sequencer's netlist and estimated wiring between the blocks.
The planted fault of the macro swaps its two output pins between the gaps beside the bias block (tests/faults/macro_outputs_swapped.patch), and LVS fails on it.

## Layout

![impart_shift, drawn](macro_layout.png)

![Drawn core: network (left) and amplifier (right)](core_layout.png)

| follower_core | bias |
|---|---|
| ![follower_core](follower_layout.png) | ![bias](bias_layout.png) |

| Cell | Size | Area | Configuration |
|---|---|---|---|
| network | 536.8 x 126.8 um | 68,081 um2 | signoff/network.toml |
| amp | 60.7 x 10.5 um | 635 um2 | signoff/amp.toml |
| follower_core | 165.6 x 161.0 um | 26,667 um2 | signoff/follower.toml |
| bias | 104.4 x 384.8 um | 40,175 um2 | signoff/bias.toml |
| impart_shift (macro) | 556.8 x 589.6 um | 328,310 um2 | signoff/macro.toml |

Every cell is DRC clean in KLayout's deck and Magic's full rules and matches its schematic in LVS, in its own configuration, and so is the macro with all of them and the sequencer placed.
The macro's top layout (layout/impart_shift.tcl) wires the cells with straight segments listed in the script: one channel under the network carries a track a net on met4 with met3 risers, and X, Vo, cf1, cf2 and xq come down from the network's inside on met5 at points where every metal between is clear.
X, cf1 and cf2 cross the channel on one row between two vss shields, the sequencer's clock stays in the bottom-left corner some 350 um from them, and the supplies run as two 6 um met4 straps next to the cells' top edges, fed from the left edge (the macro draws about 1.1 mA, with 0.34 mA peak of signal at 1.32 MHz).
The outputs' paths are mirror images about the middle of cf1 and cf2.
X's feed riser from the bias block crosses both straps on met3, an overlap of about 2.4 um2 each, and Vo's met4 track crosses the network's vdd riser once, about 0.2 um2.

Magic's antenna check (`make antenna`, run by `make check`) reports no violation on the macro in the CI run of commit fb04e81.
The first check found four gates over the kit's ratio, all on lines that reach small gates on long metal before their driver joins: holdb at the delay pfet in each follower (metal3) and en and eni at the enable inverters of the bias block (metal2 and metal3).
holdb now hops through met4 beside the gate, and each of the three enable gates has a diffusion tie on its own met1, which the check counts as a discharge path; the ties are not devices in the extraction, and each adds about 1 fF of junction to its line.
The current sources of the follower are unit fingers with dummies at both ends, and its cascode and its three output switches (pin, dump and on-chip load) sit in isolated p-wells over deep n-well. In impart_shift the on-chip switch's output is joined to the pin, so the LEF's antenna diffusion area of iap1 and iap2 is twice that of the earlier cell.
In the bias block the pw mirror (with the g2, feed and xq sources), its cascodes and the nw mirror are interdigitated unit fingers in common centroid with dummies at every row end, the reference diode XMN0 stands beside its one-finger copy XMN1 between dummies, and the g2 replica's M2 fingers sit in their own p-well over deep n-well as M2 does in the amplifier.
The areas are those printed by the CI run named in the performance table.

## Second-order equalizer (impart_shift_eq)

impart_shift_eq cascades two sections of the same drawn cells: its outputs are ieq2 = H^2 iin and ieq1 = -H^2 iin, so ieq2 lags the input by 4 atan(f/f0), passes -180 deg at f0 and keeps a flat magnitude (Mohan and Chaturvedi, "Current-mode active-C phase equalizers operated at low voltage", the cascade of first-order sections).
With order low it is the first-order shifter on iap1 and iap2, with the second section, the drive and the second reference copy off; with order high iap1 and iap2 carry no current.
It is not drawn yet: its benches simulate the amplifier, the network, follower_core and the bias block as extracted, the inter-stage drive (circuit/drive.spice) and the reference (circuit/reference.spice) from their schematics with estimated wires, and the sequencer from its own routed flow run (build/sequencer_eq).

In order high each of S1's followers switches its output onto an on-chip copy of the bench load (W=13, L=1.6, nf=2, which sat within 6 mV of the bench load's W=10, L=1 at every corner in the drive's block runs while it was sized, not kept, and matches better) from en onwards.
An nfet mirror of out1's load sinks about 0.56 of it from X2, and an nfet mirror of out2's load, folded through a 16:15 low-voltage cascode pfet mirror with poly degeneration, sources about 0.52 of it into X2 (k1 = 0.556 and k2 = 0.520 at tt, drive_block in the run of the table below), so X2 receives 1.08 H iin and the two bias currents cancel to the mirrors' mismatch with no loop.
The unequal ratios also take out the 3.9 to 8.1 uA by which S1's outputs differ in DC (R2's current, `make dr_runs` on commit fb04e81), and both cascode gates are made from small branches of out2's path, so the drive has no bias pin and draws nothing while S1's on-chip switches are open.
X2 also holds the source copy that S2 must see: 200 kOhm of res_high_po to vss and a 14.75 um MIM square, 0.5 pF in all with both mirror outputs and the route.
The ibias pin's current enters a unit diode in the reference block, and each section's bias block takes a gated 10 uA copy of it; each section's bias block receives 9.77, 9.52 and 9.93 uA at tt, ss_cold and ff_hot from the pin's 10 uA, of which the bench's 10 MOhm shunt takes about 0.1 uA (rows eq_reference_1 and eq_reference_2 in the table below), which the order-low rows include.

The sequencer is the same RTL with ORDER_LOGIC set (rtl/sequencer_eq.sv): order has its own two-flop synchronizer, reset only by rst_n, and a mode register loaded while en is low.
While the two differ the sequencer acts as if wake were low, and then restarts the full count in the new mode; en rises one clock edge later than in impart_shift, so by the count READY follows wake by 2.60 to 2.65 us and an order change by 2.70 to 2.75 us, depending on the clock phase (eq_wake and eq_order read 2.647 and 2.747 us at tt in the run of the table below).
It decodes each follower's three switch gates from registers: in order low S1's pin switches close after hold and S2's dump switches stay closed, in order high S1's on-chip switches close from en onwards and S2's pin switches after hold, and in power-down every dump switch is closed.
Its self-checking bench (bench/logic/seq_eq_bench.py) checks all nine outputs against a reference model at every edge in both orders, with order changes during hold, after ready and shorter than a clock cycle, on the RTL and the routed netlist, and a reset test covers every output.

| Pin | Direction | Function |
|---|---|---|
| order | digital in, vdd levels | low: first order on iap1 and iap2; high: second order on ieq1 and ieq2 |
| ieq1, ieq2 | current out, into a diode-connected NMOS mirror input of the fixture's size, as iap1 and iap2 | -H^2 iin and H^2 iin on their bias in order high; no current in order low |
| the others | | as impart_shift's; ibias sits at 0.95 to 0.98 V on the reference block's unit diode (reference_block, pin_v, at the three corners) |

![Equalizer response at the three corners against the ideal second-order all-pass](eq_response.png)

The response plot is from `signoff sim signoff/equalizer.toml eq_ac` at the three corners (`make plots`), named with its commit in Sources of the figures.

<!-- BEGIN eq table -->
Generated by scripts/datasheet_tables.py from the spec/values.csv of signoff/equalizer.toml in the signoff run of .ci/run on a clean clone of commit fb04e81.

| Row | Unit | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|---|
| eq_f0_trim | % | at least -5, at most 5 | -0.7883 | -0.08235 | 1.322 | transistors, extracted blocks, drive and reference from schematics |
| eq_trim_code |  | at least 0, at most 15 (stretch) | 6 | 2 | 11 | transistors, extracted blocks, drive and reference from schematics |
| eq_ripple_1 | dB | at least -0.5, at most 0.5 | -0.05155 | -0.3214 | 0.1312 | transistors, extracted blocks, drive and reference from schematics |
| eq_ripple_2 | dB | at least -0.5, at most 0.5 | 0.0493 | -0.05749 | -0.03295 | transistors, extracted blocks, drive and reference from schematics |
| eq_phase | deg | at least -5, at most 5 | -3.312 | -3.141 | -3.812 | transistors, extracted blocks, drive and reference from schematics |
| eq_phase_fine | deg | at least -3, at most 3 (stretch) | -3.312 | -3.141 | -3.812 | transistors, extracted blocks, drive and reference from schematics |
| eq_split | deg | at least -3, at most 3 | 0.7958 | 1.272 | 0.4 | transistors, extracted blocks, drive and reference from schematics |
| eq_mismatch | dB | at least -0.3, at most 0.3 | -0.08095 (3sigma of 30 samples) and 0.1035 (3sigma of 30 samples) | - | - | transistors, extracted blocks, drive and reference from schematics |
| eq_x2_dc | uA | at least -2, at most 2 | -0.04238 | -0.843 | 0.8652 | transistors, extracted blocks, drive and reference from schematics |
| eq_power | mW | at most 4.4 | 4.04 | - | - | transistors, extracted blocks, drive and reference from schematics, routed sequencer netlist |
| eq_wake | us | at least 0, at most 3 | 2.5 | 2.462 | 2.538 | transistors, extracted blocks, drive and reference from schematics, routed sequencer netlist |
| eq_ready_after_settle | us | at least 0 | 0.1471 | 0.1869 | 0.1091 | transistors, extracted blocks, drive and reference from schematics, routed sequencer netlist |
| eq_order_change | us | at least 0, at most 3 | 2.747 | 2.749 | 2.747 | transistors, extracted blocks, drive and reference from schematics, routed sequencer netlist |
| eq_function_gain | dB | at least -2, at most 2 | -1.163 | -1.378 | -1.145 | transistors, extracted blocks, drive and reference from schematics |
| eq_thd_1 | dB | at most -40 (stretch) | -43.15 | -38.95 | -47.21 | transistors, extracted blocks, drive and reference from schematics |
| eq_thd_2 | dB | at most -40 (stretch) | -38.11 | -34.2 | -41.44 | transistors, extracted blocks, drive and reference from schematics |
| eq_noise_1 | pA/rtHz | at most 12 (stretch) | 17.27 | 15.62 | 18.49 | transistors, extracted blocks, drive and reference from schematics |
| eq_noise_2 | pA/rtHz | at most 12 (stretch) | 17.4 | 16.19 | 17.99 | transistors, extracted blocks, drive and reference from schematics |
| eq_model_f0 | % | at least -2, at most 2 | 0.1571 | 0.1567 | 0.1275 | cascade model from block benches, against transistors |
| eq_first_f0_trim | % | at least -5, at most 5 | -0.6236 | -0.07894 | 1.596 | transistors, extracted blocks, drive and reference from schematics |
| eq_first_ripple_1 | dB | at least -0.5, at most 0.5 | -0.05267 | -0.2395 | 0.06375 | transistors, extracted blocks, drive and reference from schematics |
| eq_first_ripple_2 | dB | at least -0.5, at most 0.5 | 0.03257 | 0.118 | -0.09505 | transistors, extracted blocks, drive and reference from schematics |
| eq_first_split | deg | at least -3, at most 3 | 0.7947 | 1.255 | 0.458 | transistors, extracted blocks, drive and reference from schematics |
| eq_first_power | mW | at most 2.2 | 1.932 | - | - | transistors, extracted blocks, drive and reference from schematics, routed sequencer netlist |
| eq_first_wake | us | at least 0, at most 3 | 2.5 | 2.462 | 2.538 | transistors, extracted blocks, drive and reference from schematics, routed sequencer netlist |
| eq_pd_current | uA | at least 0, at most 1 | 0.0107 | - | - | transistors, extracted blocks, drive and reference from schematics, routed sequencer netlist |
| eq_x2_dc_3sigma | uA | at least -2, at most 2 | -2.641 (3sigma of 30 samples) and 2.578 (3sigma of 30 samples) | - | - | transistors, extracted blocks, drive and reference from schematics |
| eq_sections_f0 | % | at least -1, at most 1 (stretch) | -1.424 (3sigma of 30 samples) and 2.146 (3sigma of 30 samples) | - | - | transistors, extracted blocks, drive and reference from schematics |
| eq_reference_1 | uA | at least 9.5, at most 10.5 | 9.768 | 9.521 | 9.933 | reference block alone, schematic |
| eq_reference_2 | uA | at least 9.5, at most 10.5 | 9.768 | 9.521 | 9.933 | reference block alone, schematic |
| eq_reference_off | nA | at most 10 | 0.01151 | 0.007003 | 0.239 | reference block alone, schematic |
| eq_model_yield | % | at least 99.73 (stretch) | 100 | - | - | cascade model from block benches, against transistors |
| eq_stability_1 | deg | at least 45 | 64.53 | 71.99 | 70.3 | transistors, extracted blocks, drive and reference from schematics |
| eq_stability_2 | deg | at least 45 | 74.17 | 80.56 | 71.02 | transistors, extracted blocks, drive and reference from schematics |
| eq_startup | us | at least 0, at most 5 | 1.935 | 2.125 | 1.97 | transistors, extracted blocks, drive and reference from schematics, routed sequencer netlist |
| eq_x2_conductance | uS | at most 1 | 0.2836 | 0.2525 | 0.3865 | drive block alone, schematic |
| eq_x2_capacitance | pF | at least 0.4, at most 0.6 | 0.5013 | 0.5603 | 0.4472 | drive block alone, schematic |
| eq_drive_phase | deg | at least -1, at most 1 | -0.787 | -0.8144 | -0.7918 | drive block alone, schematic |
| eq_mirror_margin | mV | at least 50 | - | 83.21 | 133.3 | drive block alone, schematic |
| eq_seq_bench |  | at most 0 | 0 | - | - | RTL and routed netlist in Icarus |
| eq_seq_reset |  | at most 0 | 0 | - | - | RTL and routed netlist in Icarus |
| eq_seq_setup | ns | at least 0 | 46.47 | - | - | routed sky130_fd_sc_hd layout (OpenROAD) |
| eq_seq_hold | ns | at least 0 | 0.2354 | - | - | routed sky130_fd_sc_hd layout (OpenROAD) |
| eq_seq_route |  | at most 0 | 0 | - | - | routed sky130_fd_sc_hd layout (OpenROAD) |
<!-- END eq table -->

The project's own rows beside the locked ones are X2's shunt conductance and capacitance with the drive in place, the drive's mean phase at 2.64 MHz, the mirrors' margin over saturation at ss_cold and ff_hot, S2's R1 current at 3 sigma, S2's f0 against S1's at 3 sigma, S2's follower phase margins in circuit, start-up with order high, the model's yield and the equalizer sequencer's logic, timing and routing.
The wake, order-change and start-up benches run the macro alone and take its settled state from an enabled equalizer in a deck of its own (bench/eq/settle.py).
The planted faults of the equalizer are the drive's pfet fold output at twice its width (tests/faults/drive_fold_full_ratio.patch, 8 to 16 uA into X2, caught by eq_x2_dc) and an order change that does not restart the count (tests/faults/sequencer_order_no_restart.patch, caught by the sequencer bench).

## Sources of the figures

- The performance table: `signoff run signoff/impart_shift.toml` of `bash .ci/run` on a clean clone, named in the table's first line.
- Whole macro: `signoff run signoff/macro.toml` of the same CI run, named in its table's first line.
- Trim, model parameters, source impedance and THD: `make model_records`, which runs the model and tran benches at the three corners and writes records/model; records/model/runs.txt names the commit.
- Gradient between C1 and C2: `make gradient`, from build/gds/network.gds and records/model/parameters.csv.
- Plots: `make plots` for the response, split and wake plots, and the same records for trim and THD; `make pictures` for the layout.
- `make model_records`, `make plots`, `make dr_runs` and `make crossings` were run on commit fb04e81, whose circuits and benches are those of the CI run; the equalizer's response plot is from its eq_ac runs at the three corners in `make plots`.
