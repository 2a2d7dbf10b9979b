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
              Vo -+--- R2 ------------------------------------------^
                  +--- C2 + bank ---------------------> cf2
   follower 1 (RGC) ---> iap1        follower 2 (RGC) ---> iap2
   ibias ---> [bias] nbias, pbias, g2, xq, pd, feed ---> amp, network, followers, X
   clk, rst_n, wake ---> [sequencer] ---> en, hold ---> bias, followers ;  ready
```

## Results

The datasheet, [doc/datasheet.md](doc/datasheet.md), holds every row of the specification at every corner with its limit and source, the trim table, the model and its records, mismatch and yield, power, distortion, the limits of use and the plots.
The table below is the same sign-off run without the sources.
The core (amplifier and network) is drawn in Magic, and every whole-circuit bench simulates it as extracted; the followers, the bias block and the sequencer are simulated from their schematics with estimated junctions and wire loads.
The model's rows come from its block benches on the same netlists, the sequencer's from its RTL and gate netlist in Icarus, and the slack and routing rows from the OpenROAD flow.
A dash marks a row that the specification gives at typical only, or that its bench prints once for all corners.

<!-- BEGIN corner table -->
<!-- END corner table -->

The drawn cells pass their own configurations, `signoff run signoff/amp.toml` and `signoff run signoff/network.toml` (DRC clean in KLayout's deck and Magic's full rules, LVS matched, and each block's row on the extracted netlist at the three corners).

| Configuration | Row | Worst | Greatest | Limit | DRC, LVS | Area |
|---|---|---|---|---|---|---|
| signoff/amp.toml | amp.pole2_mhz (MHz) | 54.06 at tt | 55.56 | at least 50 | clean, matched | 31.1 x 10.5 um |
| signoff/network.toml | network.span_ratio | 1.970 at ff_hot | 2.001 | at least 1.5 | clean, matched | 480 x 113 um |

The planted faults are caught in the same run: the amplifier's isolated p-well tap without contacts (LVS), the reference pin left off the nbias diode (startup), hold tied high (wake), the wire estimate on X typed 4p for 40f (model_f0) and hold released one cycle late by the sequencer (seq_bench).
The crossings of the specification's ranges are recorded in `doc/crossings.md` (`make crossings`, outside CI), and the design-review cases with their runs in `doc/design_review.rst`.
Every stretch figure missed stands in `signoff/pending`.

![Drawn core: network (left) and amplifier (right)](doc/core_layout.png)

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for the analog blocks and the sequencer |
| iin | current in | X near one M1 gate-source voltage | excitation current, from 200 kOhm in parallel with 0.5 pF; the source's 200 kOhm must return to vss at DC, because the macro feeds X the 3.75 uA that it draws |
| iap1, iap2 | current out | into a diode-connected NMOS | 80 to 106 uA of bias over the corners plus the all-pass signal, sourced by the macro; valid only once ready is high |
| ibias | current in | about 0.86 V | 10 uA reference, sunk by the macro; it must be valid no later than 200 ns after the wake rise |
| t0 to t3 | digital in | vdd levels, static | binary trim code of the C1 and C2 banks (t3 is the MSB); a higher code lowers f0 |
| clk | digital in | 20 MHz | sequencer clock; it may stop in power-down |
| rst_n | digital in | active low | asynchronous reset of the sequencer |
| wake | digital in | asynchronous | high requests operation, low is power-down |
| ready | digital out | | high once both outputs have settled |

At hold release each output steps from its dump load to the pin, with a transient on the pins before ready rises: iap1 peaks at 202 uA at tt against a settled peak of 105 uA (`signoff sim ... wake --corner tt`, extracted core).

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
| flow/sequencer/ | configuration and constraints of the sequencer's OpenROAD flow |
| model/ | the section model (section.py), its block benches (blocks.py), the model bench, the yield estimate, distortion and the records |
| scripts/ | sequencer synthesis (Yosys) and its SPICE writer, the datasheet's tables and plots, the layout pictures |
| bench/ | ngspice decks for every row (ac, match, tran, power, pd, wake, noise, stab, startup), post scripts, block benches in bench/blocks, the model's block circuits in bench/model, the sequencer's testbenches and flow script in bench/logic |
| meas/ | phase, magnitude, THD and settling of sampled waveforms |
| tests/ | pytest on the measurement code, the model and the sequencer; planted faults in tests/faults |
| signoff/ | the sign-off configurations (impart_shift, amp, network), the locked limits and the pending list |
| records/ | configurations for runs outside CI (crossings, design-review operating points) and the model's records in records/model |
| doc/ | datasheet, design review, design failures, crossings, plots and layout pictures |

## Running it

The project needs `signoff`, the sign-off command installed on this kind of machine, besides ngspice, Magic, Netgen, KLayout, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, and sky130A under `$PDK_ROOT`.
The Python code needs numpy and scipy, and the plots matplotlib.
Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that every failing item is on `signoff/pending`.

Two commands do all the set-up on a fresh machine:

- `make table` installs the Python packages, builds the sequencer netlist and the core, runs the whole circuit at typical and writes `doc/results_tt.md`, which is not kept in the repository (`make table CORNER=ss_cold` for another corner).
- `bash .ci/run` installs what is missing, builds everything (the sequencer netlist and the core's GDS) and runs the tests with `make check`: pytest, then `signoff run` on signoff/amp.toml, signoff/network.toml and signoff/impart_shift.toml, then it prints `signoff/pending`.

Outside CI:

- `make model_records` runs the model bench and the tran bench at the three corners and writes records/model (f0 against every trim code, the model's parameters and yield, ripple and split against the source resistance, THD against input amplitude).
- `make plots` runs the ac bench at the three corners and the wake bench at tt, then draws the datasheet's plots from those runs and from records/model (`python3 -m pip install matplotlib` first).
- `make crossings` runs the ac bench and each block's bench at the six crossings of `records/crossings.toml`, `make dr_runs` prints the design-review operating points (I(R2) and the followers' headroom over corners and supply, the power-down branches above 10 nA), and `make pictures` redraws the layout pictures.
- `python3 scripts/datasheet_tables.py VALUES_CSV RUN_NAME` fills the generated tables of the datasheet and of this page from the spec/values.csv of a sign-off run and from records/model.
