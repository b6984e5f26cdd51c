# Self-calibrating photocurrent-to-frequency converter

This IP converts the monitor photodiode current of an optical-link transceiver
(30 nA to 3 uA) into spikes at 1.00 MHz per uA. It is built on IHP SG13G2 with
sg13_lv transistors, cap_cmim capacitors and rppd resistors, and runs from
1.08 to 1.32 V over -20 to 85 C. A 5-bit capacitor trim sets the gain, and at
start-up the converter trims itself against a 1 uA reference. The product
top (`circuit/monitor.spice`) holds two such channels, tx for the
transmitter's monitor photodiode and rx for the received-power photodiode,
which share only the supply and one calibration logic block. The datasheet
is `doc/datasheet.rst`.

The photocurrent discharges an integrating node that was reset to vdd. When
the node falls to vdd/4 a two-stage comparator fires, the pulse generator
closes the PMOS reset T-switch and the same pulse leaves as the spike, so
f = I / (C(code) * 0.75 * vdd + I * t_dead). The photodiode and the reference
never sit on the node. Each feeds a regulated common-gate device whose drain
is steered to the node or to vdd, so the node carries the same capacitance in
both modes. The photodiode pin is held near 0.07 vdd and the reference pin
near 0.16 vdd (0.16 to 0.21 V over the corners' mismatch samples in the CI
run of commit 79ad580), where a reference sink returned to vss is
saturated.

## 1. Block diagram

The monitor joins the two channels and the calibration logic.

```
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
```

Each channel is the converter below.

```
                              ibias
                                |
 pd   ---------------->+------------------+--- vbp ---> comparator
 iref ---------------->|   bias_mirror    |--- vbn ---> pulse_generator
 cal  ---------------->|  regulated pins, |
                       |  drain steering  |
                       +------------------+
                                | node: pd when cal = 0, iref when cal = 1
                                v
                       +------------------+   node    +------------+   cmp   +-----------------+
 trim4..trim0 -------->|    integrator    |---------->| comparator |-------->| pulse_generator |---> spike
                       | 64-unit cap_cmim |           +------------+         +-----------------+
                       | PMOS T-switch    |                 ^ vth                     |
                       +------------------+                 |                         |
                                ^                  +-------------------+              |
                                |                  | threshold_divider |              |
                                |                  +-------------------+              |
                                +------------------------ reset_n --------------------+
```

The calibration logic (`logic/calibration.sv`) drives cal, both trim codes,
the range flags and done from each channel's spike counts in 256 us windows
of the 8 MHz bench clock, with one successive approximation over the five
bits per channel in the same windows. A channel whose code ends at 0 or 31
more than half a step from its target, or whose window counts fewer than 16
spikes, raises its range flag with done. A rising edge on recal calibrates
both channels again without a reset, and the logic's clock is gated off
after done. The real-number model
(`model/converter_model.sv`) computes each period from the node capacitance
per trim bit, the start level and threshold, the node current against node
voltage for each steering path, the comparator's trip delay against current
and the reset time. The model bench (`bench/model.py`) takes these figures
from block simulations of the extracted core at the run's corner and
mismatch sample, then runs the calibration on the model with the logic in
Icarus.

## 2. Results

The integrator and the comparator are drawn as one core cell
(`layout/core.py`, 85.32 by 71.35 um), which is DRC clean in the kit's
deck and matches its schematic. Every part of its N+ Activ lies within
11.11 um of a substrate tie, against the 20 um of the kit's rule LU.b
(`make layout` on commit 12a6b86, 2026-12-25). `layout/latchup.py`, which `make layout` runs,
measures that, because the kit's deck flags an N+ Activ shape only when no
part of it is within 20 um of a tie. Each trim bit has its own switch cluster at its units in a band
across the capacitor array, and the node reaches the reset switch, the hold
and the comparator on 12.6 um of wire over a vss shield. Every converter bench simulates that core from its extraction
(capacitance only), while the bias mirror, divider and pulse generator are
simulated from their schematics. signoff therefore labels the converter's
rows "on the schematic", although the core in them is extracted.

![Core layout](doc/plots/core_layout.png)

The table below gives every row at the three corners (tt: 1.20 V, 25 C;
slow: ss, 1.08 V, -20 C; fast: ff, 1.32 V, 85 C), following the datasheet's
electrical characteristics (`doc/datasheet.rst`, section 7). All figures
come from `.ci/run` (`make test`) on a clean clone of commit 12a6b86
(2026-12-25) with an empty HOME. Items that are not met stand in
`signoff/pending` with their reason.

