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
(`layout/core.py`, 85.32 by 71.35 um), which is DRC clean and matches its
schematic. Each trim bit has its own switch cluster at its units in a band
across the capacitor array, and the node reaches the reset switch, the hold
and the comparator on 12.6 um of wire over a vss shield. Every converter bench simulates that core from its extraction
(capacitance only), while the bias mirror, divider and pulse generator are
simulated from their schematics. signoff therefore labels the converter's
rows "on the schematic", although the core in them is extracted.

![Core layout](doc/plots/core_layout.png)

The table below gives every row at the three corners (tt: 1.20 V, 25 C;
slow: ss, 1.08 V, -20 C; fast: ff, 1.32 V, 85 C), following the datasheet's
electrical characteristics (`doc/datasheet.rst`, section 7). All figures
come from `.ci/run` (`make test`) on a clean clone of commit 8cc2222
(2026-12-23) with an empty HOME. Rows marked open stand in
`signoff/pending` with their reason.

| Row | Limit | tt / slow / fast | Source | Status |
|---|---|---|---|---|
| rate_mid_typical (MHz) | 0.85 to 1.15, tt | 0.935 | transistors | met |
| rate_mid (MHz) | 0.75 to 1.25 | 0.935 / 1.141 / 0.781 | transistors | met |
| supply_current (uA), one channel | at most 50, tt | 22.78 | transistors | met |
| linearity (%), 30 nA to 3 uA | at most 4 | 1.40 / 1.64 / 1.33 | transistors | met |
| linearity_6u (%), stretch | at most 5 | 2.43 / 2.94 / 2.24 | transistors | met |
| startup (us), worst of step, 20 us and 200 us ramps | at most 5 | 1.15 / 0.98 / 1.33 | transistors | met |
| pin_stability (deg), least of both pins at 30 nA, 1 uA, 6 uA | at least 45 | 55.1 / 52.6 / 58.0 | transistors, bias mirror schematic | met |
| calibrated_gain (%), 20 samples | -3 to 3 | -0.46 to 0.63 / -0.23 to 0.90 / -1.49 to -0.46 | model with logic | met |
| calibrated_code, 20 samples | 1 to 30 | 12 / 21 to 23 / 5 | model with logic | met |
| calibration_time (ms) | at most 2 | 1.320 / 1.320 / 1.320 | model with logic | met |
| model_agreement (%), code 16 | -2 to 2 | 0.362 / 0.295 / 0.401 | model against transistors | met |
| trimmed_gain (%), calibrated code | -3 to 3 | -0.01 / 0.34 / -1.16 | transistors | met |
| gain_drift (%), stretch | at most 1 | 0.05 / 1.58 / 0.12 | model | unmet at slow, listed |
| path_agreement (%), own row, 5 samples | -0.2 to 0.2 | -0.046 to 0.038 / -0.080 to 0.013 / -0.030 to 0.044 | transistors | met |
| reference_compliance (%), own row, 5 samples | -0.3 to 0.3 | -0.101 to -0.059 / -0.146 to -0.100 / -0.068 to -0.033 | transistors | met |
| lit_calibration (%), own row | -0.1 to 0.1 | -0.0000 / 0.0003 / -0.0000 | transistors | met |
| node_leakage (nA), own row, node at vdd/4, vdd/2, 0.97 vdd | -1 to 1 | 0.003 to 0.026 / 0.006 to 0.011 / -0.27 to 0.07 | transistors | met |
| dead_time (ns), own row, 1 uA, code 16 | at most 12 | 9.66 / 7.96 / 12.39 | transistors | open at fast after three attempts (design failure 31) |
| range_error (%), own row, code 16 | at most 2.5 | 1.78 / 2.10 / 1.66 | transistors | met |
| range_error_calibrated (%), own row | at most 2.5 | 1.86 / 1.89 / 1.95 | transistors at the calibrated code | met |
| model_agreement_calibrated (%), own row | -1 to 1 | 0.301 / 0.357 / 0.388 | model against transistors | met |
| model_range_agreement (%), own row, 30 nA and 3 uA | -1 to 1 | 0.251 / -0.268 / 0.367 | model against transistors | met |
| crosstalk (%), own row, rx at 1 uA, tx 30 nA to 3 uA | -0.1 to 0.1 | 0.0009 / 0.0018 / 0.0017 | transistors, two channels | met |
| monitor_supply (uA), own row, both channels at 1 uA | at most 50, tt | 45.58 (40.27 / 51.30 at slow / fast, not judged) | transistors, two channels | met |
| monitor_calibration_tx (%), own row | -3 to 3 | -0.00 / -0.09 / -1.11 | model with two-channel logic | met |
| monitor_calibration_rx (%), own row | -3 to 3 | 0.32 / 0.92 / -0.77 | model with two-channel logic | met |
| monitor_calibration_time (ms), own row | at most 2 | 1.320 / 1.320 / 1.320 | model with two-channel logic | met |
| monitor_range_flags, own row, two good channels | 0 | 0 / 0 / 0 | model with two-channel logic | met |
| trim_low_ratio, C(0)/C(16), core alone | at most 0.70 | 0.660 / 0.664 / 0.656 | extracted core | met |
| trim_high_ratio, C(31)/C(16), core alone | at least 1.30 | 1.306 / 1.301 / 1.310 | extracted core | met |
| logic_bench, failures (51 two-channel cases) | 0 | 0 | logic in Icarus | met |
| logic_unknown, outputs x or z after reset | 0 | 0 | logic in Icarus | met |
| flow_setup (ns), slow and fast, 5% derate | at least 0 | 98.24 | OpenROAD flow | met |
| flow_hold (ns) | at least 0 | 0.122 | OpenROAD flow | met |
| flow_violations, routing, antenna, max slew, capacitance and fanout | 0 | 0 | OpenROAD flow | met |

