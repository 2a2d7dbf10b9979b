# Design failures

## M1 ran at about half its design current in the core

X sits 43 mV under the follower inputs because the source's 200 kOhm draws about 3.6 uA through R1. With the inputs at one unit finger's gate-source voltage at 25 uA (0.763 V at tt), M1 carried 249 uA instead of 450 uA, since a unit finger has gm/Id near 15 /V there and not the 2 to 3 /V that a 10% loss implies. Beta fell from 0.804 to 0.792 and Ro rose from 118 Ohm to 182 Ohm (201 Ohm at ff_hot). With ideal followers the core showed -0.31 dB of Iap2 ripple and a 0.99 degree split at tt, and -0.50 dB and 2.0 degrees at ff_hot.

Fix: Ma in each follower now runs at 40 uA and the lower finger of the g2 replica at 42 uA (17 uA is added at node r), so the follower inputs sit one finger's gate-source voltage at 42 uA above vss. With ideal followers at 42 uA the core gave 449 uA in M1 and -0.13 dB, -0.10 dB and 0.11 degrees at tt. This costs about 35 mV of switch and cascode overdrive at ss_cold, and 15 uA more in each follower. In the whole circuit the fix is partial: the operating point of the ac deck at tt gives 334 uA in M1, with Vo 32 mV above cf1, because the mirrors into Ma and the g2 stack do not land on their nominal currents. Every ac row is still met at tt.

## M1 still starves at ss_cold

At ss_cold the whole circuit's operating point (ac bench deck, `op`) gives 216 uA in M1, X at 0.766 V against 0.816 V on the follower inputs, and Vo 96 mV under cf1, so R2 carries about 9 uA of DC. The g2 line sits at vdd (the replica stack needs 1.78 V at 1.62 V supply) and Ma's weak-inversion load has only about 0.12 V, so Ma runs below its 40 uA and the input level no longer tracks M1's current density. ripple_ap1 reads -0.67 dB at ss_cold against the specification's 0.5 dB. Open: the fix needs more headroom for Ma's load and for the g2 stack at 1.62 V, for instance M1 and M2 in weaker inversion.

## Bias: second stable state with pbias at vdd

The first bias netlist cascoded the feed of the wide nfet line (nw) with pbias as gate. At ff_hot the operating point came up with pbias at 1.64 V, pw near 0 V and 159 uA in the g2 stack, and at tt the transient after a power-down stayed in that state (g2 8.5% high at the end of the run). The loop pbias, nw cascode, nw, pbias sink has a stable state with every device off, and the power-down clamp puts pbias exactly there. The nw feed is now uncascoded, with 9 fingers instead of 10 to offset its larger Vsd, and every corner and the 10 us supply ramp end in the enabled state.

## Bias: the pbias diode leaves 0.15 V for its sink

The pfet_01v8 W=4 L=2 diode needs 1.40 V at 10 uA at tt and 1.47 V at ss_cold, so pbias sits at 0.41 V and 0.16 V. A W=2 L=2 sink mirrored from nbias falls into triode there. The pbias sink is now a W=80 L=4 nfet in weak inversion mirrored from its own line (nw), and pbias still carries 9.0 uA at ss_cold against 9.7 uA at tt.

## Follower: Ma's load from pbias has no room at ss_cold

The cascode gate sits near 1.50 V at ss_cold (input 0.79 V plus Mc's 0.70 V), which leaves 0.12 V for Ma's load. A pbias mirror with L=2 needs about 0.29 V there. Ma's load is now a wide L=0.5 pfet in weak inversion on a local diode fed by one nbias unit, with a Vdsat near 60 mV at ss_cold.

## Follower: output switch saturated at ss_cold

A W=40 output hold switch, with only 0.1 V of overdrive at ss_cold, saturated and cascoded the load, which gave 98 Ohm of input resistance, -1.8 dB of gain and 83 uA of output. The switch is now W=160, which stays in triode at 100 uA.

## Follower: input resistance at 5 MHz

The follower block bench gives 57 Ohm at tt (60 to 72 Ohm at 25 uA in Ma over the corners) at 5 MHz, against the 50 Ohm that the ripple budget assigns. The loop includes the input-node pole, gm(Mc)/Cin, near 14 MHz with 17 pF, and the compensation that holds 45 degrees of margin with 17 pF on the input costs resistance. Open: more cascode current, a larger Ma or a second gain stage.

## Output noise is ten times the stretch limit

The noise bench gives about 90 pA/rtHz on each output at tt against the specification's 8 pA/rtHz stretch limit. The bias lines reach 1.32 MHz unfiltered (the pbias line pole is near 2.5 MHz) and each follower mirrors them by 16 (Ip) and 6 (I1), and the weak-inversion pbias sink adds a large noise current to the pbias diode. The follower's own current sources alone give several pA/rtHz. Open: filtering the lines with a fast-settle bypass during wake-up, and strong-inversion sources.
