====================
Converter mismatch
====================

1. Runs
=======

``make mismatch`` runs two block benches on 20 fixed-seed mismatch samples at
each of the three corners (schematic). The comparator offset bench sweeps
the node input across the threshold and prints the trip point against
vdd/4. The integrator bench measures the node capacitance from a 1 uA ramp
at code 0 and at each single trim bit (codes 1, 2, 4, 8 and 16) and at
code 31. The table in section 3 is generated from the sample logs by
``bench/mismatch.py`` and names its run. The model does not read them. The
model bench draws its own mismatch sample and characterises the extracted
core's blocks at each corner, so these schematic figures show the spread of
the blocks alone.

2. Results
==========

In the run of commit 45d1981 (the comparator with its doubled tail and
mirror), the comparator's offset sigma is 2.78 mV (tt), 2.80 mV (slow) and
2.77 mV (fast) against the 3 mV budget. Its mean is +1.3, +3.3 and -0.5 mV,
the systematic part that the second stage's sizing leaves. The run is on
the schematic; the offset on the drawn netlist has not been run. The node capacitance
varies by 0.3 to 0.5 fF (1 sigma) at every code, under 0.05% of C(16), so
the trim steps keep their order on every sample. The span of the trim is
set by the cap corner, not by mismatch.

3. Figures
==========

.. include:: mismatch_table.rst
