# Self-calibrating photocurrent-to-frequency converter

This IP converts the monitor photodiode current of an optical-link transceiver
(30 nA to 3 uA) into spikes at 1.00 MHz per uA. It is built on IHP SG13G2 with
sg13_lv transistors, cap_cmim capacitors and rppd resistors, and runs from
1.08 to 1.32 V over -20 to 85 C. A 5-bit capacitor trim sets the gain, and at
start-up the converter trims itself against a 1 uA reference. The datasheet
is `doc/datasheet.rst`.

The photocurrent discharges an integrating node that was reset to vdd. When
the node falls to vdd/4 a two-stage comparator fires, the pulse generator
closes the PMOS reset switch and the same pulse leaves as the spike, so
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
                       | PMOS reset       |                 ^ vth                     |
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
(`layout/core.py`, 63.9 by 89.1 um), which is DRC clean and matches its
schematic. Every converter bench simulates that core from its extraction
(capacitance only), while the bias mirror, divider and pulse generator are
simulated from their schematics. signoff therefore labels the converter's
rows "on the schematic", although the core in them is extracted.

![Core layout](doc/plots/core_layout.png)

The table below gives every row at the three corners (tt: 1.20 V, 25 C;
slow: ss, 1.08 V, -20 C; fast: ff, 1.32 V, 85 C), following the datasheet's
electrical characteristics (`doc/datasheet.rst`, section 7). All figures
come from `.ci/run` (`make test`) on a clean clone of commit 2b002a1
(2026-12-23). Rows marked open stand in `signoff/pending` with their reason.

| Row | Limit | tt / slow / fast | Source | Status |
|---|---|---|---|---|
| rate_mid_typical (MHz) | 0.85 to 1.15, tt | 0.951 | transistors | met |
| rate_mid (MHz) | 0.75 to 1.25 | 0.951 / 1.159 / 0.793 | transistors | met |
| supply_current (uA) | at most 50, tt | 22.12 | transistors | met |
| linearity (%), 30 nA to 3 uA | at most 4 | 2.02 / 2.38 / 1.83 | transistors | met |
| linearity_6u (%), stretch | at most 5 | 3.70 / 4.40 / 3.35 | transistors | met |
| startup (us), worst of step, 20 us and 200 us ramps | at most 5 | 1.13 / 0.97 / 1.31 | transistors | met |
| pin_stability (deg), least of both pins at 30 nA, 1 uA, 6 uA | at least 45 | 55.1 / 52.6 / 58.0 | transistors | met |
| calibrated_gain (%), 20 samples | -3 to 3 | -0.91 to 0.29 / -0.65 to 0.95 / -1.03 to 1.33 | model with logic | met |
| calibrated_code, 20 samples | 1 to 30 | 13 / 23 to 24 / 5 to 6 | model with logic | met |
| calibration_time (ms) | at most 2 | 1.320 / 1.320 / 1.320 | model with logic | met |
| model_agreement (%), code 16 | -2 to 2 | 0.078 / 0.043 / 0.103 | model against transistors | met |
| trimmed_gain (%), calibrated code | -3 to 3 | -0.48 / 0.14 / 0.95 | transistors | met |
| gain_drift (%), stretch | at most 1 | 0.39 / 2.88 / 0.11 | model | unmet at slow, listed |
| path_agreement (%), own row, 5 samples | -0.2 to 0.2 | -0.029 to 0.015 / -0.051 to -0.006 / -0.019 to 0.016 | transistors | met |
| reference_compliance (%), own row, 5 samples | -0.3 to 0.3 | -0.106 to -0.091 / -0.153 to -0.134 / -0.073 to -0.059 | transistors | met |
| lit_calibration (%), own row | -0.1 to 0.1 | -0.0001 / -0.0001 / -0.0001 | transistors | met |
| node_leakage (nA), own row, node at vdd/4, vdd/2, 0.97 vdd | -1 to 1 | -0.03 to 0.03 / 0.01 / -2.46 to -0.70 | transistors | open at fast after three attempts (design failure 7) |
| trim_low_ratio, C(0)/C(16), core alone | at most 0.70 | 0.650 / 0.653 / 0.647 | extracted core | met |
| trim_high_ratio, C(31)/C(16), core alone | at least 1.30 | 1.329 / 1.327 / 1.332 | extracted core | met |
| logic_bench, failures | 0 | 0 | logic in Icarus | met |
| logic_unknown, outputs x or z after reset | 0 | 0 | logic in Icarus | met |
| flow_setup (ns), slow and fast, 5% derate | at least 0 | 98.92 | OpenROAD flow | met |
| flow_hold (ns) | at least 0 | 0.118 | OpenROAD flow | met |
| flow_violations, routing and antenna | 0 | 0 | OpenROAD flow | met |

The model rows come from the model bench, whose block decks characterise
the extracted core at each corner and mismatch sample. The model agrees
with the transistors within 0.11% at code 16 and within 0.29% at the
calibrated code. The specification states the untrimmed rate on the
schematic. There the core lacks about 90 fF of wiring on the node and reads
1.032 / 1.268 / 0.854 MHz (`signoff sim signoff/converter.toml rate
--schematic --samples 0` on commit caac504), above 1.25 MHz at slow. The
drawn core is the product and CI judges it.

Four planted faults are caught in the same run: the reference path's
steering gates swapped (path_agreement reads -100%), trim bits 3 and 4
swapped at the top level (model_agreement), a trim unit's bottom plate
joined to the neighbouring bit in the layout (LVS of the core), and the
search keeping a bit below 256 counts (logic_bench).

That run of `.ci/run` took 23 minutes 27 seconds on 8 cores, with two other
ngspice runs sharing the machine for its first 9 minutes. The converter's
rows took 15 minutes and its three planted faults 8. A second clean-clone run,
on commit 4ef6322 (documents changed only), gave the same figures and took
21 minutes 25 seconds with no other load. A third, on commit 79ad580 (pin
levels checked in the steering and lit benches, the model's code tidied),
gave the same figures again and took 20 minutes 58 seconds.

The first two plots below were made by `make datasheet` from the CI run
above: spike rate against photocurrent at each corner with its deviation
from the line fitted over 30 nA to 3 uA, and the calibrated gain over the
mismatch samples. The node and spike at 1 uA (extracted core, tt) were made
by `make converter` on commit f156add, whose circuits are those of the run
above.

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
