# ==============================================================================
# jitter.py   Spike period jitter estimate from the .noise benches
# ==============================================================================
"""Combines the jitter block benches' figures into the period jitter and writes a table.

    python3 bench/jitter.py OUT.rst RUN_NAME FOLDER

FOLDER holds BENCH/CORNER.log for the benches jitter_path, jitter_comparator
and jitter_reset at the corners tt, slow and fast.
"""
import math
import os
import sys

from measure import MeasureError
from mismatch import read_figures

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

CORNERS = ("tt", "slow", "fast")
CURRENTS = (("30n", 30e-9), ("1u", 1e-6), ("3u", 3e-6))
SHOWN = {"30n": "30 nA", "1u": "1 uA", "3u": "3 uA"}


# ------------------------------------------------------------------------------
# Jitter of one period
# ------------------------------------------------------------------------------

def period_jitter(current, window, path_density, core_density, cap_trip, cap_top, comparator_noise,
                  reset_noise):
    """Sigma of the period in seconds, per source, from SI inputs.

    current in A, window (the ramp time) in s, path_density and core_density
    one-sided in A/sqrt(Hz), capacitances in F, comparator_noise and
    reset_noise in V rms.
    """
    for name, value in (("current", current), ("window", window), ("cap_trip", cap_trip),
                        ("cap_top", cap_top)):
        if not value > 0:
            raise MeasureError(f"{name} must be positive, not {value}")
    for name, value in (("path_density", path_density), ("core_density", core_density),
                        ("comparator_noise", comparator_noise), ("reset_noise", reset_noise)):
        if not value >= 0:
            raise MeasureError(f"{name} must not be negative, not {value}")

    path = math.sqrt(path_density ** 2 * window / 2) / current
    core = math.sqrt(core_density ** 2 * window / 2) / current
    comparator = comparator_noise * cap_trip / current
    reset = reset_noise * cap_top / current
    circuit = math.sqrt(path ** 2 + core ** 2 + comparator ** 2 + reset ** 2)
    shot = math.sqrt(2 * CHARGE * current * window / 2) / current
    return {"path": path, "core": core, "comparator": comparator, "reset": reset, "circuit": circuit,
            "shot": shot, "total": math.hypot(circuit, shot)}


def kt_over_c(temp_c, cap):
    """Reset noise of a capacitance in V rms."""
    return math.sqrt(BOLTZMANN * (temp_c + 273.15) / cap)


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------

def read_log(path, names):
    try:
        text = open(path).read()
    except OSError as error:
        raise MeasureError(f"{path}: {error.strerror}") from None
    for line in text.splitlines():
        if line.lstrip().lower().startswith("error") or "simulation(s) aborted" in line:
            raise MeasureError(f"{path}: {line.strip()}")
    try:
        return read_figures(text, names)
    except MeasureError as error:
        raise MeasureError(f"{path}: {error}") from None


def corner_rows(folder, corner):
    """One row per current with the inputs and the jitter of one corner."""
    path_names = ["node_cap_trip_ff", "node_cap_top_ff"]
    path_names += [f"path_{label}_{kind}" for label, _ in CURRENTS for kind in ("window_ns", "fa_rthz")]
    path_names += [f"core_{label}_fa_rthz" for label, _ in CURRENTS]
    comparator_names = ["cmp_whole_band_uv"]
    comparator_names += [f"cmp_{label}_{kind}" for label, _ in CURRENTS
                         for kind in ("uv", "lag_band_mhz", "ramp_band_mhz")]
    reset_names = ["reset_noise_uv", "temp_c"]

    path = read_log(os.path.join(folder, "jitter_path", f"{corner}.log"), path_names)
    comparator = read_log(os.path.join(folder, "jitter_comparator", f"{corner}.log"), comparator_names)
    reset = read_log(os.path.join(folder, "jitter_reset", f"{corner}.log"), reset_names)

    cap_trip = path["node_cap_trip_ff"] * 1e-15
    cap_top = path["node_cap_top_ff"] * 1e-15
    rows = []
    for label, current in CURRENTS:
        row = {"corner": corner, "label": label, "current": current,
               "window": path[f"path_{label}_window_ns"] * 1e-9,
               "path_fa": path[f"path_{label}_fa_rthz"], "core_fa": path[f"core_{label}_fa_rthz"],
               "lag_band_mhz": comparator[f"cmp_{label}_lag_band_mhz"],
               "ramp_band_mhz": comparator[f"cmp_{label}_ramp_band_mhz"],
               "comparator_uv": comparator[f"cmp_{label}_uv"],
               "whole_band_uv": comparator["cmp_whole_band_uv"],
               "reset_uv": reset["reset_noise_uv"], "kt_over_c_uv": 1e6 * kt_over_c(reset["temp_c"], cap_top),
               "cap_trip_ff": path["node_cap_trip_ff"], "cap_top_ff": path["node_cap_top_ff"]}
        row["sigma"] = period_jitter(current, row["window"], row["path_fa"] * 1e-15, row["core_fa"] * 1e-15,
                                     cap_trip, cap_top, row["comparator_uv"] * 1e-6, row["reset_uv"] * 1e-6)
        rows.append(row)
    return rows


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

