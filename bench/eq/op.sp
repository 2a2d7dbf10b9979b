impart-shift eq op: DC in S2's R1 and S1's R2, order high, nominal trim code
.include bench/fixture.spice
.include circuit/impart_shift_eq.spice

* SUPPLY AND CONTROL
Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd}
Vt1 t1 0 {vdd}
Vt2 t2 0 {vdd}
Vt3 t3 0 0
Vhigh high 0 {vdd}
* order high as the sequencer decodes it after hold: S1 on its on-chip loads, S2 on its pins
Ren1 high en1 1k
Ren2 high en2 1k
Rhold 0 hold 1k
Rpin1 0 pin1 1k
Rdump1 0 dump1 1k
Rload1 high load1 1k
Rpin2 high pin2 1k
Rdump2 0 dump2 1k

* INPUT, REFERENCE, LOADS
Iin 0 iin dc 0 
Xsource iin 0 source_impedance
Iref 0 ibias dc 10u
Xref ibias 0 reference_shunt
Vsense1 iap1 load1p 0
Vsense2 iap2 load2p 0
Vsense3 ieq1 load3p 0
Vsense4 ieq2 load4p 0
Xload1 load1p 0 output_load
Xload2 load2p 0 output_load
Xload3 load3p 0 output_load
Xload4 load4p 0 output_load

Xdut iin iap1 iap2 ieq1 ieq2 ibias t0 t1 t2 t3 en1 en2 hold pin1 dump1 load1 pin2 dump2 vdd 0 equalizer

* R1 AND R2 REPLICAS
* The same poly units as the network's R1 and R2 at the same corner, so the DC currents follow
* from the voltages across them.
Vreplica replica 0 1
XR1r0 replica r1r1 0 sky130_fd_pr__res_high_po_1p41 l=6.617
XR1r1 r1r1 r1r2 0 sky130_fd_pr__res_high_po_1p41 l=6.617
XR1r2 r1r2 r1r3 0 sky130_fd_pr__res_high_po_1p41 l=6.617
XR1r3 r1r3 r1r4 0 sky130_fd_pr__res_high_po_1p41 l=6.617
XR1r4 r1r4 0 0 sky130_fd_pr__res_high_po_1p41 l=6.617
Vreplica2 replica2 0 1
XR2r0 replica2 r2r1 0 sky130_fd_pr__res_high_po_1p41 l=6.35
XR2r1 r2r1 r2r2 0 sky130_fd_pr__res_high_po_1p41 l=6.35
XR2r2 r2r2 r2r3 0 sky130_fd_pr__res_high_po_1p41 l=6.35
XR2r3 r2r3 r2r4 0 sky130_fd_pr__res_high_po_1p41 l=6.35
XR2r4 r2r4 0 0 sky130_fd_pr__res_high_po_1p41 l=6.35

.control
set num_threads=1
op
let r1 = -1/i(vreplica)
let r2 = -1/i(vreplica2)
let r1_s2_ua = 1e6*(v(xdut.xcore.x2) - v(xdut.xcore.cf22))/r1
let r1_s1_ua = 1e6*(v(iin) - v(xdut.xcore.cf21))/r1
let r2_s1_ua = 1e6*(v(xdut.xcore.vo1) - v(xdut.xcore.cf11))/r2
let r2_s2_ua = 1e6*(v(xdut.xcore.vo2) - v(xdut.xcore.cf12))/r2
let x2_v = v(xdut.xcore.x2)
let x_v = v(iin)
let lout1_v = v(xdut.xcore.lout1)
let lout2_v = v(xdut.xcore.lout2)
let ieq1_ua = 1e6*i(vsense3)
let ieq2_ua = 1e6*i(vsense4)
let iap1_ua = 1e6*i(vsense1)
let iap2_ua = 1e6*i(vsense2)
echo "r1_s2_ua = $&r1_s2_ua"
echo "r1_s1_ua = $&r1_s1_ua"
echo "r2_s1_ua = $&r2_s1_ua"
echo "r2_s2_ua = $&r2_s2_ua"
echo "x_v = $&x_v"
echo "x2_v = $&x2_v"
echo "lout1_v = $&lout1_v"
echo "lout2_v = $&lout2_v"
echo "ieq1_ua = $&ieq1_ua"
echo "ieq2_ua = $&ieq2_ua"
echo "iap1_ua = $&iap1_ua"
echo "iap2_ua = $&iap2_ua"
.endc
.end
