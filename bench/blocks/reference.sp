impart-shift reference block: both copies into the sections' bias blocks, enabled and disabled
.include bench/fixture.spice

* SUPPLY AND REFERENCE
* The reference cell has its own supply, so that off_na holds its current alone.
Vdd vdd 0 {vdd}
Vcell vcell 0 {vdd}
Iref 0 ibias 10u
Xref ibias 0 reference_shunt

* BOTH COPIES ENABLED, EACH INTO A BIAS BLOCK
Ven en 0 {vdd}
Xdut ibias en en iref1 iref2 vcell 0 reference
Vsense1 iref1 ibias1 0
Vsense2 iref2 ibias2 0
XB1 ibias1 en pd1 g21 xq1 nbias1 pbias1 feed1 vdd 0 bias
XB2 ibias2 en pd2 g22 xq2 nbias2 pbias2 feed2 vdd 0 bias
CG21 g21 0 10p
CXQ1 xq1 0 10p
CG22 g22 0 10p
CXQ2 xq2 0 10p
XFD1 feed1 feed1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFD2 feed2 feed2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BOTH COPIES DISABLED
Voff voff 0 {vdd}
Iref_off 0 ibias_off 10u
Xoff ibias_off 0 0 ioff1 ioff2 voff 0 reference
XBoff1 ioff1 0 pdoff1 g2off1 xqoff1 nbiasoff1 pbiasoff1 feedoff1 vdd 0 bias
XBoff2 ioff2 0 pdoff2 g2off2 xqoff2 nbiasoff2 pbiasoff2 feedoff2 vdd 0 bias
XFDoff1 feedoff1 feedoff1 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XFDoff2 feedoff2 feedoff2 0 0 sky130_fd_pr__nfet_01v8 W=4 L=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

.control
set num_threads=1
op
let iref1_ua = i(vsense1)*1e6
let iref2_ua = i(vsense2)*1e6
let ratio_pct = 100*(iref2_ua/iref1_ua - 1)
let pin_v = v(ibias)
let margin1_mv = (abs(@m.xdut.xsource1.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsource1.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let margin2_mv = (abs(@m.xdut.xsource2.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsource2.msky130_fd_pr__pfet_01v8[vdsat]))*1e3
let off_na = -i(voff)*1e9
echo "iref1_ua = $&iref1_ua"
echo "iref2_ua = $&iref2_ua"
echo "ratio_pct = $&ratio_pct"
echo "pin_v = $&pin_v"
echo "margin1_mv = $&margin1_mv"
echo "margin2_mv = $&margin2_mv"
echo "off_na = $&off_na"
.endc
.end
