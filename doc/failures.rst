=========================
Converter design failures
=========================

Each note gives the symptom, the cause and the fix of a design failure met
while the converter was built.

1. Partial reset at 30 nA
=========================

Symptom
   In the linearity bench at tt (``signoff sim``, 2026-12-22, schematic) the
   30 nA point ran 6% above the line, and the node started each ramp 37 mV
   below vdd.

Cause
   At 30 nA the comparator output rises over hundreds of nanoseconds and the
   reset starts with cmp near 0.54 V. The starved delay was armed by cmp
   itself, so its node was never fully discharged. When cmp fell back, the
   delay ran out at once and the reset ended with the node still 70 mV
   below vdd.

Fix
   The delay now runs from the start of the reset. A NAND latch holds the
   reset until the starved node has charged, so every reset lasts at least
   about 5.4 ns, and the reset is still held while cmp is high. The 30 nA
   point now starts above vdd by the release kick, as the other points do.

2. Transient runs stopped at the comparator trip
================================================

Symptom
   Converter runs stopped with "Timestep too small" at random moments,
   mostly at the comparator trip or a reset edge, and each time at another
   node (pd, vbn, ibias, trim3).

Cause
   With the default truncation tolerance the time step stayed at its
   maximum (5 ns at 100 nA) up to the trip, and the solver could not follow
   the comparator output from there. Changes of gmin, abstol, integration
   method or maximum order did not remove it.

Fix
   ``trtol=1`` in the sign-off options. The step now shrinks ahead of the
   trip. The full linearity sweep at tt then ran with no stop, at about 1.3
   times the run time (ngspice on the sign-off deck, 2026-12-22).

3. Starved delay spread over corners
====================================

Symptom
   In the pulse_generator block bench (2026-12-22) the starved delay spread
   from 3.3 to 5.1 ns over the corners.

Cause
   A single narrow NMOS copy of vbn tracked the bias diode poorly, through
   its width and its larger drain voltage.

Fix
   The starving current is copied through series stacks of the reference
   unit, which bring the spread to 3.8 to 4.5 ns. A 250 fF MOS capacitor
   holds the PMOS bias node against the charge the starving device gives up
   when the delay starts.

4. Pin amplifier gate current lost from the transfer
====================================================

Symptom
   In the bias_mirror block bench at fast (2026-12-22) the current into the
   node fell short of the pin current by tens of pA.

Cause
   The gate tunnelling current of a 4 um2 PMOS input pair in the pin
   amplifier flows into the pin.

Fix
   The pair is 0.4 um by 1.6 um. The same bench now gives a transfer error
   under 0.04% at 30 nA at fast.

5. Copies of the bias that do not scale with width
==================================================

Symptom
   In the bias_mirror block bench at tt (2026-12-22) a w = 2 um copy of the
   4 um vbn diode carried 0.81 uA, not 1 uA.

Cause
   In the kit's models the current per micron of width changes with the
   finger width in weak inversion.

Fix
   Every mirror copy uses the reference device's own finger width and
   length, repeated or stacked.

6. Linearity bench stops at the slow corner
===========================================

Symptom
   At slow the linearity bench stopped in its operating point, or with
   "Timestep too small" at 100 nA, or at 30 nA after the spikes it measures.
   The rate, steering and start-up benches completed at every corner.

Cause
   The stops move with the time points and come at a comparator trip or a
   reset edge. A maximum step of a two-hundredth of the period was too
   coarse at slow, and each run went on for up to twice as long as it
   needed, so a late stop voided figures that were already taken. Other
   gmin, abstol and integration settings, and a photodiode junction diode in
   the bench, did not remove them.

Fix
   Initial conditions on the node, spike, reset_n and cmp, so that the
   operating point converges. A maximum step of a four-hundredth of the
   period. A stop time from the slowest expected rate (0.85 MHz per uA plus
   20 ns of dead time per period) instead of a flat factor. The sweep then
   completed at all three corners in the CI run of 2026-12-22.

7. Node leakage at the fast corner
==================================

Symptom
   The leakage bench at fast (ff, 1.32 V, 85 C, code 16) gave 3.05 nA out
   of the node near vdd and 1.14 nA into it near vdd/4, against 1 nA
   (``signoff sim signoff/converter.toml leakage --corner fast``,
   2026-12-23).

Cause
   Two paths of about 3 nA each, in opposite directions. The off
   bottom-plate switches of the disabled bits (2.4 um of minimum-length
   NMOS at code 16) leak from the node to vss. The reset switch (10 um by
   0.35 um PMOS) leaks from vdd into the node, and its subthreshold current
   is already saturated at a node 40 mV below vdd. The kit's NMOS has a
   reverse short-channel effect, so a longer switch leaks more, not less
   (1.8, 11 and 12 nA per um at 0.13, 0.35 and 1 um).

