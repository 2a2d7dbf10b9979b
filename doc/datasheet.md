# impart-shift datasheet

impart-shift is a current-mode quadrature phase shifter for an inductive position sensor, a hard macro on sky130A.
The excitation current enters pin iin and leaves as two opposite first-order all-pass copies, Iap1 (inverting) and Iap2 (non-inverting).
Iap2 lags the input by 90 degrees at f0 = 1.32 MHz, and both outputs keep the same magnitude over the band.
The all-pass is the current-mode section on a two-NMOS inverting amplifier of Yuce et al., "Realization of first-order current-mode filters with low number of MOS transistors" (section 2), with R2 = beta R1 and C1 = beta C2.
Regulated-cascode current followers deliver both outputs, a 4-bit MIM bank in C1 and C2 trims f0, and a wake-up sequencer on sky130_fd_sc_hd enables the bias, holds the outputs and raises READY on a fixed count.

The amplifier pair and the R1, R2, C1, C2 network with its trim banks are drawn in Magic and extracted.
Every transistor figure below comes from the whole circuit with that extracted core in place; the followers, the bias block and the sequencer are simulated from their schematics with estimated junctions and wire loads.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for the analog blocks and the sequencer |
| iin | current in | near one M1 gate-source voltage | excitation current, from 200 kOhm in parallel with 0.5 pF returning to vss |
| iap1, iap2 | current out | into a diode-connected NMOS mirror input | 80 to 106 uA of bias over the corners plus the all-pass signal, sourced by the macro |
| ibias | current in | about 0.86 V | 10 uA reference, sunk by the macro, valid no later than 200 ns after the wake rise |
| t0 to t3 | digital in | static, vdd levels | binary trim code of the C1 and C2 banks (t3 is the MSB); a higher code lowers f0 |
| clk | digital in | 20 MHz | sequencer clock; it may stop in power-down |
| rst_n | digital in | active low | asynchronous reset of the sequencer |
| wake | digital in | asynchronous | high requests operation, low is power-down |
| ready | digital out | vdd levels | high once both outputs have settled |

## Operation

A rising wake passes a two-flop synchronizer and raises en, which starts the bias block.
The sequencer releases hold 30 clock cycles after en and raises ready 50 cycles after en, so READY follows the wake rise by 2.55 to 2.65 us, depending on the clock phase.
While hold is high each follower's output goes to an internal dump load, and switches bypass the filter resistors of the followers' bias lines so that the lines settle within the hold time.
wake low or rst_n low clears the sequencer at once, without a clock edge, and the macro returns to power-down.

The outputs are valid only once ready is high.
At hold release each output steps from its dump load to its pin, with a transient before ready rises (iap1 peaks at 202 uA at tt against a settled peak of 105 uA).
Both outputs are within 0.5 dB and 3 degrees of settled 2.39 us after the wake rise at every corner, 0.21 us before ready.

![Wake-up at tt: input, both outputs and ready](wake.png)

The wake plot is from `signoff sim signoff/impart_shift.toml wake --corner tt` (`make plots`), the bench whose figures are in the table below.

## Performance

Each row holds at every corner of the specification: tt (1.8 V, 27 C), ss_cold (ss devices, 1.62 V, -40 C, high R and C) and ff_hot (ff devices, 1.98 V, 85 C, low R and C).
The mismatch entry is the mean less and plus 3 sigma of 30 fixed-seed samples at tt.
A dash marks a row that the specification gives at typical only, or a figure that the bench prints once for all corners.
Rows marked stretch gate nothing, and the missed ones stand in signoff/pending.

<!-- BEGIN corner table -->
<!-- END corner table -->

The f0 and response rows come from the ac bench's trim search at each corner: it tries all 16 codes and keeps the one nearest to 1.32 MHz.
The transient rows (function_tt, function_split, function_gain, thd) use the nominal code 7 at every corner.

![Magnitude and phase of both outputs at the chosen codes](response.png)

![Split error against frequency](split.png)

Both plots are from `signoff sim signoff/impart_shift.toml ac --corner C` at the three corners (`make plots`).
Both outputs sit 0.65 to 0.92 dB below the input over the sweep, the loss that function_gain reports.
Above 2.64 MHz the split error grows to about 3.6 degrees at 10 MHz at ff_hot, outside the specified band.

## Crossings

