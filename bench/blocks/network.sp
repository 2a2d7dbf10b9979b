network block bench: resistors, switch on-resistance and capacitance at trim codes 0 and 15

.param code=15 itest=10u
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* SUPPLY
Vdd vdd 0 {vdd}

* FOLLOWER LEVEL
Icf vdd cf 25u
XMcf cf cf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ecf lvl 0 cf 0 1

* PORTS
* X and Vo stand 10 mV above the follower level, so the DC currents read R1, R2 and the shunt.
Vx x lvl dc 10m ac 0
Vvo vo lvl dc 10m ac 0
Vcf1 cf1 lvl 0
Vcf2 cf2 lvl 0
Vxq xq lvl 0

* TRIM CODE
Vt0 t0 0 {vdd*bit0}
Vt1 t1 0 {vdd*bit1}
Vt2 t2 0 {vdd*bit2}
Vt3 t3 0 {vdd*bit3}

Xnet x vo cf1 cf2 xq t0 t1 t2 t3 vdd 0 network

* SWITCH TEST CURRENTS
* Each pushes itest into a bank node while its switch is on, and the drop reads the on-resistance.
* The last one reads the C1 series resistor the same way.
I10 0 xnet.c1bit0 {itest}
I11 0 xnet.c1bit1 {itest}
I12 0 xnet.c1bit2 {itest}
I13 0 xnet.c1bit3 {itest}
Irc 0 xnet.c1top {itest}

.control
set num_threads=1
save x cf1 xnet.c1top i(vcf1) i(vcf2) i(vxq) xnet.c1bit0 xnet.c1bit1 xnet.c1bit2 xnet.c1bit3

* RESISTORS, TEST CURRENTS OFF
alterparam itest = 0
reset
op
let r1_kohm = 10e-3/i(vcf2)/1e3
let r2_kohm = 10e-3/i(vcf1)/1e3
let rsh_kohm = 10e-3/i(vxq)/1e3
print r1_kohm r2_kohm rsh_kohm

* SWITCH ON-RESISTANCE AT CODE 15
alterparam itest = 10u
reset
op
let ron_b0_ohm = (v(xnet.c1bit0) - v(cf1))/10e-6
let ron_b1_ohm = (v(xnet.c1bit1) - v(cf1))/10e-6
let ron_b2_ohm = (v(xnet.c1bit2) - v(cf1))/10e-6
let ron_b3_ohm = (v(xnet.c1bit3) - v(cf1))/10e-6
let rc_ohm = (v(xnet.c1top) - v(x))/10e-6
print ron_b0_ohm ron_b1_ohm ron_b2_ohm ron_b3_ohm rc_ohm

* CAPACITANCE AT CODES 15 AND 0
* X and Vo are driven in turn, and the current into the far follower input reads C1 or C2.
alterparam itest = 0
reset
alter vx acmag=1
ac lin 1 1.32meg 1.32meg
let c1_code15_pf = mag(i(vcf1))/(2*pi*1.32e6)*1e12
print c1_code15_pf
alter vx acmag=0
alter vvo acmag=1
ac lin 1 1.32meg 1.32meg
let c2_code15_pf = mag(i(vcf2))/(2*pi*1.32e6)*1e12
print c2_code15_pf

alterparam code = 0
alterparam itest = 0
reset
alter vvo acmag=0
alter vx acmag=1
ac lin 1 1.32meg 1.32meg
let c1_code0_pf = mag(i(vcf1))/(2*pi*1.32e6)*1e12
print c1_code0_pf
alter vx acmag=0
alter vvo acmag=1
ac lin 1 1.32meg 1.32meg
let c2_code0_pf = mag(i(vcf2))/(2*pi*1.32e6)*1e12
print c2_code0_pf
.endc
.end