Fix
   Attempt 1: each bottom-plate switch and the NMOS of each plate short
   became a stacked pair of the same width, which leaks about a fifth as
   much. The bench then gave -2.48 nA near vdd/4 and -0.68 nA near vdd at
   fast, so the reset switch alone is left over.

   Attempt 2: the reset switch at 5 um. The leakage met (-0.93 to 0.31 nA),
   but the node stopped 89 mV (slow) and 103 mV (fast) short of vdd at
   code 31 with the 5.9 ns reset (reset bench in build/dev, 2026-12-23).
   Rejected.

   Attempt 3: the reset switch at 5 um with the starved delay doubled to a
   10 ns reset. The leakage met (-0.93 nA) and the node stopped 8 mV short,
   but the dead time grows by about 4.5 ns, past the 12 ns that the
   stretch range needs at slow. Rejected.

   A sweep of the PMOS length at ff, 85 C gives the best ratio of on
   current (ss, -20 C) to off current (ff, 85 C) at 0.35 to 0.5 um, about
   4,300, so no length gives the reset switch's on-resistance with less
   leakage. The row stays open with its best figure, -2.48 nA, and the
   model carries the leakage against node voltage.

8. Linearity runs stopped at the reset edge at slow
===================================================

Symptom
   With the linearity stop time based on 0.70 MHz per uA, the sweep at slow
   stopped with "Timestep too small, trouble with node pd" at the second
   reset of the 30 nA and 100 nA runs (``signoff sim`` at slow,
   2026-12-23). The stop came at the same time point with gear and with
   trapezoidal integration and with reltol=1e-3.

Cause
   At the reset edge the node rises by 0.8 V in about 2 ns and kicks the
   photodiode pin through the steering switch and the common-gate device.
   At 30 nA the pin's own time constant is microseconds, and the default
   charge tolerance (1e-14 C) let the step grow past what Newton could
   follow at that edge.

Fix
   ``chgtol=1e-16`` in the sign-off options. The full sweep at slow then
   completed (2.02%, run time 6.3 minutes on one thread); gmin=1e-11 and
   abstol=1e-13 only moved the stop. maxord=1 also completed the 30 nA run
   but took about twice as long.

9. Pin levels spread over mismatch samples
==========================================

Symptom
   In the steering bench on five mismatch samples (2026-12-23) the reference
   pin moved by about 20 mV between samples, and the delivered reference
   current missed its setting by up to 0.33%.

Cause
   The pin references were a copy of vbp into resistors. The copy devices
   have 4 um2 of gate in weak inversion, so their mismatch set the pins.

Fix
   Both pin references come from one rppd divider from vdd, about 0.07 vdd
   for the photodiode pin and 0.16 vdd for the reference pin. The pin sigma
   is now 6 to 8 mV and the compliance is within -0.17% on every sample.

10. Reference pin loop at 32 degrees with the saturated sink
============================================================

Symptom
   With the bench's large reference sink on the pin, the stability bench
   gave 32 degrees of phase margin for the reference loop at 30 nA.

Cause
   The pin pole falls with the pin capacitance, and the 1 pF
   gate-to-pin capacitor pulled it down to about gmb over the pin
   capacitance, next to the amplifier's own pole.

Fix
   The dominant pole moved to the common-gate device's gate (2 pF to vss,
   0.5 pF to the pin). The loops now cross unity near 0.1 to 0.3 MHz with
   at least 52 degrees at every corner and current.

11. Steering run with the photodiode lit stopped at slow
========================================================

Symptom
   The lit calibration run (3 uA in the photodiode) stopped with "Timestep
   too small" at node pd in two of five mismatch samples at slow.

Cause
   At 3 uA the photodiode path's common-gate gate reached the amplifier's
   upper rail, so the loop had no gain left.

Fix
   The common-gate device is 4 um wide (was 2 um), which lowers its gate
   voltage at 3 uA, and the steering bench takes a maximum step of 2 ns.

12. Comparator ringing through vbp
==================================

Symptom
   In the comparator block bench the 30 nA ramp gave 5 to 35 rising edges,
   and the 1 uA delay jumped between -13 and +11 ns with small size changes.

Cause
   The output edge coupled into vbp through the 24 um2 gate of the second
   stage's load and moved the tail current. With both stages at balance the
   loop rang near 30 MHz. With an ideal vbp on either device it did not.

Fix
   The load is 12 um by 0.4 um in four fingers (4.8 um2 of gate). The
   ringing now decays by more than 1000 times at every corner and each ramp
   gives one edge. A 10 um by 0.25 um load was faster but moved the trip by
   2.6 mV from 25 to 85 C.

13. Trim span of the drawn core
===============================

Symptom
   The first drawing of the core, with the trim bits spread over the whole
   array, gave C(31)/C(16) = 1.179 at tt on the extracted core against at
   least 1.30 (``signoff run signoff/core.toml``, 2026-12-23).

Cause
   A disabled bit's bottom plate carries the node, so every femtofarad of
   wire between that plate and vss or an enabled bit adds to the node at
   code 16 and not to the trim span.

Fix
   Each bit is kept to whole columns and joined on Metal5 next to its
   switches, and a Metal3 floor on the node lies under the trim columns,
   slit under each bottom-plate line. The ratio at slow went 1.298, 1.303,
   then 1.3135 with the floor. Two fixed units then became dummies to
   recentre the untrimmed rate (note 14), which brought it to 1.327.

14. Untrimmed rate at fast on the drawn core
============================================

