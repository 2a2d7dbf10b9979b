* SOURCE AND LOAD
.subckt source_impedance x vss
Rsource x vss 200k
Csource x vss 0.5p
.ends source_impedance

* Diode-connected NMOS mirror input, W = 10 um, L = 1 um, two fingers.
.subckt output_load out vss
XM out out vss vss sky130_fd_pr__nfet_01v8 w=10 l=1 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
.ends output_load

.subckt reference_shunt ibias vss
Rreference ibias vss 10meg
.ends reference_shunt
