drive block bench

* CORNER LEVELS
* S1's output bias currents and X level at each corner, told apart by the supply.
.param ib1 = {vdd < 1.7 ? 76.2u : (vdd > 1.9 ? 96.0u : 87.9u)}
.param ib2 = {vdd < 1.7 ? 80.0u : (vdd > 1.9 ? 104.3u : 93.8u)}
.param vx2 = {vdd < 1.7 ? 0.785 : (vdd > 1.9 ? 0.716 : 0.748)}

* INPUTS
* The currents enter lout directly. The on-chip switch and the follower's drain capacitance belong to
* S1, which has the same ones on its pins in impart_shift.
Vdd vdd 0 {vdd}
I1 0 lout1 dc {ib1} ac 1
I2 0 lout2 dc {ib2} ac 0

* DRIVE INTO X2
Vx2 x2 0 dc {vx2} ac 0
Cwire_x2 x2 0 30f    ; route to S2's input, carried by the level above
Xdut lout1 lout2 x2 vdd 0 drive

* SOURCE COPY ALONE
* Subtracted from X2's current and admittance to leave the mirrors' own. Its separate mismatch draw
* moves x2_dc_ua by about 10 nA.
Vcopy xcopy 0 dc {vx2} ac 0
Xcopy xcopy 0 source_copy

* SWITCHES OPEN
* lout and X2 left to the drive's own loads, as with S1's on-chip switches open and S2 off.
Voff voff 0 {vdd}
Xoff lout1off lout2off x2off voff 0 drive

.control
set num_threads=1

* OPERATING POINT
op
let x2_dc_ua = (i(vx2) - i(vcopy))*1e6
echo "x2_dc_ua = $&x2_dc_ua"
let power_uw = -i(vdd)*v(vdd)*1e6
echo "power_uw = $&power_uw"
let off_na = -i(voff)*1e9
echo "off_na = $&off_na"

* SATURATION MARGINS
let m_sink = @m.xdut.xsink.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsink.msky130_fd_pr__nfet_01v8[vdsat]
let m_sinkc = @m.xdut.xsinkc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xsinkc.msky130_fd_pr__nfet_01v8[vdsat]
let m_fold = @m.xdut.xfold.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xfold.msky130_fd_pr__nfet_01v8[vdsat]
let m_foldc = @m.xdut.xfoldc.msky130_fd_pr__nfet_01v8[vds] - @m.xdut.xfoldc.msky130_fd_pr__nfet_01v8[vdsat]
let m_source = abs(@m.xdut.xsource.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsource.msky130_fd_pr__pfet_01v8[vdsat])
let m_sourcec = abs(@m.xdut.xsourcec.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xsourcec.msky130_fd_pr__pfet_01v8[vdsat])
let margin = vecmin(m_sink)
if m_sinkc < margin
  let margin = m_sinkc
end
if m_fold < margin
  let margin = m_fold
end
if m_foldc < margin
  let margin = m_foldc
end
if m_source < margin
  let margin = m_source
end
if m_sourcec < margin
  let margin = m_sourcec
end
let margin_mv = margin*1e3
echo "margin_mv = $&margin_mv"

* EACH PATH
ac dec 20 100k 10g
let sink = -i(vx2)
set sink_run = $curplot
alter i1 acmag=0
alter i2 acmag=1
ac dec 20 100k 10g
let fold = i(vx2)
let sinkmag = mag({$sink_run}.sink)
let foldmag = mag(fold)
let sinkph = 180/pi*cph({$sink_run}.sink)
let foldph = 180/pi*cph(fold)
meas ac k1 find sinkmag at=100k
meas ac k2 find foldmag at=100k
let gain = k1 + k2
echo "gain = $&gain"
meas ac phase_sink_deg find sinkph at=2.64meg
meas ac phase_fold_deg find foldph at=2.64meg
let phase_deg = (phase_sink_deg + phase_fold_deg)/2
echo "phase_deg = $&phase_deg"
let sinkrel = sinkmag/k1
let foldrel = foldmag/k2
meas ac sink_bw when sinkrel=0.7071 fall=1
meas ac fold_bw when foldrel=0.7071 fall=1
let bw_sink_mhz = sink_bw/1e6
let bw_fold_mhz = fold_bw/1e6
echo "bw_sink_mhz = $&bw_sink_mhz"
echo "bw_fold_mhz = $&bw_fold_mhz"

* X2 ADMITTANCE
alter i2 acmag=0
alter vx2 acmag=1
alter vcopy acmag=1
ac dec 20 100k 10g
let ytotal = -i(vx2)
let ydrive = ytotal + i(vcopy)
let gdrive = real(ydrive)*1e6
let ctotal = imag(ytotal)/(2*pi*frequency)*1e12
meas ac x2_g_us find gdrive at=5meg
meas ac x2_c_pf find ctotal at=1.32meg
.endc

.end
