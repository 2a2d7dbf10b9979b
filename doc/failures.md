# Design failures

## M1 ran at about half its design current in the core

X sits 43 mV under the follower inputs because the source's 200 kOhm draws about 3.6 uA through R1. With the inputs at one unit finger's gate-source voltage at 25 uA (0.763 V at tt), M1 carried 249 uA instead of 450 uA, since a unit finger has gm/Id near 15 /V there and not the 2 to 3 /V that a 10% loss implies. Beta fell from 0.804 to 0.792 and Ro rose from 118 Ohm to 182 Ohm (201 Ohm at ff_hot). With ideal followers the core showed -0.31 dB of Iap2 ripple and a 0.99 degree split at tt, and -0.50 dB and 2.0 degrees at ff_hot.

Fix: Ma in each follower now runs at 40 uA and the lower finger of the g2 replica at 42 uA (17 uA is added at node r), so the follower inputs sit one finger's gate-source voltage at 42 uA above vss. With ideal followers at 42 uA the core gave 449 uA in M1 and -0.13 dB, -0.10 dB and 0.11 degrees at tt. This costs about 35 mV of switch and cascode overdrive at ss_cold, and 15 uA more in each follower. In the whole circuit the fix is partial: the operating point of the ac deck at tt gives 334 uA in M1, with Vo 32 mV above cf1, because the mirrors into Ma and the g2 stack do not land on their nominal currents. Every ac row is still met at tt.

## M1 starved at ss_cold

At ss_cold the whole circuit's operating point gave 216 uA in M1, X at 0.766 V against 0.816 V on the follower inputs, and Vo 96 mV under cf1, so R2 carried about 9 uA of DC. ripple_ap1 read -0.67 dB against the specification's 0.5 dB. Two causes added up:
- The source's DC current (Vx/200k) drops 36 to 55 mV across R1. The follower level (one M1 finger at 40 uA against 22.5 uA a finger in M1) lifted the inputs by 35 to 44 mV only, and least at cold, where R is high and nVt small.
- The g2 replica stack (an M2 finger with its body on vss above a follower-level finger) needs 1.78 V at 1.62 V supply, so g2 sat at vdd. Vo then fell under cf1, and beta = gm1/(gm2 + gmb2 + ...) moved with Vo.

Fix: M2 and its replica finger sit in isolated p-wells with their bodies on their sources, which leaves beta near 0.95 at every corner and lets the g2 stack fit in about 1.56 V at ss_cold. A cascoded 3.75 uA feed from the reference supplies X the source's DC current, so R1 carries none. Ma is two M1 fingers at 40 uA. The network was resized for the new beta. `make dr_runs` now gives M1 259 uA, I(R2) 0.9 uA and Vo 9 mV above cf1 at ss_cold, and every ac row is met there on the extracted core.

## Follower: bias line filters slowed the wake-up and the start-up

The line filters, bypassed while hold is high, failed the wake and start-up rows four times before they settled in time:
- With 512 kOhm and 4.7 to 9.4 pF on each line, the pbias line (10 uA, swinging from vdd to 0.41 V after en) took about 1.5 us to charge the caps through the bypass, and hold was released before the lines had settled. The pbias line now runs at 40 uA (a diode of four units and a 40 uA sink).
- The first 40 uA sink (W=320, L=4) loaded the weak-inversion nw line with about 10 pF of gate, and pbias was still 7 mV off at hold release at ss_cold. The nw line now uses L=2.
- The nbias bypass switch has almost no overdrive at ss_cold (nbias 0.88 V, gate 1.62 V), so nbf was still 20 mV low at hold release and the outputs drifted by 7 uA with the filter's 3 us time constant. The switch now sits in an isolated p-well with its body on nbf, and the nbias filter is 102 kOhm and 3.1 pF (510 kHz), which settles on its own.
- Msource's gate-drain overlap kicks pbf by about 1 mV when the output switch closes, and the bypass switch injects charge as it opens. With 1.02 MOhm and 3.1 pF that error took 3 us to decay and start-up read 6.2 us at ss_cold. Half-size dummy switches on holdb now take back the injected charge, and the pbias filter is 512 kOhm and 6.3 pF, which halves the kick at the same 50 kHz pole. Start-up reads 2.86 us at ss_cold.

## Bias: a filter on g2 broke the wake-up

Two shunt units between the g2 replica and its 9.4 pF decoupling cut the g2 line's noise, but put a 1.9 us time constant on M2's gate. Vo and the DC current in R2 drifted after hold release and Iap1 never settled within 0.5 dB and 3 deg. The filter was removed.

## Network: extraction lowered f0 by 7 to 8%

The extracted network carries a metal-over-metal term at each MIM unit and the bank wiring, about 5% more C1 and C2 at code 15 and 7.6% at code 0. The trim code at tt moved from 7 to 5. Two fixed units of C1 and C2 were removed and their strips resized, so code 7 lands near 1.32 MHz at tt on the extracted core.

## Network: C1's parasitics to vss cost Iap1 0.15 dB

On the extracted core Iap1 sat 0.14 to 0.17 dB below Iap2 once R2 was set for a flat Iap1, and function_gain read -1.03 dB at tt. c1top and the bank nodes had about 300 fF to vss (the top-plate bus, the bottom-plate tracks and the dummy ring), and that current never reaches cf1. The C1 array now sits over a metal1 plane on cf1 with its dummy ring on cf1, which leaves 27 fF to other nets. The network was also scaled (R by 1/1.18, C by 1.18), so that the source's fixed Cx and 200 kOhm take a smaller share. function_gain is now -0.83 dB at tt and -0.89 dB at ss_cold.

## Network: the top trim code was spent at the cold crossings

After the network was scaled and shielded, `make crossings` gave code 15 at ss, -40 C, 1.62 V and at ff, -40 C, 1.98 V, both with R and C low, and code 2 at ss, 85 C with R and C high. That left no code of margin at the fast end. Every unit capacitor of C1 and C2 was enlarged by 6% in area (17.19 um and 17.03 um), which lowers f0 by about one code everywhere, so the crossings now use codes 1 to 14 and the CI corners codes 2, 6 and 12.

## Bias: second stable state with pbias at vdd

The first bias netlist cascoded the feed of the wide nfet line (nw) with pbias as gate. At ff_hot the operating point came up with pbias at 1.64 V, pw near 0 V and 159 uA in the g2 stack, and at tt the transient after a power-down stayed in that state (g2 8.5% high at the end of the run). The loop pbias, nw cascode, nw, pbias sink has a stable state with every device off, and the power-down clamp puts pbias exactly there. The nw feed is now uncascoded, with 9 fingers instead of 10 to offset its larger Vsd, and every corner and the 10 us supply ramp end in the enabled state.

## Bias: the pbias diode leaves 0.15 V for its sink

