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

The core (amplifier and network) is drawn in Magic and every whole-circuit bench simulates it as extracted; the followers, the bias block and the sequencer are simulated from their schematics with estimated junctions and wire loads.
The figures at the three corners come from the `signoff run signoff/impart_shift.toml` of `bash .ci/run` on a clean clone of commit 13afaf8 (extracted core), collected by `scripts/corner_table.py` into `doc/results_corners.md`. Later runs of `.ci/run` on clean clones of the commits that followed, which changed documents, records, comments and the schematic-only junction estimate of M1, gave an identical values file. Its verdict is SIGNOFF OPEN: every binding row that has a bench is met at the three corners, and the model and sequencer rows, which have no bench yet, stand in `signoff/pending`.

The mismatch entry is the mean less and plus 3 sigma of 30 fixed-seed samples at tt, and a dash marks a row that the specification sets at typical only or that has no bench yet.

| Row | Unit | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| f0_trim | % | at least -5, at most 5 | 0.4626 | 1.144 | -0.9487 |
| trim_code |  | at least 0, at most 15 (stretch) | 6 | 2 | 12 |
| trim_span |  | at least 1.5 | 1.963 | 1.981 | 1.941 |
| ripple_ap1 | dB | at least -0.5, at most 0.5 | 0.009144 | -0.1087 | 0.0906 |
| ripple_ap2 | dB | at least -0.5, at most 0.5 | -0.02714 | 0.06782 | -0.1515 |
| split | deg | at least -3, at most 3 | 0.4664 | 0.9455 | -0.5742 |
| mismatch | dB | at least -0.3, at most 0.3 | -0.06945 to 0.07097 | - | - |
| active_power | mW | at most 2.2 | 1.61 | - | - |
| pd_current | uA | at least 0, at most 1 | 0.001721 | - | - |
| wake | us | at least 0, at most 3 | 2.386 | 2.386 | 2.386 |
| ready_after_settle | us | at least 0 | 0.2107 | 0.2119 | 0.2106 |
| function_tt | deg | at least -95, at most -85 | -92.09 | - | - |
| function_split | deg | at least -3, at most 3 | -0.4882 | -0.2655 | -0.7598 |
| function_gain | dB | at least -1, at most 1 | -0.8035 | -0.8425 | -0.8051 |
| thd_ap1 | dB | at most -40 (stretch) | -40.93 | -38.96 | -42.55 |
| thd_ap2 | dB | at most -40 (stretch) | -33.84 | -29.88 | -37.51 |
| noise_ap1 | pA/rtHz | at most 8 (stretch) | 14.06 | 12.94 | 15.08 |
| noise_ap2 | pA/rtHz | at most 8 (stretch) | 14.06 | 13.43 | 14.19 |
| stability_cf1 | deg | at least 45 | 52.76 | 58.81 | 59.21 |
| stability_cf2 | deg | at least 45 | 78.27 | 84.55 | 74.68 |
| startup | us | at least 0, at most 5 | 1.63 | 2.855 | 1.63 |
| model_f0 | % | at least -2, at most 2 | - | - | - |
| model_yield | % | at least 99.73 (stretch) | - | - | - |
| seq_bench |  | at most 0 | - | - | - |
| seq_reset |  | at most 0 | - | - | - |
| seq_setup | ns | at least 0 | - | - | - |
| seq_hold | ns | at least 0 | - | - | - |
| seq_route |  | at most 0 | - | - | - |

The drawn cells pass their own configurations: `signoff run signoff/amp.toml` and `signoff run signoff/network.toml` (DRC clean in KLayout's deck and Magic's full rules, LVS matched, and each block's row on the extracted netlist at the three corners).

| Configuration | Row | Worst | Greatest | Limit | DRC, LVS | Area |
|---|---|---|---|---|---|---|
| signoff/amp.toml | amp.pole2_mhz (MHz) | 54.06 at tt | 55.56 | at least 50 | clean, matched | 31.1 x 10.5 um |
| signoff/network.toml | network.span_ratio | 1.970 at ff_hot | 2.001 | at least 1.5 | clean, matched | 480 x 113 um |

Both lines are from the same CI run. The amplifier's planted layout fault (the isolated p-well's tap left without its contacts) is caught by LVS in that run, and the impart_shift run catches the two planted circuit faults (the reference pin left off the nbias diode fails startup, hold tied high fails wake).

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
