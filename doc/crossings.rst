=====================
Converter crossings
=====================

1. Runs
=======

Each block's shortest bench was run once, outside CI, at the corner
crossings that the specification's ranges allow. The corners are defined in
``bench/blocks/blocks.toml``, and ``make crossings`` runs them. Every figure
of these runs is in section 3, from the run named there (schematic, not
extracted).

The corners are listed below.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - Passives
   * - ss_cold_low_wcs
     - ss
     - 1.08 V
     - -20 C
     - wcs (against the transistors)
   * - ff_hot_low
     - ff
     - 1.08 V
     - 85 C
     - typical
   * - ss_cold_high
     - ss
     - 1.32 V
     - -20 C
     - typical
   * - ff_cold_high
     - ff
     - 1.32 V
     - -20 C
     - typical
   * - sf, fs
     - sf, fs
     - 1.20 V
     - 25 C
     - typical

2. Findings
===========

Every block works at every crossing. The threshold divider holds its ratio
of 0.25, the pulse generator completes each reset and fires once for each
comparator edge at 30 nA and at the fast ramps, and the comparator gives one
edge per ramp. The cases below miss a budget of the plan there. They stand
on the pending list.

.. list-table::
   :header-rows: 1

   * - Block
     - Crossing
     - Figure
     - Budget
     - Item
   * - bias_mirror
     - ff_hot_low
     - Common-gate saturation margin at 30 nA, node at 0.27 V: 51.9 mV
       against 4 kT/q = 123.5 mV
     - 4 kT/q, stated at slow
     - crossing_bias_margin
   * - comparator
     - ff_cold_high, fs
     - Delay at the 1 uA ramp 6.09 ns and 6.00 ns
     - 4 ns at tt, 6 ns at slow
     - crossing_comparator_delay
   * - comparator
     - ff_hot_low
     - Input capacitance at the worst node level 21.95 fF
     - 10 fF
     - comparator_input_capacitance

The integrator's code 31 point at ss_cold_high was first cut off by the
bench's run length. The bench now runs for 2 us and the point was rerun with
the same command.

3. Figures
==========

.. include:: crossings_table.rst
