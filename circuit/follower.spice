* Junctions are estimated from the fingers: 0.29 um diffusion strips, nf/2 drain and nf/2+1 source
* strips for even nf, (nf+1)/2 of each for odd nf, perimeter 2*(W/nf + 0.29) per strip.

* The loop is split between drive (regulating amplifier output) and gate (cascode gate) so that a
* stability bench can insert its probe there. Every other instance ties the two together.
* The output has three switches, each on its own gate pin: spin to the pin (out), sdump to the dump
* load, sload to an on-chip load (lout). hold drives the filter bypasses and the internal inverter,
* whose output holdb is a pin so that impart_shift can take spin from it: there spin = holdb,
* sdump = hold, sload = vss and lout = out. In impart_shift_eq the sequencer decodes all three.
.subckt follower_core in out lout hold holdb spin sdump sload pd nbias pbias vdd vss drive gate

* REGULATING AMPLIFIER
Xma drive in vss vss sky130_fd_pr__nfet_01v8 W=12 L=0.6 nf=3 ad=2.32 as=2.32 pd=17.16 ps=17.16 ; three amplifier unit fingers at M1's density set the input level
Xmload drive pload vdd vdd sky130_fd_pr__pfet_01v8 W=288 L=0.5 nf=12 ad=41.76 as=48.72 pd=291.48 ps=340.06 ; 6 x the local diode, 60 uA, so Ma matches M1's current density

* The load has only about 0.12 V below vdd at ss, 1.62 V, -40 C (the cascode gate sits near
* 1.50 V), so it runs in weak inversion from its own line. A pbias mirror (L=2) has a Vdsat of
* 0.29 V there and would run in triode, with an estimated loop gain near 5.
Xmpdiode pload pload vdd vdd sky130_fd_pr__pfet_01v8 W=48 L=0.5 nf=2 ad=6.96 as=13.92 pd=48.58 ps=97.16
Xmpsink pload nbf vss vss sky130_fd_pr__nfet_01v8 W=2 L=4 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; one nbias unit, 10 uA

* COMPENSATION
* The zero at about 1/(2 pi 17k 0.34p) sits near the pole of the input node with 10 to 17 pF on it.
Xrz drive comp vss sky130_fd_pr__res_high_po_0p35 l=18
Xcc comp vss sky130_fd_pr__cap_mim_m3_1 w=13 l=13 mult=1

* CASCODE, ISOLATED P-WELL
Xmc d gate in in sky130_fd_pr__nfet_01v8 W=120 L=0.15 nf=12 ad=17.4 as=20.3 pd=123.48 ps=144.06 ; wide and short for low Vgs and high gm

* BIAS LINE FILTERS
* The sources copy the lines' noise 6 and 16 times into the output, so each line is filtered:
* pbias by 512 kOhm and 6.3 pF (50 kHz), nbias by 102 kOhm and 3.1 pF (510 kHz). The bypass
* switches settle the lines while hold is high. The nbias switch has little overdrive at ss_cold,
* so its filter must also settle on its own within a few hundred nanoseconds. The pbias cap is
* large against Msource's gate-drain overlap, which kicks pbf when the output switch closes.
* The pbias bypass takes the late release below as its gate.
Xrnbn0 nbias nbf vss sky130_fd_pr__res_high_po_0p35 l=102
Xcn0 vss nbf vss vss sky130_fd_pr__nfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcn1 vss nbf vss vss sky130_fd_pr__nfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xbn nbias hold nbf nbf sky130_fd_pr__nfet_01v8 W=10 L=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16 ; isolated p-well and wide, because nbias sits near its threshold at ss_cold
Xrpbn0 pbias pbn1 vss sky130_fd_pr__res_high_po_0p35 l=102
Xrpbn1 pbn1 pbn2 vss sky130_fd_pr__res_high_po_0p35 l=102
Xrpbn2 pbn2 pbn3 vss sky130_fd_pr__res_high_po_0p35 l=102
Xrpbn3 pbn3 pbn4 vss sky130_fd_pr__res_high_po_0p35 l=102
Xrpbn4 pbn4 pbf vss sky130_fd_pr__res_high_po_0p35 l=102
Xcp0 vdd pbf vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcp1 vdd pbf vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcp2 vdd pbf vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xcp3 vdd pbf vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
Xbp pbias late pbf vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; nfet, since pbias sits at 0.16 V at ss_cold
* Half-size dummies on holdb take back the charge that the bypass switches inject at hold release,
* which the filters would otherwise hold for several microseconds.
Xdn nbf holdb nbf nbf sky130_fd_pr__nfet_01v8 W=5 L=0.15 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
Xdp pbf holdb pbf vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* CURRENT SOURCES
Xmsink in nbf vss vss sky130_fd_pr__nfet_01v8 W=12 L=4 nf=6 ad=1.74 as=2.32 pd=13.74 ps=18.32 ; 6 nbias units, 60 uA, L=4 for a low gm/Id: it passes its own and the line's noise to the output
Xmsource d pbf vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=2 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 ; four times the pbias diode, 160 uA

* OUTPUT SWITCHES, ISOLATED P-WELLS
* The output switch has only 0.1 V of overdrive at ss, 1.62 V, -40 C. It is sized to stay in triode
* at 100 uA, because a saturated switch cascodes the load and raises the input resistance.
* The on-chip switch is the same device, since it carries the same current into a copy of the same load.
Xmout d spin out out sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
Xmchip d sload lout lout sky130_fd_pr__nfet_01v8 W=160 L=0.15 nf=16 ad=23.2 as=26.1 pd=164.64 ps=185.22
Xmdump d sdump dump dump sky130_fd_pr__nfet_01v8 W=20 L=0.15 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
Xmdiode dump dump vss vss sky130_fd_pr__nfet_01v8 W=10 L=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 ; copy of the output load

* LATE BYPASS RELEASE
* The pbias line is still some 2 mV from its final value when hold falls, and pbf would keep that
* error for the filter's 3.2 us. The pbias bypass therefore opens about 0.5 us after hold, when a
* 2 uA copy of nbias has pulled its gate down through one filter-cap unit, still well before ready.
Xdlyp late holdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: closes the bypass within tens of ns at hold
Xdlyn late holdb late_sink vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum: a switch in series with the limiter
Xdlys late_sink nbias vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; 0.21 nbias units, about 2 uA, so the delay follows the reference
Xcdly vss late vss vss sky130_fd_pr__nfet_01v8 W=20 L=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; one filter-cap unit, about 1.5 pF: 2 uA takes it down 0.7 V in 0.5 us

* HOLD INVERTER
* Minimum size: it drives only the dummy switches and the late release inside the cell and, where
* spin is tied to holdb, the output switch's gate; hold changes only at wake and at power-down.
Xminvp holdb hold vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Xminvn holdb hold vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* POWER-DOWN CLAMP
* Minimum size: it only has to hold the input node low against leakage while the sources are off.
Xmclamp in pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends follower_core
