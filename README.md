# Self-calibrating photocurrent-to-frequency converter

This IP converts the monitor photodiode current of an optical-link transceiver
(30 nA to 3 uA) into spikes at 1.00 MHz per uA. It is built on IHP SG13G2 with
sg13_lv transistors, cap_cmim capacitors and rppd resistors, and runs from
1.08 to 1.32 V over -20 to 85 C. A 5-bit capacitor trim sets the gain; at
start-up the converter is meant to trim itself against a 1 uA reference.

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
done from spike counts in 256 us windows of the 8 MHz bench clock. Its
self-checking bench runs it against the first real-number model
(`model/converter_model.sv`), whose parameters are not yet taken from block
simulations.

## 2. Results

No layout is drawn yet. Rows that the table marks open stand in
`signoff/pending` with their reason.

The table below gives each row at the three corners (tt: 1.20 V, 25 C;
slow: ss, 1.08 V, -20 C; fast: ff, 1.32 V, 85 C). All figures are from the
schematic, from `signoff run signoff/converter.toml` run on 2026-12-22 on
the sources of this commit.

| Row | Limit | tt | slow | fast | Status |
|---|---|---|---|---|---|
| rate_mid_typical (MHz) | 0.85 to 1.15 | 0.984 | | | met |
| rate_mid (MHz) | 0.75 to 1.25 | 0.984 | 1.209 | 0.816 | met |
| supply_current (uA) | at most 50 | 21.96 | | | met |
| startup (us), step / 20 us / 200 us ramp | at most 5 | 1.02 / 0.64 / 0.69 | 0.84 / 0.36 / 0.65 | 1.22 / 0.93 / 0.22 | met |
| linearity (%), 30 nA to 3 uA | at most 4 (extracted) | 1.68 | 2.01 | 1.52 | met on the schematic; extracted core not drawn yet |
| linearity_6u (%), stretch | at most 5 (extracted) | 3.18 | 3.84 | 2.88 | met on the schematic; extracted core not drawn yet |
| path_agreement (%), own row | -0.2 to 0.2 | 0.168 | 0.301 | 0.038 | open at slow |
| lit_calibration (%), own row | -0.1 to 0.1 | 0.0001 | -0.005 | -0.0003 | met |
| node_leakage (nA), own row, at vdd/4, vdd/2, 0.97 vdd | -1 to 1 | -0.01 / 0.01 / 0.08 | 0.01 / 0.01 / 0.01 | -1.14 / 0.03 / 3.05 | open at fast |
| calibrated_gain, calibrated_code, calibration_time, model_agreement, trimmed_gain, gain_drift | as locked | | | | open: model not built |
| logic_bench, logic_unknown, flow_setup, flow_hold, flow_violations | as locked | | | | open: logic not built |

The own rows come from the plan's budgets and the second review (steering
bench, leakage bench).

The plots below were made by `make converter` (schematic, tt): spike rate
against photocurrent with its deviation from the line fitted over 30 nA to
3 uA, and the node and spike at 1 uA.

![Rate against current](doc/plots/rate_vs_current.png)
![Node and spike](doc/plots/node_and_spike.png)

## 3. Use

The project needs `signoff` (the sign-off command installed on this machine),
ngspice with the IHP SG13G2 kit under `$PDK_ROOT`, GNU make and Python 3.
Both commands below do their own set-up (a Python virtual environment in
`build/venv` with pytest, numpy and matplotlib).

| Command | What it does |
|---|---|
| `make converter` | The main job: the converter at typical, rate against input current and node and spike waveforms, written to `doc/plots/` |
| `make test` | Unit tests of the bench measurement code, the open-item list, then `signoff run signoff/converter.toml` whole |

`.ci/run` installs the system packages and calls `make test`. The last line
of the run is signoff's verdict. Only `SIGNOFF PASS` is signed off.
`SIGNOFF OPEN` means that everything that failed is on the pending list,
which the run prints before it.

## 4. Files

| Folder | Contents |
|---|---|
| `circuit/` | One hand-written SPICE subcircuit per block, and the converter top level |
| `bench/` | ngspice decks of the sign-off benches, block decks in `bench/blocks/`, and the measurement and plot scripts |
| `signoff/` | Sign-off configuration, the locked limits copy and the pending list |
| `tests/` | Unit tests of the measurement code |
| `doc/` | Design review table, design failures, plots |

The PNG files in `doc/plots/` are generated by `bench/plot_converter.py`
through `make converter`.
