# Self-calibrating photocurrent-to-frequency converter

This IP converts the monitor photodiode current of an optical-link transceiver
(30 nA to 3 uA) into spikes at 1.00 MHz per uA. It is built on IHP SG13G2 with
sg13_lv transistors, cap_cmim capacitors and rppd resistors, and runs from
1.08 to 1.32 V over -20 to 85 C. A 5-bit capacitor trim sets the gain, and at
start-up the converter trims itself against a 1 uA reference. The datasheet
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

The calibration logic (`logic/calibration.sv`) drives cal, trim4..trim0 and
done from spike counts in 256 us windows of the 8 MHz bench clock, with a
successive approximation over the five bits. The real-number model
(`model/converter_model.sv`) computes each period from the node capacitance
per trim bit, the start level and threshold, the node current against node
voltage for each steering path, the comparator's trip delay against current
and the reset time. The model bench (`bench/model.py`) takes these figures
from block simulations of the extracted core at the run's corner and
mismatch sample, then runs the calibration on the model with the logic in
Icarus.

## 2. Results

The integrator and the comparator are drawn as one core cell
(`layout/core.py`, 161.7 by 88.0 um), which is DRC clean and matches its
schematic. Every converter bench simulates that core from its extraction
(capacitance only), while the bias mirror, divider and pulse generator are
simulated from their schematics. signoff therefore labels the converter's
rows "on the schematic", although the core in them is extracted.

![Core layout](doc/plots/core_layout.png)

The table below gives every row at the three corners (tt: 1.20 V, 25 C;
slow: ss, 1.08 V, -20 C; fast: ff, 1.32 V, 85 C), following the datasheet's
electrical characteristics (`doc/datasheet.rst`, section 7). All figures
come from `.ci/run` (`make test`) on a clean clone of commit 65f1ce6
(2026-12-23) with an empty HOME. Rows marked open stand in
`signoff/pending` with their reason.

| Row | Limit | tt / slow / fast | Source | Status |
|---|---|---|---|---|
| rate_mid_typical (MHz) | 0.85 to 1.15, tt | 0.938 | transistors | met |
| rate_mid (MHz) | 0.75 to 1.25 | 0.938 / 1.144 / 0.783 | transistors | met |
| supply_current (uA) | at most 50, tt | 26.83 | transistors | met |
| linearity (%), 30 nA to 3 uA | at most 4 | 1.40 / 1.69 / 1.30 | transistors | met |
| linearity_6u (%), stretch | at most 5 | 2.62 / 3.14 / 2.41 | transistors | met |
| startup (us), worst of step, 20 us and 200 us ramps | at most 5 | 1.14 / 0.98 / 1.32 | transistors | met |
| pin_stability (deg), least of both pins at 30 nA, 1 uA, 6 uA | at least 45 | 55.1 / 52.6 / 58.0 | transistors, bias mirror schematic | met |
| calibrated_gain (%), 20 samples | -3 to 3 | -0.43 to 0.79 / -0.06 to 0.93 / -1.05 to 1.74 | model with logic | met |
| calibrated_code, 20 samples | 1 to 30 | 12 / 21 to 23 / 4 to 5 | model with logic | met |
| calibration_time (ms) | at most 2 | 1.320 / 1.320 / 1.320 | model with logic | met |
| model_agreement (%), code 16 | -2 to 2 | 0.055 / 0.028 / 0.085 | model against transistors | met |
| trimmed_gain (%), calibrated code | -3 to 3 | 0.29 / 0.60 / -0.83 | transistors | met |
| gain_drift (%), stretch | at most 1 | 0.05 / 1.57 / 0.11 | model | unmet at slow, listed |
| path_agreement (%), own row, 5 samples | -0.2 to 0.2 | -0.038 to 0.032 / -0.065 to 0.010 / -0.027 to 0.034 | transistors | met |
| reference_compliance (%), own row, 5 samples | -0.3 to 0.3 | -0.083 to -0.057 / -0.126 to -0.098 / -0.053 to -0.030 | transistors | met |
| lit_calibration (%), own row | -0.1 to 0.1 | 0.0000 / 0.0003 / 0.0000 | transistors | met |
| node_leakage (nA), own row, node at vdd/4, vdd/2, 0.97 vdd | -1 to 1 | 0.003 to 0.026 / 0.007 to 0.010 / -0.27 to 0.07 | transistors | met |
| dead_time (ns), own row, 1 uA, code 16 | at most 12 | 9.72 / 8.02 / 12.43 | transistors | open at fast after three attempts (design failure 31) |
| range_error (%), own row, code 16 | at most 2.5 | 1.84 / 2.22 / 1.69 | transistors | met |
| range_error_calibrated (%), own row | at most 2.5 | 1.95 / 1.97 / 2.07 | transistors at the calibrated code | met |
| model_agreement_calibrated (%), own row | -1 to 1 | -0.014 / 0.114 / 0.039 | model against transistors | met |
| model_range_agreement (%), own row, 30 nA and 3 uA | -1 to 1 | -0.023 / -0.396 / -0.156 | model against transistors | met |
| trim_low_ratio, C(0)/C(16), core alone | at most 0.70 | 0.660 / 0.664 / 0.656 | extracted core | met |
| trim_high_ratio, C(31)/C(16), core alone | at least 1.30 | 1.306 / 1.301 / 1.310 | extracted core | met |
| logic_bench, failures | 0 | 0 | logic in Icarus | met |
| logic_unknown, outputs x or z after reset | 0 | 0 | logic in Icarus | met |
| flow_setup (ns), slow and fast, 5% derate | at least 0 | 98.93 | OpenROAD flow | met |
| flow_hold (ns) | at least 0 | 0.121 | OpenROAD flow | met |
| flow_violations, routing, antenna, max slew, capacitance and fanout | 0 | 0 | OpenROAD flow | met |