Symptom
   With the drawn core the rate bench gave 0.760 MHz at fast against the
   0.75 MHz bound, and 0.913 MHz at tt (2026-12-23).

Cause
   The extracted core adds about 1 fF of fringe per unit between the
   TopMetal1 plate and the Metal5 bottom plate, plus the node floor, so
   C(16) grew from 1080 fF to 1176 fF.

Fix
   Two fixed units at opposite corners of the array became dummies
   (26 fixed, 7 dummies). The rate is now 0.795 MHz at fast and 1.157 MHz
   at slow on the extracted core.

15. Comparator delay and input capacitance
==========================================

Symptom
   The comparator block bench gave 4.36 ns at the 1 uA ramp at tt against
   4 ns, and 14 to 18 fF of input capacitance at the worst node level
   against 10 fF (2026-12-23). The offset sigma over 20 samples is 2.94 mV
   against 3 mV.

Cause
   About 1 ns of the delay is the trip sitting 1 mV above vth, and the lag
   behind the static trip is set by the first stage's current into the
   second stage's gate. The input capacitance peaks 50 mV below vth, where
   the pair is half steered with Miller gain through the mirror node, and
   near 0.8 V, where the tail runs out of headroom. The offset budget needs
   at least about 2.3 um2 of pair, which alone gives about 12 fF.

Fix
   None within the budgets, after three attempts at each. Delay: a shorter
   second-stage device with a 10 um by 0.25 um load gave 3.55 ns but moved
   the trip by 2.6 mV at 85 C; 16 to 18 uA in total gave 3.7 ns but broke
   the current budget; a 0.5 um mirror gave 3.30 ns but 22.9 fF and
   3.19 mV. Input capacitance: a 3 um by 0.8 um pair gave 13.8 fF and
   3.5 mV; a 3.5 um by 0.68 um pair with a 1.2 um by 6 um mirror gave
   13.4 fF and 3.33 mV; a 4 uA tail gave 12.2 fF and 3.5 mV. Both items stay
   on the pending list with these figures. The delay is constant over the
   period, so it enters the dead time and the model, and the capacitance is
   part of the calibrated node capacitance.

16. Node capacitance differs between the cal modes
==================================================

Symptom
   In the bias_mirror block bench (100 kHz, node at vdd/4) the node
   capacitance differed by 29, 36 and 57 fF between cal = 0 and cal = 1
   (slow, tt, fast, 2026-12-23), against 1 fF.

Cause
   The saturated reference sink needs about 6 kT/q on the reference pin and
   the common-gate device about 8 kT/q, while the bottom of the ramp leaves
   11 to 12 kT/q. The reference common gate therefore sits at its triode
   edge there, and the sink's 2 pF reaches the node through the finite loop
   gain. With equal loads on both pins 12 to 22 fF remain.

Fix
   None within the budget, after three attempts. Raising the reference pin
   for D1 took the difference from 5 and 10 fF to 22 and 56 fF (slow, fast)
   and was kept. Twice the amplifier gain gave 14.6 and 48.1 fF but put the
   amplifier on its rail at 3 to 6 uA. A 12 um common gate gave 24.8 and
   51.8 fF with too little gain for its leakage. The item stays on the
   pending list. The transient figure that it affects, path_agreement, is
   within 0.06% at every corner and sample.

17. Start-up runs stopped with the large reference sink
=======================================================

Symptom
   After the bench's reference sink became a large thick-oxide pair (D1),
   the start-up bench stopped with "Timestep too small" at slow (node
   ibias, 10 us) and at fast (node pd, 88 us). tt completed.

Cause
   The pair has about 4.5 nF of gate, which 1 uA charges over
   milliseconds after the supply ramp, so the reference pin's loop sat at
   its rail for the whole run.

Fix
   The start-up bench keeps cal low, so the reference is only a load steered
   to vdd there. It uses the thin-oxide 10 um by 2 um sink
   (``bench/reference_sink_small.sp``), and the benches that measure the
   reference path keep the large one (``bench/reference_sink.sp``). The row
   then met at every corner (1.31 us at worst, CI run of commit caac504).

18. Flow routing time and slack read as zero
============================================

Symptom
   The first flow run took 5 minutes 17 seconds, 209 seconds of it in
   detailed routing, and the first slack figures read 0.0000 ns.

Cause
   The platform's routing tracks miss the cells' pin grid. The slack was
   read with a call that returns 0 in this OpenROAD.

Fix
   Tracks of 0.48 um in x and 0.42 um in y on Metal1 to Metal5 and a layer
   adjustment of 0.3, written by ``flow/run_flow.sh`` at run time, bring the
   run to about 2 minutes. The slack is read with ``sta::worst_slack`` and
   checked against ``report_worst_slack``, and a design with no timed path
   fails the bench.

19. Model capacitance per bit did not add up
============================================

Symptom
   The first model bench run characterised each trim bit alone. At tt it
   agreed with the transistors within 0.08% at code 16, but read 1.6% slow
   at the calibrated code 12, and its charge at code 31 was 4.5% above the
   charge measured there.

