Design review
=============

The plan was reviewed before design work, by working concrete cases through it by hand and with linear nodal models.
A second reading of the plan and the specification added DR-9 to DR-11.
The table keeps each fault that held, its fix and what covers it now.
"Not run yet" means exactly that: the named test or run does not exist yet and the case stands in ``signoff/pending``.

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
     - ``ac`` and ``match`` at tt and ss_cold. The model with only these errors is not run yet.
   * - DR-2
     - With M2's gate on vdd, power-down leaves M2 on and 90 to 120 uA flowing through R2 at tt.
     - high
     - M2's gate is on the replica line g2, which the bias block pulls to vss in power-down, so Vo falls to vss through R2.
     - ``pd`` at tt. The power-down operating point listing every branch above 10 nA is not run yet.
   * - DR-3
     - DC current in R2 (-2 to 68 uA over corners) unbalanced M1 and M2, moving beta by about 3.9% and THD toward -36 dB.
     - medium
     - g2 is a diode-connected replica of M2 standing on a copy of the follower-1 input level, so Vo's DC equals the follower input and R2 carries no DC.
     - ``amp_block`` prints beta loaded with R2. I(R2) operating points over corners and supply are not run yet. THD from ``tran``.
   * - DR-4
     - At ss_cold the follower inputs sit at 0.75 V and a cascode with its body on vss needs 1.56 to 1.62 V on its gate, so the loop saturates and Rp rises toward 400 Ohm.
     - high
     - Cascode nfets in isolated p-wells with body tied to source, and at least 90 uA DC in each output.
     - ``follower_block`` and ``ac`` at ss_cold; the follower bench prints Rp to 5 MHz. The operating point listing the cascode gate and the pull-up's Vds against its Vdsat is not run yet.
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
     - ``ac`` and ``tran`` at ff_hot. The model's term-by-term run and the ss 85 C crossing are not run yet.
   * - DR-8
     - A start-up or wake figure taken against the last sample of its own run reads 0 on a dead circuit.
     - medium
     - Targets come from an enabled copy in the same deck (an operating point for bias currents, an enabled transient for amplitude and phase); a band never entered prints no figure.
     - ``startup`` and ``wake``. The planted dead cases (ibias off, hold stuck high) are not built yet.
   * - DR-9
     - READY could be moved past 3 us by raising the count, while the wake row (settling only) and the margin row (READY less settling) both still pass.
     - medium
     - The sequencer test holds READY to a fixed 3.0 us after the wake rise at several clock phases, not to the RTL parameter, and the wake bench prints no margin when READY is later than 3 us.
     - ``tests/test_sequencer.py``; ``wake``.
   * - DR-10
     - The planned crossings pair slow transistors only with high R and C. Ro/R2 and Rp/R1 are largest with slow, hot transistors and low resistors, where ripple can miss while every planned run passes.
     - medium
     - The crossing targets add ss with R and C low (85 C, and -40 C at 1.62 V) and ff with R and C high, each at its best trim code.
     - Not run yet: the crossing runs stand in ``signoff/pending``.
   * - DR-11
     - The chip switches ibias with wake at an unbounded delay. A reference valid 1 us late settles the outputs at about 3.1 us while READY rises at the fixed count.
     - medium
     - The pin table bounds ibias to be valid 200 ns after the wake rise, and the wake bench holds ibias off in power-down and turns it on at that limit with a 20 ns edge.
     - ``wake``.
