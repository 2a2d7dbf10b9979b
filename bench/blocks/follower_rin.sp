follower input resistance
.include bench/fixture.spice

.param cin=10p

* BIAS LINES
* Diode-connected copies of the nbias and pbias lines that the bias block provides.
Vbias vbias 0 {vdd}
Inbias vbias nbias 10u
Xnbias nbias nbias 0 0 sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
Ipbias pbias 0 10u
Xpbias pbias pbias vbias vbias sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* FOLLOWER
* hold and pd low; drive and gate on one net
Vmain vmain 0 {vdd}
Xdut in out out 0 holdb holdb 0 0 0 nbias pbias vmain 0 loop loop follower_core

* INPUT NETWORK
* 12k and cin to an ac ground that is open at dc, so the follower sets its own input level.
Iin 0 net dc 0 ac 1
Rnet net return 12k
Cnet net return {cin}
Cblock return 0 1
Vin net in 0

Vout out load 0
Xload load 0 output_load

.control
set num_threads=1
save v(in) i(vin)
op
ac dec 20 1meg 10meg
let zin = mag(v(in)/i(vin))
meas ac rin_5m_ohm find zin at=5meg
.endc

.end
