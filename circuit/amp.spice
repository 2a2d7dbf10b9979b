.subckt amp x vo g2 vdd vss

* diffusion per finger strip 0.29 um long, each strip W/nf wide, perimeter 2*(W/nf+0.29):
* drains nf/2 strips, sources nf/2+1 (M2) or nf/2+2 (M1, drawn as two halves)

* GAIN PAIR
* 28 unit fingers each, about 18 uA a finger in the core (Ro near 160 Ohm at tt).
* L=0.6 halves the second harmonic that the load current leaves on Vo against L=0.25 at the
* same current: the finger runs at a lower gm/Id (13 against 17 /V at tt) at the same gate-source
* voltage, because the kit's threshold falls with length there, so the followers keep their headroom.
* M2 sits in its own isolated p-well with its body on vo, so neither device has body effect and
* beta = gm1/(gm2 + gds1 + gds2) stays near 0.97 at every corner.
XM1 vo x vss vss sky130_fd_pr__nfet_01v8 w=112 l=0.6 nf=28
+ ad=16.24 as=18.56 pd=120.12 ps=137.28
XM2 vdd g2 vo vo sky130_fd_pr__nfet_01v8 w=112 l=0.6 nf=28
+ ad=16.24 as=17.4 pd=120.12 ps=128.7

* DUMMIES
XMD1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.6 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
XMD2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.6 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

.ends amp
