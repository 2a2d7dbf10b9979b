impart-shift psrr: output current per volt of supply ripple at the chosen trim code
.include bench/fixture.spice
.include circuit/shifter.spice

.param code=7
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)}

* SUPPLY AND CONTROL
Vdd vdd 0 dc {vdd} ac 0
Vt0 t0 0 {vdd*bit0}
Vt1 t1 0 {vdd*bit1}
Vt2 t2 0 {vdd*bit2}
Vt3 t3 0 {vdd*bit3}
Ven en_drive 0 {vdd}
Ren en_drive en 1k
Vhold hold_drive 0 0
Rhold hold_drive hold 1k

* INPUT, REFERENCE, LOADS
Iin 0 iin dc 0 ac 1
Xsource iin 0 source_impedance
Iref 0 ibias dc 10u
Xref ibias 0 reference_shunt
Vsense1 iap1 load1 0
Vsense2 iap2 load2 0
Xload1 load1 0 output_load
Xload2 load2 0 output_load

Xdut iin iap1 iap2 ibias t0 t1 t2 t3 en hold vdd 0 shifter

.control
set num_threads=1
save i(vsense1) i(vsense2)

* TRIM SEARCH
* The same search as the ac bench, so both benches land on the same code.
let bestcode = -1
let besterr = 1e9
let c = 0
while c < 16
  alterparam code = $&c
  reset
  ac dec 40 300k 6meg
  let ph2 = 180/pi*cph(i(vsense2))
  meas ac fq when ph2=-90
  let err = abs(fq/1.32e6 - 1)
  if err < besterr
    let besterr = err
    let bestcode = c
  end
  destroy all
  let c = c + 1
end

* SUPPLY RIPPLE AT THE CHOSEN CODE
* The control and trim pins keep their own quiet sources, and the input source keeps its impedance.
alterparam code = $&bestcode
reset
alter iin acmag=0
alter vdd acmag=1
ac dec 100 50k 10meg
let ap1 = 1e6*mag(i(vsense1))
let ap2 = 1e6*mag(i(vsense2))
meas ac ap1_100k_ua_v find ap1 at=100k
meas ac ap1_1m32_ua_v find ap1 at=1.32meg
meas ac ap1_5m_ua_v find ap1 at=5meg
meas ac ap2_100k_ua_v find ap2 at=100k
meas ac ap2_1m32_ua_v find ap2 at=1.32meg
meas ac ap2_5m_ua_v find ap2 at=5meg

echo "trim_code = $&bestcode"
.endc
.end
