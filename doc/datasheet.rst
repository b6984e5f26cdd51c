============================================================
Self-calibrating photocurrent-to-frequency converter, SG13G2
============================================================

1. Description
==============

The converter turns the current of the monitor photodiode of an optical-link
transceiver into a spike rate of 1.00 MHz per uA, from 30 nA to 3 uA. At
start-up it trims its own gain against a 1 uA reference current, so the
laser-power reading holds over process and temperature with no tester step.
It is built on IHP SG13G2 with sg13_lv transistors, cap_cmim capacitors and
rppd resistors, and runs from one supply of 1.08 to 1.32 V over -20 to 85 C.

The photocurrent discharges an integrating node that was reset to vdd. When
the node falls to vdd/4 a two-stage comparator fires, a pulse generator
closes the PMOS reset switch, and the same pulse leaves the block as the
spike. The rate is

    f = I / (C(code) * (Vstart - vdd/4) + I * t_dead)

where C(code) is the node capacitance at the trim code, Vstart the node level
once the reset switch has opened, and t_dead the comparator delay plus the
reset. The photodiode and the reference never sit on the node. Each feeds a
regulated common-gate device whose drain is steered to the node or to vdd,
so the node carries the same capacitance in both modes and the photodiode
cathode stays at a fixed bias.

The product top (monitor) holds two such converter channels and the
calibration logic. The tx channel reads the transmitter's monitor
photodiode and the rx channel the received-power photodiode. Each channel
has its own core, pulse generator, bias mirror and threshold divider, so the
two share no analog node, only vdd, vss, the clock, rst_n and the logic.
Both channels are calibrated in the same windows, and each gets its own
trim code and range flag.

2. Features
===========

The figures in this section come from the clean-clone CI run of commit
12a6b86 (2026-12-25), on the extracted core unless marked as the model's.

- Two channels, tx and rx, calibrated together in 1.32 ms (1.58 ms with a
  sixth window) against a 1 uA reference, from an 8 MHz clock.
- 1.00 MHz/uA after calibration, within 1.2% at 1 uA over process, supply,
  temperature and mismatch (model with logic, 20 samples per corner), and
  within 0.6% on the transistors at the calibrated code.
- After that one calibration at 1 uA, 30 nA and 3 uA read within 1.9% of
  their true value at every corner (transistors at the calibrated code), and
  every point from 30 nA to 3 uA is within 2.1% at code 16.
- 30 nA to 3 uA within 1.6% of a straight line, and 6 uA within 2.9%
  (extracted core, every corner; line fitted as in section 7.1).
- Crosstalk between the channels under 0.001% through a 1 nH bond wire.
- A range flag per channel, and recalibration on request without a reset.
- 5-bit binary capacitor trim over -34% to +31% of mid-code.
- Level-sensitive reset through a T-switch whose middle node is held at the
  node's level, so the node leaks under 0.3 nA at 85 C.
- 22.7 uA per channel and 45.4 uA for both channels from the supply at 1 uA
  input (typical); the calibration logic draws 78.2 uW during calibration
  only.
- Analog core of 85.3 by 71.4 um, drawn with a common-centroid capacitor
  array, one switch cluster per trim bit, trim steps within 0.13 LSB, and
  an A-B-B-A input pair.

3. Block diagram
================

The monitor joins two converter channels and the calibration logic as shown
below. The calibration logic is synthesised and routed separately through
the kit's stock OpenROAD flow.

::

   pd_tx, iref_tx, ibias_tx --->+-----------------+
   trim_tx4..trim_tx0 --------->| converter, tx   |---- spike_tx ----+
                                +-----------------+                  |
   pd_rx, iref_rx, ibias_rx --->+-----------------+                  |
   trim_rx4..trim_rx0 --------->| converter, rx   |---- spike_rx ----+
                                +-----------------+                  |
                                  ^ cal, to both channels            v
                                  |                        +-------------------+---> done
                                  +------------------------| calibration logic |---> range_tx, range_rx
   clk, rst_n, recal ------------------------------------->| clock gated after |---> trim_tx4..trim_tx0
                                                           | done              |---> trim_rx4..trim_rx0
                                                           +-------------------+