Cause
   The extracted array has 2 to 9 fF between the bottom-plate nets of the
   trim bits (bits 0 to 3 share about 27 fF in all). A plate of a bit that
   is off follows the node and a plate of a bit that is on sits at vss, so a
   pair adds its coupling to the node only while exactly one of the two is
   on. A bit measured alone carries the coupling to every other bit, and
   the bits no longer add up. The steps of the trim range from 15 to 32 fF
   (mean 24.7 fF) at tt, still monotonic.

Fix
   The model holds a coupling term per pair of bits, read from the
   capacitors of the extracted netlist, and each bit's own capacitance is
   its measured increment less its couplings. The start level is modelled
   against the node capacitance, because the release kick and the end of
   the reset shrink as C grows. Agreement at the calibrated code came to
   0.03% at tt and the code 31 charge to within 0.15% (model bench, tt).
   The coupling itself is left in the layout. It widens the largest step,
   and so the worst half step of the calibration, by about 30%.

20. Charge deck measure failed at ss, 85 C
==========================================

Symptom
   The model bench's drift run at the slow corner's process and supply at
   85 C stopped with "a measure failed at code 16" in the charge deck.

Cause
   The deck required the comparator to fire after the node crossed vth. At
   ss, 1.08 V and 85 C the comparator trips about 0.5 mV above vth, so cmp
   rose 0.5 ns before the crossing. The trip deck sees the same at 30 nA at
   tt (-17.8 ns).

Fix
   The trip time may be negative in both decks, and the model joins the
   trip delay to the ramp, so a negative delay shortens the wait to the
   spike. The deck still requires each edge to fall in the second period.

21. Logic bench eight times slower on the new model
===================================================

Symptom
   The logic bench took 4 minutes 24 seconds instead of about half a
   minute once the model integrated the ramp over 16 segments.

Cause
   Every segment recomputed the node capacitance at codes 0 and 16, each
   with its ten coupling terms.

Fix
   The two capacitances are local parameters of the model, and the start
   level is taken once per ramp. The bench took 33 seconds again, with the
   same figures.

22. CI over 30 minutes with the model bench
===========================================

Symptom
   The first clean-clone CI run with the model bench (commit 24d221e) took
   36 minutes. The converter's rows took 22 minutes and its three planted
   faults 14, of which the steering fault alone took 13.7 minutes.

Cause
   signoff gives each fault a share of the cores, so the steering fault ran
   its 15 sampled steering runs two at a time, about 105 s each. The 60
   sampled model runs took about 50 s each, 35 s of it in the charge deck.

Fix
   A relaxed reltol of 1e-3 halved the steering and charge decks and moved
   their figures by under 0.02%, but stopped with "Timestep too small" at
   slow (steering sample 4 at node pd, charge deck sample 5 at node vbn), so
   every deck keeps the configuration's 1e-4. The calibration run with the
   photodiode lit moved to a bench of its own (``bench/lit.sp``) that runs
   at the plain corners only, and each path is now rated over 4 periods in
   10.5 us instead of 8 periods in 14.5 us. A sampled steering run takes
   about half as long, with the same figures to 0.001% at slow. The charge
   and trip decks stop nearer their last edge.

23. Clock root over the fanout limit in the routed logic
=========================================================

Symptom
   The flow bench read 0 violations, but the finish report of the routed
   calibration logic listed one max-fanout violation. The clock root buffer
   (``clkbuf_0_clk``) drove 16 leaf buffers against the Liberty limit of 8.

Cause
   The bench summed only the routing DRC and antenna counts. The 67 clock
   sinks in clusters of at most 8 need 16 leaf buffers, and at a buffer
   distance of 100 um the tree builder placed no branch buffers between
   them and the root.

Fix
   ``run_flow.sh`` adds the finish report's max slew, max capacitance and
   max fanout counts to the violations, and a missing or unreadable count
   stops the run. CTS_BUF_DISTANCE of 50 um gives the tree three levels,
   with a root fanout of 4. Every count now reads 0, and setup and hold
   slack stay positive at slow and fast.
24. Middle node hold oscillated
===============================

Symptom
   The first T-switch hold gave 13.1 nA out of the node at vdd/2 and
   -3.3 nA at vdd/4 in the leakage bench at fast (schematic core,
   2026-12-23). The middle node swung between 0.38 and 0.93 V at about
   30 MHz with the node held at 0.66 V.

Cause
   The pair drove the gate of a PMOS pass device from vdd, which worked
   against a fixed NMOS sink on mid. The pass gate and mid were both
   high-impedance nodes, so the loop had two low poles and no compensation.
   A larger capacitor on the pass gate only slowed the oscillation.

Fix
   Mid is now driven by a PMOS source follower from the pair's output,
   against a fixed current from vbp (XMHP). Mid is then a low-impedance node,
   the pair's output is the one dominant pole (XMHC), and the bench settles.
   Near vdd the follower turns off and XMHP takes mid up to the node, so the
   hold follows the node to within 1 mV at 0.97 vdd at fast.

25. Reset incomplete through the T-switch
=========================================

Symptom
   With two 10 um by 0.35 um devices in series the node started 77 mV below
   vdd at code 31 at slow (rate bench, schematic core, 2026-12-23).

