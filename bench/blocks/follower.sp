follower block bench
.include bench/fixture.spice

.param cin=10p

* BIAS LINES
* Diode-connected copies of the nbias and pbias lines that the bias block provides.
Vbias vbias 0 {vdd}
Inbias vbias nbias 10u
Xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ipbias pbias 0 10u
Xpbias pbias pbias vbias vbias sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FOLLOWER WITH LOOP PROBE
* The probe breaks the local loop between drive (amplifier output) and gate (cascode gate) of
* follower_core. vprobe (0 V, + on gate) and iprobe (0 A into drive) are both silent in the
* operating point. Two ac runs, one with vprobe ac 1 and one with iprobe ac 1, each record
* v(drive) and the current from drive to gate, -i(vprobe). With the run results v1, i1 and v2, i2,
* q = i2 - v1 - 2*(i1*v2 - v1*i2) and the loop gain is q/(1 - q) (Tian's double injection,
* positive at dc for negative feedback). A whole-circuit bench reuses it by instantiating
* follower_core with these two sources in place of follower and running the same three lines.
Vmain vmain 0 {vdd}
Xdut in out out 0 holdb holdb 0 0 0 nbias pbias vmain 0 drive gate follower_core
Vprobe gate drive dc 0 ac 0
Iprobe 0 drive dc 0 ac 0

* INPUT NETWORK
* 12k and cin to an ac ground that is open at dc, so the follower sets its own input level.
Iin 0 net dc 0 ac 1
Rnet net return 12k
Cnet net return {cin}
Cblock return 0 1
Vin net in 0

Vout out load 0
Xload load 0 output_load

* HOLD ASSERTED
Vheld vheld 0 {vdd}
Xheld inheld outheld outheld vheld holdbheld holdbheld vheld 0 0 nbias pbias vheld 0 loopheld loopheld follower_core
Iinheld 0 netheld dc 0 ac 1
Rnetheld netheld returnheld 12k
Cnetheld netheld returnheld {cin}
Cblockheld returnheld 0 1
Vinheld netheld inheld 0
Voutheld outheld loadheld 0
Xloadheld loadheld 0 output_load

* POWER-DOWN
* pbias at vdd and nbias at vss, as the bias block drives them in power-down. hold stays low.
Voff voff 0 {vdd}
Xoff inoff outoff outoff 0 holdboff holdboff 0 0 voff 0 voff voff 0 loopoff loopoff follower_core
Rnetoff inoff returnoff 12k
Cnetoff inoff returnoff {cin}
Cblockoff returnoff 0 1
Voutoff outoff loadoff 0
Xloadoff loadoff 0 output_load

.control
set num_threads=1
save v(in) v(xdut.d) i(vin) i(vout) i(vmain) i(vinheld) i(voutheld) i(voff) v(drive) i(vprobe)

* OPERATING POINT
op
echo "vin_v = $&v(in)"
let iout = i(vout)*1e6
echo "iout_ua = $&iout"
let casc_vds = (v(xdut.d) - v(in))*1e3
echo "casc_vds_mv = $&casc_vds"
let itotal = -i(vmain)*1e6
echo "itotal_ua = $&itotal"

* INPUT RESISTANCE AND GAIN
ac dec 40 10k 2g
let zin = mag(v(in)/i(vin))
meas ac rin_100k_ohm find zin at=100k
meas ac rin_1m32_ohm find zin at=1.32meg
meas ac rin_5m_ohm find zin at=5meg
let gain = db(i(vout)/i(vin))
meas ac gain_db find gain at=1.32meg
let heldgain = db(i(voutheld)/i(vinheld))
meas ac hold_gain_db find heldgain at=1.32meg

* LOOP GAIN
alter iin acmag=0
alter iinheld acmag=0
alter vprobe acmag=1
ac dec 40 10k 2g
let v1 = v(drive)
let i1 = -i(vprobe)
set voltage_run = $curplot
alter vprobe acmag=0
alter iprobe acmag=1
ac dec 40 10k 2g
let v2 = v(drive)
let i2 = -i(vprobe)
let q = i2 - {$voltage_run}.v1 - 2*({$voltage_run}.i1*v2 - {$voltage_run}.v1*i2)
let loop = q/(1 - q)
let loop_db = db(loop)
let loop_phase = 180/pi*cph(loop)
meas ac loop_dc_db find loop_db at=10k
meas ac loop_unity_hz when loop_db=0 fall=1
meas ac loop_phase_deg find loop_phase when loop_db=0 fall=1
let pm = 180 + loop_phase_deg
echo "pm_deg = $&pm"

* POWER-DOWN CURRENT
tran 10n 2u
meas tran off_current avg i(voff) from=1u to=2u
let idle = -off_current*1e9
echo "pd_idle_na = $&idle"
.endc

.end