The blocks of one converter channel are connected as shown below.

::

                                ibias
                                  |
   pd   ---------------->+------------------+--- vbp ---> comparator
   iref ---------------->|   bias_mirror    |--- vbn ---> pulse_generator
                  cal -->|  regulated pins, |
                         |  drain steering  |
                         +------------------+
                                  | node: pd when cal = 0, iref when cal = 1
                                  v
                         +------------------+  node  +------------+  cmp  +-----------------+
   trim4..trim0 -------->|    integrator    |------->| comparator |------>| pulse_generator |--+--> spike
                         | 64-unit cap_cmim |        +------------+       +-----------------+  |
                         | PMOS T-switch    |              ^ vth                   |           |
                         +------------------+              |                       |           |
                                  ^               +-------------------+            |           |
                                  |               | threshold_divider |            |           |
                                  |               +-------------------+            |           |
                                  +----------------------- reset_n ----------------+           |
                                                                                               |
                                                                  to the calibration logic <---+

4. Pins
=======

The table lists the pins of the monitor, which holds both converter
channels with their calibration logic. A pin named with _tx or _rx has one
copy per channel.

.. list-table::
   :header-rows: 1
   :widths: 18 10 72

   * - Pin
     - Direction
     - Description
   * - pd_tx, pd_rx
     - input
     - Photodiode cathode, current into the pin's common-gate device. The pin
       is regulated near 0.07 vdd (71 to 100 mV over five mismatch samples at
       each corner, 1 uA), so the photodiode sees a fixed reverse bias
       whatever cal selects.
   * - iref_tx, iref_rx
     - input
     - Reference current, 1 uA drawn out of the chip by a sink returned to
       vss, one copy per channel from one setting. The pin is regulated near
       0.16 vdd (0.16 to 0.21 V over five mismatch samples at each corner). A
       thick-oxide sink saturated from 0.14 V delivers its setting within
       0.16% there (row reference_compliance). Calibration counts against
       the current that arrives, so the sink's own accuracy sets the gain.
   * - ibias_tx, ibias_rx
     - input
     - Bias current, 2 uA into each pin.
   * - clk
     - input
     - Calibration clock, 8 MHz. Windows and guard times scale with its
       period. It may run on after done, when the logic gates it off
       internally.
   * - rst_n
     - input
     - Active-low reset of the logic. Its release starts the calibration, and
       a reset during calibration restarts it.
   * - recal
     - input
     - Recalibration request, synchronous to clk. A rising edge restarts the
       calibration of both channels without a reset (section 6.1).
   * - spike_tx, spike_rx
     - output
     - Spike train, one pulse of about 4 ns per period, rail to rail.
       Specified with one kit flip-flop (sg13g2_dfrbp_1) and the top
       level's estimated 5 fF of wire as load; the single-channel rows run
       with the flip-flop alone.
       The spike node is also an input of the pulse generator's own latch,
       so its load reaches the reset's timing: a longer route is buffered
       next to the converter, because a much larger wire load on the spike
       node stops the conversion.
   * - done
     - output
     - High once both channels' codes are applied and the photodiodes are
       on the nodes.
   * - range_tx, range_rx
     - output
     - Range flag of each channel, valid with done (section 6.2).
   * - cal, trim_tx4..trim_tx0, trim_rx4..trim_rx0
     - internal
     - Steering and trim codes from the logic to the channels, observable
       for test.
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V, shared by both channels and the logic.

5. Operating conditions
=======================

The figures of section 7 hold under the conditions in the next table.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Min
     - Typ
     - Max
     - Unit
   * - Supply, vdd
     - 1.08
     - 1.20
     - 1.32
     - V
   * - Temperature
     - -20
     - 25
     - 85
     - C
   * - Photocurrent, specified range
     - 0.03
     -
     - 3
     - uA
   * - Photocurrent, extended range (5% linearity)
     - 0.03
     -
     - 6
     - uA
   * - Photodiode capacitance
     -
     - 0.2
     - 3
     - pF
   * - Reference current during calibration
     -
     - 1.00
     -
     - uA
   * - Bias current into ibias
     -
     - 2
     -
     - uA
   * - Clock
     -
     - 8
     -
     - MHz