Cause
   The two devices have twice the old switch's on-resistance, so the 5.5 ns
   reset left about 2.6 time constants for the 0.8 V step.

Fix
   XMRA is 10 um by 0.13 um, because its leakage now goes to the hold and not
   to the node, and XMRB is 20 um by 0.35 um in two fingers. On the drawn
   core the node then settles within 0.5 mV of its ramp 1 ns after release
   at code 31 at slow.

26. Comparator trip slowed by the hold's placement
==================================================

Symptom
   On the drawn core the dead time at tt rose from 16.8 to 21.6 ns (rate
   bench, 2026-12-23). The time from the node's crossing of vth to the start
   of the reset rose from 12.7 to 16.9 ns.

Cause
   The hold devices were placed between the reset switch and the input pair,
   which moved the pair about 25 um to the right of the mirror below it. The
   comparator's x net carried 34.8 fF against 15.3 fF before.

Fix
   The hold sits right of the comparator's columns. Its own nets reuse the
   tracks of trim nets that end further left, and vbp reaches it on a track
   between vss and trimb4 rather than beside m. x, m and tail now carry 16.8,
   19.6 and 19.8 fF (15.3, 18.5 and 19.1 fF before).

27. Node leakage at fast after the T-switch
===========================================

Symptom
   With the T-switch and its hold the leakage bench at fast gave 0.63, 0.90
   and 1.38 nA out of the node at vdd/4, vdd/2 and 0.97 vdd, against 1 nA
   (drawn core, 2026-12-23). At tt and slow every level is under 0.07 nA.

Cause
   The switch no longer leaks. XMRB carries about 0.13 nA at 0.97 vdd. The
   rest is the trim switches of the disabled bits at code 16, whose stacked
   NMOS pairs leak about 1.3 nA from the node to vss at 0.97 vdd. The old
   single switch pushed about 2.3 nA into the node there and hid them.

Fix
   Longer trim switches leak more in this kit: a stacked NMOS pair at ff,
   85 C and 1.28 V leaks 0.40 nA per um at l = 0.13 um, 0.57 at 0.15 um and
   1.9 at 0.25 um (reverse short-channel effect, from an operating-point
   deck of the kit's models). Narrower pairs at 0.13 um met the row at
   0.94 nA, but bit 3's plate then settled slowly after each reset, by a
   few millivolts that moved with temperature (2% gain drift at tt in the
   model bench). Instead, each pair keeps its width and a small PMOS (XMSP)
   lifts the pair's middle node to vdd while the bit is off. The upper
   device then has a negative gate drive and its drain at the node's level,
   so it leaks nothing out of the node, and the lower device's leakage comes
   from vdd. The plate-short gates drop to 0.15 um, which halves the
   leakage of the enabled bit's gate pair. The leakage bench gives -0.03 to
   0.34 nA at fast and under 0.04 nA at tt and slow (drawn core,
   2026-12-23).

28. Larger release kick with the follower enabled by reset_n
============================================================

Symptom
   On the drawn core the node starts 32 mV above vdd at tt, 36 mV at fast
   and 27 mV at slow (rate bench, code 16, 2026-12-23), against 10, 12 and
   8 mV with the single switch. The untrimmed rate at code 16 fell from
   0.951 to 0.918 MHz at tt and from 0.793 to 0.768 MHz at fast.

Cause
   The follower is off until reset_n rises, so at the release mid is left
   without a low-impedance path. The channel charge of both switch devices
   lands on mid and passes through XMRB to the node while it turns off. With
   the enable on the pair's bias instead, the follower held mid through the
   release and the node started 16 mV above vdd at tt.

Fix
   Not yet made. A hold that is enabled slightly before the switch opens, from
   a non-overlapping phase of the pulse generator, is the expected cure. The
   start level still settles within 0.5 mV of its ramp 1 ns after release.
29. Common-length mirror slows the trip
=======================================

Symptom
   A comparator with its mirror as series stacks of four 4.3u / 0.5u units
   per side, XM5 at 0.6u / 0.5u and XM6 at 4u / 0.4u held the static trip
   at +0.52, +0.60 and +0.74 mV at ss, 1.08 V and -20, 25 and 85 C (present
   design +2.6, +3.4 and +9.5 mV). The pair kept 167 mV of margin at ss,
   85 C and 176 mV at sf, and the offset sigma was 2.33 mV over 20 samples
   at tt (present design 2.94 mV). But the comparator block bench with
   3, 4, 6 and 6 fF on x, m, tail and cmp gave a delay at the 1 uA ramp of
   14.0, 12.3 and 15.7 ns (tt, slow, fast), against 9.9, 6.5 and 12.6 ns
   for the present comparator with its full extracted loads.

Cause
   The low mirror gate (0.36 V at tt) that gives the pair its headroom lets
   x rest about 0.3 V above its balance level while the node is above the
   threshold, and x slews down from there. At the output's switching point
   the first stage has a gain of 39 and a time constant of 15 ns at x
   (present design 25 and 3.8 ns). A 0.6u / 0.5u XM5 at the mirror's
   current density sinks only about 1.9 uA, so the output also rises
   slowly. A gain-limiting diode on x, a 12 uA tail and shorter stacks
   brought the delay to 9 to 11 ns at best, still slower than the present
   comparator under equal loads.

Fix
   None found yet. The stacked mirror was not adopted. It is the way to a
   stable trip at one common length, and it needs a faster first stage
   before it can replace the present mirror.

30. Comparator devices under the pair lengthen x
================================================

Symptom
   With XMT and XM6 moved into a well of their own beside the mirror, all
   under the input pair, the extraction gave 21.0, 23.5 and 20.1 fF on x, m
   and tail, against 15.3, 18.5 and 19.1 fF before.

Cause
   The mirror and XM5 sit at the bottom of the lower row, whose height is
   set by the 8 um fingers of XMT. Their drain stubs climb the row and the
   whole middle channel on Metal2 to reach the tracks next to the upper row,
   beside the pair's Metal4 stubs coming down. Sharing an x range made the
   stubs run side by side for their whole length.

Fix
   The move was undone. The mirror and XM5 now hang under the pair in the
   upper row's free height, and XMT and XM6 sit in a vdd well beside it.
   Four Metal2 bars under the pair (tail, x, m, cmp) take Metal1 stubs from
   the strips above and below, and the script refuses two stubs of unlike
   nets that would meet. The extraction gives 4.8, 5.8, 9.3 and 3.8 fF on
   x, m, tail and cmp.

31. Dead time over 12 ns at fast
================================

Symptom
   With the comparator redrawn and its tail at 12 uA, the rate bench gave a
   dead time of 11.37 ns at tt and 9.72 ns at slow, but 14.11 ns at fast.

Cause
   At ff, 1.32 V and 85 C the comparator trips 0.56 mV below vth (block
   bench with the extracted loads: 7.8 ns at the 1 uA ramp, against 4.9 ns
   at tt and 1.5 ns at slow), and the rest of the loop takes about 6.3 ns.
   A longer XM5 (0.6u or 0.8u) brought the fast trip to 7.2 or 4.4 ns but
   raised the static trip at ss, 1.08 V and 85 C to 9.9 or 21.8 mV, where
   the pair has only 5 mV of margin.

Fix
   Three attempts, recorded here; the row stays open at fast. First, the
   comparator's tail was doubled to 12 uA (14.1 ns at fast). Second, the
   pulse generator's minimum reset was shortened (its delay capacitor from
   12.6 to 7.3 fF), which with the T-switch merged gave 12.4 ns at fast and
   kept the node at code 31 at slow within 1.3 mV of vdd. Third, the reset
   switch's node side went to l = 0.13 um, which the hold allows, and the
   delay capacitor to 5 or 6 fF: 11.6 and 12.0 ns at fast, but the node at
   code 31 at slow then stopped 39 and 6 mV short of vdd, so the capacitor
   stayed at 7.3 fF. A longer XM5 speeds the fast trip but raises the static
   trip at ss and 85 C to 10 to 22 mV, where the pair has 5 mV of headroom.
   The fast corner needs the pair's headroom and the second stage's ratio
   mended together.

