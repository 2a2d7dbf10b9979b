impart-shift eq ac: order high, trim search for ieq2 at -180 deg, then the response at the chosen code
.include bench/fixture.spice
.include circuit/impart_shift_eq.spice

.param code=7
.param bit0={code-2*floor(code/2)}
.param bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)}
.param bit3={floor(code/8)}

* SUPPLY AND CONTROL
* order high as the sequencer decodes it after hold: S1 on its on-chip loads, S2 on its pins
Vdd vdd 0 {vdd}
Vt0 t0 0 {vdd*bit0}
Vt1 t1 0 {vdd*bit1}
Vt2 t2 0 {vdd*bit2}
Vt3 t3 0 {vdd*bit3}
Vhigh high 0 {vdd}
Ren1 high en1 1k
Ren2 high en2 1k
Rhold 0 hold 1k
Rpin1 0 pin1 1k
Rdump1 0 dump1 1k
Rload1 high load1 1k
Rpin2 high pin2 1k
Rdump2 0 dump2 1k

* INPUT, REFERENCE, LOADS
Iin 0 iin dc 0 ac 1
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

.control
set num_threads=1
save i(vsense3) i(vsense4)

* TRIM SEARCH
let f0s = vector(16)
let bestcode = -1
let besterr = 1e9
let c = 0
while c < 16
  alterparam code = $&c
  reset
  ac dec 40 300k 6meg
  let ph2 = 180/pi*cph(i(vsense4))
  meas ac fq when ph2=-180
  let f0s[c] = fq
  let err = abs(fq/1.32e6 - 1)
  if err < besterr
    let besterr = err
    let bestcode = c
  end
  destroy all
  let c = c + 1
end

* RESPONSE AT THE CHOSEN CODE
alterparam code = $&bestcode
reset
ac dec 100 10k 10meg
wrdata response.dat i(vsense3) i(vsense4)
let mag1 = db(i(vsense3))
let mag2 = db(i(vsense4))
let ph2 = 180/pi*cph(i(vsense4))
let split = 180/pi*ph(-i(vsense3)/i(vsense4))
meas ac f0 when ph2=-180
let ideal = -4*180/pi*atan(real(frequency)/f0)
let error = ph2 - ideal
meas ac ref1 find mag1 at=100k
meas ac ref2 find mag2 at=100k
meas ac hi1 max mag1 from=100k to=5meg
meas ac lo1 min mag1 from=100k to=5meg
meas ac hi2 max mag2 from=100k to=5meg
meas ac lo2 min mag2 from=100k to=5meg
meas ac splithi max split from=100k to=2.64meg
meas ac splitlo min split from=100k to=2.64meg
meas ac errorhi max error from=100k to=2.64meg
meas ac errorlo min error from=100k to=2.64meg

let ripple1 = hi1 - ref1
if abs(lo1 - ref1) > abs(ripple1)
  let ripple1 = lo1 - ref1
end
let ripple2 = hi2 - ref2
if abs(lo2 - ref2) > abs(ripple2)
  let ripple2 = lo2 - ref2
end
let splitdev = splithi
if abs(splitlo) > abs(splithi)
  let splitdev = splitlo
end
let phaseerr = errorhi
if abs(errorlo) > abs(errorhi)
  let phaseerr = errorlo
end
let f0err = 100*(f0/1.32e6 - 1)

echo "trim_code = $&bestcode"
echo "f0_error_pct = $&f0err"
echo "ripple_eq1_db = $&ripple1"
echo "ripple_eq2_db = $&ripple2"
echo "phase_error_deg = $&phaseerr"
echo "split_dev_deg = $&splitdev"
echo "gain_100k_db = $&ref2"
let k = 0
while k < 16
  let fk = f0s[k]/1e6
  echo "f0_mhz_code$&k = $&fk"
  let k = k + 1
end
.endc
.end