The supply must hold the value it had during calibration, because the gain
follows vdd (section 7.3). The photodiode pin stays stable up to 3 pF: the
least phase margin of its regulation loop is 51.7 / 49.1 / 58.0 degrees at
tt / slow / fast with 3 pF, and 43.7 degrees at slow with 5 pF
(``signoff sim signoff/converter.toml stability --at cpd=3p,5p`` on commit
0684303, 30 nA, 1 uA and 6 uA in the pin; the bias mirror has not changed since).

6. Calibration sequence
=======================

Both channels are calibrated together by one logic block, in the same
windows. After rst_n is released, cal rises within three clock cycles and
each channel's reference is steered onto its node. Each trial code gets 64
guard cycles (8 us), which let the node settle after a code change, and a
counting window of 2048 cycles (256 us). A successive approximation over
the five bits, starting at code 16, keeps a bit while the channel's window
counts at least 256 spikes. Each channel then takes the code nearer to 256
counts of its last kept and last rejected codes (a tie keeps the lower
code). Once both channels have their code, cal falls, the photodiodes return
to the nodes and done rises. The codes change only at window boundaries.

The next table gives the duration of the sequence from the release of rst_n
or from a recal request.

.. list-table::
   :header-rows: 1

   * - Search
     - Final code
     - Windows
     - Time to done
   * - at least one bit kept on both channels
     - 1 to 31
     - 5
     - 1.3203 ms
   * - every bit rejected on one channel
     - 0 or 1
     - 6
     - 1.5843 ms

A sixth window measures code 0 for a channel whose trials were all
rejected. Code 31 needs none, because it has no upper neighbour. A channel
that has found its code holds it, and the counts it was chosen from, while
the other channel takes its sixth window. Once done has risen the logic's
clock is stopped by an integrated clock gate, and only the recal sampling
and the reset synchroniser stay on the free-running clock.

6.1 Recalibration
-----------------

A rising edge on recal, synchronous to clk and held for at least one clock
period, restarts the calibration without a reset. It is sampled at the next
clock edge, and on the following edge both trims return to code 16, done and
the range flags clear and cal rises (or stays high). A request during a
calibration restarts it from the first trial. Holding recal high does not
repeat the request, and a level held high through a reset is not taken as
an edge. The gain holds at the supply and temperature present during the
last calibration, so a recal serves a rail or a temperature that has moved
(section 7.3).

6.2 Range flags
---------------

Each channel has a range flag, range_tx and range_rx, which is valid with
done. A flag is raised when the channel's code ended at 0 or 31 and its
count there misses 256 by more than half a trim step plus one count, or
when any window of the channel counted fewer than 16 spikes. Half a step is
taken from the channel's own counts, count(0) against count(1) or count(31)
against count(30), because a step is about 1.7% at code 0 and 0.8% at
code 31. The next table gives what a flag means and what the customer does.

.. list-table::
   :header-rows: 1

   * - Flag with done
     - Meaning
     - Action
   * - 0
     - The code is the nearer of the two codes around 256 counts, and the
       gain is within half a trim step of 1.00 MHz/uA.
     - None.
   * - 1, code 0
     - Even the least capacitance counts below 256 by more than half a
       step: the channel's rate is low at 1 uA.
     - Check that channel's reference and bias, then recal. If the flag
       stays, the channel reads low.
   * - 1, code 31
     - Even the most capacitance counts above 256 by more than half a step:
       the channel's rate is high.
     - Check the reference current, then recal. If the flag stays, the
       channel reads high.
   * - 1, any code
     - A window counted fewer than 16 spikes: the reference is missing or the
       channel does not spike.
     - Check the reference pin and the spike output. The code is not valid
       until a recal clears the flag.

The logic bench checks every case of these tables exactly, with no count
tolerance, on 51 cases: a sweep of gain from 0.60 to 1.70 between the two
channels, codes 0 and 31, ties of 512 and 513 counts, one channel's
reference missing, one channel beyond and just inside the trim's reach at
each end, one channel in a sixth window while the other has finished (both
orders), recal in a window, in the sixth window, after done and held high,
and resets during calibration. It also counts the logic's internal clock
edges after done, which must be none.