core: SIGNOFF PASS. converter: SIGNOFF OPEN, with only dead_time at fast
failing, which stands on the pending list.

After one calibration at 1 uA the error that a customer reads is the gain
at each current against the gain at 1 uA. In that run it is within 2.1%
from 30 nA to 3 uA at code 16 and within 2.0% at 30 nA and 3 uA at the
calibrated code, at every corner (datasheet, section 7.2). The model
agrees with the transistors within 0.39% at the calibrated code and within
0.37% at 30 nA and 3 uA there, where its leakage table and dead-time
equations carry the figure. Before the threshold divider was lowered to
1 uA (CI run of commit 65f1ce6) the agreement at the calibrated code was
within 0.12% (design failure 37). The model's block decks take the
converter's top-level wiring from `circuit/converter.spice`.

The monitor's two channels are calibrated together by the same logic: with
each channel on its own mismatch sample, the gain errors after calibration
are -0.00 and +0.32% at tt, -0.09 and +0.92% at slow and -1.11 and -0.77%
at fast, both done in 1.3203 ms, with no range flag raised. The rx rate at
1 uA moves by at most 0.0018% when tx goes from 30 nA to 3 uA with vdd fed
through 1 nH and 0.5 Ohm. Both channels draw 45.6 uA at tt with 1 uA in
each, for which the threshold divider was lowered from 4 to 1 uA and the
supply row of one channel now reads 22.8 uA. The rate bench also stopped
counting the bench reference's 1 uA setting current in that row. The
calibration logic, with 119 flip-flops, draws 78.2 uW at 8 MHz during
calibration (the flow's power report at the typical library), and its
clock is gated off after done.

The specification states the untrimmed rate on the schematic. On the
schematic core the untrimmed rate reads 1.026 / 1.262 / 0.851 MHz
(`signoff sim signoff/converter.toml rate --schematic --samples 0` on
commit 65f1ce6, before the divider change, not rerun since), 1% above
1.25 MHz at slow. The drawn core, which CI judges, reads 0.935 / 1.141 /
0.781 MHz. The case stands on the pending list (rate_mid_schematic): one
more fixed unit would centre both but takes trim_high_ratio below 1.30 at
slow.

Six planted faults are caught in the same run: the reference path's
steering gates swapped (path_agreement_plain, the plain-corner twin of
path_agreement), the reset NAND's latch input on cmpb in the pulse
generator (reset_agreement, where the node before the release at 30 nA
falls far below its level in the 1 uA block deck that the model reads),
the reset T-switch hold's enable on cmp (node_leakage at fast), a trim unit's bottom plate joined to the
neighbouring bit in the layout (LVS of the core), the search keeping a bit
below 256 counts (logic_bench), and a finished channel's kept count
overwritten in the other channel's sixth window (logic_bench).

That run of `.ci/run` took 49 minutes 41 seconds on 8 cores with nothing
else on the machine, against the 30-minute aim, and 242 CPU-minutes
(`/usr/bin/time`: 14,455 s user and 85 s system). The converter's rows took
27.7 minutes and its five planted faults 21.5 minutes, which run after the
rows. The longest single run was the start-up bench at slow (about
12.4 minutes, its three ramps in one deck). In the fault phase the
reference-path fault alone took 21.4 minutes, because it reruns the 15
sampled steering runs, and the model fault 8.6 minutes. The monitor
bench adds about 6 minutes per corner and the monitor calibration bench
about 2.4 CPU-minutes per corner. CI is therefore 20 minutes over its aim,
and the faults aimed at sampled or whole-bench rows are the first to
shorten.

The first two plots below were made by `make datasheet` from the CI run
above: spike rate against photocurrent at each corner with its deviation
from the line fitted over 30 nA to 3 uA, and the calibrated gain over the
mismatch samples. The node and spike at 1 uA (extracted core, tt) were made
by `make converter` on commit 65f1ce6, before the divider change.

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
| `make converter` | The main job: draws the core, then runs the rate, linearity and model benches side by side at typical on the extracted core (rate against input current, node and spike waveforms, written to `doc/plots/`), and prints the calibrated code and the gain error on the model at typical and where the plots went. It took 4.6 minutes on 8 cores for commit b877df2 (2026-12-23), with the Python environment already set up |
| `make test` | Unit tests of the bench measurement code, the open-item list, the core's layout, then `signoff run` whole on `signoff/core.toml` and on `signoff/converter.toml` |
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