32. Model off by 1.5% at the calibrated code
============================================

Symptom
   With the T-switch and narrower trim switches the model agreed with the
   transistors within 0.08% at code 16 but read 1.47% low at the calibrated
   code 11 at tt, and 1.21% low at 30 nA at code 5 at fast (model bench,
   2026-12-23).

Cause
   The model took its start level as a straight line in capacitance between
   codes 0 and 16, and its leakage from code 16 alone. An enabled bit's
   plate gives charge back to the node while its switch settles after the
   release, by an amount set by that bit's own switch, and each enabled
   bit's plate-short gates leak from the node to the grounded plate.

Fix
   The start level is vdd plus a kick charge over the node capacitance, with
   one additive share per enabled bit taken from the single-bit codes of the
   charge deck. The leakage is a table at five node levels at code 0 plus one
   share per enabled bit, from the node deck at codes 0 and 16. Agreement is
   then within 0.12% at the calibrated code and 0.40% at 30 nA and 3 uA at
   every corner (clean-clone CI run of commit 65f1ce6).

33. Calibration done one window late
====================================

Symptom
   The first two-channel logic raised done after six windows at nominal
   gain, where five are enough for codes 1 to 30 (logic bench, 2026-12-23).

Cause
   The sequencer read each channel's registered finished flag, which is set
   at the same window end that it should already act on.

Fix
   Each channel also gives its finishing state for the current window end,
   and done rises when both channels are finishing. Calibration is done in
   1.3203 ms again, and 1.5843 ms when a channel ends at code 0.

34. Two-channel logic too large to place
========================================

Symptom
   Global placement of the two-channel logic stopped at 299% utilisation in
   the 111 um core of the single-channel logic.

Cause
   ABC's default delay script mapped the two channels to 2,608 cells and
   30,259 um2, although the 8 MHz clock leaves about 98 ns of slack.

Fix
   The flow maps for area (ABC_AREA), which gives about 1,500 cells and
   17,800 um2, in a core of 181.44 um at 55% utilisation.

35. Clock tree drew most of the logic's power
=============================================

Symptom
   The flow's power report gave 126 uW at 8 MHz during calibration, 75 uW
   of it in the clock tree.