7. Electrical characteristics
=============================

7.1 Table
---------

The tables below are generated from the sign-off run that they name. Min and
max are taken over the three corners (tt: 1.20 V, 25 C; slow: ss, 1.08 V,
-20 C, passives bcs; fast: ff, 1.32 V, 85 C, passives wcs) and, where the row
has them, over its fixed-seed mismatch samples. Typ is the tt figure. Every
converter bench simulates the core (integrator and comparator) from its
extracted layout (capacitance only) and the other blocks from their
schematics with estimated wire loads. The stability bench holds the bias
mirror alone, on its schematic. The model figures come from the real-number
model whose parameters the model bench takes from block simulations of the
extracted core at the same corner and sample, through the converter's own
top-level wiring.

.. include:: datasheet_table.rst

The linearity rows fit the line by least squares to the relative deviations
(weights 1/f^2) at 30 nA, 100 nA, 300 nA, 1, 2 and 3 uA, with 4.5 and 6 uA
added for linearity_6u, and give the largest deviation of a point relative
to the line there.

Every row is met. The stretch row gain_drift reads 1.30% at slow, because
the comparator's static trip at ss and 1.08 V rises from +2.8 mV at -20 C
to +6.0 mV at 85 C, and stands in ``signoff/pending`` with its analysis.

The specification states the untrimmed rate on the schematic. On the
schematic of the core, which lacks the drawn wiring on the node, the
untrimmed rate reads 0.995 / 1.224 / 0.825 MHz at tt / slow / fast
(``signoff sim signoff/converter.toml rate --schematic --samples 0`` on
commit 43a66c3, 2026-12-24, the circuit of the run above), and the drawn
core 0.916 / 1.117 / 0.765 MHz. The capacitor unit of 4.01 um centres the
two views, each about 2% inside its bound.

7.2 Accuracy after one calibration
----------------------------------

The customer reads every current with the one code found at 1 uA, so the
error at each current is its gain against the gain at 1 uA. The next table
gives it at code 16 from the linearity bench and at the calibrated code from
the range bench's transistor runs, both in the clean-clone CI run of commit
12a6b86 (2026-12-25).

.. list-table::
   :header-rows: 1

   * - Current
     - tt
     - slow
     - fast
     - Source
   * - 30 nA
     - +1.42%
     - +1.59%
     - +1.08%
     - code 16
   * - 100 nA
     - +1.27%
     - +1.43%
     - +1.16%
     - code 16
   * - 300 nA
     - +0.94%
     - +1.05%
     - +0.88%
     - code 16
   * - 2 uA
     - -0.94%
     - -1.09%
     - -0.88%
     - code 16
   * - 3 uA
     - -1.70%
     - -2.01%
     - -1.58%
     - code 16
   * - 30 nA
     - +1.52%
     - +1.45%
     - +1.64%
     - calibrated code (12 / 22 / 5)
   * - 3 uA
     - -1.80%
     - -1.83%
     - -1.90%
     - calibrated code (12 / 22 / 5)

The dead time (9.0 / 7.3 / 11.7 ns, node crossing vth to the reset's
release at 1 uA) bends the top of the range down. The fitted line's
intercept, expressed as an input current, is an offset of 0.66 / 0.76 /
0.54 nA at tt / slow / fast, which is 2.2 / 2.5 / 1.8% of 30 nA. It comes
from the dead time's curvature, not from leakage: the node leaks -0.27 to
+0.07 nA at fast and under 0.03 nA at tt and slow.

Over temperature the gain after a calibration at 25 C moves by 0.04 / 1.30 /
0.11% from -20 to 85 C at tt / slow / fast (model, stretch row gain_drift).

7.3 Supply, clock and reference
-------------------------------

The swing is three quarters of vdd, so after calibration the gain moves
-1.02% for each +1% of supply: 0.9656 MHz at 1.14 V and 0.8723 MHz at
1.26 V at tt, code 16 (``signoff sim signoff/converter.toml rate --corner tt
--at vdd=1.14,1.26`` on commit f53ee41, 2026-12-24). A supply that moves after start-up needs a new calibration,
which recal starts without a reset (section 6.1).