core: SIGNOFF PASS. converter: SIGNOFF OPEN, with only dead_time at fast
failing, which stands on the pending list.

After one calibration at 1 uA the error that a customer reads is the gain
at each current against the gain at 1 uA. In that run it is within 2.3%
from 30 nA to 3 uA at code 16 and within 2.1% at 30 nA and 3 uA at the
calibrated code, at every corner (datasheet, section 7.2). The model
agrees with the transistors within 0.12% at the calibrated code and within
0.40% at 30 nA and 3 uA there, where its leakage table and dead-time
equations carry the figure. The model's block decks take the converter's
top-level wiring from `circuit/converter.spice`.

The specification states the untrimmed rate on the schematic. On the
schematic core the untrimmed rate reads 1.026 / 1.262 / 0.851 MHz
(`signoff sim signoff/converter.toml rate --schematic --samples 0` on
commit 65f1ce6), 1% above 1.25 MHz at slow. The drawn core, which CI
judges, reads 0.938 / 1.144 / 0.783 MHz. The case stands on the pending
list (rate_mid_schematic): one more fixed unit would centre both but takes
trim_high_ratio below 1.30 at slow.

Five planted faults are caught in the same run: the reference path's
steering gates swapped (path_agreement), the reset NAND's latch input on
cmpb in the pulse generator (model_range_agreement, because the model is
characterised at 1 uA), the reset T-switch hold's enable on cmp
(node_leakage at fast), a trim unit's bottom plate joined to the
neighbouring bit in the layout (LVS of the core), and the search keeping a
bit below 256 counts (logic_bench).

That run of `.ci/run` took 30 minutes 57 seconds on 8 cores, 57 seconds
over the 30-minute aim, with other ngspice runs sharing the machine for
its first 6 minutes. The converter's rows took 19.6 minutes and its four
planted faults 10.9.

The first two plots below were made by `make datasheet` from the CI run
above: spike rate against photocurrent at each corner with its deviation
from the line fitted over 30 nA to 3 uA, and the calibrated gain over the
mismatch samples. The node and spike at 1 uA (extracted core, tt) were made
by `make converter` on the same commit.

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
| `make converter` | The main job: draws the core, then runs the converter at typical on the extracted core (rate against input current, node and spike waveforms, written to `doc/plots/`) and the calibration on the model at typical, whose code and gain error it prints |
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
| `circuit/` | One hand-written SPICE subcircuit per block, the core (integrator and comparator) and the converter top level |
| `layout/` | The klayout.db script that draws the core |
| `logic/` | Calibration logic in SystemVerilog, its self-checking bench and reset test |
| `model/` | Real-number SystemVerilog model of the converter |
| `flow/` | The script that takes the logic through the kit's stock OpenROAD flow |
| `bench/` | ngspice decks of the sign-off benches, block decks in `bench/blocks/`, the model bench and its decks in `bench/model/`, and the measurement, table and plot scripts |
| `signoff/` | Sign-off configurations, the locked limits copy and the pending list |
| `tests/` | Unit tests of the measurement code, and the planted faults in `tests/faults/` |
| `doc/` | Datasheet, design review table, design failures, mismatch, crossing and jitter runs, plots |

The PNG files in `doc/plots/` are generated: the typical rate and waveform
plots by `bench/plot_converter.py` through `make converter`, the corner and
calibration plots by `bench/plot_datasheet.py` through `make datasheet`, the
layout picture by `layout/core.py` through `make layout`.
`doc/datasheet_table.rst`, `doc/mismatch_table.rst`,
`doc/crossings_table.rst` and `doc/jitter_table.rst` are generated by
`bench/datasheet_table.py`, `bench/mismatch.py`, `bench/crossings.py` and
`bench/jitter.py`.
