core with ideal followers: amp and network, f0 over the trim codes, ripple and split

.param code=7 icf=18u ixq=22.5u rsrc=200k
.param bit0={code-2*floor(code/2)} bit1={floor(code/2)-2*floor(code/4)}
.param bit2={floor(code/4)-2*floor(code/8)} bit3={floor(code/8)}

* SUPPLY
Vdd vdd 0 {vdd}
Vamp vdd vdda 0

* SOURCE
Iin 0 x dc 0 ac 1
Rsrc x 0 {rsrc}
Ifeed vdd x 3.75u
Csrc x 0 0.5p

* FOLLOWER INPUTS
* One unit finger at the follower bias sets the level, and the 0 V sources sense Iap1 and Iap2.
Icf vdd cf {icf}
XMcf cf cf 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Ecf cfbuf 0 cf 0 1
Vap1 cf1 cfbuf 0
Vap2 cf2 cfbuf 0

* REPLICA LINE G2
* Two M2 fingers in their own p-well, as the bias block's replica, on a finger at the follower level, at M1's finger current.
Ig2 vdd g2 {icf}
XMg2 g2 g2 gmid gmid sky130_fd_pr__nfet_01v8 w=8 l=0.6 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMg1 gmid gmid 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cg2 g2 0 1n

* QUIET X LEVEL
Ixq vdd xq {ixq}
XMxq xq xq 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.6 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
Cxq xq 0 1n

* TRIM CODE
Vt0 t0 0 {vdd*bit0}
Vt1 t1 0 {vdd*bit1}
Vt2 t2 0 {vdd*bit2}
Vt3 t3 0 {vdd*bit3}

* CORE
Xamp x vo g2 vdda 0 amp
Xnet x vo cf1 cf2 xq t0 t1 t2 t3 vdd 0 network

.control
set num_threads=1
save x vo cf i(vap1) i(vap2) i(vamp)
op
let vx_dc = v(x)
let vcf_dc = v(cf)
let vo_dc = v(vo)
let i_amp_ua = i(vamp)*1e6
print vcf_dc vx_dc vo_dc i_amp_ua

* F0 AT EVERY CODE
set f0list = ( )
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $c
  reset
  ac dec 50 300k 6meg
  let ph2 = cph(i(vap2))*180/pi
  meas ac f0 when ph2=-90
  let f0_mhz = f0/1e6
  echo "f0_code{$c}_mhz = $&f0_mhz"
  set f0list = ( $f0list $&f0 )
  destroy all
end

* NEAREST CODE TO 1.32 MHZ
compose f0all values $f0list
let err = abs(f0all/1.32e6 - 1)
let best = 0
let k = 1
while k < 16
  if err[k] < err[best]
    let best = k
  end
  let k = k + 1
end
let span_ratio = f0all[0]/f0all[15]
let step = f0all[0,14]/f0all[1,15] - 1
let lsb_step_max_pct = vecmax(step)*100
print span_ratio lsb_step_max_pct
set bestcode = "$&best"

* RESPONSE AT THE NEAREST CODE
alterparam code = $bestcode
reset
ac dec 100 10k 10meg
let ph2 = cph(i(vap2))*180/pi
meas ac f0 when ph2=-90
let trim_code = $bestcode
let f0_error_pct = (f0/1.32e6 - 1)*100
print trim_code f0_error_pct
let m1 = db(i(vap1))
let m2 = db(i(vap2))
meas ac ref1 find m1 at=100k
meas ac ref2 find m2 at=100k
meas ac hi1 max m1 from=100k to=5meg
meas ac lo1 min m1 from=100k to=5meg
meas ac hi2 max m2 from=100k to=5meg
meas ac lo2 min m2 from=100k to=5meg
let up1 = hi1 - ref1
let dn1 = lo1 - ref1
let up2 = hi2 - ref2
let dn2 = lo2 - ref2
let ripple_ap1_db = up1
if abs(dn1) > abs(up1)
  let ripple_ap1_db = dn1
end
let ripple_ap2_db = up2
if abs(dn2) > abs(up2)
  let ripple_ap2_db = dn2
end
print ripple_ap1_db ripple_ap2_db
let dev = cph(-i(vap1)/i(vap2))*180/pi
meas ac devmax max dev from=100k to=2.64meg
meas ac devmin min dev from=100k to=2.64meg
let split_dev_deg = devmax
if abs(devmin) > abs(devmax)
  let split_dev_deg = devmin
end
print split_dev_deg
meas ac gain_ap1_db find m1 at=$&f0
meas ac gain_ap2_db find m2 at=$&f0
let mismatch_db = gain_ap1_db - gain_ap2_db
print mismatch_db
.endc
.end
