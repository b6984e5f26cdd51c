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
near 0.16 vdd (0.17 to 0.21 V), where a reference sink returned to vss is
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

The table below gives each transistor row at the three corners (tt: 1.20 V,
25 C; slow: ss, 1.08 V, -20 C; fast: ff, 1.32 V, 85 C). The schematic figures
come from `signoff sim signoff/converter.toml BENCH --schematic --samples 0`
on the circuits of commit caac504 (2026-12-23), where the core has none of
its wiring. The extracted figures come from `.ci/run` (`make test`) on a
clean clone of commit caac504 (2026-12-23). Rows marked open stand in
`signoff/pending` with their reason.

| Row | Limit | Schematic, tt / slow / fast | Extracted core, tt / slow / fast | Status |
|---|---|---|---|---|
| rate_mid_typical (MHz) | 0.85 to 1.15, tt | 1.032 | 0.951 | met |
| rate_mid (MHz) | 0.75 to 1.25 | 1.032 / 1.268 / 0.854 | 0.951 / 1.159 / 0.793 | met on the extracted core, which CI judges; the schematic lacks the core's wiring, about 90 fF on the node, and reads 1.268 at slow |
| supply_current (uA) | at most 50, tt | 22.10 | 22.12 | met |
| linearity (%), 30 nA to 3 uA | at most 4 | 1.67 / 2.02 / 1.50 | 2.02 / 2.38 / 1.83 | met |
| linearity_6u (%), stretch | at most 5 | 3.16 / 3.85 / 2.83 | 3.70 / 4.40 / 3.35 | met |
| startup (us), worst of step, 20 us and 200 us ramps | at most 5 | 1.05 / 0.89 / 1.22 | 1.13 / 0.97 / 1.31 | met |
| pin_stability (deg), least of both pins at 30 nA, 1 uA, 6 uA | at least 45 | 55.1 / 52.6 / 58.0 | 55.1 / 52.6 / 58.0 | met |
| path_agreement (%), own row | -0.2 to 0.2 | -0.035 / -0.058 / -0.027 | -0.029 to 0.014 / -0.051 to -0.006 / -0.020 to 0.016 (5 samples each) | met |
| reference_compliance (%), own row | -0.3 to 0.3 | -0.079 / -0.122 / -0.049 | -0.106 to -0.091 / -0.153 to -0.134 / -0.073 to -0.059 (5 samples each) | met |
| lit_calibration (%), own row | -0.1 to 0.1 | 0.0000 / -0.0004 / 0.0000 | 0.0000 / -0.0001 / 0.0000 | met |
| node_leakage (nA), own row, node at vdd/4, vdd/2, 0.97 vdd | -1 to 1 | -0.03 to 0.04 / 0.01 / -2.48 to -0.67 | -0.03 to 0.03 / 0.01 / -2.46 to -0.70 | open at fast after three attempts (design failure 7) |

The core's own rows are judged on its extraction alone
(`signoff run signoff/core.toml`, same CI run).

| Row | Limit | tt / slow / fast | Status |
|---|---|---|---|
| trim_low_ratio, C(0)/C(16) | at most 0.70 | 0.650 / 0.653 / 0.647 | met |
| trim_high_ratio, C(31)/C(16) | at least 1.30 | 1.329 / 1.327 / 1.332 | met |

The logic rows come from the same CI run. The logic bench runs once, and the
flow times its own slow and fast corners with a 5% derate.

| Row | Limit | Figure | Status |
|---|---|---|---|
| logic_bench, failures | 0 | 0 | met |
| logic_unknown, outputs x or z after reset | 0 | 0 | met |
| flow_setup (ns) | at least 0 | 98.92 | met |
| flow_hold (ns) | at least 0 | 0.118 | met |
| flow_violations, routing and antenna | 0 | 0 | met |
| calibrated_gain, calibrated_code, calibration_time, model_agreement, trimmed_gain, gain_drift | as locked | | open: the model bench is not built |

Three planted faults are caught in the same run: the reference path's
steering gates swapped (path_agreement reads -100%), a trim unit's bottom
plate joined to the neighbouring bit in the layout (LVS of the core), and the
search keeping a bit below 256 counts (logic_bench). The fault that must move
a model figure waits for the model bench.

A second clean-clone run of `.ci/run`, on commit f156add (documents and plots
changed only), gave the same figures and took 17 minutes 57 seconds on
8 cores with no other load. The plots below were made by `make converter` (extracted
core, tt): spike rate against photocurrent with its deviation from the line
fitted over 30 nA to 3 uA, and the node and spike at 1 uA.

![Rate against current](doc/plots/rate_vs_current.png)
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
| `make converter` | The main job: draws the core, then runs the converter at typical on the extracted core, rate against input current and node and spike waveforms, written to `doc/plots/` |
| `make test` | Unit tests of the bench measurement code, the open-item list, the core's layout, then `signoff run` whole on `signoff/core.toml` and on `signoff/converter.toml` |
| `make mismatch`, `make crossings` | Longer block runs outside CI, recorded in `doc/mismatch.rst` and `doc/crossings.rst` |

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
| `bench/` | ngspice decks of the sign-off benches, block decks in `bench/blocks/`, and the measurement, table and plot scripts |
| `signoff/` | Sign-off configurations, the locked limits copy and the pending list |
| `tests/` | Unit tests of the measurement code, and the planted faults in `tests/faults/` |
| `doc/` | Design review table, design failures, mismatch and crossing runs, plots |

The PNG files in `doc/plots/` are generated: the rate and waveform plots by
`bench/plot_converter.py` through `make converter`, the layout picture by
`layout/core.py` through `make layout`. `doc/mismatch_table.rst` and
`doc/crossings_table.rst` are generated by `bench/mismatch.py` and
`bench/crossings.py`.
