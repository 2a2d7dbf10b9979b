.subckt network x vo cf1 cf2 xq t0 t1 t2 t3 vdd vss

* R1, X TO CF2
* 1.41 um res_high_po units of 1.8 kOhm (R1 9.0 kOhm), named by width as Magic extracts them.
* R1 is 12 kOhm scaled by 1/1.36 with C1 and C2 scaled by 1.36, so the source's fixed 200 kOhm and
* Cx, which M1's long fingers enlarge, take a smaller share of both outputs.
XR1u0 x r1n1 vss sky130_fd_pr__res_high_po_1p41 l=6.617
XR1u1 r1n1 r1n2 vss sky130_fd_pr__res_high_po_1p41 l=6.617
XR1u2 r1n2 r1n3 vss sky130_fd_pr__res_high_po_1p41 l=6.617
XR1u3 r1n3 r1n4 vss sky130_fd_pr__res_high_po_1p41 l=6.617
XR1u4 r1n4 cf2 vss sky130_fd_pr__res_high_po_1p41 l=6.617

* R2, VO TO CF1
* same width, R2 = 0.96 R1, centred for a flat Iap1 on the extracted core over codes 2 to 12
XR2u0 vo r2n1 vss sky130_fd_pr__res_high_po_1p41 l=6.35
XR2u1 r2n1 r2n2 vss sky130_fd_pr__res_high_po_1p41 l=6.35
XR2u2 r2n2 r2n3 vss sky130_fd_pr__res_high_po_1p41 l=6.35
XR2u3 r2n3 r2n4 vss sky130_fd_pr__res_high_po_1p41 l=6.35
XR2u4 r2n4 cf1 vss sky130_fd_pr__res_high_po_1p41 l=6.35

* MATCHING SHUNT, X TO XQ
* about 0.16 MOhm, matched to the larger Cx of the long M1 fingers; narrow poly, since it would
* take some 90 of the 1.8 kOhm units
XRsh0 x shn1 vss sky130_fd_pr__res_high_po_0p35 l=40.0
XRsh1 shn1 shn2 vss sky130_fd_pr__res_high_po_0p35 l=40.0
XRsh2 shn2 shn3 vss sky130_fd_pr__res_high_po_0p35 l=40.0
XRsh3 shn3 xq vss sky130_fd_pr__res_high_po_0p35 l=40.0

* C1 SERIES RESISTOR
* Rc C1 near Ro C2, so the C1 current lags as Iap2's C2 term does and most of the split cancels.
* Rc follows Ro, which fell to about 160 Ohm with the wider pair, and the network's scaling.
XRc x c1top vss sky130_fd_pr__res_high_po_5p73 l=0.7

* C1 FIXED PART
* 18.43 um unit, fixed part 11 units and a 7.4 um strip, centred on the extracted array's
* parasitics so that the corners use codes 2 to 12 and tt uses code 6
XC1f0 c1top cf1 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1f1 c1top cf1 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1f2 c1top cf1 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1f3 c1top cf1 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1f4 c1top cf1 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1f5 c1top cf1 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1f6 c1top cf1 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1f7 c1top cf1 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1f8 c1top cf1 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1f9 c1top cf1 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1f10 c1top cf1 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1fr c1top cf1 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=7.4

* C1 TRIM BANK
* 1, 2, 4 and 8 units of the fixed part's 18.43 um cap, binary-weighted so that each code adds one unit
XC1b0u0 c1top c1bit0 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1b1u0 c1top c1bit1 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1b1u1 c1top c1bit1 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1b2u0 c1top c1bit2 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1b2u1 c1top c1bit2 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1b2u2 c1top c1bit2 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1b2u3 c1top c1bit2 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1b3u0 c1top c1bit3 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1b3u1 c1top c1bit3 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1b3u2 c1top c1bit3 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1b3u3 c1top c1bit3 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1b3u4 c1top c1bit3 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1b3u5 c1top c1bit3 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1b3u6 c1top c1bit3 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43
XC1b3u7 c1top c1bit3 sky130_fd_pr__cap_mim_m3_1 w=18.43 l=18.43

* C1 TRIM SWITCHES
* 28 um per unit cap keeps Ron C near 0.3 ns at ss_cold (46 Ohm on bit 3), under the 0.5 ns budget
* diffusion as in the amplifier, finger strips 0.29 um long, drains nf/2 strips on the bank side
XS1b0 c1bit0 t0 cf1 cf1 sky130_fd_pr__nfet_01v8 l=0.15 nf=4 w=28
+ ad=4.06 as=6.09 pd=29.16 ps=43.74
XS1b1 c1bit1 t1 cf1 cf1 sky130_fd_pr__nfet_01v8 l=0.15 nf=8 w=56
+ ad=8.12 as=10.15 pd=58.32 ps=72.9
XS1b2 c1bit2 t2 cf1 cf1 sky130_fd_pr__nfet_01v8 l=0.15 nf=16 w=112
+ ad=16.24 as=18.27 pd=116.64 ps=131.22
XS1b3 c1bit3 t3 cf1 cf1 sky130_fd_pr__nfet_01v8 l=0.15 nf=32 w=224
+ ad=32.48 as=34.51 pd=233.28 ps=247.86

* C2 FIXED PART
* 17.85 um unit, R'/(beta R1) of the C1 unit, fixed part 13 units and a 12.31 um strip
* The fixed part includes the Cx term of R'(C1+Cx)/(beta R1), set on the extracted core for a flat Iap2.
XC2f0 vo cf2 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2f1 vo cf2 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2f2 vo cf2 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2f3 vo cf2 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2f4 vo cf2 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2f5 vo cf2 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2f6 vo cf2 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2f7 vo cf2 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2f8 vo cf2 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2f9 vo cf2 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2f10 vo cf2 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2f11 vo cf2 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2f12 vo cf2 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2fr vo cf2 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=12.31

* C2 TRIM BANK
* 1, 2, 4 and 8 units of 17.85 um, the C2 step in the same ratio as the fixed parts
XC2b0u0 vo c2bit0 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2b1u0 vo c2bit1 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2b1u1 vo c2bit1 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2b2u0 vo c2bit2 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2b2u1 vo c2bit2 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2b2u2 vo c2bit2 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2b2u3 vo c2bit2 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2b3u0 vo c2bit3 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2b3u1 vo c2bit3 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2b3u2 vo c2bit3 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2b3u3 vo c2bit3 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2b3u4 vo c2bit3 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2b3u5 vo c2bit3 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2b3u6 vo c2bit3 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85
XC2b3u7 vo c2bit3 sky130_fd_pr__cap_mim_m3_1 w=17.85 l=17.85

* C2 TRIM SWITCHES
* the C1 switches' sizes, since each C2 unit is within 7 % of a C1 unit
XS2b0 c2bit0 t0 cf2 cf2 sky130_fd_pr__nfet_01v8 l=0.15 nf=4 w=28
+ ad=4.06 as=6.09 pd=29.16 ps=43.74
XS2b1 c2bit1 t1 cf2 cf2 sky130_fd_pr__nfet_01v8 l=0.15 nf=8 w=56
+ ad=8.12 as=10.15 pd=58.32 ps=72.9
XS2b2 c2bit2 t2 cf2 cf2 sky130_fd_pr__nfet_01v8 l=0.15 nf=16 w=112
+ ad=16.24 as=18.27 pd=116.64 ps=131.22
XS2b3 c2bit3 t3 cf2 cf2 sky130_fd_pr__nfet_01v8 l=0.15 nf=32 w=224
+ ad=32.48 as=34.51 pd=233.28 ps=247.86

.ends network
