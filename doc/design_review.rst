Design review
=============

The plan was reviewed before design work, by working concrete cases through it by hand and with linear nodal models.
A second reading of the plan and the specification added DR-9 to DR-11.
The first cut at typical was then reviewed against the corners (DR-12 to DR-17), and the changed plan that mends the
slow, cold corner (M2 in its own p-well, a source feed into X, Ma doubled, the network resized) was reviewed again before
it was adopted, with the three CI corners, the crossings and a 30-sample mismatch run simulated on the changed
netlists (DR-18 to DR-22).
A review of the landed macro against distortion, noise and supply rejection, and a reading of its distortion analysis
by a reviewer with the plan alone, added DR-23 to DR-27; the changes that followed are sizing only, with no change of
topology.
The plan to draw the followers and the bias block was read against the landed project, which added DR-28 to DR-31.
The plan to assemble the macro added DR-32.
The plan of the second-order equalizer was reviewed by a reviewer with the plan alone, who found five faults (DR-33 to
DR-37), and a transient of the landed first-order macro found a sixth (DR-38). The first build of the equalizer then
missed its wake row, and the change of its reference was reviewed independently before it was adopted (DR-39).
The table keeps each fault that held, its fix and what covers it now.
Every case now has a test or a run; the figures quoted are from the runs named.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-1
     - At tt, mid code, with Cx = 1 pF and the first-order conditions R2 = beta R' and beta C2 = C1 + Cx, the source's 200 kOhm and Cx take current that never reaches one follower: ripple_ap1 -0.8 dB, ripple_ap2 +0.47 dB, split 4.5 deg, outputs 0.35 dB apart.
     - high
     - Exact conditions R2 = beta R' (C1 + Cx)/C1 and beta C2 = R' (C1 + Cx)/R1, with the C2 bank step R'/(beta R1) of the C1 step. A matching shunt from X to the quiet line xq makes both outputs lose the same share. R2 is centred on the codes that the corners use.
     - ``ac`` and ``match`` at tt and ss_cold. The model's error terms (``make model_records``, records/model/error_terms.csv) take out the source, the shunt and each parasitic one at a time at each corner, and its source record sweeps the source from 50 kOhm to 1 MOhm.
   * - DR-2
     - With M2's gate on vdd, power-down leaves M2 on and 90 to 120 uA flowing through R2 at tt.
     - high
     - M2's gate is on the replica line g2, which the bias block pulls to vss in power-down, so Vo falls to vss through R2.
     - ``pd`` at tt. ``make dr_runs`` lists every branch above 10 nA at the end of a power-down transient (``records/design_review.toml``, bench ``dr2_pd``): none at tt, the largest is the pbias clamp at 4.8 nA (``make dr_runs`` on commit fb04e81).
   * - DR-3
     - DC current in R2 (-2 to 68 uA over corners) unbalanced M1 and M2, moving beta by about 3.9% and THD toward -36 dB.
     - medium
     - g2 is a diode-connected replica of M2 standing on a copy of the follower-1 input level, so Vo's DC equals the follower input and R2 carries no DC.
     - ``amp_block`` prints beta loaded with R2. ``make dr_runs`` (bench ``dr3_op``, run on commit fb04e81) prints I(R2). Since the replica's M2 fingers run at half density for supply rejection (DR-26), Vo sits under cf1 and R2 carries 5.9 uA at tt, 3.9 at ss_cold, 8.1 at ff_hot, 5.9 and 5.8 at tt with 1.62 V and 1.98 V, at most 1.6 % of M1's current; beta reads 0.970 to 0.979 (``amp_block`` at the crossings). THD from ``tran``.
   * - DR-4
     - At ss_cold the follower inputs sit at 0.75 V and a cascode with its body on vss needs 1.56 to 1.62 V on its gate, so the loop saturates and Rp rises toward 400 Ohm.
     - high
     - Cascode nfets in isolated p-wells with body tied to source, and at least 90 uA DC in each output.
     - ``follower_block`` and ``ac`` at ss_cold; the follower bench prints Rp to 5 MHz. ``make dr_runs`` (bench ``dr3_op``) lists follower 1's cascode gate and the source-drain voltage of its amplifier's pull-up against the pull-up's Vdsat: 1.37 V, 429 mV against 72 mV at tt; 1.50 V, 124 mV against 60 mV at ss_cold; 1.27 V, 710 mV against 81 mV at ff_hot; 251 mV against 71 mV at tt with 1.62 V (``make dr_runs`` on commit fb04e81).
   * - DR-5
     - nfet trim switches with body on vss have 0 to 0.07 V of overdrive at ss_cold, so their on-resistance is 5 to 8 times the tt value.
     - medium
     - Switches in isolated p-wells with body on the follower side.
     - ``network_block`` prints each bit's on-resistance; ``ac`` searches all 16 codes at every corner.
   * - DR-6
     - If wake falls and the clock stops within two edges, a synchronized power-down never happens; a 30 ns low pulse on wake is missed.
     - high
     - wake low and rst_n low act asynchronously on the synchronizer, the counter, en, hold and ready. Only the rise is synchronized.
     - ``tests/test_sequencer.py`` (Icarus: clock stopped at the wake fall, 30 ns pulse, reset); ``pd`` stops the clock one edge after the wake fall.
   * - DR-7
     - The ripple and split budgets used one share per term. At ff_hot with each term at its share, ripple_ap2 reads -0.62 dB and the split 2.9 deg.
     - high
     - R2, C2 and the shunt are sized from the typical beta, Ro, Rp and Cx that block benches measure, and only spreads are budgeted.
     - ``ac`` and ``tran`` at ff_hot. The model's term-by-term run (records/model/error_terms.csv) at tt, ss_cold and ff_hot; the ss 85 C crossings in doc/crossings.md.
   * - DR-8
     - A start-up or wake figure taken against the last sample of its own run reads 0 on a dead circuit.
     - medium
     - Targets come from an enabled copy in the same deck (an operating point for bias currents, an enabled transient for amplitude and phase); a band never entered prints no figure.
     - ``startup`` and ``wake``. Two planted faults in ``signoff/impart_shift.toml``: the reference pin left off the nbias diode (startup must fail) and the shifter's hold tied to vdd (wake must fail).
   * - DR-9
     - READY could be moved past 3 us by raising the count, while the wake row (settling only) and the margin row (READY less settling) both still pass.
     - medium
     - The sequencer test holds READY to a fixed 3.0 us after the wake rise at several clock phases, not to the RTL parameter, and the wake bench prints no margin when READY is later than 3 us.
     - ``tests/test_sequencer.py``; ``wake``.
   * - DR-10
     - The planned crossings pair slow transistors only with high R and C. Ro/R2 and Rp/R1 are largest with slow, hot transistors and low resistors, where ripple can miss while every planned run passes.
     - medium
     - The crossing targets add ss with R and C low (85 C, and -40 C at 1.62 V) and ff with R and C high, each at its best trim code.
     - ``make crossings`` (``records/crossings.toml``), recorded in ``doc/crossings.md``.
   * - DR-11
     - The chip switches ibias with wake at an unbounded delay. A reference valid 1 us late settles the outputs at about 3.1 us while READY rises at the fixed count.
     - medium
     - The pin table bounds ibias to be valid 200 ns after the wake rise, and the wake bench holds ibias off in power-down and turns it on at that limit with a 20 ns edge.
     - ``wake``.
   * - DR-12
     - ss_cold, whole circuit: M1 carried 216 uA of 450 uA and ripple_ap1 read -0.67 dB. The source's DC current (Vx/200k) drops 36 to 55 mV across R1, which the follower level (one M1 finger at 40 uA) tracks only by 35 to 44 mV, worst at cold with R high; the g2 stack (M2 finger with body effect over the follower level) needs 1.78 V, so g2 sat at vdd, Vo fell 96 mV under cf1 and beta moved with Vo.
     - high
     - M2 in its own isolated p-well with body on vo, so beta = gm1/(gm2 + gds1 + gds2) is near 0.95 at every corner and the g2 stack needs about 1.56 V at ss_cold. A cascoded 3.75 uA feed from the reference supplies X the source's DC current, so R1 carries none. Ma is two M1 fingers at 40 uA.
     - ``ac``, ``tran`` and ``dr3_op`` at ss_cold: M1 259 uA, Vo 9 mV above cf1, I(R2) 0.9 uA; every binding row met there.
   * - DR-13
     - The crossing ss, -40 C, 1.62 V with R and C low missed ripple_ap1 (-0.68 dB) in the first cut.
     - high
     - The same fix as DR-12.
     - ``make crossings``, ``doc/crossings.md``.
   * - DR-14
     - Trim codes spanned 2 to 14 over corners and crossings on the schematic, and extraction adds 5 to 8% of capacitance, which would push the slowest cases past code 0.
     - medium
     - Two fixed units of C1 and C2 were removed and the strips lengthened, so code 7 lands near 1.32 MHz at tt on the extracted core.
     - ``ac`` on the extracted core (codes 2, 6 and 12 at ss_cold, tt and ff_hot) and ``make crossings`` (codes 1 to 14), which leaves one code at each end; the codes are listed in ``doc/crossings.md``.
   * - DR-15
     - Iap2's THD was -31.5 dB at tt and -27.9 dB at ss_cold. X swings about 75 mV peak, and M2 carries M1's current plus the R2 and C2 load current; the load term over gm2, which swings with M1's current, distorts Vo by about 2.5% at ss_cold, and C2 doubles its second harmonic in Iap2.
     - low (stretch row)
     - More M1 current at ss_cold (DR-12) gave -33.0 dB at tt and -29.3 dB at ss_cold, and the network scaled for a smaller swing at X gave -33.8 dB and -29.9 dB. More overdrive for M1 and M2 does not fit under g2 at 1.62 V; a smaller swing at X needs a lower R1 and a larger C1. Left as a listed miss.
     - ``tran`` at every corner; ``signoff/pending``.
   * - DR-16
     - Output noise was about 90 pA/rtHz against 8 pA/rtHz. The nbias and pbias lines reach 1.32 MHz unfiltered and each follower copies them 6 and 16 times.
     - low (stretch row)
     - Each follower filters both lines (pbias 512 kOhm and 6.3 pF, nbias 102 kOhm and 3.1 pF) behind switches that bypass the resistors while hold is high, and the pbias line runs at 40 uA so that it slews the filter caps within the hold time: 14.1 pA/rtHz at tt (12.9 to 15.1 over the corners). The rest is the nbias line above 510 kHz, Ma's flicker noise and the followers' own sources. Left as a listed miss.
     - ``noise`` at every corner, ``wake`` with the filters; ``signoff/pending``.
   * - DR-17
     - At hold release the outputs step from the dump loads to the mirror inputs, a transient of about 180 uA on iap1 at tt before READY.
     - low
     - None in the circuit: the outputs are valid only once READY is high, as the pin table states with the size of the transient.
     - ``wake`` (READY after settling); README pin table.
   * - DR-18
     - Changed plan, noise: with the feed added the output noise is still about 90 pA/rtHz, and a plain filter on the bias lines leaves the output 3.2 dB low 8.9 us after wake.
     - medium
     - The bypassed filters of DR-16. The feed itself adds 0.7 pA/rtHz.
     - ``noise`` and ``wake``.
   * - DR-19
     - Changed plan, amplifier figures: beta and Ro were taken from a block bench at 450 uA, while M1 carries 267 to 363 uA in circuit, where Ro is 176 to 195 Ohm, so Rc (152 Ohm) no longer matches Ro C2 and the split at tt loses about 0.35 deg.
     - low
     - The amplifier block bench now biases X on the follower level at M1's in-circuit finger current (Ro 155 to 193 Ohm). A longer Rc (190 Ohm) was simulated and moved the split by at most 0.2 deg over the corners, so Rc was kept.
     - ``amp_block`` against ``dr3_op``.
   * - DR-20
     - Changed plan, feed: the feed is open loop against the source's 200 kOhm to vss. With the source AC-coupled, X sits 44 to 47 mV above cf2, M1 carries about 630 uA and the macro draws 1.96 mW; with a 150 kOhm source M1 falls to 196 uA at ss_cold. The AC rows still pass in both cases.
     - low
     - The pin table requires a source whose DC path returns to vss through 200 kOhm, as the specification's bench has.
     - README pin table.
   * - DR-21
     - Changed plan, junctions: the isolated p-wells (M2, the g2 replica finger, the follower cascodes, the trim switches) have a junction to the deep n-well that no netlist carries. 1000 um2 on Vo moves ripple by 0.005 dB and f0 by 0.03%.
     - low
     - Not modelled: Magic extracts no well junction, and the effect is below the figures' resolution.
     - Reviewer's runs with the kit's pw2dn diode on Vo.
   * - DR-22
     - Changed plan, trim range: at the cold crossings with R and C low the top code is spent (code 15 gives 1.320 MHz at ss and 1.307 MHz at ff), and the hot cases with R and C high use code 1, about one LSB of margin at each end.
     - medium
     - Recentred on the extracted core (DR-14): the unit capacitors were enlarged so that the crossings use codes 1 to 14.
     - ``make crossings``, ``doc/crossings.md``.
   * - DR-23
     - THD of Iap2 at 10 uA peak was -33.8, -29.9 and -37.5 dB at tt, ss_cold and ff_hot. M2 carries M1's current plus the network's load current iL = Vo/R2 + s C2 Vo, and iL over gm2, which swings with M1's current (some 50 to 770 uA over a period at tt), distorts Vo; C2 doubles the second harmonic in Iap2. The remedies are bounded: more current costs power at tt, a lower gm/Id lifts Vgs1 against Ma's pull-up at ss_cold, and a buffer into C2 needs some 0.46 mA.
     - low (stretch row)
     - M1 and M2 at L=0.6 with 28 fingers each (20 at L=0.25 before): the kit's threshold falls with length there, so the finger runs at a gm/Id of 13 against 17 /V at tt at the same gate-source voltage, and carries some 500 uA at 1.92 mW in all. The larger Cx was paid back in the network: the matching shunt halved to 163 kOhm, R2 and C2 reset for beta 0.97, and C scaled by 1.15 with R by 1/1.15. Iap2 now reads -42.4, -38.2 and -46.0 dB; ss_cold stays a listed miss.
     - ``tran`` at every corner (thd_ap1, thd_ap2, function_gain), ``power``; doc/failures.md; ``signoff/pending``.
   * - DR-24
     - (BR-5 of the plan's review.) The analysis accounted for about half of Iap2's second harmonic: the model, from the amplifier's own large-signal curves, gave -38.1, -36.7 and -39.6 dB against the transistors' -33.8, -29.9 and -37.5 dB, so 46 to 79 % of the harmonic's amplitude was put down to the amplifier and the rest was untraced.
     - medium
     - Measured, block by block, before any remedy: the current into each follower already carries the whole harmonic (-30.9 dB into follower 2 at ss_cold against -31.0 dB out), X is clean (-74 dB) and Vo carries -35.0 dB. With ideal drive at X and ideal virtual grounds the amplifier and network alone give the same figures, so the followers, trim switches, bias lines and feed carry no share that the runs resolve. The rest of the gap is the model's own: its amplifier bench runs M1 at one finger current at every corner (18 uA now), while M1 carries 15.2 uA a finger at ss_cold in circuit. On the changed circuit the model's Iap2 HD2 lies 1.3, 3.8 and 0.1 dB under thd_split's at tt, ss_cold and ff_hot.
     - ``make dr_runs`` (bench ``thd_split``: second harmonic of X, Vo, each follower's input current and each output at the three corners); doc/failures.md.
   * - DR-25
     - The model's output noise lay 2 to 3.5 pA/rtHz under the transistors' (10.9 to 11.8 against 12.9 to 15.1 pA/rtHz), untraced, and the outputs missed 8 pA/rtHz at every corner.
     - low (stretch row)
     - The model now takes each follower's input noise voltage through the section's impedances, the g2 line's noise at Vo and the bias lines' noise at X, and lies 0.25 to 0.5 dB above the transistors. The followers' nbias units run at L=4, Ma on three fingers at 60 uA and the nw line at 10 uA: 11.5, 10.2 to 10.6 and 11.6 to 12.7 pA/rtHz at tt, ss_cold and ff_hot, still a listed miss.
     - ``noise`` at every corner against the model bench's noise at code 7; ``wake`` and ``startup`` after each bias-line change; doc/failures.md.
   * - DR-26
     - Supply rejection at ss_cold: 1 V of ripple on vdd moved Iap1 and Iap2 by 33 and 30 uA at 1.32 MHz (52 and 28 uA at 100 kHz, 74 uA on Iap2 at 5 MHz). The g2 replica's pull-up keeps 57 mV at ss_cold, at the edge of saturation in weak inversion, and passes 0.35 V/V of the ripple to M2's gate.
     - medium
     - The replica's M2 finger doubled at half density, which gives the pull-up 88 mV: 12.3 and 14.4 uA/V at ss_cold, 4.6 and 6.2 at tt, 4.2 and 5.7 at ff_hot, against the project's aim of 3 uA/V. Vo then sits 38 to 62 mV under cf1 and R2 carries 3.9 to 8.1 uA of DC (DR-3). A filter on g2 cost up to 1 deg of split and was not taken. What is left at tt is the followers' output source.
     - ``psrr`` at every corner (stretch rows psrr_ap1 and psrr_ap2 of the project's own); doc/failures.md; ``signoff/pending``.
   * - DR-27
     - The 10 uA input makes M1's current swing, a supply current of some 0.36 mA peak at 1.32 MHz, coherent with the excitation and 36 times the signal. An integrator whose receive channels share the supply sees it.
     - low
     - None in the circuit: it is M1's signal current. The power bench prints it (idd_f0_ua, 337 uA peak at tt), and the datasheet gives it with the supply rejection table.
     - ``power``; doc/datasheet.md.
   * - DR-28
     - Drawing the bias block switches off a planted fault. The reference-open fault patched circuit/bias.spice, which no bench simulates once bias has its layout key, so startup reads its usual 1.6 to 2.9 us and the faults check fails.
     - medium
     - The same slip is made in layout/bias.tcl (the strap from XRL stops 1 um short of the nbias track and loses its via), the fault's build step rebuilds build/gds/bias.gds, and LVS in signoff/bias.toml catches it. hold tied high and the X wire estimate still patch circuits that the whole circuit simulates.
     - ``signoff run signoff/bias.toml`` (faults, LVS); ``signoff run signoff/impart_shift.toml`` (faults on wake and model_f0).
   * - DR-29
     - A listed parent hides the drawn follower. With follower (the wrapper that joins drive and gate) in the cell lists, it keeps its schematic child, so the model's block benches would see schematic followers while the ac, tran and noise benches see extracted ones.
     - medium
     - The wrapper is gone. Every deck (the follower block bench with its held and power-down copies, bench/model/follower.cir, the shifter) instantiates follower_core with drive and gate on one net, and follower_core alone is listed. Only the in-circuit stability bench keeps the two pins apart, to break the loop inside the extracted cell.
     - ``follower_block`` and ``stab`` at every corner; ``model`` (model_f0).
   * - DR-30
     - Per-finger extraction breaks the CI budget. Magic extracts each finger as a device: the bias block is 671 fingers and each follower 95, so the startup and wake benches would grow from about 940 to about 2,400 devices, startup to about 1,000 s and the faults check past 30 minutes.
     - high
     - The whole-circuit benches simulate follower_core and bias from the project's merged extraction (scripts/merge_fingers.py, through the ``extracted`` key): parallel fingers on the same nets become one device with nf fingers and their diffusion summed, 36 devices for the bias block and 26 for a follower, as many as the schematics hold. The amplifier and the network stay per-finger (doc/failures.md gives why). The bias fault is caught by LVS in 5 s rather than by startup.
     - ``make merged`` (device counts); tests/test_merge_fingers.py; .ci/run on a clean clone of commit 7723b73, 13 min 50 s on 8 cores.
   * - DR-31
     - C1 and C2 are each in common centroid but in two arrays some 300 um apart, so a gradient across the macro reaches their ratio, which sets the outputs' match; the kit's mismatch models carry no gradient.
     - low
     - Bounded rather than redrawn: a linear gradient of 0.1 % per 100 um in the worst direction changes C1/C2 by 0.317 %, which moves the mismatch row by at most 0.014 dB and the split by at most 0.091 deg; the datasheet adds the bound to the transistors' figures (Gradient between C1 and C2).
     - ``make gradient`` (records/model/gradient.csv); tests/test_model.py.
   * - DR-32
     - The macro's LVS meets ideal wire capacitors, and a routed netlist regenerated in CI need not match its commit. The levels above the leaf cells carry wire estimates that no layout can match, and removing them would disable the X wire-estimate fault; OpenROAD's placement can change with the thread count, so a committed routed netlist that CI diffs can fail for no design reason, while the logic bench still checked the Yosys netlist.
     - medium
     - scripts/macro_schematic.py types the macro's LVS schematic from the leaf schematics, the routed sequencer and the upper levels, leaving out exactly the Cwire_ estimates; signoff/impart_shift.toml keeps them and the fault. ``make`` runs the flow at every build and types the sequencer's transistor netlist out of the same run whose GDS the macro places (build/sequencer, never committed), and the die and pins are fixed so that the top layout does not depend on placement. The sequencer bench runs its own flow and its gate-level Icarus runs on that run's routed netlist.
     - ``signoff run signoff/macro.toml`` (LVS with the sequencer's standard cells inside, the output-pin fault); ``seq`` in signoff/impart_shift.toml (tb_sequencer and tb_reset on the routed netlist, the hold-late fault); .ci/run on a clean clone of commit b20e0f4, 13 min 54 s on 8 cores.
   * - DR-33
     - A follower cannot drive the second section's input X2. X2 sits at S2's follower level, the level of S1's follower inputs, so S1's follower cascode (W=120, L=0.15, about 80 to 100 mV to saturate) would keep 0 +-20 mV across it while X2 swings 80 to 90 mV at 100 kHz.
     - high
     - S1's outputs end in on-chip copies of the bench load (W=10, L=1, nf=2) through each follower's own on-chip switch, and the drive block (circuit/drive.spice) feeds X2 from cascoded mirrors of both loads: an nfet mirror of out1 at 0.59 of the load's width sinks 0.556 of it, and an nfet mirror of out2 folded through a 16:15 degenerated pfet mirror sources 0.520 of it (drive_block at tt in the CI run of commit fb04e81).
     - ``drive_block`` (row eq_mirror_margin, the mirrors' margin over saturation at ss_cold and ff_hot), ``eq_ac``, ``eq_tran`` at three corners.
   * - DR-34
     - One hold for every output switch leaves a diode on X2. The dump load during hold and the pin's load after it would sit in parallel with X2 (about 3.4 kOhm against S2's 6.4 to 9 kOhm), and ieq would drop 9 to 11 dB.
     - high
     - follower_core has three output switches on their own gates (spin, sdump, sload). impart_shift ties spin to the cell's holdb, sdump to hold and sload to vss, with the on-chip output joined to the pin; in impart_shift_eq the sequencer decodes pin1, dump1, load1, pin2 and dump2 from hold and its mode register, from registers.
     - ``seq_eq`` (every output against a reference model at every edge in both orders, on the RTL and the routed netlist); ``eq_ac`` and ``eq_first_ac`` (gain and ripple in each order); signoff/follower.toml and signoff/macro.toml (the redrawn cell, LVS).
   * - DR-35
     - S2 must see the source that S1 sees to within about 2 uS. An uncascoded pfet on X2 would add 3 to 5 uS and take ieq2's ripple to about 0.7 dB.
     - medium
     - Both mirror outputs are cascoded, and the drive holds the source copy: 200 kOhm of res_high_po to vss and a MIM capacitor that brings X2's shunt capacitance with the 30 fF route estimate to 0.5 pF.
     - Rows eq_x2_conductance (at most 1 uS) and eq_x2_capacitance (0.5 +-0.1 pF) in ``drive_block`` at three corners; ``eq_ac`` ripple.
   * - DR-36
     - A servo switched from fast to slow at hold fall freezes part of the signal: fast enough to remove 90 uA in the hold time, it follows 30 to 60% of the 6.4 uA peak that S2's R1 carries at f0 and keeps 1.9 to 3.9 uA of it.
     - high
     - No servo. The two output biases cancel open loop through the mirrors of both outputs, so X2's DC error is mismatch only.
     - ``eq_op`` (row eq_x2_dc at three corners); the project's row eq_x2_dc_3sigma over 30 samples, which three attempts on the drive narrowed but did not close (doc/failures.md) and which stands in signoff/pending.
   * - DR-37
     - order through wake's synchronizer deadlocks: that synchronizer is cleared by rst_n and wake, so a clear raised while order and its copy differ also clears the copy, and en never rises.
     - high
     - order has its own two flops reset only by rst_n and a mode register loaded while en is low; while the two differ the sequencer acts as if wake were low and then restarts the full count. rtl/sequencer.sv holds it under the parameter ORDER_LOGIC, which impart_shift's instance leaves off.
     - ``seq_eq`` (wakes in each order, order changes during hold, after ready and with a pulse shorter than a clock cycle, reset test of every output); the planted fault tests/faults/sequencer_order_no_restart.patch; ``eq_order`` on transistors (row eq_order_change).
   * - DR-38
     - R2's DC reaches X2 through the drive. The outputs' DC differ by R2's current (87.9 against 93.8 uA at tt, 76.2 against 80.0 at ss_cold, 96.0 against 104.3 at ff_hot), and an equal half-ratio drive passes 3.0, 1.9 and 4.2 uA into X2 against +-2 uA.
     - medium
     - The drive takes the difference out by its ratios: the pfet fold is 16 diode units to 15 output units, so k1/k2 = 1.07, the middle of Ib2/Ib1 over the corners, and k1 + k2 = 1.08 gives back part of S2's loss. The ratio must follow if S1's R2 current changes.
     - ``drive_block`` (x2_dc_ua with the corners' currents); ``eq_op`` prints S1's R2 current beside S2's R1 current; the planted fault tests/faults/drive_fold_full_ratio.patch (the fold's output at twice its width, 8 to 16 uA into X2) is caught by eq_x2_dc.
   * - DR-39
     - S2's reference chained on S1's nbias settles late. The first build copied S2's 10 uA from S1's nbias line, whose copy carries nothing until that line is settled near 1.2 us; S2's nbias reached 0.948 V only at 2.0 us and its pbias was still moving at 3 us, so ieq1 settled 3.11 us after wake at tt, after READY.
     - high
     - The ibias pin's current enters a unit diode of its own, and each section's bias block takes a gated copy of it (circuit/reference.spice: diode, two copies and two dummies in one array of the nbias unit, so that a drawn cell keeps them matched). An independent reviewer worked the change through before it was adopted, in ngspice runs of the two sections' bias blocks and followers with an ideal sequencer and capacitors in place of the amplifier and network (not kept): settling, power, the pin, accuracy at ss_cold (each copy 4.1% low), start-up, power-down and the two copies' mismatch (S2 against S1 reference, sigma 3.4% against 2.6% chained, 200 samples at tt), and asked for corrected power figures (40 uA for the two copies, 13 uA more than the chained build at tt), the first-order rows on the new S1, a check of S1 against S2 f0 and a single array.
     - ``eq_wake`` (2.50, 2.46 and 2.54 us at tt, ss_cold and ff_hot in the CI run of commit fb04e81), ``eq_first_wake``, ``eq_pd``, ``eq_power``, ``eq_first_power``, ``eq_first_ac`` at three corners; ``reference_block``; the project's stretch row eq_sections_f0 over 30 samples (missed, in signoff/pending).
   * - DR-40
     - Unstated: clk stopped in power-down, the fixture's load, rst_n or wake low at power-up, clk at most 20 MHz, trim at operating conditions, source range at ss_cold.
     - medium
     - Stated in datasheet and README.
     - One-off runs (doc/failures.md).
