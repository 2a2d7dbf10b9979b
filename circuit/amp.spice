.subckt amp x vo g2 vdd vss

* diffusion per finger strip 0.29 um long, each strip W/nf wide, perimeter 2*(W/nf+0.29):
* drains nf/2 strips, sources nf/2+1 (M2) or nf/2+2 (M1, drawn as two halves)

* GAIN PAIR
* 20 unit fingers each, about 16 uA a finger in the core (Ro 155 to 195 Ohm over the corners).
* M2 sits in its own isolated p-well with its body on vo, so neither device has body effect and
* beta = gm1/(gm2 + gds1 + gds2) stays near 0.95 at every corner.
XM1 vo x vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=20
+ ad=11.6 as=13.92 pd=85.8 ps=102.96
XM2 vdd g2 vo vo sky130_fd_pr__nfet_01v8 w=80 l=0.25 nf=20
+ ad=11.6 as=12.76 pd=85.8 ps=94.38

* DUMMIES
XMD1 vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16
XMD2 vss vss vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.25 nf=2
+ ad=1.16 as=2.32 pd=8.58 ps=17.16

.ends amp