The pfet_01v8 W=4 L=2 diode needs 1.40 V at 10 uA at tt and 1.47 V at ss_cold, so pbias sits at 0.41 V and 0.16 V. A W=2 L=2 sink mirrored from nbias falls into triode there. The pbias sink is now a W=80 L=4 nfet in weak inversion mirrored from its own line (nw), and pbias still carries 9.0 uA at ss_cold against 9.7 uA at tt.

## Follower: Ma's load from pbias has no room at ss_cold

The cascode gate sits near 1.50 V at ss_cold (input 0.79 V plus Mc's 0.70 V), which leaves 0.12 V for Ma's load. A pbias mirror with L=2 needs about 0.29 V there. Ma's load is now a wide L=0.5 pfet in weak inversion on a local diode fed by one nbias unit, with a Vdsat near 60 mV at ss_cold.

## Follower: output switch saturated at ss_cold

A W=40 output hold switch, with only 0.1 V of overdrive at ss_cold, saturated and cascoded the load, which gave 98 Ohm of input resistance, -1.8 dB of gain and 83 uA of output. The switch is now W=160, which stays in triode at 100 uA.

## Follower: input resistance at 5 MHz

The follower block bench gave 57 Ohm at tt (60 to 72 Ohm over the corners) at 5 MHz, against the 50 Ohm that the ripple budget assigns. With Ma at two fingers the loop gain rose and Rp at 5 MHz is 42 Ohm at tt and 50 to 52 Ohm at ss_cold and ff_hot. The in-circuit phase margin of the cf1 loop fell from 65 to 53 deg at tt.

## Output noise is above the stretch limit

The noise bench gave about 90 pA/rtHz on each output at tt against the specification's 8 pA/rtHz stretch limit, because the bias lines reach 1.32 MHz unfiltered and each follower copies them 6 and 16 times. Three attempts were recorded:
1. A 512 kOhm and 4.7 pF filter on both lines in each follower, bypassed while hold is high: 11.7 pA/rtHz at tt.
2. Twice the filter capacitance, a filter on g2 and a longer Msink: 9.4 to 9.6 pA/rtHz, but the wake-up failed (see above) and the longer Msink broke its mirror ratio, so both were undone.
3. The filters as built (pbias 512 kOhm and 6.3 pF, nbias 102 kOhm and 3.1 pF, a 40 uA pbias line), after the wake and start-up fixes above and the network scaling: about 14 pA/rtHz at tt.

We then ranked the devices with ngspice's per-device noise summary on the noise bench's decks. At tt on Iap1 the largest were the nbias filter resistor in the follower (6.2 pA/rtHz), Ma (5.9, mostly flicker), Msink (5.6), Msource (3.8), the local load's sink Mpsink (3.2), the nbias diode XMN0 (3.1), each finger of the g2 replica (3.0) and the nw diode (2.5); flicker noise was 42 to 49 % of the total. Two more attempts:

4. The nbias unit (XMN0, XMN1, Msink, Mpsink) at L=8, Ma at three fingers and the nw line at 10 uA: 9.97 pA/rtHz at tt and 8.6 to 11.0 over the corners, but wake failed at ss_cold (2.95 us, ready_after_settle -0.36 us) and gave no figure at ff_hot, and startup gave no figure at tt. nbias rose to 1.15 V with a diode gm of 37 uS and settled late, pbias followed, and pbf then settled through the 3.2 us pbias filter.
5. The nbias unit at L=4 (nbias at 0.95 to 0.98 V) with the same Ma and nw changes, kept: L=4 halves the sinks' gm/Id, Ma runs at 60 uA on three fingers (its load six times the local diode, the density still M1's), and the nw diode's noise reaches pbias four times instead of sixteen. On the landed circuit with the L=0.6 pair and the network scaled by 1.36 (`signoff sim ... noise`) the outputs read 11.5 / 11.4 pA/rtHz at tt, 10.2 / 10.6 at ss_cold and 12.7 / 11.6 at ff_hot, for 70 uW more at tt. The same change had given 11.0 pA/rtHz at tt on the earlier network, so the scaled network's lower resistances account for most of the difference.

What is left at tt is Ma's flicker noise (4.8 pA/rtHz), the nbias filter resistor (3.9), Msink (3.8), Msource's thermal noise (3.8) and the g2 replica (3.0 for each finger). A fourth Ma finger would cost more power, Msource has no headroom for more overdrive at ss_cold (pbias at 0.17 V), and larger nbias filter caps cannot be charged by the line within the hold time. The row stays a listed miss.

## THD of Iap2 is above the stretch limit

Iap2's THD was -31.5 dB at tt and -27.9 dB at ss_cold in the first cut. M2 carries M1's current plus the load current of R2 and C2, and that load current over gm2, which swings with M1's current, distorts Vo. C2 doubles the second harmonic in Iap2, so Iap2's THD is about twice Iap1's. Two earlier attempts:
1. The source feed, which raised M1's current at ss_cold from 216 to 259 uA: -33.0 dB at tt and -29.3 dB at ss_cold.
2. The network scaled by 1.18 (R1 lower, so a smaller swing at X): -33.8 dB at tt and -29.9 dB at ss_cold in the CI run of the extracted core.