Cause
   The tree builder chose buf_16 and buf_8 for a gated tree of 113 sinks in
   leaves of three or four.

Fix
   The clock tree is built from buf_2 and buf_4 (CTS_BUF_LIST). The tree
   draws 27 uW and the logic 78.2 uW in all, with no slew, capacitance or
   fanout violation. The kit's flip-flop draws about 0.43 uW at 8 MHz, so
   119 flip-flops take 50 uW, twice the plan's estimate. The logic's clock
   is gated after done, so this power is drawn only during the 1.32 ms of
   calibration.

36. Clock gate not mapped by synthesis
======================================

Symptom
   A latch and AND gate written in the logic left the gate's enable untimed,
   and the kit's integrated clock gate was never chosen by synthesis.

Cause
   The platform lists sg13g2_lgcp_1 as a cell not to use, and a generic
   latch is not timed as a clock gate.

Fix
   The integrated gate is placed by name for synthesis, with the same latch
   and AND gate as its model in Icarus. Its gating check is timed (123.4 ns
   setup at slow, 0.50 ns hold at fast).

37. Threshold bent by the ramp at 1 uA of divider current
=========================================================

Symptom
   With the threshold divider lowered from 4 to 1 uA for the monitor's
   supply and its 150 fF capacitor units kept, vth at the trip sat 5.2 /
   9.8 / 11.4 mV low at 1 / 3 / 6 uA at tt, and range_error at slow rose
   from 2.22 to 2.34% (``signoff sim``, rate and linearity, 2026-12-23).

Cause
   The falling node couples through the comparator's input pair (about
   27 fF) into vth, whose source resistance rose from 56 to 225 kOhm. The
   shift grows with the current and bends the range like extra dead time.

Fix
   The capacitor divider's units were doubled to 300 fF (1.2 pF in all,
   270 ns with the resistors). The shift stays within 4.3 to 6.5 mV, and
   range_error reads 1.78 / 2.10 / 1.66% at tt / slow / fast, below its
   figures at 4 uA.
   The model's agreement with the transistors moved from 0.03 to 0.09% at
   code 16 (CI run of commit 65f1ce6) to 0.30 to 0.40% (CI run of commit
   8cc2222), still within its 1% budget. The charge deck takes the threshold
   from vth before the ramp starts, so the ramp's pull on vth at the trip is
   probably missing from the model's swing. No run has checked this yet.

38. One rx period moved by a coincident tx reset
================================================

Symptom
   In 21 runs of the monitor bench at tt that moved the tx channel's phase
   against rx, one rx period moved by up to 0.25% when a tx reset started
   within about 1 ns before an rx release.

Cause
   The tx node's recharge draws about 1.5 mA at its peak through the 1 nH
   bond wire, so vdd rings by about 15 mV for about 2 ns, and the rx node
   takes the level of vdd at the moment its reset switch opens.

Fix
   None in the circuit. Averaged over all phases the effect is about
   0.0002%, and on-chip decoupling would need about 1 nF to reduce the dip.
   The monitor bench prints the gap from each rx release to the nearest tx
   reset (release_gap_ns), so that a measurement hit by a coincidence can
   be seen. The gap was 14 to 20 ns in the runs behind the crosstalk row.

39. CI over its 30 minutes
==========================

Symptom
   The clean-clone CI run of commit 8cc2222 took 49 min 41 s and 242
   CPU-minutes on 8 cores: 27.7 minutes of rows, then 21.5 minutes of
   planted faults. The start-up bench ran 12.4 minutes at slow.

Cause
   The path fault was aimed at path_agreement, so it reran the 15 sampled
   steering runs, and the model fault reran the whole plain model bench.
   The transistor benches rated 4 to 8 periods after two, where the rate,
   which has no noise, reads the same over fewer. The 200 us start-up ramp
   passes about 130 spikes at the rate benches' reltol of 1e-4 and ran past
   its measure by 24 us. The charge deck used the chgtol of 1e-16 that only
   the 30 and 100 nA reset edges need, and took 2.4 times the timepoints at
   1 uA. The plain model bench ran four ngspice in one slot.