| Row | Limit | tt / slow / fast | Source | Status |
|---|---|---|---|---|
| rate_mid_typical (MHz) | 0.85 to 1.15, tt | 0.916 | transistors | met |
| rate_mid (MHz) | 0.75 to 1.25 | 0.916 / 1.117 / 0.765 | transistors | met |
| supply_current (uA), one channel | at most 50, tt | 22.71 | transistors | met |
| linearity (%), 30 nA to 3 uA, line fitted to relative deviations (datasheet 7.1) | at most 4 | 1.34 / 1.57 / 1.26 | transistors | met |
| linearity_6u (%), stretch, fitted as in datasheet 7.1 | at most 5 | 2.33 / 2.82 / 2.14 | transistors | met |
| startup (us), worst of step, 20 us and 200 us ramps | at most 5 | 1.17 / 1.00 / 1.35 | transistors | met |
| pin_stability (deg), least of both pins at 30 nA, 1 uA, 6 uA | at least 45 | 55.1 / 52.6 / 58.0 | transistors, bias mirror schematic | met |
| calibrated_gain (%), 20 samples | -3 to 3 | -0.45 to 0.61 / -0.54 to 1.12 / -0.59 to 0.53 | model with logic | met |
| calibrated_code, 20 samples | 1 to 30 | 12 / 21 to 23 / 5 | model with logic | met |
| calibration_time (ms) | at most 2 | 1.320 / 1.320 / 1.320 | model with logic | met |
| model_agreement (%), code 16 | -2 to 2 | 0.359 / 0.293 / 0.399 | model against transistors | met |
| trimmed_gain (%), calibrated code | -3 to 3 | -0.34 / -0.36 / -0.54 | transistors | met |
| gain_drift (%), stretch | at most 1 | 0.04 / 1.30 / 0.11 | model | unmet at slow, listed |
| crosstalk (%), own row, rx at 1 uA, tx 30 nA to 3 uA | -0.1 to 0.1 | 0.0005 / 0.0009 / 0.0009 | transistors, two channels | met |
| monitor_supply (uA), own row, both channels at 1 uA | at most 50, tt | 45.44 | transistors, two channels | met |
| path_agreement (%), own row, 5 samples | -0.2 to 0.2 | -0.063 to -0.013 / -0.098 to -0.045 / -0.044 to 0.002 | transistors | met |
| path_agreement_plain (%), own row, plain corners | -0.2 to 0.2 | -0.035 / -0.069 / -0.017 | transistors | met |
| reference_compliance (%), own row, 5 samples | -0.3 to 0.3 | -0.115 to -0.088 / -0.161 to -0.132 / -0.079 to -0.056 | transistors | met |
| lit_calibration (%), own row | -0.1 to 0.1 | 0.0000 / -0.0002 / -0.0000 | transistors | met |
| node_leakage (nA), own row, node at vdd/4, vdd/2, 0.97 vdd | -1 to 1 | 0.003 to 0.026 / 0.006 to 0.010 / -0.27 to 0.07 | transistors | met |
| dead_time (ns), own row, 1 uA, code 16 | at most 12 | 8.99 / 7.30 / 11.71 | transistors | met |
| range_error (%), own row, code 16 | at most 2.5 | 1.70 / 2.01 / 1.58 | transistors | met |
| range_error_calibrated (%), own row | at most 2.5 | 1.80 / 1.83 / 1.90 | transistors at the calibrated code | met |
| model_agreement_calibrated (%), own row | -1 to 1 | 0.350 / 0.390 / 0.456 | model against transistors | met |
| reset_agreement (mV), own row, node before release, 30 nA against 1 uA | -1 to 1 | 0.04 / 0.41 / 0.61 | transistors, charge deck and converter | met |
| model_range_agreement (%), own row, 30 nA and 3 uA | -1 to 1 | 0.296 / -0.186 / 0.421 | model against transistors | met |
| monitor_calibration_tx (%), own row | -3 to 3 | 0.34 / 0.75 / 0.16 | model with two-channel logic | met |
| monitor_calibration_rx (%), own row | -3 to 3 | 0.42 / 0.81 / 0.33 | model with two-channel logic | met |
| monitor_calibration_time (ms), own row | at most 2 | 1.320 / 1.320 / 1.320 | model with two-channel logic | met |
| monitor_range_flags, own row, two good channels | 0 | 0 / 0 / 0 | model with two-channel logic | met |
| trim_low_ratio, C(0)/C(16), core alone | at most 0.70 | 0.658 / 0.662 / 0.655 | extracted core | met |
| trim_high_ratio, C(31)/C(16), core alone | at least 1.30 | 1.317 / 1.313 / 1.320 | extracted core | met |
| trim_step_dnl (LSB), own row, largest of the 31 steps, core alone | at most 0.25 | 0.117 / 0.126 / 0.111 | extracted core | met |
| logic_bench, failures (51 two-channel cases) | 0 | 0 | logic in Icarus | met |
| logic_unknown, outputs x or z after reset | 0 | 0 | logic in Icarus | met |
| flow_setup (ns), slow and fast, 5% derate | at least 0 | 9.48 | OpenROAD flow | met |
| flow_hold (ns) | at least 0 | 0.115 | OpenROAD flow | met |
| flow_violations, routing, antenna, max slew, capacitance and fanout | 0 | 0 | OpenROAD flow | met |

