# impart-shift

impart-shift is a current-mode quadrature phase shifter for an inductive position sensor on SKY130 (sky130A).
The excitation current enters node X and leaves as two opposite first-order all-pass copies, Iap1 (inverting) and Iap2 (non-inverting), whose phase against the input passes 90 degrees at f0 = 1.32 MHz.
The all-pass is the current-mode section on a two-NMOS inverting amplifier of Yuce et al., "Realization of first-order current-mode filters with low number of MOS transistors" (section 2), with R2 = beta R1 and C1 = beta C2 corrected for the source and the input capacitance.
M2 sits in its own isolated p-well with its body on Vo, so both amplifier devices are free of body effect and beta stays near 0.95 at every corner.
A small feed from the reference supplies X the DC current that the source's 200 kOhm draws, so X sits on the follower level and M1's current follows the follower's replica finger.
A 4-bit MIM bank in C1 and C2 trims f0, and a wake-up sequencer on sky130_fd_sc_hd powers the macro up and raises READY on a fixed count.

```
              +--------- C1 + bank (t[3:0]) ---------------------+
 iin ---> X --+--- R1 ------------------------------+            |
              +--- matching shunt ---> xq           |            |
            [amp] M1 gate on X, M2 gate on g2       v            v
              |                               cf2: follower 2   cf1: follower 1
              Vo -+--- R2 -## Results

The core (amplifier and network) is drawn in Magic and every whole-circuit bench simulates it as extracted; the followers, the bias block and the sequencer are simulated from their schematics with estimated junctions and wire loads.
The figures at the three corners come from the `signoff run signoff/impart_shift.toml` of `bash .ci/run` on a clean clone, collected by `scripts/corner_table.py` into `doc/results_corners.md`.

RESULTS_TABLE

The drawn cells pass their own configurations: `signoff run signoff/amp.toml` and `signoff run signoff/network.toml` (DRC clean in KLayout's deck and Magic's full rules, LVS matched, and each block's row on the extracted netlist at the three corners).

DRAWN_TABLE

The crossings of the specification's ranges are recorded in `doc/crossings.md` (`make crossings`, outside CI), and the design-review cases with their runs in `doc/design_review.rst`.
The rows that no bench measures yet, and every stretch figure missed, stand in `signoff/pending`.

![Drawn core: network (left) and amplifier (right)](doc/core_layout.png)

![Amplifier: M1 halves on either side of M2's isolated p-well](doc/amp_layout.png)

deg | 72.86 | 89.2 | 68.68 |
| startup | us | 1.635 | 1.715 | 1.63 |

The power, pd and match benches also ran once at the other corners with `signoff sim`, where no row judges them: 1.20 mW and 2.04 mW active, 0.0005 uA and 0.15 uA in power-down, and 0.030 dB and -0.009 dB of nominal mismatch (no random draw), at ss_cold and ff_hot.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for the analog blocks and the sequencer |
| iin | current in | X near one M1 gate-source voltage | excitation current, from 200 kOhm in parallel with 0.5 pF; the source's 200 kOhm must return to vss at DC, because the macro feeds X the 3.75 uA that it draws |
| iap1, iap2 | current out | into a diode-connected NMOS | BIAS_RANGE of bias over the corners plus the all-pass signal, sourced by the macro; valid only once ready is high |
| ibias | current in | about 0.86 V | 10 uA reference, sunk by the macro; it must be valid no later than 200 ns after the wake rise |
| t0 to t3 | digital in | vdd levels, static | binary trim code of the C1 and C2 banks (t3 is the MSB); a higher code lowers f0 |
| clk | digital in | 20 MHz | sequencer clock; it may stop in power-down |
| rst_n | digital in | active low | asynchronous reset of the sequencer |
| wake | digital in | asynchronous | high requests operation, low is power-down |
| ready | digital out | | high once both outputs have settled |

At hold release each output steps from its dump load to the pin, with a transient of up to HOLD_STEP on the pins before ready rises.

## Operation

wake's rise passes a two-flop synchronizer, which raises en.
The sequencer releases hold 30 clock cycles after en and raises ready 50 cycles after en, so READY comes 2.55 to 2.65 us after the wake rise, depending on the clock phase.
wake low or rst_n low clears the synchronizer, the counter, en and ready and sets hold at once, with no clock edge.
While hold is high each follower's output current goes to an internal dump load and iap1 and iap2 carry no signal.
While hold is high, switches also bypass the resistors of the followers' bias-line filters (pbias 50 kHz, nbias 510 kHz), so the lines settle within the hold time and are filtered once hold falls.

## Layout of the project

| Path | Contents |
|---|---|
| circuit/ | one block a file: amp, network, follower, bias, and the levels above, shifter and impart_shift; sequencer.spice is generated |
| layout/ | Magic scripts of the drawn core (amp.tcl, network.tcl), which read their sizes from the schematics and write build/gds/ |
| rtl/sequencer.sv | wake-up sequencer |
| scripts/ | sequencer synthesis (Yosys) and its SPICE writer, the results tables, the layout pictures |
| bench/ | ngspice decks for every row (ac, match, tran, power, pd, wake, noise, stab, startup), post scripts, block benches in bench/blocks |
| meas/ | phase, magnitude, THD and settling of sampled waveforms |
| tests/ | pytest on the measurement code and the sequencer's Icarus test; planted faults in tests/faults |
| signoff/ | the sign-off configurations (impart_shift, amp, network), the locked limits and the pending list |
| records/ | configurations for runs outside CI: the crossings and the design-review operating points |
| doc/ | design review, design failures, results, crossings, layout pictures |

## Running it

The project needs `signoff`, the sign-off command installed on this kind of machine, besides ngspice, Magic, Netgen, KLayout, Yosys, Icarus Verilog and sky130A under `$PDK_ROOT`.
Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that every failing item is on `signoff/pending`.

Two commands do all the set-up on a fresh machine:

- `make table` installs the Python packages, builds the sequencer netlist and the core, runs the whole circuit at typical and writes `doc/results_tt.md`, which is not kept in the repository (`make table CORNER=ss_cold` for another corner).
- `bash .ci/run` installs what is missing, builds everything (the sequencer netlist and the core's GDS) and runs the tests with `make check`: pytest, then `signoff run` on signoff/amp.toml, signoff/network.toml and signoff/impart_shift.toml, then it prints `signoff/pending`.

Outside CI, `make crossings` runs the ac bench and each block's bench at the six crossings of `records/crossings.toml`, `make dr_runs` prints the design-review operating points (I(R2) over corners and supply, the power-down branches above 10 nA), and `make pictures` redraws the layout pictures.
