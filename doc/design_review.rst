=============================
Converter design review table
=============================

1. Scope
=========

The architecture was reviewed before design work by reading and arithmetic
(headroom, range, stability and start-up at the worst corner, the logic's
sequence, budgets and CI time). A second reading of the plan added the cases
C1 to C3, and a review of the first cut on transistors added D1 to D4. A
review of the drawn converter added E1 to E10, and a review of the plan for
accuracy over the range and for a second channel added F1 to F8. The review
of the drawn converter's accuracy and of the plan for the core's second
edition added G1 to G4, L1 to L4 and V1 to V4, and its second reading H1 to
H6. Those rows are listed here as their parts are built.
Each finding below gives the failing case, its severity, the fix
and the test or run that covers it. A finding whose covering part is not
built yet names that part; such parts stand in ``signoff/pending``.

2. Findings
===========

The table lists every finding with the bench or row that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 38 8 27 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Transistor gain at the calibrated code had no budget for model error,
       reaching 3.6 to 4.1% against 3% at fast.
     - serious
     - 1.0% budget line for model against transistors. Steering gm*ro of at
       least 90.
     - Model bench rows trimmed_gain and model_agreement at every corner,
       and own row model_agreement_calibrated (-0.014 / 0.114 / 0.039% in
       the clean-clone CI run of commit 65f1ce6).
   * - R2
     - Model characterisation left out about 10 fF of node wire and the reset
       release kick, so it read about 1.8% fast.
     - serious
     - The node's wiring comes from the drawn core's extraction (D3).
       Charge per period taken over the real swing with the switch driven by
       the pulse generator.
     - Every converter bench simulates the extracted core. Model bench
       charge deck (bench/model/charge.sp), row model_agreement. The
       extracted array's coupling between bit plates, which the bits
       measured alone did not add up to, is read from the extracted
       netlist (design failure 19).
   * - R3
     - The reset ended on the comparator's release, leaving the node 3 to
       150 mV short of vdd.
     - serious
     - Level-sensitive reset, held while cmp is high. A latch in the pulse
       generator also holds it for at least the starved delay (about 5.4 ns
       at tt) from its start, so a reset that starts on a slow cmp edge
       still completes (design failure 1).
     - Rate bench prints ``start_below_vdd_mv``. The model bench prints
       ``start_below_vdd_code31_mv`` in its plain runs (-2.1 / -1.6 / -3.6 mV
       at tt / slow / fast, the node above vdd by the release kick).
   * - R4
     - An edge-triggered one-shot could power up with the node below
       threshold and never spike.
     - serious
     - Level-sensitive reset of R3.
     - Startup bench (row startup) with a 100 ns step and 20 us and 200 us
       ramps from all nodes at 0.
   * - R5
     - At 30 nA the comparator output rises slowly, so the reset could start
       with partial drive and bend the bottom of the range.
     - serious
     - Reset completion and absence of lock-up at 30 nA.
     - Linearity bench at 30 nA at every corner, which prints
       ``start_below_vdd_30n_mv``. The model bench's trip deck ramps the node
       at 30 nA, 1 uA and 3 uA, and the model interpolates the trip delay in
       log current.
   * - R6
     - Reset switch leakage at fast near 10 nA, a third of 30 nA.
     - serious
     - Reset switch made a T-switch whose middle node is held at the node's
       level, and the trim switches' stacked pairs have their middle nodes
       lifted to vdd where they would leak from the node (E3). Leakage
       against node voltage, with one share per enabled bit, is a model
       parameter.
     - Row node_leakage (leakage bench, three node levels, every corner):
       -0.27 to +0.07 nA at fast and under 0.03 nA at tt and slow in the
       clean-clone CI run of commit 65f1ce6. The model bench's node deck
       measures the leakage at five node levels up to 0.99 vdd.
   * - R7
     - Comparator tail headroom at slow may be as little as 0.12 V.
     - minor
     - Pair's well tied to its sources, single long and wide tail.
     - Comparator block bench (schematic, ``signoff sim`` at slow,
       2026-12-24, tail_margin_mv): the tail's Vds is 185 mV above its
       Vdsat, against 50 mV required. Its offset sigma is 2.77 to 2.80 mV
       over 20 samples at each corner (``make mismatch`` on commit 45d1981,
       the mismatch document), under the 3 mV budget with little margin.
       The pair's own headroom is row G4.
   * - R8
     - Trim reached only +28.6% at code 31.
     - minor
     - Units of about 24 fF, 26 fixed and 7 dummies once the core was drawn
       (design failures 13 and 14). C(0) at most 0.70 C(16), C(31) at least
       1.30 C(16) after extraction.
     - Rows trim_low_ratio and trim_high_ratio on the extracted core
       (``signoff/core.toml``). Row calibrated_code: 12 at tt, 21 to 23 at
       slow and 4 to 5 at fast over 20 samples each (clean-clone CI run of
       commit 65f1ce6).
   * - R9
     - The 6 uA stretch row failed at slow with 15 ns of dead time.
     - minor
     - Dead time at most 12 ns at slow. The first drawn core did not reach
       it: in circuit the dead time was 16.1 ns at slow and 18.3 ns at tt
       (E1). The comparator redrawn under its input pair brought it to about
       8 ns at slow.
     - Own row dead_time (rate bench) at every corner; linearity bench,
       stretch row linearity_6u.
   * - R10
     - The planned pin window of 0 to 0.17 V could not hold over 30 nA to
       6 uA.
     - minor
     - Replaced by regulated pins, see C2.
     - Bias mirror block bench (pin levels at 30 nA, 1 uA and 6 uA).
   * - R11
     - Calibration took six windows where five suffice.
     - minor
     - Five windows (1.32 ms). A sixth (1.58 ms) only when every bit was
       rejected, to measure code 0. Code 31 needs none, because it has no
       upper neighbour.
     - Logic bench (row logic_bench), which allows a sixth window only at a
       final code of 0 or 1 and checks done within 2 ms. Row
       calibration_time on the characterised model: 1.320 ms at every
       corner.
   * - R12
     - CI time was under-counted.
     - minor
     - Budget of about 90 CPU minutes.
     - CI run time, recorded in the README. In the clean-clone CI run of
       commit 2b002a1 the model bench's 60 sampled runs took 30 to 45 s each
       (38 CPU minutes) and its three plain runs 145 to 172 s, and the whole
       run took 23 minutes 27 seconds. The clean-clone CI run of commit
       65f1ce6, with the range runs at the calibrated code and a fourth
       converter fault, took 30 minutes 57 seconds. The model's fault is
       aimed at model_range_agreement, which runs at the plain corners only.
   * - R13
     - The core's DRC, LVS and extraction had no configuration.
     - minor
     - ``signoff/core.toml`` of kind analog holds the drawn core.
     - ``signoff run signoff/core.toml``: DRC, LVS, and rows trim_low_ratio
       and trim_high_ratio on the extracted core.
   * - C1
     - Steering gates switched to vss do not turn off at fast and 85 C,
       because the off device shares its source with the on device. A lit
       photodiode then adds to the reference during calibration.
     - serious
     - Common-gate devices stay on. Their drains are steered to the node or
       to vdd by NMOS switches driven rail to rail.
     - Steering bench, row lit_calibration (3 uA in the photodiode during
       calibration).
   * - C2
     - Input pins sit at or below vss at slow, where a real reference sink
       cannot carry 1 uA and a photodiode is forward biased.
     - serious
     - Each pin is regulated by a small amplifier driving its common-gate
       device. The bench reference is a transistor sink.
     - Steering bench (transistor sink), row pin_stability (stability bench,
       both pins at 30 nA, 1 uA and 6 uA, every corner).
   * - C3
     - No transistor bench ran the calibration path, so a broken reference
       input passed every row.
     - serious
     - Transistor bench of the reference path against the photodiode path.
     - Steering bench, row path_agreement at every corner on five mismatch
       samples. The planted fault with the reference path's steering gates
       swapped reads -100% there and is caught. The model calibrates against
       the reference path's own transfer, measured in the model bench's node
       deck.
   * - D1
     - The pins sat at 73 to 99 mV, where the bench's transistor reference
       sink was out of saturation and delivered 0.81 to 0.99 uA for 1 uA, so
       calibration would trim the gain 13 to 23% high.
     - serious
     - The reference pin is set near 0.16 vdd (0.17 to 0.21 V) from an rppd
       divider, and the bench sink is a saturated pair whose mismatch sigma
       is about 0.04%. path_agreement is judged against the set currents.
     - Own row reference_compliance (delivered against set current, within
       0.3%) and row path_agreement, each at every corner on five mismatch
       samples (steering bench). The model bench's node deck takes the
       reference path's transfer through the same transistor sink, so the
       model calibrates against the current that the sink delivers.
   * - D2
     - The linearity deck's stop time assumed 0.85 MHz per uA, while fast ran
       at 0.816 MHz per uA, and a failed measure kept the previous point's
       value.
     - serious
     - Stop time from 0.70 MHz per uA. Every measure starts from a value that
       a failed one cannot leave and is checked before its figure is printed.
       The post script requires every point that the deck runs.
     - Linearity bench on the extracted core at every corner; unit tests of
       ``bench/measure.py`` (missing and failed points).
   * - D3
     - The top level's wire estimates described wires partly inside the core,
       and the integrator's node wire was an ideal element that LVS refuses.
     - minor
     - The core's wires come from its extraction. The top level keeps 3 to
       5 fF estimates of the wires between the blocks.
     - LVS of the core; every converter bench simulates the extracted core.
   * - D4
     - The pulse generator's block bench loaded reset_n with a switch of a
       third of the real gate area.
     - minor
     - The bench loads reset_n with the real integrator at code 16.
     - Pulse generator block bench.
   * - E1
     - The dead time in circuit (node crossing vth to the reset's release)
       was 16 to 21 ns, not 10 to 12 ns. Extraction put 15 to 19 fF of wire
       on the comparator's x, m and tail, which ran through the core's long
       channels. After a 1 uA calibration 3 uA read 2.2 to 3.1% low.
     - serious
     - The comparator is redrawn under its input pair, with tail, x, m and
       cmp on short Metal1 and Metal2 bars (4.8, 5.8, 9.3 and 3.8 fF after
       extraction), and its tail current doubled to 12 uA. The pulse
       generator's minimum reset is shorter, and the reset switch's node side
       is at l = 0.13 um (design failures 29 to 31).
     - Own rows dead_time (rate bench) and range_error (linearity bench) at
       every corner; the rate bench prints the comparator's share
       (``trip_ns``) from the converter's own waveforms. The comparator block
       bench carries the extracted core's loads on x, m, tail and cmp.
   * - E2
     - At ss and 1.08 V the static trip rose about 7 mV from -20 to 85 C, so
       after a 25 C calibration the gain drifted 2.9%.
     - serious
     - The second stage stays small. The trip is printed over temperature
       at each corner by the model bench's drift run.
     - Model bench figures ``trip_offset_cold_mv``, ``trip_offset_room_mv``
       and ``trip_offset_hot_mv`` (node level at the trip against vth, 30 nA
       ramp) and stretch row gain_drift.
   * - E3
     - The single reset switch leaked about 2.5 nA into the node at fast, so
       after calibration 30 nA read 4.7% low.
     - serious
     - A T-switch of two series PMOS whose middle node is held at the
       node's level by a small loop while the switch is open (design
       failures 24 to 28). The trim switches' stacked NMOS pairs then showed
       their own leakage of about 1 nA out of the node at 0.97 vdd. A small
       PMOS now lifts each disabled pair's middle node to vdd, so the upper
       device leaks nothing out of the node (design failure 27).
     - Own row node_leakage at three node levels at every corner; planted
       fault fault_reset_switch (the hold's enable driven by cmp), caught by
       node_leakage at fast.
   * - E4
     - Model agreement at code 16 held by construction, because the model's
       capacitance at code 16 and its trip delay at 1 uA come from the same
       decks as the transistor period there.
     - serious
     - The model is also compared at the calibrated code and at 30 nA and
       3 uA at that code. Its leakage is a table of five node levels (up to
       0.99 vdd) with bit 4's share, and its start level adds each enabled
       bit's give-back charge, which the comparison at the calibrated code
       showed to be needed.
     - Own rows model_agreement_calibrated and model_range_agreement (within
       1%) and range_error_calibrated, at the plain corners.
   * - E5
     - The model's decks never read the converter netlist, so a top-level
       slip moved no model figure.
     - serious
     - The node, trip and charge decks insert the converter's own instances
       and wire loads, and the model names the extracted plate couplings by
       the converter's trim pins through the core instance's wiring. A top
       level with two trim bits crossed is then described exactly (model
       agreement 0.25% at the calibrated code at tt), so the planted model
       fault moved into a block: the pulse generator's reset NAND takes cmpb
       in place of the latch output, which moves the model's reset time and
       start level and leaves 30 nA reading 25% off the model.
     - Unit tests of the deck wiring (``tests/test_model.py``); planted
       fault fault_circuit_model, caught by model_range_agreement.
   * - E6
     - flow_violations read 0 while the routed logic had a clock root buffer
       with a fanout of 16 against 8.
     - serious
     - The flow script adds the finish stage's max slew, capacitance and
       fanout counts and prints each. A buffer distance of 50 um gives the
       clock tree three levels (design failure 23).
     - Row flow_violations; the flow bench's ``drv_max_*`` figures.
   * - E7
     - With the reference missing or the gain beyond the trim's reach the
       calibration ends at code 0 or 31 with no sign of failure.
     - serious
     - A range flag per channel, set with done when the code ends at 0 or 31
       more than half a step plus one count from 256, or when a window
       counts fewer than 16 spikes.
     - Row logic_bench (reference missing on either channel, beyond and just
       inside the reach at both ends); row monitor_range_flags (no flag on
       two good channels at the plain corners).
   * - E8
     - The untrimmed rate on the schematic core read 1.268 MHz at slow.
     - minor
     - Not centred. The drawn core reads 0.938 / 1.144 / 0.783 MHz and the
       schematic core 1.026 / 1.262 / 0.851 MHz (commit 65f1ce6). One more
       fixed unit would centre both, but trim_high_ratio then reads 1.295 at
       slow against 1.30, because the T-switch and the trim switches' lifts
       added capacitance that the trim does not span.
     - Rate bench in CI (drawn core) and with ``--schematic``, both in the
       README; listed in ``signoff/pending`` (rate_mid_schematic).
   * - E9
     - README and datasheet named different runs, the table's source column
       was typed, and several characteristics were missing.
     - minor
     - The table generator reads the commit from git and each row's source
       from the run's values and the configuration, and fails on a missing
       row. The datasheet gains dead time, offset current, range error,
       supply sensitivity, clock and reference tolerances, the largest
       photodiode capacitance and behaviour outside the range.
     - ``tests/test_datasheet_table.py``; datasheet and README.
   * - E10
     - The logic bench allowed two counts of tolerance and rarely reached a
       sixth window or a tie.
     - minor
     - Every case is checked exactly. Each window gets a whole number of
       spikes from a bench source, and ties of 512 and 513 counts and codes 0
       and 31 have cases of their own.
     - Row logic_bench; eight slips tried in scratch copies (target 254,
       window of 2047 cycles, tie to c + 1 and others) each failed it.
   * - F1
     - A second stage ratioed at the mirror's 4 um length would put 20 to
       30 fF back on x.
     - serious
     - The second stage stays small (XM5 0.27 um by 0.5 um). A common
       mirror length was tried and slowed the trip (design failure 29).
     - Row dead_time; the model bench's trip over temperature.
   * - F2
     - The dead time and leakage budgets had to be read against a one-point
       error, not the fitted line.
     - serious
     - Budgets stated beside the rows in ``signoff/converter.toml``: dead
       time at most 10.2 ns at slow, leakage of about 0.4 nA or less out of
       the node at fast.
     - Own rows range_error and range_error_calibrated.
   * - F3
     - A T-switch with its middle node pulled to vss leaks about 2 nA out of
       the node at 0.97 vdd at fast.
     - serious
     - Middle node held at the node's level by a loop; leakage table up to
       0.99 vdd in the model.
     - Row node_leakage; model bench leakage table.
   * - F4
     - With one shared result path a channel finished in five windows is
       rewritten in the other's sixth.
     - serious
     - Kept and rejected counts, result and a finished flag per channel. A
       finished channel works its code out again from its held counts.
     - Row logic_bench (the rx case of count(12) = 260 and count(13) = 254 in
       both orders); planted fault fault_logic_channel.
   * - F5
     - Doubling the model bench for a second channel would take CI to about
       36 minutes.
     - serious
     - The model bench stays single-channel; the second channel is the same
       cell. The monitor adds only the crosstalk and supply bench (about
       6 minutes per corner) and the two-channel calibration on the model
       (about 2.4 CPU-minutes per corner).
     - CI time recorded in the README: 22 min 6 s and 144 CPU-minutes for
       commit 1eb1146 (49 min 41 s for commit 8cc2222, before rows V1 and
       H2 were met).
   * - F6
     - A range flag at one fixed threshold misfires at one end of the trim.
     - minor
     - Half a step from each channel's own counts: count(0) against count(1),
       count(31) against count(30).
     - Row logic_bench, cases just inside and beyond the reach at both ends.
   * - F7
     - About 110 flip-flops at 8 MHz draw about 25 uA.
     - minor
     - The kit's integrated clock gate stops the logic's clock after done.
       The flow reports 78.2 uW at 8 MHz during calibration (119
       flip-flops), kept out of the monitor's supply row.
     - Flow bench figure logic_power_uw; row logic_bench counts the clock
       edges after done (none).
   * - F8
     - Once the converter is one drawn cell its top-level wire loads exist
       only in its extraction.
     - minor
     - The model's decks read the converter's wiring from its netlist (E5),
       and will read the extraction once the converter is drawn.
     - Model agreement rows.
   * - G4
     - The comparator's input pair has 11 mV of headroom at ss, 1.08 V, 85 C
       against the 150 mV asked, and the offset sigma came from the netlist
       before the tail and mirror were doubled.
     - minor
     - Headroom printed by the block bench on the pair itself (the tail's
       own margin hid it, design failure 40); mismatch run repeated.
     - Comparator block bench, pair_headroom_mv (schematic, ``signoff sim``,
       2026-12-24): 4.8 mV at ss, 1.08 V, 85 C and 48.5 mV at sf, listed in
       ``signoff/pending`` (comparator_headroom). ``make mismatch`` on
       commit 45d1981: offset sigma 2.77 to 2.80 mV (schematic).
   * - L1
     - The trim switches sit 20 to 44 um from their units, so 33 fF of their
       wire is on the node at code 16 and gone at code 31, and
       trim_high_ratio at slow is 1.301.
     - serious
     - One switch cluster per bit in a band between the array's halves, at
       its units.
     - Core row trim_high_ratio: 1.3126 at slow, with the untrimmed rate
       centred by a 4.01 um unit on both views (schematic 0.995 / 1.224 /
       0.825 MHz, ``signoff sim`` rate ``--schematic`` on commit 43a66c3).
       The switched wire is 19.3 fF against the 5 fF aimed at, listed in
       ``signoff/pending`` (core_switched_node_wire, design failure 41).
   * - L2
     - Bottom-plate wiring couples the bits, so the steps run from 15.7 to
       36.6 fF and half a step at fast is 1.7%.
     - serious
     - No plate line under another bit, node strips between the band's
       lines, all 31 steps printed.
     - Own core row trim_step_dnl: 0.117 / 0.126 / 0.111 LSB at tt / slow /
       fast against 0.25 (0.765 LSB before the redraw); step table in the
       datasheet.
   * - L3
     - The core is 161.7 by 88.0 um with 35% of it empty, and the node
       leaves the array on a 139 um unshielded Metal3 track.
     - serious
     - Compact floor plan in blocks.
     - Core 85.32 by 71.35 um (6,088 um2); 12.6 um of node wire outside the
       array on Metal5 over a vss shield (``make layout``).
   * - L4
     - The layout script had grown a track allocator.
     - serious
     - The script draws each block with its own named wires, point to point.
     - ``layout/core.py`` (no allocator, pin registry or router).
   * - V1
     - CI took 54 minutes: the 200 us start-up ramp ran 18 to 21 minutes,
       linearity 12 to 18, the model bench ran four ngspice in one slot, and
       the path fault repeated the 15 sampled steering runs.
     - serious
     - Faults aimed at short plain-corner rows (path_agreement_plain,
       reset_agreement), one ngspice per slot with the range runs in a bench
       of their own (model_range), the fewest settled periods, a start-up
       deck at ngspice's default reltol that stops 6 us after vdd reaches
       90% (design failure 39).
     - CI time in the README: 22 min 6 s for commit 1eb1146.
   * - H2
     - Splitting the work alone would leave CI long: one ngspice per slot
       lengthens the plain model bench, and the faults run after the rows.
     - serious
     - Budgets of at most 170 CPU-minutes for the rows, 8 minutes for any
       run and 6 minutes for the fault phase.
     - Run of commit 1eb1146: rows about 137 run-minutes, longest run 6.6
       minutes (monitor bench at fast), fault phase 2.8 minutes.
