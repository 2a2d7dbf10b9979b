network span: pole frequency at trim code 0 over code 15, ideal amplifier into virtual grounds

.param code=0 beta=0.95 follower_level=0.74
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* SUPPLY AND LEVEL
Vdd vdd 0 {vdd}
Vlevel lvl 0 {follower_level}

* SOURCE
Iin 0 x dc 0 ac 1
Rsrc x lvl 200k
Csrc x lvl 0.5p

* IDEAL AMPLIFIER
Eamp vo lvl x lvl {-beta}

* VIRTUAL GROUNDS
Vap1 cf1 lvl 0
Vap2 cf2 lvl 0
Vxq xq lvl 0

* TRIM CODE
Vt0 t0 0 {vdd*bit0}
Vt1 t1 0 {vdd*bit1}
Vt2 t2 0 {vdd*bit2}
Vt3 t3 0 {vdd*bit3}

Xnet x vo cf1 cf2 xq t0 t1 t2 t3 vdd 0 network

.control
set num_threads=1
save i(vap2)

* POLE AT CODES 0 AND 15
alterparam code = 0
reset
ac dec 100 100k 20meg
let ph2 = cph(i(vap2))*180/pi
meas ac f0_code0 when ph2=-90
set pole_code0 = $&f0_code0

alterparam code = 15
reset
ac dec 100 100k 20meg
let ph2 = cph(i(vap2))*180/pi
meas ac f0_code15 when ph2=-90

let span_ratio = $pole_code0/f0_code15
print span_ratio
.endc
.end
