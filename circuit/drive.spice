.subckt drive lout1 lout2 x2 vdd vss

* OUTPUT LOADS
* Copies of the bench's output load in level, so S1's followers keep the output level they have in
* impart_shift. They are longer than its W=10, L=1 for matching, and narrower than W/L = 10 because the
* kit's threshold falls with length: W=13, L=1.6 sits within 6 mV of the bench load at every corner.
Xload1 lout1 lout1 vss vss sky130_fd_pr__nfet_01v8 W=13 L=1.6 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16
Xload2 lout2 lout2 vss vss sky130_fd_pr__nfet_01v8 W=13 L=1.6 nf=2 ad=1.885 as=3.77 pd=13.58 ps=27.16

* SINK AND FOLD
* out2 carries R2's DC on top of out1's bias, so k1 and k2 differ. The 15/16 of the pfet fold sets
* k1/k2 = 1.07, the middle of Ib2/Ib1 over the corners (1.050 to 1.087), and leaves -0.8 to +1.0 uA
* in X2. The ratio must follow if R2's DC in S1 changes.
* The two nfet outputs are the same device on the same cascode bias, so their width and Vds errors
* against the loads are common to both paths and cancel in X2's DC.
Xsink sinks lout1 vss vss sky130_fd_pr__nfet_01v8 W=7.67 L=1.6 nf=1 ad=2.224 as=2.224 pd=15.92 ps=15.92 ; 0.59 of the load's width, so k1 + k2 is near 1.08
Xsinkc x2 vbn sinks vss sky130_fd_pr__nfet_01v8 W=22.5 L=0.5 nf=9 ad=3.625 as=3.625 pd=27.9 ps=27.9 ; wide for a low Vgs
Xfold folds lout2 vss vss sky130_fd_pr__nfet_01v8 W=7.67 L=1.6 nf=1 ad=2.224 as=2.224 pd=15.92 ps=15.92 ; the sink's twin, so both paths copy their loads alike
Xfoldc pg vbn folds vss sky130_fd_pr__nfet_01v8 W=22.5 L=0.5 nf=9 ad=3.625 as=3.625 pd=27.9 ps=27.9 ; the sink cascode's twin, for the same Vds on both copies

* PFET FOLD
* At ss_cold pg sits only 0.45 V above vss, and that is all the fold and its cascode have, so the
* mirror runs near weak inversion for a low Vsg. Its gm/Id of 16 to 20 there would turn each mV of Vt
* mismatch into about 2% of current, so both sources are degenerated in poly, which cuts that 2.7 times
* for 85 mV of pg. L=0.25 halves the gate area on pg against L=0.35 and keeps the fold path's pole near
* 250 MHz. The input is a low-voltage cascode diode, which gives both bottom devices the same Vsd.
Xrdiode vdd pdr vdd sky130_fd_pr__res_high_po_5p73 l=26.93 ; 1.6 kOhm over the pfets' n-well
Xpdiode pds pg pdr vdd sky130_fd_pr__pfet_01v8 W=91.36 L=0.25 nf=16 ad=13.25 as=14.9 pd=96 ps=108 ; 16 units
Xpdiodec pg vbp pds vdd sky130_fd_pr__pfet_01v8 W=32 L=0.25 nf=16 ad=4.64 as=5.22 pd=36.64 ps=41.22 ; 16 cascode units, 2 um each, a low Vsg over the diode
Xrsource vdd psr vdd sky130_fd_pr__res_high_po_5p73 l=28.81 ; 16/15 of Xrdiode for the same drop
Xsource sources pg psr vdd sky130_fd_pr__pfet_01v8 W=85.65 L=0.25 nf=15 ad=13.25 as=13.25 pd=96 ps=96 ; 15 units
Xsourcec x2 vbp sources vdd sky130_fd_pr__pfet_01v8 W=30 L=0.25 nf=15 ad=4.64 as=4.64 pd=36.64 ps=36.64 ; 15 cascode units; L=0.25: low Vsg, and less DIBL between pg and X2 than L=0.15

* CASCODE BIAS
* Both lines are taken from lout2, so the drive needs no bias pin and draws nothing while S1's on-chip
* switches are open. Each line is a diode over a triode device on the same gate, which holds the
* cascoded devices about 0.3 V above their rail and follows the thresholds over the corners.
* vbn must not come from pg: the fold's cascode would then have a stable state with no current.
Xbpsink vbp lout2 vss vss sky130_fd_pr__nfet_01v8 W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; 2.5 uA at tt
Xbpb vbp vbp vbpa vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; the pfet cascodes' density
Xbpa vbpa vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; triode, sets the pfet outputs' Vsd
Xbnsa vbnm vbp vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; copy of the vbp stack
Xbnsb vbn vbp vbnm vdd sky130_fd_pr__pfet_01v8 W=2 L=0.25 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; sources vbn's stack from the vbp copy, about 2.5 uA
Xbnb vbn vbn vbna vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.5 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 ; the nfet cascodes' density
Xbna vbna vbn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=5.4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; triode, sets the nfet outputs' Vds (L=5.4 balances fold and foldc)

* SOURCE COPY
Xcopy x2 vss source_copy

* WIRING ESTIMATE
Cwire_lout1 lout1 vss 10f
Cwire_lout2 lout2 vss 10f
Cwire_pg pg vss 20f     ; across the pfet array to the fold
Cwire_pds pds vss 10f
Cwire_sources sources vss 10f
Cwire_sinks sinks vss 5f
Cwire_folds folds vss 5f
Cwire_vbn vbn vss 15f
Cwire_vbp vbp vss 15f
.ends drive

* The bench's source rebuilt at S2's input. The MIM brings X2 to 0.5 pF at tt together with the mirror
* outputs and the 30 fF route to S2, which the level above carries. Unlike the bench's source, the copy
* follows the kit's resistor and MIM corners.
.subckt source_copy x vss
XR0 x r1 vss sky130_fd_pr__res_high_po_0p35 l=49.3 ; four narrow units of 50 kOhm, 200 kOhm as the bench's source
XR1 r1 r2 vss sky130_fd_pr__res_high_po_0p35 l=49.3
XR2 r2 r3 vss sky130_fd_pr__res_high_po_0p35 l=49.3
XR3 r3 vss vss sky130_fd_pr__res_high_po_0p35 l=49.3
XC x vss sky130_fd_pr__cap_mim_m3_1 w=14.75 l=14.75 mult=1 ; about 0.44 pF, the rest of X2's 0.5 pF
.ends source_copy