The calibration counts spikes in windows of 2048 clock cycles, so the gain
after calibration is set by the clock and by the reference: it rises by the
clock frequency's relative error and falls by the reference current's. A
100 ppm clock moves the gain by 0.01%, and a reference 1% high leaves the
gain 1% low. These follow from the counting rule and are not simulated.

7.4 Outside the range
---------------------

The next table gives the behaviour outside the specified inputs.

.. list-table::
   :header-rows: 1

   * - Condition
     - Behaviour
     - Source
   * - 10 uA
     - 8.64 MHz at code 16, tt, 5.8% below the gain at 1 uA; no lock-up
     - rate bench ``--at ipd=10e-6`` on commit f53ee41
   * - 6 uA
     - within 2.9% of the line fitted to 30 nA to 6 uA (section 7.1)
     - row linearity_6u
   * - dark
     - no spike in the 15 us run; the node is discharged only by its
       leakage (under 0.03 nA at tt, so at most about one spike in 30 ms),
       and at fast, where it leaks into the node near vdd/4, it may stop
       above vth with no spike at all
     - rate bench ``--at ipd=0`` on commit ad34e5e; leakage bench
   * - reference missing during calibration
     - every window counts no spike, so every trial is rejected and the
       search ends at code 0 after six windows (1.58 ms) with done and the
       channel's range flag raised
     - logic bench, section 6.2

7.5 Second channel
------------------

The two channels of the monitor are the same cell, so every row above
describes either one. The monitor adds the rows in the next table, from
``signoff run`` in the clean-clone CI run of commit 12a6b86 (2026-12-25).
Crosstalk and supply are simulated on transistors (extracted core) with vdd
fed through a bond wire of 1 nH and 0.5 Ohm. The calibration rows run the
model with the two-channel logic, each channel taking its parameters from
its own fixed-seed mismatch sample of the block decks.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
   * - crosstalk: rx rate at 1 uA, tx at 3 uA against tx at 30 nA
     - within 0.1%
     - +0.0005%
     - +0.0009%
     - +0.0009%
   * - monitor_supply: both channels at 1 uA, inputs and logic excluded
     - at most 50 uA at tt
     - 45.4 uA
     - 40.1 uA (run of commit f53ee41)
     - 51.2 uA (run of commit f53ee41)
   * - monitor_calibration_tx: tx gain error after calibration
     - within 3%
     - +0.34% (code 12)
     - +0.75% (code 22)
     - +0.16% (code 5)
   * - monitor_calibration_rx: rx gain error after calibration
     - within 3%
     - +0.42% (code 12)
     - +0.81% (code 22)
     - +0.33% (code 5)
   * - monitor_calibration_time: both channels done after release
     - at most 2 ms
     - 1.3203 ms
     - 1.3203 ms
     - 1.3203 ms
   * - monitor_range_flags: flags on two good channels
     - 0
     - 0
     - 0
     - 0

The supply row is stated at tt. At fast (ff, 1.32 V, 85 C) the two channels
draw 51.2 uA (run of commit f53ee41, where the monitor bench still held
the supply run at every corner), which the row does not judge. The
supply figure includes both 2 uA bias currents. The crosstalk comes from
the tx channel's reset current through the bond wire: vdd rings by about
15 mV for about 2 ns at each tx reset, and an rx period moves only when a
tx reset starts within about 1 ns of an rx release (up to 0.25% for that
period, about 0.0002% averaged over all phases). The bench prints the gap
from each rx release to the nearest tx reset, which was 19 to 23 ns in this
run.

The calibration logic draws 78.2 uW at 8 MHz during calibration (flow power
report at the typical library, 1.20 V, 25 C, default switching activity),
of which the clock tree takes 27.0 uW and its 119 flip-flops 50.5 uW. Its
clock is gated off after done, so the logic then draws only its leakage and
the few flip-flops that sample recal. It is routed in a core of 181.44 by
181.44 um at 55% utilisation, with 9.48 ns of setup and 0.115 ns of hold
slack at the slow and fast corners with a 5% derate, and no violation. The
setup slack is that of the spike toggles, which are timed at 100 MHz,
above the 78 MHz that an overload of 130 uA reaches.

