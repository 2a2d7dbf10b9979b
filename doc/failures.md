# Design failures


## M1 runs at about half its design current in the core

X sits 43 mV under the follower inputs because the source's 200 kOhm draws about 3.6 uA through R1. With the inputs at one unit finger's gate-source voltage at 25 uA (0.763 V at tt), M1 then carries 249 uA instead of 450 uA, since a unit finger has gm/Id near 15 /V there and not the 2 to 3 /V that a 10% loss implies. Beta falls from 0.804 to 0.792 and Ro rises from 118 Ohm to 182 Ohm (201 Ohm at ff_hot). With ideal followers the core shows -0.31 dB of Iap2 ripple and a 0.99 degree split at tt, and -0.50 dB and 2.0 degrees at ff_hot.

The network stays sized for M1 at 450 uA, as the amp block bench measures it with a servo on X. Moving the follower inputs to a unit finger at about 42 uA restores 449 uA and gives -0.13 dB, -0.10 dB and 0.11 degrees at tt, at the price of 35 mV of switch and cascode overdrive at ss_cold. The bias levels are not yet reconciled.

## Bias: second stable state with pbias at vdd

The first bias netlist cascoded the feed of the wide nfet line (nw) with pbias as gate. At ff_hot the operating point came up with pbias at 1.64 V, pw near 0 V and 159 uA in the g2 stack, and at tt the transient after a power-down stayed in that state (g2 8.5% high at the end of the run). The loop pbias, nw cascode, nw, pbias sink has a stable state with every device off, and the power-down clamp puts pbias exactly there. The nw feed is now uncascoded, with 9 fingers instead of 10 to offset its larger Vsd, and every corner and the 10 us supply ramp end in the enabled state.

## Bias: the pbias diode leaves 0.15 V for its sink

The pfet_01v8 W=4 L=2 diode needs 1.40 V at 10 uA at tt and 1.47 V at ss_cold, so pbias sits at 0.41 V and 0.16 V. A W=2 L=2 sink mirrored from nbias falls into triode there. The pbias sink is now a W=80 L=4 nfet in weak inversion mirrored from its own line (nw), and pbias still carries 9.0 uA at ss_cold against 9.7 uA at tt.
