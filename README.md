# impart-shift

impart-shift is a current-mode quadrature phase shifter for an inductive position sensor on SKY130 (sky130A).
The excitation current enters node X and leaves as two opposite first-order all-pass copies, Iap1 (inverting) and Iap2 (non-inverting), whose phase against the input passes 90 degrees at f0 = 1.32 MHz.
The all-pass is the current-mode section on a two-NMOS inverting amplifier of Yuce et al., "Realization of first-order current-mode filters with low number of MOS transistors" (section 2), with R2 = beta R1 and C1 = beta C2 corrected for the source and the input capacitance.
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
   ibias ---> [bias] nbias, pbias, g2, xq, pd ---> amp, network, followers
   clk, rst_n, wake ---> [sequencer] ---> en, hold ---> bias, followers ;  ready
```

## Results

This is the first cut at typical: every block is transistors from its schematic (no layout yet), with estimated wire loads.
Each figure below was made by `make table`, which runs `signoff sim signoff/impart_shift.toml BENCH --corner tt` for every bench and writes `doc/results_tt.md`.
The rows that no bench measures yet, and every figure missed at a corner, stand in `signoff/pending`.

| Row | Figure | Value | Unit | Limit | Run |
|---|---|---|---|---|---|
| f0_trim | ac.f0_error_pct | -1.091 | % | at least -5, at most 5 | `signoff sim ... ac --corner tt`, schematic |
| trim_code | ac.trim_code | 7 |  | at least 0, at most 15 (stretch) | `signoff sim ... ac --corner tt`, schematic |
| trim_span | ac.span_ratio | 1.916 |  | at least 1.5 | `signoff sim ... ac --corner tt`, schematic |
| ripple_ap1 | ac.ripple_ap1_db | -0.1205 | dB | at least -0.5, at most 0.5 | `signoff sim ... ac --corner tt`, schematic |
| ripple_ap2 | ac.ripple_ap2_db | -0.2025 | dB | at least -0.5, at most 0.5 | `signoff sim ... ac --corner tt`, schematic |
| split | ac.split_dev_deg | -0.3489 | deg | at least -3, at most 3 | `signoff sim ... ac --corner tt`, schematic |
| mismatch | match.mismatch_db | -0.0564 | dB | at least -0.3, at most 0.3 | `signoff sim ... match --corner tt`, schematic |
| mismatch | match.mismatch_db | 0.06521 | dB | at least -0.3, at most 0.3 | `signoff sim ... match --corner tt`, schematic |
| active_power | power.active_mw | 1.673 | mW | at most 2.2 | `signoff sim ... power --corner tt`, schematic |
| pd_current | pd.idle_ua | 0.001682 | uA | at least 0, at most 1 | `signoff sim ... pd --corner tt`, schematic |
| wake | wake.settle_us | 2.386 | us | at least 0, at most 3 | `signoff sim ... wake --corner tt`, schematic |
| ready_after_settle | wake.ready_margin_us | 0.2107 | us | at least 0 | `signoff sim ... wake --corner tt`, schematic |
| function_tt | tran.phase_ap2_deg | -90.32 | deg | at least -95, at most -85 | `signoff sim ... tran --corner tt`, schematic |
| function_split | tran.split_dev_deg | -1.125 | deg | at least -3, at most 3 | `signoff sim ... tran --corner tt`, schematic |
| function_gain | tran.gain_dev_db | -0.8638 | dB | at least -1, at most 1 | `signoff sim ... tran --corner tt`, schematic |
| thd_ap1 | tran.thd_ap1_db | -38.39 | dB | at most -40 (stretch) | `signoff sim ... tran --corner tt`, schematic |
| thd_ap2 | tran.thd_ap2_db | -31.54 | dB | at most -40 (stretch) | `signoff sim ... tran --corner tt`, schematic |
| noise_ap1 | noise.ap1_pa_rthz | 90.42 | pA/rtHz | at most 8 (stretch) | `signoff sim ... noise --corner tt`, schematic |
| noise_ap2 | noise.ap2_pa_rthz | 89.22 | pA/rtHz | at most 8 (stretch) | `signoff sim ... noise --corner tt`, schematic |
| stability_cf1 | stab.pm_cf1_deg | 64.67 | deg | at least 45 | `signoff sim ... stab --corner tt`, schematic |
| stability_cf2 | stab.pm_cf2_deg | 72.86 | deg | at least 45 | `signoff sim ... stab --corner tt`, schematic |
| startup | startup.settle_us | 1.635 | us | at least 0, at most 5 | `signoff sim ... startup --corner tt`, schematic |
| model_f0 | model.f0_agree_pct | not measured | % | at least -2, at most 2 | no bench yet |
| model_yield | model.mismatch_yield_pct | not measured | % | at least 99.73 (stretch) | no bench yet |
| seq_bench | seq.failures | not measured |  | at most 0 | no bench yet |
| seq_reset | seq.unknown_outputs | not measured |  | at most 0 | no bench yet |
| seq_setup | flow.setup_slack_ns | not measured | ns | at least 0 | no bench yet |
| seq_hold | flow.hold_slack_ns | not measured | ns | at least 0 | no bench yet |
| seq_route | flow.route_violations | not measured |  | at most 0 | no bench yet |

### Corners

The whole `signoff run signoff/impart_shift.toml` of `bash .ci/run` on a clean clone gave the figures below (schematic, every block as transistors).
Its verdict is SIGNOFF OPEN: every binding row is met at the three corners except ripple_ap1 at ss_cold, and the rows that no bench measures yet are open.
The mismatch figure is the mean less and plus 3 sigma of 30 fixed-seed samples at tt.

| Row | Unit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| f0_trim | % | -1.091 | -0.9162 | 0.05447 |
| trim_code (stretch) |  | 7 | 2 | 13 |
| trim_span |  | 1.916 | 1.925 | 1.905 |
| ripple_ap1 | dB | -0.1205 | -0.6749 | -0.0364 |
| ripple_ap2 | dB | -0.2025 | -0.02628 | -0.3598 |
| split | deg | -0.3489 | 2.565 | -1.181 |
| mismatch | dB | -0.0564 to 0.06521 |  |  |
| active_power | mW | 1.673 |  |  |
| pd_current | uA | 0.001682 |  |  |
| wake | us | 2.386 | 2.386 | 2.386 |
| ready_after_settle | us | 0.2107 | 0.212 | 0.2106 |
| function_tt | deg | -90.32 |  |  |
| function_split | deg | -1.125 | 1.633 | -1.202 |
| function_gain | dB | -0.8638 | -0.8579 | -0.8522 |
| thd_ap1 (stretch) | dB | -38.39 | -36.36 | -40.46 |
| thd_ap2 (stretch) | dB | -31.54 | -27.89 | -35.89 |
| noise_ap1 (stretch) | pA/rtHz | 90.42 | 77.58 | 94.67 |
| noise_ap2 (stretch) | pA/rtHz | 89.22 | 79.21 | 92.92 |
| stability_cf1 | deg | 64.67 | 102.3 | 70.39 |
| stability_cf2 | deg | 72.86 | 89.2 | 68.68 |
| startup | us | 1.635 | 1.715 | 1.63 |

The power, pd and match benches also ran once at the other corners with `signoff sim`, where no row judges them: 1.20 mW and 2.04 mW active, 0.0005 uA and 0.15 uA in power-down, and 0.030 dB and -0.009 dB of nominal mismatch (no random draw), at ss_cold and ff_hot.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V | one supply for the analog blocks and the sequencer |
| iin | current in | X near one M1 gate-source voltage | excitation current, from 200 kOhm in parallel with 0.5 pF |
| iap1, iap2 | current out | into a diode-connected NMOS | 75 to 108 uA of bias over the corners plus the all-pass signal, sourced by the macro |
| ibias | current in | about 0.86 V | 10 uA reference, sunk by the macro; it must be valid no later than 200 ns after the wake rise |
| t0 to t3 | digital in | vdd levels, static | binary trim code of the C1 and C2 banks (t3 is the MSB); a higher code lowers f0 |
| clk | digital in | 20 MHz | sequencer clock; it may stop in power-down |
| rst_n | digital in | active low | asynchronous reset of the sequencer |
| wake | digital in | asynchronous | high requests operation, low is power-down |
| ready | digital out | | high once both outputs have settled |

## Operation

wake's rise passes a two-flop synchronizer, which raises en.
The sequencer releases hold 30 clock cycles after en and raises ready 50 cycles after en, so READY comes 2.55 to 2.65 us after the wake rise, depending on the clock phase.
wake low or rst_n low clears the synchronizer, the counter, en and ready and sets hold at once, with no clock edge.
While hold is high each follower's output current goes to an internal dump load and iap1 and iap2 carry no signal.

## Layout of the project

| Path | Contents |
|---|---|
| circuit/ | one block a file: amp, network, follower, bias, and the levels above, shifter and impart_shift; sequencer.spice is generated |
| rtl/sequencer.sv | wake-up sequencer |
| scripts/ | sequencer synthesis (Yosys) and its SPICE writer, the results table |
| bench/ | ngspice decks for every row (ac, match, tran, power, pd, wake, noise, stab, startup), post scripts, block benches in bench/blocks |
| meas/ | phase, magnitude, THD and settling of sampled waveforms |
| tests/ | pytest on the measurement code and the sequencer's Icarus test |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review, design failures, results |

## Running it

The project needs `signoff`, the sign-off command installed on this kind of machine, besides ngspice, Yosys, Icarus Verilog and sky130A under `$PDK_ROOT`.
Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off. SIGNOFF OPEN means that every failing item is on `signoff/pending`.

Two commands do all the set-up on a fresh machine:

- `make table` installs the Python packages, builds the sequencer netlist, runs the whole circuit at typical and writes `doc/results_tt.md` (`make table CORNER=ss_cold` for another corner).
- `bash .ci/run` installs what is missing, builds everything and runs the tests with `make check`: pytest, then `signoff run signoff/impart_shift.toml`, then it prints `signoff/pending`.