Beyond the three corners, the ac and stability benches and each block's bench ran once at six crossings of the specification's ranges (slow devices at 85 C with high and with low R and C, slow devices at -40 C with low R and C, fast devices at -40 C with low and with high R and C, and fast devices at 85 C with 1.62 V), all with the extracted core.
Every ac and stability row holds there: f0 within 1.85 % at codes 1 to 14, ripple within 0.20 dB, split within 1.14 deg, and phase margins of at least 50.6 deg on cf1 and 74.8 deg on cf2.
The figures are in doc/crossings.md (`make crossings`).

## Trim

The trim code adds binary-weighted units to C1 and C2 together, from 0 (highest f0) to 15.
The table gives f0 at every code from the model bench's own whole-circuit ac run (transistors) and from the model.
Over codes 0 to 15 the model lies within -0.02 to +0.47 % of the transistors.

<!-- BEGIN trim table -->
<!-- END trim table -->

![f0 against trim code](trim.png)

At every corner of the specification and at the six crossings in doc/crossings.md, the chosen code lies between 1 and 14, so one code of margin remains at each end.
The span f0(0)/f0(15) is 1.94 to 1.98, against 1.5 needed for plus and minus 20 %.

## Model

The Python model in model/ describes one section by its nodal equations: R1, R2, the shunt at X, C1 and C2 at the trim code with their series resistance, the capacitance of each port, the amplifier as gm, Ro, Cx and the capacitance from X to Vo and at Vo, the followers by their input impedance Rp + j w L and current gain with one pole, and the 200 kOhm and 0.5 pF source.
Its parameters come from block benches at the same corner, run by `model/bench.py` through the configured netlist (so the drawn cells are simulated as extracted), which also runs bench/ac.sp on the whole circuit and compares f0 at the trim code that the circuit chose.
The pole at Vo is Ro against C2 and the node's own capacitance, about 57 to 87 MHz.

<!-- BEGIN parameter table -->
<!-- END parameter table -->

The error terms compensate each other by design: R2, C2 and the shunt are sized for the measured beta, Ro, Rp and Cx.
The table takes out one term at a time at each corner's chosen code, with the rest as extracted, and shows what that term contributes to the ripple, the split and f0.
The matching shunt and the series resistance of C1 carry the largest shares, and the amplifier's Ro, against which the C1 series resistor is set, the largest in the split.

<!-- BEGIN term table -->
<!-- END term table -->

The noise figures of the model add the thermal noise of the source, the shunt, R1 and R2, the amplifier's short-circuit noise at Vo and each follower's own output noise (with the bias block) as uncorrelated powers.
They fall 2 to 3.5 pA/rtHz below the .noise figures of the whole circuit. We have not traced the difference further; note that the followers' block bench sees a fixed 12 kOhm and 10 pF at its input in place of the network.

The model's tests (tests/test_model.py) check the exact all-pass with ideal parts at the designed f0, and that a factor of 2 in R1 or a swapped sign in the amplifier or a follower is caught.
A planted fault, the wire estimate on X typed as 4p instead of 40f in the top level (tests/faults/x_wire_estimate.patch), is seen by the whole circuit and by no block bench: the trim search still reaches 1.32 MHz, at code 3 instead of 6, and the model then lies 17 % above the circuit, so model_f0 fails.

## Mismatch and yield

The transistor figure is 30 fixed-seed samples of the whole circuit at tt (the match bench), with the kit's mismatch models: mean plus and minus 3 sigma within -0.069 and 0.071 dB, so a sigma of about 0.023 dB.

The model takes the spread of each parameter from 30 copies of each block bench in one run with the kit's mismatch switched on (fixed seeds): beta and Ro of the amplifier, R1, R2, C1 and C2 at the chosen code, and the gain and input resistance of each follower.
It then draws 2,000 sections from independent normal spreads (seed 2024) and evaluates the output mismatch at the nominal f0.

| Estimate | Samples | Mean (dB) | Sigma (dB) | Within 0.3 dB |
|---|---|---|---|---|
| transistors, match bench | 30 | 0.001 | 0.023 | every sample |
| model, independent draws | 2,000 | 0.041 | 0.030 | 100 % |
| model, block copies joined index by index | 30 | 0.042 | 0.032 | every sample |

The model's sigma is about 1.3 times the transistors'.
The block copies joined index by index give the same sigma as the independent draws, so the difference does not come from drawing the parameters independently. It lies in the block benches themselves, where each copy is biased from replica devices of its own, and we have not traced it further.
The model's mean is its nominal mismatch of 0.04 dB at tt, where the 30 transistor samples average 0.001 dB.
The model's yield of the mismatch row is 100 % of 2,000 draws (model_yield, a stretch row, at least 99.73 %).

