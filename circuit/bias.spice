* Junctions: each finger owns a 0.29 um diffusion strip on either side,
* so ad = as = 0.29 W and pd = ps = 2 (W + 0.29 nf), with W the total width.

.subckt bias ibias en pd g2 xq nbias pbias feed vdd vss

* ENABLE BUFFERS
* Minimum-size inverters: they drive only the clamp gates.
XIA1 pdi en vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIA2 pdi en vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIB1 eni pdi vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XIB2 eni pdi vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XIC1 pd eni vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ drives both followers' clamps
XIC2 pd eni vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* REFERENCE INPUT AND NBIAS
* A subcircuit cannot short two ports, so a short poly link joins the pin to the nbias diode.
XRL ibias nbias vss sky130_fd_pr__res_high_po_1p41 l=4.3                                       $ about 1 kOhm, 10 mV at 10 uA
XMN0 nbias nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58        $ unit of the followers' sinks, carries the reference; L=4 halves the sinks' gm/Id
XCN0 vss nbias vss vss sky130_fd_pr__nfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58        $ about 1.5 pF

* WIDE PFET MIRROR
* pw runs near weak inversion (0.25 uA per 2 um finger), so its outputs need only about 0.1 V.
* Their cascodes take pbias as gate: the long pbias diode has about 0.3 V more Vsg than a wide L=0.5 pfet.
XMN1 pw nbias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 ad=0.58 as=0.58 pd=4.58 ps=4.58         $ 10 uA, same unit as the reference
XMP0 pws pw vdd vdd sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=40 ad=23.2 as=23.2 pd=183.2 ps=183.2   $ 40 fingers at 0.25 uA
XMPC0 pw pbias pws vdd sky130_fd_pr__pfet_01v8 W=80 L=0.5 nf=40 ad=23.2 as=23.2 pd=183.2 ps=183.2 $ gives the diode the outputs' Vsd

* WIDE NFET LINE AND PBIAS
* The pbias sink sees only 0.15 V at ss_cold (pbias diode Vsg 1.47 V), so it runs in weak inversion.
* The line runs at 40 uA so that it slews the followers' filter caps within the hold time.
* The nw feed must not be cascoded from pbias: that closes a loop with a stable state at pbias = vdd.
* nw runs at a quarter of pbias, not a sixteenth, because MN3 copies the nw diode's noise into pbias.
XMP1 nw pw vdd vdd sky130_fd_pr__pfet_01v8 W=72 L=0.5 nf=36 ad=20.88 as=20.88 pd=164.88 ps=164.88     $ 36 fingers, 10 uA: no cascode, so it runs at 1.2 V more Vsd than pw
XMN2 nw nw vss vss sky130_fd_pr__nfet_01v8 W=40 L=2 nf=40 ad=11.6 as=11.6 pd=103.2 ps=103.2          $ 0.25 uA per finger
XMN3 pbias nw vss vss sky130_fd_pr__nfet_01v8 W=160 L=2 nf=160 ad=46.4 as=46.4 pd=412.8 ps=412.8  $ 40 uA, L=2 to keep the nw line's gate load small
XMP2 pbias pbias vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=2 nf=4 ad=4.64 as=4.64 pd=34.32 ps=34.32    $ a quarter of each follower's source
XCP0 vdd pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58         $ about 1.5 pF

* G2 REPLICA
* No cascode fits. XMP3 runs in weak inversion at the edge of saturation at ss_cold, where its
* output conductance passes the supply ripple to g2. Two M2 fingers at half M2's density lower g2,
* which gives XMP3 88 mV at ss_cold (57 mV at full density), and Vo sits 38 to 62 mV under cf1.
* A filter between the replica and M2's gate lifts the gate's impedance and costs up to 1 deg of split.
XMP3 g2 pw vdd vdd sky130_fd_pr__pfet_01v8 W=140 L=0.5 nf=70 ad=40.6 as=40.6 pd=320.6 ps=320.6      $ 17.5 uA, near M1's finger current in the core
XMA1 g2 g2 r r sky130_fd_pr__nfet_01v8 W=8 L=0.6 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16       $ two M2 fingers in their own p-well, body on their source as in the array
XMA2 r r vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ follower input level, one of Ma's fingers
* Six 1.57 pF MOS caps (9.4 pF) hold M2's gate as AC ground and still settle within 0.8 us of en.
XCG1 vss g2 vss vss sky130_fd_pr__nfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCG2 vss g2 vss vss sky130_fd_pr__nfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCG3 vss g2 vss vss sky130_fd_pr__nfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCG4 vss g2 vss vss sky130_fd_pr__nfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCG5 vss g2 vss vss sky130_fd_pr__nfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XCG6 vss g2 vss vss sky130_fd_pr__nfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* SOURCE FEED
* Feeds X the 3.6 to 3.9 uA that the source's 200 kOhm draws, so R1 carries no DC and X sits on the
* follower level. It assumes the source returns to vss at DC.
XMP6 fs pw vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=0.5 nf=15 ad=8.7 as=8.7 pd=68.7 ps=68.7         $ 3.75 uA
XMPC6 feed pbias fs vdd sky130_fd_pr__pfet_01v8 W=30 L=0.5 nf=15 ad=8.7 as=8.7 pd=68.7 ps=68.7

* XQ REPLICA
XMP4 xqs pw vdd vdd sky130_fd_pr__pfet_01v8 W=180 L=0.5 nf=90 ad=52.2 as=52.2 pd=412.2 ps=412.2  $ 22.5 uA
XMPC4 xq pbias xqs vdd sky130_fd_pr__pfet_01v8 W=180 L=0.5 nf=90 ad=52.2 as=52.2 pd=412.2 ps=412.2  $ cascode from pbias, as XMPC0
XMA3 xq xq vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58              $ M1 finger
XCQ1 vss xq vss vss sky130_fd_pr__nfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58        $ 2.9 pF with XCQ2
XCQ2 vss xq vss vss sky130_fd_pr__nfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* POWER-DOWN CLAMPS
* Minimum size: each only pulls an idle line to its rail.
XKN0 nbias pdi vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58        $ also sinks a live reference
XKN1 nw pdi vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP0 pbias eni vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKP1 pw eni vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKG0 g2 pdi vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKG1 r pdi vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XKQ0 xq pdi vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends bias
