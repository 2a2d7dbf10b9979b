* The ibias pin's current enters a unit diode of its own, and each section's bias block takes a
* gated 10 uA copy of it, so both sections' nbias lines charge side by side from the moment the
* reference is valid. The diode and both copies are one array of the nbias unit, diode in the middle.
.subckt reference ibias en1 en2 iref1 iref2 vdd vss

* UNIT ARRAY
Xdummy1 vss vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; end dummy, so every copy sees a neighbour
Xcopy1 copy1 ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one nbias unit, 10 uA
Xdiode ibias ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the nbias unit, as the bias block's own diode, so the pin sits near 0.97 V
Xcopy2 copy2 ibias vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one nbias unit, 10 uA
Xdummy2 vss vss vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; end dummy

* ENABLE SWITCHES
Xswitch1 pg1 en1 copy1 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as wide as the copy, so it drops a few mV at 10 uA
Xswitch2 pg2 en2 copy2 vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; as Xswitch1

* PFET MIRRORS
* Each copy's drain sits one pfet Vsg under vdd, far below the diode's 0.98 V at ss_cold, which
* leaves the copies about 4% low there and 1.4% at tt (ngspice runs of the reference with the bias blocks, not kept). While en is low the pull-up holds the mirror
* gate at vdd, and the bias block's clamp holds its input low.
Xdiode1 pg1 pg1 vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; wide for a low Vsg, small enough to settle within 30 ns of en
Xsource1 iref1 pg1 vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 1:1 with its diode
Xoff1 pg1 en1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: it only holds an idle gate at vdd
Xdiode2 pg2 pg2 vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; as Xdiode1
Xsource2 iref2 pg2 vdd vdd sky130_fd_pr__pfet_01v8 W=32 L=1 nf=8 ad=4.64 as=5.8 pd=34.32 ps=42.9 ; 1:1 with its diode
Xoff2 pg2 en2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; as Xoff1

* WIRING ESTIMATE
Cwire_ibias ibias vss 20f
Cwire_pg1 pg1 vss 10f
Cwire_pg2 pg2 vss 10f
.ends reference