8. Typical curves
=================

The untrimmed rate against photocurrent at code 16 is shown at each corner
on the extracted core, with its deviation from the line fitted from 30 nA
to 3 uA as in section 7.1.

.. image:: plots/rate_vs_current_corners.png

The calibrated gain error at 1 uA and the calibrated code are shown for the
20 mismatch samples of each corner (model with logic).

.. image:: plots/calibrated_gain.png

.. image:: plots/calibrated_code.png

The node and spike at 1 uA, code 16, tt, on the extracted core:

.. image:: plots/node_and_spike.png

9. Period jitter
================

ngspice has no periodic noise analysis and its devices are silent in
transient, so the period jitter is an estimate from .noise analyses of the
blocks (schematic) and is not a simulated or measured jitter. The next table
gives the estimated sigma of one period, from ``make jitter`` (2026-12-23).
That run used the comparator and reset switch as they were before the
comparator's tail was doubled and the reset became a T-switch, and it has
not been repeated since, so the figures describe the earlier circuit.
The circuit's figure sums the photodiode path, the node, the comparator with
its divider and the reset noise. The photocurrent's own shot noise belongs to
the signal and is added in the last column.

.. list-table::
   :header-rows: 1

   * - Input
     - Circuit, tt / slow / fast
     - With shot noise, tt / slow / fast
   * - 30 nA
     - 9.2 / 7.5 / 15.0 ns (292 / 294 / 394 ppm)
     - 15.9 / 13.9 / 20.7 ns (505 / 543 / 544 ppm)
   * - 1 uA
     - 0.41 / 0.29 / 0.46 ns (433 / 374 / 404 ppm)
     - 0.57 / 0.45 / 0.63 ns (597 / 590 / 551 ppm)
   * - 3 uA
     - 0.22 / 0.14 / 0.22 ns (711 / 551 / 573 ppm)
     - 0.26 / 0.18 / 0.26 ns (822 / 716 / 684 ppm)

The comparator gives 64 to 96% of the circuit's variance. Its noise band is
the least certain input of the estimate, and two runs that differed only in
their seeded noise moved the comparator's share by about a third. A count
over a 256 us window averages the period jitter, so it adds well under one
count to the calibration. The method and the whole table are in the jitter
estimate document (sections 1 to 3).

10. Layout
==========

The core holds the 64-unit capacitor array (4.01 um cap_cmim units: 26
fixed units, trim bits of 16, 8, 4, 2 and 1 units, 7 dummies), the reset
T-switch with its hold loop, the trim switches and the comparator. The array
is split into two halves of four rows by a switch band, where each trim bit
has its own cluster (plate switch stack, plate-short gates, lifts and
inverter) at its units, in the order bits 4, 2, 0, 1 and 3. Bits 1 to 4 are
point-symmetric about the array's centre, no bottom-plate line runs under
another bit's plates, and the band's lines are separated by node-potential
strips. The node leaves the array at the band's end and reaches the reset
switch, the hold and the comparator's input pair on 12.6 um of wire, on
Metal5 over a vss shield. The input pair is one row of fingers in the order
A B B A with end dummies, and the mirror shares its source with dummies at
both ends. The core measures 85.32 by 71.35 um (6,088 um2), is DRC clean in
the kit's deck and matches its schematic (``signoff run signoff/core.toml``).
Every part of its N+ Activ lies within 11.11 um of a substrate tie, against
the 20 um of the kit's rule LU.b (``layout/latchup.py``, run by ``make
layout`` on commit 12a6b86, 2026-12-25); the kit's deck flags an N+ Activ shape only when no
part of it is within 20 um of a tie, so that check measures every part.

.. image:: plots/core_layout.png

The table below gives the node capacitance at every code and each step
against the mean step, from the core bench on the extracted core alone. The
largest step error is 0.13 LSB at slow. At code 16, 19.3 fF of the low
bits' wiring sits on the node and leaves it when those bits are switched on
(against 5 fF aimed at). Most of it is the low units' plate fringe to the
substrate, and it makes the upper span of the trim a little shorter than
the units alone would give.

.. include:: trim_steps_table.rst