Fix
   Each planted circuit fault is aimed at a row of a short bench at the
   plain corners: the path fault at path_agreement_plain (three steering
   runs), the model fault at reset_agreement (one block deck and one
   converter run at 30 nA, which reads the node before the release at
   -62 to -96 mV from its 1 uA level under the fault, against -0.31 to
   +0.18 mV without it, ``signoff sim`` reset_level, 2026-12-23).
   The steering and lit benches rate 2 periods after two (path_diff_pct
   moved by at most 0.0001%, 100 to 67 s at tt); linearity and the model's
   converter deck 4 after two (range_error at slow 2.1019% against 2.10%
   over 8). The start-up bench stops 6 us after vdd reaches 90% and runs at
   ngspice's default reltol of 1e-3 (first spikes moved by at most 0.003
   us; 742 to 301 s at slow). The charge deck sets chgtol to 1e-15 (ngspice's
   default of 1e-14 took 3.9 in place of 6.5 s a code at tt and moved the
   ramp time by 0.012%, but stopped slow sample 14 at code 8 with "Timestep
   too small" in the CI run of commit b877df2; at 1e-15 all 63 charge decks
   of that run's model rows ran), and the
   model bench runs one ngspice at a time, with the range runs at 30 nA and
   3 uA in a bench of their own, model_range (plain model run 840 to 200
   CPU-seconds at tt; a sampled run about 77 to 42 s). The monitor's supply
   run went to a bench of its own at tt, monitor_supply. The clean-clone CI
   run of commit 1eb1146 took 22 min 6 s and 144 CPU-minutes, with 2.8
   minutes of planted faults and the monitor bench at fast (6.6 minutes) as
   its longest run.

40. Comparator headroom read on the tail
========================================

Symptom
   The tail's Vds less its Vdsat read 197 mV at ss, 1.08 V, 85 C and
   348 mV at sf with both inputs at vth, which meets the 150 mV asked of
   the input pair (comparator block bench, schematic, 2026-12-24).

Cause
   With the inputs at vdd/4 the tail is not what runs out of room. The
   mirror holds x and m at its own gate voltage (0.57 V at ss, 85 C), which
   leaves XM1 and XM2 only 4.8 mV above their Vdsat there and 48.5 mV at sf.

Fix
   The block bench prints both figures (tail_margin_mv and
   pair_headroom_mv) and the headroom is judged on the pair's. The circuit
   is unchanged, so the pair still misses by 145 mV at ss, 85 C, and the
   case stands on the pending list until the mirror's gate voltage and the
   pair's Vgs are set together with the tail's bias.

41. Node strips and floor around every trim plate
=================================================

Symptom
   With node-potential strips and a node floor around every plate of the
   redrawn array, the wire on the node at code 16 that is gone at code 31
   fell to 8.6 fF, but the drawn untrimmed rate at fast read 0.747 MHz
   against 0.75 (``signoff sim`` rate, 2026-12-24). The node at code 16
   held 1209 fF, and 1350 fF with 0.28 um strip spacing, against 1157 fF.

Cause
   For the steps to stay equal the shields must also sit under bit 4,
   which is on at code 16, so their coupling lands on the node at the
   untrimmed code. The schematic core carries no wire, and the spread left
   between the schematic's rate at slow and the drawn rate at fast allows
   only about 110 to 120 fF of wire at code 16.

Fix
   Bare plates 2.29 um apart and TopMetal1 bars in place of a sheet: 111 fF
   of wire at code 16, at the cost of 19.3 fF of switched wire, most of it
   the low units' plate fringe to the substrate. The 5 fF target is listed
   on the pending list.

42. Bit 2's band line coupled to the node
=========================================

Symptom
   Step errors of +0.23 LSB at tt and +0.25 LSB at slow on the steps from
   code 3 to 4 and 11 to 12 (core bench, extracted core, 2026-12-24).

Cause
   Bit 2's 22 um line in the switch band serves only four units, so its
   coupling to the band's node strips was 1.8 fF per unit against 0.6 to
   0.9 fF for the other bits.

Fix
   The line was moved to 1.2 um from its node strips (0.55 um before). Its
   step error is now 0.11 LSB.

43. Shortened band node strips
==============================

Symptom
   With the band's node strips cut short, the low bits' wire on the node at
   code 16 rose from 19 to 26 fF.

Cause
   The full-length strips also shield the bottom-plate lines and their
   Metal4 risers from the cluster wiring below them.

Fix
   The strips run the whole band again.

44. Switch band drawn too tall
==============================

Symptom
   LVS of the redrawn core showed five cluster node nets open.

Cause
   The offset of the array's upper half added the strip gaps twice, so the
   band came out 8.05 um tall in place of 7.2 um and the clusters' node
   stacks missed the edge strip.

Fix
   The offset is the plate plus the band less the pitch.

45. Charge deck counted a kick as a crossing
============================================

Symptom
   In the clean-clone CI run of commit e889a98, one sampled model run
   (slow, sample 8) stopped with "a measure failed at code 16": the
   second falling crossing of vth came at 82 ns, before the first release
   at 86 ns.

Cause
   The deck starts the node just above vth, so the first trip comes soon.
   On that sample the comparator trips early, and the falling reset_n kicks
   the node, still at vth, back across it. Counting crossings from the
   start then took the kick for the second ramp's crossing.

Fix
   Every event of the second period is measured as the first one after the
   first release. The figures of the other runs are unchanged (ramp, trip,
   reset, start and width at code 16 at tt to the last digit).

46. Mirror row out of reach of its substrate ties
=================================================

Symptom
   A part of the comparator mirror row's left dummy lay 20.5 um from the
   nearest substrate tie, beyond the 20 um of LU.b. The kit's DRC deck in
   signoff passed the core.

Cause
   The row had a tie at its right end only, and the switch band's nearest
   tie stands 19.4 um from the row's left end. The kit's deck flags an
   N+ Activ shape only when no part of it is within reach of a tie, and the
   dummy's left edge was.

Fix
   A second tie at the row's left end, under the vss rail, brings every part
   of N+ Activ within 11.11 um of a tie. ``layout/latchup.py``, run by
   ``make layout``, measures every part of N+ Activ against LU.b.
