# ==============================================================================
# plot_converter.py   Datasheet curves of the converter at typical
# ==============================================================================
import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import measure  # noqa: E402


def rate_plot(log_path, out_path):
    points = measure.read_points(open(log_path).read())
    slope, intercept = measure.fit_line(measure.core_points(points))
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(5, 5), sharex=True, height_ratios=[2, 1])
    currents = [i for i, _ in points]
    upper.loglog(currents, [f for _, f in points], "o-", label="extracted core, tt")
    upper.loglog(currents, currents, ":", label="1.00 MHz/uA")
    upper.set_ylabel("spike rate (MHz)")
    upper.legend()
    upper.grid(True, which="both", alpha=0.3)
    lower.semilogx(currents, [100 * (f / (slope * i + intercept) - 1) for i, f in points], "o-")
    lower.axvline(measure.CORE_RANGE_UA, color="grey", lw=0.8)
    lower.set_ylabel("from fit (%)")
    lower.set_xlabel("photocurrent (uA)")
    lower.grid(True, which="both", alpha=0.3)
    figure.tight_layout()
    figure.savefig(out_path, dpi=80)


def wave_plot(wave_path, out_path):
    time, (node, spike, reset_n) = measure.read_wrdata(wave_path, 3)
    figure, axis = plt.subplots(figsize=(5, 3))
    micro = [1e6 * t for t in time]
    axis.plot(micro, node, label="node")
    axis.plot(micro, spike, label="spike", lw=0.8)
    axis.set_xlim(2.8, 5.4)
    axis.set_xlabel("time (us)")
    axis.set_ylabel("V")
    axis.legend(loc="upper right")
    axis.set_title("1 uA, code 16, tt (extracted core)")
    figure.tight_layout()
    figure.savefig(out_path, dpi=80)


if __name__ == "__main__":
    rate_folder, linearity_folder, out_folder = sys.argv[1:4]
    os.makedirs(out_folder, exist_ok=True)
    rate_plot(os.path.join(linearity_folder, "run.log"), os.path.join(out_folder, "rate_vs_current.png"))
    wave_plot(os.path.join(rate_folder, "rate_wave.txt"), os.path.join(out_folder, "node_and_spike.png"))