JITTER_HEADER = ["Corner", "Current", "T (ns)", "Path (ns)", "Rest of node (ns)", "Comparator (ns)",
                 "Reset (ns)", "Circuit (ns)", "Circuit (ppm)", "Shot (ns)", "With shot (ns)", "With shot (ppm)"]
INPUT_HEADER = ["Corner", "Current", "Path (fA/rtHz)", "Rest of node (fA/rtHz)", "1/(2 lag) (MHz)",
                "Noisy ramps (MHz)", "Comparator, wider band (uV)", "Comparator, whole band (uV)", "Reset (uV)",
                "kT/C (uV)", "C at vdd/4 (fF)", "C at vdd (fF)"]


def list_table(header, rows):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for row in [header] + rows:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {cell}" for cell in row[1:]]
    return lines + [""]


def jitter_cells(row):
    sigma, window = row["sigma"], row["window"]
    nanoseconds = [f"{1e9 * sigma[name]:.4f}" for name in ("path", "core", "comparator", "reset", "circuit")]
    return ([row["corner"], SHOWN[row["label"]], f"{1e9 * window:.1f}"] + nanoseconds
            + [f"{1e6 * sigma['circuit'] / window:.1f}", f"{1e9 * sigma['shot']:.4f}",
               f"{1e9 * sigma['total']:.4f}", f"{1e6 * sigma['total'] / window:.1f}"])


def input_cells(row):
    names = ("path_fa", "core_fa", "lag_band_mhz", "ramp_band_mhz", "comparator_uv", "whole_band_uv", "reset_uv",
             "kt_over_c_uv", "cap_trip_ff", "cap_top_ff")
    return [row["corner"], SHOWN[row["label"]]] + [f"{row[name]:.1f}" for name in names]


def write_table(out, run, folder):
    rows = [row for corner in CORNERS for row in corner_rows(folder, corner)]
    lines = [".. Generated by `make jitter` (bench/jitter.py) from the jitter bench logs; do not edit.", "",
             f"The figures below come from {run}.", "",
             "The first table gives the period jitter (sigma) of each source, their sum for the circuit,",
             "and the sum with the photocurrent's own shot noise. The ppm figures divide by the ramp time T.",
             ""]
    lines += list_table(JITTER_HEADER, [jitter_cells(row) for row in rows])
    lines += ["The second table gives the bench figures that the first is made from.", ""]
    lines += list_table(INPUT_HEADER, [input_cells(row) for row in rows])
    with open(out, "w") as handle:
        handle.write("\n".join(lines))
    return rows


def main(argv):
    if len(argv) != 4:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        rows = write_table(argv[1], argv[2], argv[3])
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for row in rows:
        sigma, window = row["sigma"], row["window"]
        print(f"{row['corner']:5} {row['label']:>4}  sigma_T = {1e9 * sigma['circuit']:.4f} ns"
              f"  {1e6 * sigma['circuit'] / window:7.1f} ppm"
              f"  with shot noise {1e9 * sigma['total']:.4f} ns  {1e6 * sigma['total'] / window:7.1f} ppm")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