core: SIGNOFF PASS. converter: SIGNOFF PASS. The stretch row gain_drift,
which gates nothing, misses at slow and stands on the pending list with
the items that no row judges yet (the comparator's input-pair headroom, the
switched wire on the node, the comparator's delay and input capacitance
budgets). flow_setup reads 9.48 ns because the spike toggles are now timed
at 100 MHz, above the 78 MHz that an overload of 130 uA reaches.

After one calibration at 1 uA the error that a customer reads is the gain
at each current against the gain at 1 uA. In that run it is within 2.1%
from 30 nA to 3 uA at code 16 and within 1.9% at 30 nA and 3 uA at the
calibrated code, at every corner (datasheet, section 7.2). The model
agrees with the transistors within 0.46% at the calibrated code and within
0.43% at 30 nA and 3 uA there, where its leakage table and dead-time
equations carry the figure. The node's level just before the reset
releases at 30 nA differs from the 1 uA level that the model reads by at
most 0.61 mV (reset_agreement). In the run of commit 1eb1146, whose core
lacked one substrate tie and so had 1.2 aF less from node to vss, the
same row read 0.84 / -0.11 / -0.04 mV. A change of that size on the node
cannot move its level by 0.8 mV, which points to the simulation's time
steps rather than the circuit; that spread has not been traced. The model's block decks take the
converter's top-level wiring from `circuit/converter.spice`.