## Power

Active power at tt is 1.61 mW with a 10 uA peak input (limit 2.2 mW), 1.20 mW at ss_cold and 2.04 mW at ff_hot.
In power-down the supply current is 0.0017 uA at tt and 27 C (limit 1 uA), 0.0005 uA at ss_cold and 0.15 uA at ff_hot.
The tt figures are from the sign-off run of the table above, and the others from one `signoff sim` of the power and pd benches at ss_cold and ff_hot on the same circuit, where no row judges them.

## Distortion

THD at 10 uA peak, the specification's stretch row, is met on Iap1 at tt and ff_hot and missed on Iap2 at every corner.
The model computes the harmonics from the amplifier's large-signal characteristic (a 51 by 51 grid of its Vo current against X and Vo from the amplifier block bench) through the linear section, and is then shifted by a fixed offset at each corner to meet the transistor THD at 10 uA.

<!-- BEGIN thd table -->
<!-- END thd table -->

The model's THD from the amplifier alone lies 1.6 to 6.8 dB below the transistors', and the offset carries what the model leaves out, the followers and the bias lines among it.
The THD rises about 5 dB for each doubling of the input, mostly second harmonic. By the model, both outputs meet -40 dB at every corner up to 2 uA peak, and up to 3 uA except Iap2 at ss_cold (-39.7 dB).

![THD against input amplitude](thd.png)

## Limits of use

- The outputs are valid only once ready is high.
- The source must return to vss at DC, because the macro feeds X the current that the source's 200 kOhm draws.
- The ripple depends on the source resistance, because the network is corrected for 200 kOhm. The model gives the table below at each corner's chosen code, with 0.5 pF in parallel. The split does not depend on the source, because both outputs scale with the voltage at X.
- From the model, the ripple row holds for a source of 100 kOhm to 1 MOhm at tt and ff_hot (with less than 0.01 dB to spare at both ends at ff_hot) and of 200 kOhm to 1 MOhm at ss_cold, where 100 kOhm takes Iap2 to 0.52 dB. A 50 kOhm source takes the ripple to about 1.1 dB and shifts f0 by 6 to 7 % at every corner. At 200 kOhm the model's ripple lies within 0.08 dB of the transistors'.

<!-- BEGIN source table -->
<!-- END source table -->

- Output noise is 13 to 15 pA/rtHz at 1.32 MHz, above the 8 pA/rtHz stretch row, and THD at 10 uA reaches -30 dB on Iap2 at ss_cold (see signoff/pending and doc/failures.md).

## Sequencer

The sequencer (rtl/sequencer.sv) is synthesized by Yosys onto sky130_fd_sc_hd, and its gate netlist is typed out at transistor level into circuit/sequencer.spice for the whole-circuit benches.
A self-checking testbench (bench/logic/tb_sequencer.sv) runs the RTL and the gate netlist against a reference model through 400 fixed-seed random sequences (54,612 checks each), and a reset test (bench/logic/tb_reset.sv) checks that no output is unknown after reset in 24 cases.
The OpenROAD flow script (bench/logic/flow_sequencer.py, flow/sequencer) places and routes it on sky130hd with the slow and fast corners and a 5 % cell derate: setup slack 46.9 ns at the slow corner, hold slack 0.21 ns at the fast corner, no routing violation, in a 48 by 48 um block.
The flow times both corners with the flow's one nominal RC extraction.
A planted logic fault (tests/faults/sequencer_hold_late.patch) releases hold one cycle late and fails the sequencer bench.

## Layout

![Drawn core: network (left) and amplifier (right)](core_layout.png)

The network takes 480 by 113 um and the amplifier 31.1 by 10.5 um; both are DRC clean and match their schematics in LVS (signoff/network.toml and signoff/amp.toml).

## Sources of the figures

- The performance table: `signoff run signoff/impart_shift.toml` of `bash .ci/run` on a clean clone, named in the table's first line.
- Trim, model parameters, source impedance and THD: `make model_records`, which runs the model and tran benches at the three corners and writes records/model; records/model/runs.txt names the commit.
- Plots: `make plots` for the response, split and wake plots, and the same records for trim and THD; `make pictures` for the layout.