We then split the second harmonic between the blocks with `make dr_runs` (bench thd_split: the tran bench's stimulus with sense sources between the network and each follower). On the circuit of commit 22150fe, before the changes below, it gave, against each signal's own fundamental:

| Corner | X | Vo | follower 2 input | Iap2 | follower 1 input | Iap1 |
|---|---|---|---|---|---|---|
| tt | -75.3 dB | -38.3 dB | -35.0 dB | -35.0 dB | -41.4 dB | -41.4 dB |
| ss_cold | -74.0 dB | -35.0 dB | -30.9 dB | -31.0 dB | -39.2 dB | -39.4 dB |
| ff_hot | -75.5 dB | -40.9 dB | -38.7 dB | -38.7 dB | -43.1 dB | -43.1 dB |

The current that arrives at each follower already carries the whole harmonic, and the followers add none within 0.1 dB. X is clean, so the harmonic is made at Vo: an experiment deck that drove the extracted amplifier and network alone from an ideal copy of X's waveform into ideal virtual grounds gave -35.05 dB on Vo and -30.99 dB on the C2 side at ss_cold, the whole circuit's figures. The trim switches, the bias lines and the X feed carry no share that these runs can resolve. Halving X's swing in that deck improved Vo by 7.5 dB, and driving the pair without its load left -60.9 dB, so the load current in M2 is the mechanism, with HD2(Vo) near iL / (2 beta I1).

Three further attempts on the amplifier, each with the tran bench at the three corners (Iap2 THD at tt / ss_cold / ff_hot) and the power bench at tt:
1. 28 unit fingers instead of 20 at L=0.25: -36.8 / -32.6 / -40.7 dB at 1.89 mW. 32 fingers gave -38.0 / -33.7 / -42.0 dB at 2.04 mW, too close to the power limit for what it buys.
2. Longer fingers at the same current density. The kit's nfet_01v8 threshold falls with length near L=0.5, so a W=4 finger at 16.5 uA needs the same 0.738 V at L=0.5 as at L=0.25 (tt), at a gm/Id of 13.5 against 16.8 /V, and the followers keep their headroom. L=0.5 with 24 fingers gave -38.4 / -34.4 / -42.0 dB at 1.74 mW, L=0.6 with 28 fingers -40.5 / -36.4 / -44.3 dB at 1.88 mW. L=0.75 with 32 fingers reached -42.4 / -38.2 / -46.3 dB but drew 1.99 mW, and with 28 fingers amp.pole2_mhz fell to 47 MHz.
3. L=0.6 with 28 fingers kept, because it meets the stretch row at tt and ff_hot within the power left. The longer fingers triple M1's gate area, and Cx moved Iap1 by -0.33 to -0.54 dB of ripple and Iap1 against Iap2 at f0 by -0.22 dB until the network was retuned: the matching shunt halved to 163 kOhm (the shunt is lifted in the layout so that its shorter column clears the cf lines), R2 and C2 reset for the new beta of 0.97, and the network scaled by a further 1.15 so that Cx takes a smaller share of function_gain (-0.935 dB at ss_cold against -0.987 dB unscaled).

On the landed circuit, with the followers' and the g2 replica's changes for noise and supply rejection, the tran bench gives Iap2 -42.4 / -38.2 / -46.0 dB and Iap1 -48.5 / -46.6 / -49.9 dB at tt / ss_cold / ff_hot, and thd_split gives the followers no share above 1 % at any corner.

The row stays a listed miss at ss_cold, where M1 carries 425 uA against 497 uA at tt (`make dr_runs`) and runs at a higher gm/Id in the cold. Ma's pull-up, with about 0.12 V across it at ss_cold, leaves the followers' level and so M1's current short there, and more current costs power at tt, where the limit applies.

## Model: the amplifier bench's X drive carried a bias finger's noise

The first model noise run gave 210 pA/rtHz of short-circuit noise current at Vo, against about 11 pA/rtHz that M1's and M2's channel noise predict. X was driven from a voltage copy of the follower-level finger, so that finger's flicker noise reached M1's gate and M1 amplified it. A 1 F capacitor now holds the finger's node quiet at AC (bench/model/amp.cir), which leaves 65 pA/rtHz from M1's and M2's own channel and flicker noise. In the section that current reaches the outputs only through Ro over R2 and C2, about 2 %.

## Model: THD from the amplifier alone reads low

The model's harmonics from the amplifier's large-signal characteristic through the linear section lie 1.6 to 6.8 dB below the transistors' THD at 10 uA, the largest gap at ss_cold. The followers' and the bias lines' nonlinearity is not in the model, so its THD against amplitude is anchored to the transistors at 10 uA with one offset for each output and corner (records/model/thd_anchor.csv).

## Model: the pole at Vo read 4.5 GHz

The first model bench printed the amplifier's unloaded pole, Ro against its own 200 fF, as the pole at Vo. In the section Vo carries C2 to a virtual ground, so the pole that matters is Ro against C2 and the node's capacitance, 57 to 87 MHz at the chosen codes, near the 54 MHz that amp_pole measures at code 15. The bench now prints vo_pole_mhz from that sum.

## Model: ngspice's ac lin 2 gives one point

The block benches first read 100 kHz and 1.32 MHz from one `ac lin 2` run, which returns only the first point, so every 1.32 MHz read failed. They now run `ac lin 3` and read points 0 and 2.

## Records: signoff sim exits non-zero on a missed stretch row

`make model_records` first stopped after the tran bench at ss_cold, because `signoff sim` exits non-zero when any row misses, stretch rows included. The make rule now prints the exit status and goes on, and model/records.py fails on any figure or file that a run did not leave.

## Supply rejection is above its aim

The psrr bench (1 V ac on vdd, input ac off, the ac bench's trim code) gave 5.9 / 6.1 uA/V on Iap1 / Iap2 at 1.32 MHz at tt and 32.8 / 29.7 uA/V at ss_cold, against the project's aim of 3 uA/V. We cut one path at a time in experiment decks made from the psrr bench's runs (not kept in the repository), giving each path a supply or line that is quiet at ac and unchanged at DC, and read each share as the change in the output. At 1.32 MHz the split was as below, on the circuit with the L=0.25 pair and the g2 replica of attempt 3; the g2 share at ss_cold was 28.7 uA/V before that attempt.

| Path | tt | ss_cold |
|---|---|---|
| followers' output source (Msource, its filter caps and pbias) | 6.0 uA/V | 8.1 uA/V |
| g2 line | 2.2 uA/V | 11.4 uA/V |
| Ma's load in the followers | 2.4 uA/V | 5.2 uA/V |
| hold inverter (holdb at vdd on the output switch's gate) | 1.9 uA/V | 2.0 uA/V |
| M2's drain on vdd | 1.5 uA/V | 1.3 uA/V |
| cf1 and cf2 to vdd in the extracted network (133 fF each) | 1.1 uA/V | 1.1 uA/V |
| feed into X | 0.3 uA/V | 0.4 uA/V |
| xq and nbias lines | below 0.1 uA/V | below 0.1 uA/V |

The shares are complex and partly cancel. At 100 kHz the pbias line, which does not track vdd, carries 18 to 27 uA/V. At ss_cold the g2 replica's pull-up XMP3 keeps only 57 mV, at the edge of saturation in weak inversion, and its output conductance (75 uS against the stack's 142 uS) passes 0.35 V/V of ripple to M2's gate. Three attempts on the g2 line:
1. The replica's M2 finger widened to W=5 to centre Vo: XMP3 gained 9 mV and ss_cold improved only to 24.7 / 22.4 uA/V, because its conductance falls as exp(-Vds/Vt).
2. An RC filter between the replica and M2's gate: 40 kOhm with 4.7 pF gave 4.75 / 6.11 uA/V at tt and 12.9 / 17.4 uA/V at ss_cold, but the split rose by about 1 deg at every corner (2.01 deg at ss_cold), because M2's gate-source capacitance lets a high-impedance gate follow Vo. 40 kOhm with 9.4 pF failed wake at ss_cold (3.30 us). The filter was dropped.
3. The replica's M2 finger doubled at half density, kept: g2 falls by some 25 to 50 mV and XMP3 keeps 89 mV at ss_cold. On the landed circuit with the L=0.6 pair (`signoff sim ... psrr`) it gives 4.3 / 6.0 uA/V at tt, 12.7 / 14.3 at ss_cold and 3.8 / 5.6 at ff_hot. The price is Vo 38 to 62 mV under cf1 (`make dr_runs`), so R2 carries 3.9 to 8.1 uA of DC. A third finger gave 7.3 / 11.4 uA/V at ss_cold but put Vo 56 to 88 mV under cf1, and was not taken.

The row stays a listed miss. What is left at tt and ff_hot is mostly Msource's own output conductance. An experiment with Msource at L=4 and its pbias diode at L=4 gave 4.0 / 4.6 uA/V at tt and 12.6 / 12.5 uA/V at ss_cold; 3 uA/V needs a cascode on Msource, which has not been built.

## Model: output noise 2 to 3.5 pA/rtHz below the transistors

The model added the followers' own output noise and the resistors' thermal noise as uncorrelated powers and gave 8.3 pA/rtHz where the noise bench gave 11.0 on the same circuit. Three terms were missing. Each follower's input noise voltage (25.7 to 29.0 nV/rtHz, mostly Ma, read from the follower bench at two source resistances) drives the section's own impedances and so reaches both outputs (1.5 to 1.7 dB). The g2 line's noise, from the bias block, moves Vo through M2 (0.2 to 0.8 dB), and the feed and xq lines add a current at X (0.05 dB). The model bench now prints its noise at the noise bench's code 7 as well, and lies 0.25 to 0.5 dB above the transistors at the three corners. The remainder is not traced; a follower's input noise voltage and its output noise current share nbf and are likely correlated.

## Model: the outputs' mismatch reads 0.15 dB where the transistors read none

With the long amplifier fingers and the g2 replica at half density, the model's nominal mismatch of Iap1 against Iap2 at f0 rose from 0.04 to 0.15 dB at tt and 0.25 dB at ff_hot (`make model_records`, records/model/yield.csv and source_impedance.csv), while the 30-sample match bench averages 0.01 dB. Its Iap2 ripple reads -0.18 and -0.36 dB against the ac bench's 0.08 and -0.07 dB. Its beta is 0.987 against the amplifier block bench's 0.972 loaded with R2, and a 1.5 % beta error alone moves Iap1 by about 0.13 dB. Its f0 still agrees within 0.17 % at every corner (model_f0), and its yield of the mismatch row stays 100 %.

Cause: the amplifier block bench held M2's gate at an ideal ac ground. In the core g2 is the bias block's replica line, about 8.2 kOhm in parallel with 9.9 pF at tt, and M2's gate capacitance to Vo (about 0.4 pF, its body on Vo) lets g2 follow Vo by 1.3 to 2 % near f0, so Ro rises with frequency (162 Ohm at 100 kHz, 164 at f0, 168 at 5 MHz) and the in-circuit beta at f0 is 1.001 against the bench's flat 0.987. The bench's 0.972 is the same beta loaded with its R2. A scratch copy of the whole circuit with 1 F from g2 to ground read 0.162 dB of mismatch and -0.28 dB of Iap2 ripple, the old model's errors. While tracing it three smaller terms showed up: the feed's 0.11 pF at X, the followers' input resistance rising with frequency (25.5 Ohm at 5 MHz against 17.7 at tt), and the amplifier and network decks setting X from a unit finger, which put M1's gm 11 % high at ss_cold.

Fix: the amplifier deck senses M2's gate current and the model carries g2 as a node with the line's admittance and noise from the bias block; it also carries the feed's admittance at X, a follower input impedance r_in + (jwL || r_l), and the blocks' levels from the follower and network decks. The model's nominal mismatch now reads 0.0036, -0.0810 and 0.0699 dB against the transistors' 0.0058, -0.0702 and 0.0697 dB at tt, ss_cold and ff_hot, and its f0 agrees within 0.23 % (`signoff sim signoff/impart_shift.toml model` at each corner, before the commit that carries it). The equalizer's cascade model rests on this section model.

## Faults: the reference-open patch stopped applying

The first CI run after the nbias unit moved to L=4 failed its faults check with an error, not a miss: the patch's context still held the nbias diode at L=2, so patch rejected its only hunk. The patch now carries the current context. Applied to a copy, it still leaves startup without a figure at tt (both outputs near 0 uA), so the row fails as intended.

## Network: a shorter matching shunt shorted x to cf1

Halving the matching shunt for the long M1 fingers first shortened its 0.35 um units from 78.8 to 50 um. LVS of the network then reported x and cf1 shorted: the shunt column stands on the floor of the layout, its top end came down below the cf1 and cf2 lines, and the metal2 riser that takes x from the shunt's top crossed them. A try with 0.69 um units at the old length failed DRC (li and metal1 spacing along the column), because the layout script's pad sizes are those of the 0.35 um and 1.41 um cells only. layout/network.tcl now lifts a short shunt column so that its top end sits 2 um above the cf2 line; units from 40 to 78.8 um pass DRC and LVS, and the shunt uses 40 um units.

## Follower layout: lone short gate pads under metal1's minimum area

The first follower_core layout failed DRC on metal1 area (m1.6 in KLayout's deck, met1.6 in Magic's) at six places. The L=0.15 single-finger devices (the hold inverter, the clamp, the pbias bypass switch and the charge dummies) were strapped at their top gate pad only, and the kit's bottom pad is 0.29 by 0.23 um of metal1, 0.067 um2. layout/follower.tcl now straps both pads of every gate shorter than 0.26 um with a 0.6 um metal1 bar and a metal2 bar.

## Follower layout: via1 wider than the strips it sits on

Magic's deck also gave over 1000 marks of 'Metal1 overlap of Via1 < 0.03um in one direction' (via.5a) at the corners of every strip via and every gate strap via. A 0.26 um via1 sat on the kit's 0.23 um source and drain strips and on 0.23 um gate bars, so no direction had 0.03 um of metal1 over its full width. Each strip via now has its own 0.26 by 0.32 um metal1 pad, gate bars are 0.26 um tall and reach 0.05 um past their vias, and a stack that starts on metal1 gets a 0.3 by 0.6 um pad. KLayout's deck had not flagged these.

## Bias layout: diode rows lost their drain tracks

The first LVS of the bias layout found 72 nets against the schematic's 18. In a row where one net is both a gate and a source or drain (the nw and nbias diodes), layout/bias.tcl kept only that net's gate track, so the drain stubs ended on via pads with no metal2 under them, and DRC flagged those vias as well. Every row now draws its source and drain tracks and its gate tracks separately.

## Bias layout: latch-up distance on the MOS capacitors

Magic's LU.2 and LU.3 rules failed on the 20 um wide MOS capacitors, whose lower diffusion lay more than 15 um from the tap line above their row. Every row now also has a tap line under its cells. It carries no metal1, because the source and drain stubs cross it, and a metal1 spine at the row's left end joins it to the upper tap line.

## Bias layout: the lower tap line crossed the deep n-well

With the lower tap lines added, LVS reported vdd and vss shorted through the substrate, and DRC gave nwell, tap and contact errors in the replica row. That row's lower tap line ran through the n-well ring of XMA1's deep n-well. The replica row has no lower tap line, and its cells are within 15 um of its upper one.

## Bias layout: tap line too close to the reference resistor

The lower tap line sat 0.37 um from XRL's poly, against the 0.48 um that poly.9 asks of a poly resistor. The lower tap lines now sit 0.9 um below the cells instead of 0.7 um. Two smaller misses were fixed in the same pass: the mcon of the deep n-well's vdd tie lacked 0.06 um of metal1 at its end, and the n-well covered the top n-tap line by 0.15 um instead of 0.18 um.

## Merged extraction: a scaled number in Magic's netlist

The first merge of the extracted bias block stopped with a Python error: Magic writes some diffusion areas and perimeters with a SPICE scale suffix (`ad=1.02172k`, in its internal units), and scripts/merge_fingers.py read every size with `float`. It now reads a number with its suffix (t, g, meg, k, m, u, n, p, f) and fails with the token's text on anything else; tests/test_merge_fingers.py holds a suffixed line.

## Merged extraction: one device of nf fingers is not nf devices at ss

The sky130 models add a corner term to the threshold that scales with the device's total width, so one device of nf fingers and total width nf W does not draw what nf devices of width W draw at the ss corners. On the amplifier at ss_cold M1 drew 511.7 uA merged against 502.1 uA as extracted, and the second pole read 55.22 against 54.58 MHz (`signoff sim signoff/amp.toml` on a merged and on the per-finger netlist, an experiment not kept). The schematics of the follower and the bias block write their devices as the merger writes them (one instance with nf and the total width), so their merged extractions keep the schematics' convention; the amplifier and the network stay per-finger, as they were signed off.

## Supply rejection fell when the follower and the bias block were drawn

With follower_core and bias extracted, the psrr bench at tt read 10.48 / 11.06 uA/V on Iap1 / Iap2 at 1.32 MHz, against 4.28 / 6.06 uA/V with the same circuit's schematics of both (`signoff sim signoff/impart_shift.toml psrr --corner tt`, and the same bench with each block's layout key removed in an experiment configuration, not kept). Each drawn block alone took it to 7.36 / 10.91 (follower) and 7.61 / 6.46 (bias). The cause is the capacitance of the drawn bias and filter lines to the supplies, which the schematics' estimates did not carry: in the merged follower pbf has 74 fF to vdd and 22 fF to vss, nbf 61 fF to vss and 27 fF to vdd, and the follower's input d 23 fF to pbf. The shares add with their phases: removing the 27 fF from nbf to vdd alone made 1.32 MHz worse (9.69 / 12.77 uA/V). The follower's new routing order and its late bypass release (see the start-up failure below) left these at 11.57 / 11.57 uA/V at tt, 17.34 / 19.94 at ss_cold and 11.82 / 11.32 at ff_hot in the CI run of commit 7723b73. No other change was made for it; the rows psrr_ap1 and psrr_ap2 are the project's own stretch aim and stay in signoff/pending with the figures of the CI run. Shielding the filtered lines from vdd with a vss-tied layer, or a cascode on Msource (the section above), are the next things to try.

## Start-up missed at ff_hot with the drawn follower

With follower_core and the bias block extracted, the startup bench read 6.38 us at tt (`signoff sim signoff/impart_shift.toml startup --corner tt`) and, after the first fix below, 4.66 us at tt and 5.72 us at ff_hot against 5 us; the schematics had given 1.64 and 3.48 us. Both outputs came up 1.5 to 3% low at hold release and crept to their final value with a 3.3 us time constant, the pbias filter's. A probe deck (the startup bench with the bias lines saved, not kept) showed why. The nbias line charges the followers' nbf caps from the 10 uA reference alone and is still 1.3 mV low when hold falls, so pbias is still 2.3 mV high (1.4 mV with the schematics), and pbf keeps that error for 3.2 us once its bypass opens. The schematic was already marginal: 0.5% low at hold release at tt.

1. The follower's metal4 tracks and metal3 risers were reordered so that pbf and nbf lie beside the supplies and away from hold and holdb. The holdb riser had run beside pbf for the cell's height, 16.7 fF against 8.2 fF from hold, which kicked pbf by 2.4 mV at hold release. That gave 4.66 us at tt, but 5.72 us at ff_hot.
2. The pbias bypass now opens about 0.5 us after hold. Its gate is pulled down by a 2 uA copy of nbias through one filter-cap unit, and is pulled up at once by hold. pbf then follows pbias until pbias has settled, and the bypass is open well before ready. startup reads 1.76, 1.65 and 1.80 us at tt, ss_cold and ff_hot in the CI run of commit 7723b73. The late gate was first drawn beside the nbf caps and had 9.1 fF to nbf; it now sits in the switch row with 1.7 fF or less to nbf and pbf.

## Records: two scripts still read the old follower and the old sign-off lines

Two outside-CI runs broke when the follower was drawn. `make dr_runs` gave no dr3_op figures, because its deck read the cascode gate as v(xfollower1.gate), a node of the removed wrapper; it now reads the shifter's own net, gate1. `make crossings` listed every met row as missed, because scripts/crossings_table.py took a line as met only if it held " met ", and signoff prints "met:" for the extracted blocks; it now matches both forms.

## Macro: the sequencer's top pins ended on met2's pin layer only

The first LVS of the assembled macro (`signoff extract signoff/macro.toml impart_shift`) found en and hold split in two, each with the sequencer's driver on one side and the bias block or the followers on the other. The flow draws each pin's outer 0.7 um on met2's pin purpose alone, which Magic does not read as metal, and its routed met2 stops 0.7 um inside the die. The top layout's wires to the sequencer now overlap the routed met2 of each pin, 1.5 um into the die at the top edge and 1 um at the bottom.

## Macro: via stacks with no metal margin

The first DRC of the macro gave via.5a and m2.5 at the stacks that take the amplifier's vss and the network's tap ring up to met5 (a 0.6 um via1 filling a 0.6 um pad), met3 under its 0.24 um2 minimum area at the three stacks from met2 pins, and a met2 notch between the clk wire and the flow's pin pad. Every cut now sits inside pads with margin (0.26 um via1 in 0.6 um pads, 0.5 um met3 over via2), and the wires to the sequencer's bottom pins are 0.28 um wide and reach 1 um into the die.

## Macro: the flow platform's delay cells differ from the kit's

Magic's full rules then failed licon.8a inside two clkdlybuf4s15_1 cells of the sequencer, which KLayout's deck passed. The flow platform's GDS copies of clkdlybuf4s15_1 and clkdlybuf4s18_1 break that rule and the kit's own copies do not (Magic's DRC on each cell of both libraries, a check not kept). With those two barred, hold repair picked clkdlybuf4s25_1, and LVS of the macro found its gates 0.15 um long in the platform's GDS against 0.25 um in the kit's netlist. flow/sequencer/config.mk now bars every delay cell from the flow, and hold repair uses plain buffers: hold slack 0.21 ns at the fast corner, as before.

## Macro: LEF pins covered whole nets

The first LEF that the top script wrote (Magic's `lef write -hide`) gave each pin all of its net's metal on the pin's layer: iap1's port ran the 427 um of its met3 line and ibias's the whole met4 track across the macro, so a router could connect anywhere along them. The script now writes the LEF with `-hide -pinonly`, which keeps each port to its labelled rectangle at the boundary and puts the rest under obstructions; the LEF check of signoff/macro.toml passes on it.

## Antennas: four gates over the kit's ratio

The first `make antenna` on the macro reported five violations on four gates: holdb at the delay pfet of each follower (metal3, ratio 829 against 400), eni at XIC1 of the bias block (metal2, 431), and en at XIA2 (metal2, 477) and at XIA1 (metal3, 1922). Each line reaches a small gate on long metal before its driver joins it, and the sign-off runs no antenna rules, so the cells had never been checked.

1. holdb's risers in the follower now hop through met4 just above their highest terminal. The first hop sat across a second holdb terminal at the same x and left met3 under its minimum width there; it now starts above it. The follower's violations cleared.
2. In the bias block the gate tracks of en and eni first hopped through met3, then through met4, next to the gate. Magic still reported eni at metal2 (431) and en at metal2 (476), although a connectivity run over the layers up to metal2 from XIC1's gate (KLayout, a script not kept) reaches only 1.4 um2 of metal2. We did not trace why Magic's search reaches past the hop. One hop also cut the eni track between XIC2's gate and XKP0's, and LVS of the bias block split eni.
3. The hops in the bias block were removed. XIA1, XIA2 and XIC1 each get a 0.6 um diffusion tie on their own met1 riser (n+ in the substrate, p+ in the pfet row's n-well), which Magic counts as a discharge path. `make antenna` then reports no violation, and the bias block and the follower pass their own configurations again.

## Macro bench: the extracted macro finger by finger

On signoff's own extraction of the macro, 1,626 MOS fingers besides the MIM units and resistors, the macro bench took 8 min 42 s at tt on one core (`signoff sim signoff/macro.toml macro --corner tt` with the extracted key removed, an experiment not kept), which would have held CI for nearly 9 minutes. With parallel fingers merged (611 MOS devices) the three corners take 161 s side by side in `signoff run signoff/macro.toml`, and tt prints the same figures (split 0.104 deg, gains -0.859 and -0.911 dB). signoff/macro.toml therefore names the merged netlist in its extracted key; since signoff extract refuses a configuration whose extracted file does not exist yet, the Makefile extracts through a configuration of the same cell written into build/merged/ without that key.

## CI: the routed sequencer slowed every bench that clocks it

The first clean-clone CI of the assembled macro (commit ab594d7) passed but took 39 min 50 s: in signoff/impart_shift.toml the rows took 1,069 s, held by startup (18 min at ff_hot), and the faults 978 s, most of it the wake bench that the hold fault reruns at three corners. The sequencer was now the flow's netlist, and each clock edge cost more to simulate. The sequencer's block bench took 1 min 40 s against 58 s for the Yosys netlist of the earlier commits, and wake at tt 6 min 24 s against 3 min 33 s (`signoff sim ... --corner tt` side by side on an idle machine, the older netlist through an experiment configuration not kept). The flow's netlist held half adders, mux cells, 8x clock buffers in a tree for ten flops, and buffers on every port.

1. flow/sequencer/config.mk now maps for area without the adder map, bars the _0 drives, and builds the clock tree from clkbuf_1: 534 devices, and the block bench takes 1 min 10 s. Slack and routing stay clean (setup 47.3 ns, hold 0.23 ns).
2. The wake bench starts its clock one period before wake, wakes the macro at 0.253 us instead of 1.003 us and stops at 4 us; before wake the sequencer is held cleared and the enabled copy starts from its operating point, so only simulation time is saved. Its figures at tt are unchanged (settle 2.424 us, ready 2.597 us).
3. The startup bench starts its clock 100 ns after the power-on reset ends, since the reset holds the sequencer during the ramp, and stops 6 us after the ramp instead of 8 us, which still sees any settling within the 5 us limit. startup at tt reads 1.805 us against 1.755 us, because the first clock edge now comes 50 ns later.

The startup bench still spends about 54 s of CPU for each microsecond of clocking against 25 s with the Yosys netlist (startup at tt, 6 min 9 s against 3 min 54 s with the same deck); the ramp alone takes 49 and 40 s. We did not find what in the routed netlist costs the rest.

## Logic bench: one search over two queues read nothing in Icarus

Folding the LEF and port searches of bench/logic/tb_view.sv into one function that picked its queue with a conditional expression made every lookup miss under Icarus: the sequencer bench printed 28 failures, every LEF pin "not a port of the view" (`signoff sim signoff/impart_shift.toml seq`). The function now branches with if and else around two plain loops, and the bench reads 30 checks and no failure.

## Equalizer: the second section's reference settled after READY

The first build took S2's 10 uA reference from S1's nbias line through a gated copy, as the plan had it. On transistors (`signoff sim signoff/equalizer.toml eq_wake --corner tt`, the drawn cells extracted) ieq1 settled 3.11 us after wake against the 3 us row, 0.46 us after READY. A probe of the same transient showed why: S1's nbias line (about 8 pF while hold closes the followers' bypasses) charges from the pin's 10 uA and is settled only near 1.2 us, the copy carries nothing until then, so S2's nbias reached 0.948 V only at 2.0 us and its pbias was still moving at 3 us, after the filters' bypasses had opened.

Fix: the pin's current enters a unit diode of its own, and each section's bias block takes a gated copy of it (circuit/reference.spice, one array of the nbias unit with the diode in the middle). An independent reviewer worked the change through first (DR-39 in doc/design_review.rst). eq_wake then read 2.50, 2.46 and 2.54 us at tt, ss_cold and ff_hot, 0.11 to 0.19 us before READY. S1's reference is now a copy too, 1.4 % low at tt and 4.1 % low at ss_cold, where the copy's drain sits far below the diode; the order-low rows are judged on that S1.

## Equalizer: the outputs' DC difference reached X2

S1's outputs differ in DC by R2's current, 5.9, 3.8 and 8.1 uA at tt, ss_cold and ff_hot, and an equal half-ratio drive would pass half of it into X2, past the +-2 uA row at tt and ff_hot. The drive takes it out by ratio instead of in S1: its pfet fold mirrors 16 units to 15, so k1/k2 = 1.07 sits in the middle of Ib2/Ib1 over the corners (1.050 to 1.087). eq_x2_dc reads -0.04, -0.84 and 0.87 uA with the drive that the next entry keeps (`signoff sim signoff/equalizer.toml eq_op`). The ratio is tied to S1's R2 current and must follow any change of it.

## Equalizer: S2's R1 current at 3 sigma over mismatch

The project's row eq_x2_dc_3sigma holds S2's R1 DC current within +-2 uA at 3 sigma of 30 fixed-seed samples. On the circuit of commit 628d0d7 the same drive gives -3.93 to 3.62 uA at tt (sigma 1.26 uA). We split that spread before changing anything. A Vt sensitivity run of the drive on its block bench at tt, weighted by the kit's mismatch (3.36 mV um for nfet_01v8 and 5.86 mV um for pfet_01v8, over the square root of the gate area), gives 1.37 uA sigma: 1.00 uA from the pfet fold mirror (Xpdiode and Xsource at a gm/Id of 16), 0.74 uA from the sink and fold nfets and 0.55 uA from the two load copies. A regression over the 30 samples of eq_op puts 1.07 uA of R1's spread on the drive, 0.56 uA on the difference of S1's two output currents at the drive's ratio (out2 less out1 spreads by 1.06 uA sigma, most of it S1's R2 DC) and 0.15 uA on S2's feed and the source copy. The last two alone give 1.75 uA at 3 sigma, so the row closes only if the drive adds no more than about 0.3 uA sigma, a quarter of what it adds today.

- Attempt 1 degenerated the pfet fold, the largest share. Both pfet sources got a res_high_po 5.73 um wide (1.15 kOhm, and 16/15 of it on the output), which in weak inversion cuts the mirror's share from 1.00 to 0.44 uA for about 65 mV of pg. Xbna went from L=6 to L=4.8, which hands that drop to the fold's cascode. The estimate was 1.01 uA for the drive and 1.08 uA on R1.
- Attempt 2 added load copies and nfet mirrors of 1.7 times the area. The loads are W=12, L=1.41 (sink and fold W=7.08), which holds the bench load's level within 4 mV at every corner. The kit's threshold falls by about 25 mV from L=1 to L=1.41, so the same W/L would have lowered S1's output level by that much. Xbna is L=5.2. The estimate was 0.78 uA for the drive and 0.91 uA on R1.
- Attempt 3 took the loads and nfet mirrors to 2.1 times the area (W=13, L=1.6, sink and fold W=7.67) and the pfet mirror to L=0.25 at the same W/L, which halves its gate area on pg and gives the fold path's pole back. The degeneration rose to 1.6 kOhm, and Xbna is L=5.4. The estimate was 0.75 uA for the drive (loads 0.33, sink and fold 0.44, pfet mirror 0.50, resistors 0.08 uA) and 0.89 uA on R1. The regression over eq_op's samples gave 0.68 uA on the drive, 0.56 uA on S1 and 0.13 uA on the rest.

| Drive | eq_x2_dc_3sigma at tt (uA) | Sigma (uA) | eq_x2_dc (uA) | phase_deg | margin_mv | x2_g_us, worst | x2_c_pf |
|---|---|---|---|---|---|---|---|
| First | -3.93 to 3.62 | 1.26 | -0.004, -0.85, 0.97 | -0.52, -0.52, -0.53 | 163, 123, 124 | 0.50 | 0.448 to 0.560 |
| Attempt 1 | -3.35 to 3.23 | 1.10 | -0.06, -0.86, 0.82 | -0.70, -0.74, -0.70 | 109, 89, 121 | 0.33 | 0.446 to 0.560 |
| Attempt 2 | -2.78 to 2.66 | 0.91 | -0.06, -0.85, 0.82 | -0.83, -0.86, -0.83 | 109, 79, 124 | 0.33 | 0.447 to 0.561 |
| Attempt 3 | -2.64 to 2.58 | 0.87 | -0.04, -0.84, 0.87 | -0.79, -0.81, -0.79 | 115, 83, 133 | 0.39 | 0.447 to 0.560 |

| Drive | eq_phase (deg) | eq_ripple_1 (dB) | eq_ripple_2 (dB) | eq_split (deg) | eq_function_gain (dB) |
|---|---|---|---|---|---|
| First | -3.09, -3.58 | -0.047, 0.142 | 0.061, -0.029 | 0.79, 0.39 | -0.90, -1.08, -0.90 |
| Attempt 1 | -3.21, -3.69 | -0.052, 0.130 | 0.048, -0.034 | 0.80, 0.40 | -1.08, -1.27, -1.09 |
| Attempt 2 | -3.32, -3.82 | -0.053, 0.128 | 0.046, -0.034 | 0.80, 0.40 | -1.14, -1.33, -1.13 |
| Attempt 3 | -3.31, -3.81 | -0.052, 0.131 | 0.049, -0.033 | 0.80, 0.40 | -1.16, -1.38, -1.15 |

Three figures in a cell are tt, ss_cold and ff_hot, and two are tt and ff_hot. They come from `signoff sim signoff/equalizer.toml BENCH --corner C` with eq_op, drive_block, eq_ac and eq_tran, and eq_op takes its 30 samples from the row. Attempts 1 and 2 ran the same benches on a copy of that configuration which pointed the drive cell at the attempt's netlist. Every row in the tables other than eq_x2_dc_3sigma is met in every attempt. The lower vbn leaves the sink and fold less Vds, so k1 + k2 fell from 1.11 to 1.08 at tt and the cascade lost 0.26 to 0.30 dB of eq_function_gain. eq_noise fell from 19.7 to 17.3 pA/rtHz at tt, because the degenerated pfets add less noise.

The drive keeps attempt 3, and eq_x2_dc_3sigma stays missed at -2.64 to 2.58 uA. A sweep of the drive alone on its block bench (nfet L from 1 to 2 um at the load's level, pfet L from 0.18 to 0.35 um, 0 to 2.2 kOhm of degeneration, and the vbn stack) found no version under about 0.67 uA sigma that keeps eq_drive_phase within 1 deg and eq_mirror_margin above 50 mV at every corner. More area costs the phase row through the gate capacitance on lout and pg, and more degeneration costs pg's headroom at ss_cold. Closing the row also needs the spread of S1's output difference reduced, and the drive cannot take that out without a loop (ER-4).

## Equalizer: the stretch rows of phase, distortion and noise

- eq_phase_fine (3 deg) reads -3.31, -3.14 and -3.81 deg at tt, ss_cold and ff_hot in the CI run of commit fb04e81, against the 5 deg row, which is met. Squaring the section's own response with an ideal drive gives -2.13 deg at tt on the same cells; each section's excess phase near 2.64 MHz doubles, and the drive adds its own -0.79 deg at 2.64 MHz (the mean of its paths, whose poles sit near 580 and 250 MHz at ss_cold). The first drive added -0.52 deg and read -3.09 deg at tt; the degenerated fold that the entry above keeps for matching costs 0.2 deg of it. The section's excess phase is the one that the first-order split and phase rows already carry, and no attempt on the section was made for this stretch row.
- eq_thd_2 reads -38.11 dB at tt and -34.20 dB at ss_cold, and eq_thd_1 -38.95 dB at ss_cold, against -40 dB (the same run). S2 receives S1's distorted output and adds its own second harmonic at 1.1 times the amplitude, the mechanism of thd_ap2 that five attempts in this file did not bring under -40 dB at ss_cold.
- eq_noise_1 and eq_noise_2 read 17.27 and 17.40 pA/rtHz at tt (15.6 to 18.5 over the corners) against 12 pA/rtHz. With an ideal drive (current-controlled sources in a scratch configuration) the same cells read 14.5 pA/rtHz, about 1.3 times one section's 11.3, as the plan's budget expected: S1's section noise passes S2 at unity gain and S2 adds its own. The drive's mirrors add the rest; the first drive read 19.7 pA/rtHz, and the degenerated fold and the larger load copies of the drive kept for matching brought it to 17.3. A scratch run with the reference block's devices at 16 times the area read the same 19.7, so the reference copies are not the cause. The stretch row of one section (noise_ap1, 8 pA/rtHz) is missed for the same reasons.
- eq_sections_f0, the project's stretch row on S2's f0 against S1's at 3 sigma, reads -1.42 to 2.15 % against +-1 %: the two sections' copies of the reference mismatch by 3.4 % sigma (DR-39), and S2's f0 follows its own bias. It moves the -180 deg point by half of that, 1 % at most against the 5 % row.

## Equalizer: the enabled copies doubled the settling benches

The wake, order and start-up benches first carried an enabled copy of the whole equalizer beside the macro, as the first-order benches do, for the settled response. With two sections and the routed sequencer the wake bench took 7 min 29 s at tt on one core and the order bench would have taken about 12 minutes. They now run the macro alone and take the settled state from an enabled equalizer in a deck of its own, its operating point and its response at 1.32 MHz (bench/eq/settle.py with bench/eq/settled.sp): eq_first_wake at tt then took 4 min 35 s, and eq_wake at tt 7 min 49 s in a full `signoff run` beside other jobs; eq_wake printed 2.50 us at tt in both forms of the bench. The clocked benches also run with KLU, which gave the same waveforms to 0.2 uA in 4 min 3 s against 5 min 28 s (eq_wake's transient deck at tt, both side by side), and the power benches measure over the three input periods from 3.13 us.

## Drive: a cascode bias taken from the fold had a state with no current

The drive's first nfet cascode bias came from pg, the fold's own pfet gate line. In a turn-on transient of the drive alone (scratch runs, not kept) that loop had a stable state with no current: with vbn low the fold's cascode is off, pg sits at vdd and holds vbn low. Both cascode lines now come from small branches of lout2's load (Xbpsink and the vbn stack), which follow S1's on-chip switch and carry nothing while it is open; the drive settled within about 0.1 us of its inputs in the same transient.

## Follower bench: a one-finger copy of the output load

The follower's input-resistance bench (bench/blocks/follower_rin.sp, the row of signoff/follower.toml) and its block bench loaded the output with W=10, L=1 in one finger, while the specification's load is the same device in two fingers (bench/fixture.spice). The finger width puts them in different model bins, so the output level differed. Both benches now take the fixture's output_load. `signoff run signoff/follower.toml` on the mended benches passes with 51.83, 82.29 and 63.02 Ohm at 5 MHz at tt, ss_cold and ff_hot (at most 100 Ohm), against 52.17, 70.36 and 63.29 Ohm with the one-finger load in the CI run of commit fb04e81, and the follower block bench at tt reads 51.88 Ohm and a 49.0 deg loop margin. The whole-circuit benches always used the two-finger load, so no other row moves.

## CI: the equalizer beside impart_shift came within a minute of the limit

The first clean-clone run with both whole configurations (commit e2a55b0) passed in 29 min 25 s: the equalizer's rows took 1,362 s and impart_shift's faults reran its wake bench at three corners while the equalizer's clocked transients still ran, and the build ran one job at a time. `make check` now starts every configuration and the antenna check together, .ci/run builds with `make -j4 all`, and signoff/equalizer.toml lists its clocked transients first so that the longest runs start first. The clean-clone run of fb04e81 then took 24 min 36 s with the same figures.

## Faults: a planted fault caught for the wrong reason on a stale build

While the follower was redrawn, the macro's output-swap fault was checked in a working tree whose sequencer RTL had changed since its last build. The fault's copy reran the flow from the new RTL, and LVS failed on the sequencer's device count rather than on the swapped pins, so the fault read as caught. On a consistent copy LVS fails on the two cascodes wired to the wrong pins, as intended. Faults are judged only from clean clones in CI, where every view is built from the committed sources.

## Datasheet: conditions of use that the rows assume were not stated

Every row is met under the conditions of the specification's benches, but the pin tables and sections left some of them out, and one-off runs outside the benches (not kept) showed the macro failing where a reader would have taken the looser reading:
- The pin tables said that clk "may stop" in power-down. Wake low clears the sequencer's flops but does not gate its clock, so with clk running the clock tree and flops keep switching: 7.48 uA at tt and 8.9 uA at ff_hot on the extracted macro, against the 1 uA row; the pd bench stops clk one edge after the wake fall, as the architecture's budget assumes.
- The pin tables said that iap1 and iap2 go into "a diode-connected NMOS", with no size. A diode-connected nfet_01v8 of W = 20 um, L = 1 um, two fingers, holds the pins at about 0.79 V at ss_cold, 8 mV above cf1, so the output cascode runs in triode, follower 1's loop loses its gain and ripple_ap1 reads -1.53 dB.
- The sequencer has no power-on reset. With wake and rst_n high through a 1 us supply ramp at tt the flops came up with ready high and hold low, and the outputs had not settled 10 us later.
- On slow devices at 85 C and 1.62 V with R and C high the outputs settle 50 ns before READY at 20 MHz; at 21 MHz READY rose 8 ns before they settled.
- The trim section did not say that the code is chosen at the operating supply and temperature; a code chosen at 27 C and held left f0 5.09 % low on ss at 85 C and 1.62 V.
- The limits of use gave a source range that the model's own source table contradicts at ss_cold (-0.52 dB at 1 MOhm) and at ff_hot; on transistors at ss_cold Iap1's ripple read -0.53 dB with 500 kOhm and -0.61 dB with 1 MOhm.
- The distortion section said that the THD rises about 6 dB for each doubling of the input. Iap2's THD on transistors rose 7 to 8 dB from 5 to 10 uA peak and 10 to 12 dB from 10 to 20 uA at tt and ss_cold; the sentence is gone.

Fix: the pin tables, Operation, Power, Trim, Distortion and Limits of use now state the conditions. No circuit changed. Gating clk with wake inside the sequencer, or a power-on reset, would remove the first and third conditions; neither is built.