The monitor's two channels are calibrated together by the same logic: with
each channel on its own mismatch sample, the gain errors after calibration
are +0.34 and +0.42% at tt, +0.75 and +0.81% at slow and +0.16 and +0.33%
at fast, both done in 1.3203 ms, with no range flag raised. The rx rate at
1 uA moves by at most 0.0009% when tx goes from 30 nA to 3 uA with vdd fed
through 1 nH and 0.5 Ohm. Both channels draw 45.4 uA at tt with 1 uA in
each (40.1 and 51.2 uA at slow and fast in the run of commit f53ee41, where
the monitor bench still held the supply run at every corner; the row is
judged at tt). The calibration logic, with 119 flip-flops, draws 78.2 uW at
8 MHz during calibration (the flow's power report at the typical library),
and its clock is gated off after done.

The untrimmed rate holds on both views of the core. The drawn core, which
CI judges, reads 0.916 / 1.117 / 0.765 MHz at tt / slow / fast, and the
schematic core 0.995 / 1.224 / 0.825 MHz (`signoff sim
signoff/converter.toml rate --schematic --samples 0` on commit 43a66c3,
2026-12-24, the circuit of this run). A capacitor unit of 4.01 um in place
of 3.95 um centres the two, each about 2% inside its bound.

Six planted faults are caught in the same run: the reference path's
steering gates swapped (path_agreement_plain, the plain-corner twin of
path_agreement), the reset NAND's latch input on cmpb in the pulse
generator (reset_agreement, where the node before the release at 30 nA
falls far below its level in the 1 uA block deck that the model reads),
the reset T-switch hold's enable on cmp (node_leakage at fast),
a trim unit's bottom plate joined to the neighbouring bit in the layout
(LVS of the core), the search keeping a bit below 256 counts
(logic_bench), and a finished channel's kept count overwritten in the
other channel's sixth window (logic_bench).

That run of `.ci/run` took 28 minutes 27 seconds on 8 cores (reading
2.6 GHz) with nothing else on the machine, and 187 CPU-minutes
(`/usr/bin/time`: 11,135 s user and 77 s system). The converter's rows
took 23.6 minutes and its five planted faults 3.1 minutes after them; the
core's sign-off, the unit tests and the set-up took the rest. The rows'
runs add up to about 177 minutes of run time (from each run folder's deck
to its log, by file times). The longest single run was the monitor bench at fast
(8.4 minutes); the linearity bench took at most 7.6 minutes and the
start-up bench 6.7 minutes (both at slow). Earlier clean-clone runs took
22 minutes 6 seconds (commit 1eb1146) and 45 minutes 45 seconds (commit
9e8d220, on a host whose cores read 2.0 GHz). A clean-clone run of commit
57a6089 (2026-12-25), which after 12a6b86 changes documents and drops one
redundant test from `layout/latchup.py`, ended SIGNOFF PASS for both
configurations with every row's figure equal to the 12a6b86 run's (both
runs' values.csv compared), in 26 minutes 42 seconds and 178 CPU-minutes
(10,592 s user and 69 s system). Each circuit fault is aimed at a row
of a short bench at the plain corners, and the transistor benches rate the
fewest whole periods that settle (design failure 39).

The first two plots below were made by the datasheet's plot generator
(`bench/plot_datasheet.py`, as `make datasheet` runs it) from the CI run
above: spike rate against photocurrent at each corner with its deviation
from the line fitted over 30 nA to 3 uA, and the calibrated gain over the
mismatch samples. The node and spike at 1 uA (extracted core, tt) were made
by `make converter` on the tree of commit 1eb1146.

![Rate against current](doc/plots/rate_vs_current_corners.png)
![Calibrated gain](doc/plots/calibrated_gain.png)
![Node and spike](doc/plots/node_and_spike.png)

## 3. Use

The project needs `signoff` (the sign-off command installed on this machine),
ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, KLayout, Icarus Verilog,
OpenROAD-flow-scripts under `$FLOW_HOME`, GNU make and Python 3. Both
commands below do their own set-up (a Python virtual environment in
`build/venv` with pytest, numpy and matplotlib, and the core's GDS in
`build/layout`).

| Command | What it does |
|---|---|
| `make converter` | The main job: draws the core, then runs the rate, linearity and model benches side by side at typical on the extracted core (rate against input current, node and spike waveforms, written to `doc/plots/`), and prints the calibrated code and the gain error on the model at typical and where the plots went. It took 5.0 minutes on 8 cores on the tree of commit 1eb1146 (2026-12-24), with the Python environment already set up |
| `make test` | Unit tests of the bench measurement code, the open-item list, the core's layout and its substrate-tie reach (LU.b), then `signoff run` whole on `signoff/core.toml` and on `signoff/converter.toml` |
| `make datasheet RUN="..."` | The datasheet's plots and tables from the last `make test`, named by the run given |
| `make mismatch`, `make crossings`, `make jitter` | Longer block runs outside CI, recorded in `doc/mismatch.rst`, `doc/crossings.rst` and `doc/jitter.rst` |

`.ci/run` installs the system packages and calls `make test`. The last line
of the run is signoff's verdict on the converter. Only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on the
pending list, which the run prints before it.

## 4. Files

| Folder | Contents |
|---|---|
| `circuit/` | One hand-written SPICE subcircuit per block, the core (integrator and comparator), the converter channel and the monitor top with two channels |
| `layout/` | The klayout.db script that draws the core |
| `logic/` | Two-channel calibration logic in SystemVerilog, its self-checking bench and reset test |
| `model/` | Real-number SystemVerilog model of the converter, and the testbenches that calibrate one channel (model bench) and two channels (monitor calibration bench) |
| `flow/` | The script that takes the logic through the kit's stock OpenROAD flow |
| `bench/` | ngspice decks of the sign-off benches, block decks in `bench/blocks/`, the model bench and its decks in `bench/model/`, and the measurement, table and plot scripts |
| `signoff/` | Sign-off configurations, the locked limits copy and the pending list |
| `tests/` | Unit tests of the measurement code, and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review table, design failures, mismatch, crossing and jitter runs, plots |

The PNG files in `doc/plots/` are generated: the typical rate and waveform
plots by `bench/plot_converter.py` through `make converter`, the corner and
calibration plots by `bench/plot_datasheet.py` through `make datasheet`, the
layout picture by `layout/core.py` through `make layout`.
`doc/datasheet_table.rst`, `doc/trim_steps_table.rst`,
`doc/mismatch_table.rst`, `doc/crossings_table.rst` and
`doc/jitter_table.rst` are generated by `bench/datasheet_table.py`,
`bench/step_table.py` (both through `make datasheet`), `bench/mismatch.py`,
`bench/crossings.py` and `bench/jitter.py`.
