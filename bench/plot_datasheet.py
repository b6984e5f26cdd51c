# ==============================================================================
# plot_datasheet.py   Datasheet curves from a sign-off run of the converter
# ==============================================================================
import csv
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402

CORNERS = ("tt", "slow", "fast")
COLOURS = {"tt": "tab:blue", "slow": "tab:orange", "fast": "tab:green"}


def samples(values_path, row):
    """Sampled values of one row, per corner, from signoff's values.csv."""
    found = {corner: [] for corner in CORNERS}
    with open(values_path) as table:
        for record in csv.DictReader(table):
            if record["row"] != row or " sample " not in record["where"]:
                continue
            corner = record["where"].split()[0]
            if corner in found:
                found[corner].append(measure.parse_number(record["value"], f"{row} {record['where']}"))
    for corner, values in found.items():
        if not values:
            raise measure.MeasureError(f"{values_path}: no sampled values of {row} at {corner}")
    return found


# ------------------------------------------------------------------------------
# Rate against current
# ------------------------------------------------------------------------------

def rate_plot(spec_dir, out_path):
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 5), sharex=True, height_ratios=[2, 1])
    for corner in CORNERS:
        points = measure.read_points(open(os.path.join(spec_dir, "linearity", corner, "run.log")).read())
        slope, intercept = measure.fit_line(measure.core_points(points))
        currents = [i for i, _ in points]
        upper.loglog(currents, [f for _, f in points], "o-", color=COLOURS[corner], ms=3, label=corner)
        lower.semilogx(currents, [100 * (f / (slope * i + intercept) - 1) for i, f in points], "o-",
                       color=COLOURS[corner], ms=3)
    upper.loglog([0.03, 6], [0.03, 6], ":", color="grey", label="1.00 MHz/uA")
    upper.set_ylabel("untrimmed rate (MHz)")
    upper.set_title("code 16, extracted core")
    upper.legend()
    upper.grid(True, which="both", alpha=0.3)
    lower.axvline(measure.CORE_RANGE_UA, color="grey", lw=0.8)
    lower.set_ylabel("from fit to 3 uA (%)")
    lower.set_xlabel("photocurrent (uA)")
    lower.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out_path, dpi=80)


# ------------------------------------------------------------------------------
# Calibration over the mismatch samples
# ------------------------------------------------------------------------------

def strip_plot(found, ylabel, title, out_path, limits):
    figure, axis = plt.subplots(figsize=(5, 3))
    for index, corner in enumerate(CORNERS):
        values = found[corner]
        offsets = [index + 0.25 * ((k % 5) - 2) / 2 for k in range(len(values))]
        axis.plot(offsets, values, "o", color=COLOURS[corner], ms=4)
    for limit in limits:
        axis.axhline(limit, color="red", lw=0.8)
    axis.set_xticks(range(len(CORNERS)), CORNERS)
    axis.set_ylabel(ylabel)
    axis.set_title(title)
    axis.grid(True, axis="y", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out_path, dpi=80)


if __name__ == "__main__":
    spec_folder, out_folder = sys.argv[1:3]
    os.makedirs(out_folder, exist_ok=True)
    values_csv = os.path.join(spec_folder, "values.csv")
    rate_plot(spec_folder, os.path.join(out_folder, "rate_vs_current_corners.png"))
    gains = samples(values_csv, "calibrated_gain")
    strip_plot(gains, "gain error (%)", "calibrated gain at 1 uA, 20 samples (model)",
               os.path.join(out_folder, "calibrated_gain.png"), (-3, 3))
    codes = samples(values_csv, "calibrated_code")
    strip_plot(codes, "code", "calibrated code, 20 samples (model)",
               os.path.join(out_folder, "calibrated_code.png"), (1, 30))
