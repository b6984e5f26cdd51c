=============================
Converter design review table
=============================

1. Scope
=========

The architecture was reviewed before design work by reading and arithmetic
(headroom, range, stability and start-up at the worst corner, the logic's
sequence, budgets and CI time). A second reading of the plan added the cases
C1 to C3, and a review of the first cut on transistors added D1 to D4.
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
       with the agreement at the calibrated code printed beside them
       (``agreement_calibrated_pct``, 0.03 to 0.29% in the CI run of commit
       2b002a1).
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
     - Reset switch of l = 0.35 um. Bottom-plate switches and plate shorts
       stacked, which removed the leakage out of the node. The reset switch
       still leaks about 2.5 nA into the node at fast (design failure 7,
       three attempts). Leakage against node voltage is a model parameter.
     - Row node_leakage (leakage bench, three node levels, every corner),
       open at fast with -2.46 nA. The model bench's node deck measures the
       leakage at three node levels, and the model integrates the ramp
       against it.
   * - R7
     - Comparator tail headroom at slow may be as little as 0.12 V.
     - minor
     - Pair's well tied to its sources, single long and wide tail.
     - Comparator block bench (schematic, ``signoff sim`` at slow,
       2026-12-23): the tail's Vds is 220 mV above its Vdsat, against 50 mV
       required. Its offset sigma is 2.94 to 2.95 mV over 20 samples at each
       corner (``make mismatch``, 2026-12-23, doc/mismatch.rst), under the
       3 mV budget with little margin.
   * - R8
     - Trim reached only +28.6% at code 31.
     - minor
     - Units of about 24 fF, 26 fixed and 7 dummies once the core was drawn
       (design failures 13 and 14). C(0) at most 0.70 C(16), C(31) at least
       1.30 C(16) after extraction.
     - Rows trim_low_ratio and trim_high_ratio on the extracted core
       (``signoff/core.toml``). Row calibrated_code: 13 at tt, 23 to 24 at
       slow and 5 to 6 at fast over 20 samples each (CI run of commit
       2b002a1).
   * - R9
     - The 6 uA stretch row failed at slow with 15 ns of dead time.
     - minor
     - Dead time at most 12 ns at slow.
     - Linearity bench, stretch row linearity_6u.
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
       run took 23 minutes 27 seconds. The model's fault is aimed at
       model_agreement, which runs at the plain corners only.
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

