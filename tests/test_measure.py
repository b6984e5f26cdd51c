# ==============================================================================
# test_measure.py   Known answers for the bench post-processing
# ==============================================================================
import math
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import measure  # noqa: E402


def log_of(points, expected=None):
    count = len(points) if expected is None else expected
    return f"lin_points = {count}\n" + "\n".join(f"lin_i_ua = {i}\nlin_f_mhz = {f}" for i, f in points)


# ------------------------------------------------------------------------------
# Line fit
# ------------------------------------------------------------------------------

def test_exact_line_is_recovered():
    points = [(i, 2.0 * i - 0.05) for i in (0.03, 0.1, 0.3, 1, 2, 3)]
    slope, intercept = measure.fit_line(points)
    assert slope == pytest.approx(2.0, rel=1e-12)
    assert intercept == pytest.approx(-0.05, abs=1e-12)
    assert measure.worst_deviation_pct(points, slope, intercept) == pytest.approx(0, abs=1e-9)


def test_dead_time_bend_matches_an_independent_fit():
    # f = I/(C*dV + I*t_dead) with 10 ns of dead time; numpy's weighted polyfit
    # (weights 1/f) minimises the same relative error
    import numpy
    currents = [0.03, 0.1, 0.3, 1, 2, 3]
    points = [(i, i / (1 + 0.01 * i)) for i in currents]
    slope, intercept = numpy.polyfit(currents, [f for _, f in points], 1, w=[1 / f for _, f in points])
    expected = 100 * max(abs(f / (slope * i + intercept) - 1) for i, f in points)
    assert measure.fit_line(points) == pytest.approx((slope, intercept), rel=1e-9)
    assert measure.linearity(log_of(points))["error_pct"] == pytest.approx(expected, rel=1e-9)
    assert 0.5 < expected < 2


def test_bend_sign_does_not_matter_but_slope_sign_does():
    up = [(i, i * (1 + 0.01 * i * i)) for i in (0.03, 0.1, 0.3, 1, 2, 3)]
    down = [(i, i * (1 - 0.01 * i * i)) for i in (0.03, 0.1, 0.3, 1, 2, 3)]
    assert measure.fit_line(up)[0] > 0
    assert measure.linearity(log_of(up))["error_pct"] > 0.1
    assert measure.linearity(log_of(down))["error_pct"] > 0.1


def test_factor_of_two_in_rate_leaves_error_unchanged_and_doubles_slope():
    points = [(i, i / (1 + 0.01 * i)) for i in (0.03, 0.1, 0.3, 1, 2, 3)]
    double = [(i, 2 * f) for i, f in points]
    assert measure.fit_line(double)[0] == pytest.approx(2 * measure.fit_line(points)[0], rel=1e-12)
    assert measure.linearity(log_of(double))["error_pct"] == pytest.approx(
        measure.linearity(log_of(points))["error_pct"], rel=1e-9)


def test_worst_of_unequal_deviations_in_both_orders():
    for deviations in ((0.03, -0.01), (-0.01, 0.03)):
        assert measure.worst_deviation_pct([(1, 1 + deviations[0]), (2, 2 + 2 * deviations[1])], 1, 0) \
            == pytest.approx(3.0, rel=1e-9)
    for deviations in ((-0.03, 0.01), (0.01, -0.03)):
        assert measure.worst_deviation_pct([(1, 1 + deviations[0]), (2, 2 + 2 * deviations[1])], 1, 0) \
            == pytest.approx(3.0, rel=1e-9)


def test_core_range_leaves_out_the_stretch_points():
    points = [(i, i) for i in (0.03, 0.1, 0.3, 1, 2, 3)] + [(4.5, 4.5 * 0.9), (6, 6 * 0.8)]
    figures = measure.linearity(log_of(points))
    assert figures["error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["error_6u_pct"] > 5


# ------------------------------------------------------------------------------
# Garbled input
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("text, words", [
    ("", "how many points"),
    (log_of([(1, 1), (2, 2)]), "at least 3 points"),
    ("lin_points = 2\nlin_i_ua = 1\nlin_f_mhz = 1\nlin_i_ua = 2\n", "2 currents but 1 rates"),
    ("lin_points = 1\nlin_i_ua = 1\nlin_f_mhz = x1\n", "not a number"),
    ("lin_points = 1\nlin_i_ua = 1\nlin_f_mhz = nan\n", "not finite"),
    (log_of([(1, 1), (2, 2), (3, 3)], expected=4), "runs 4 points but the log has 3"),
    (log_of([(1, 1), (2, 2), (3, 3)]) + "\nlin_failed_ua = 6e-6\n", "could not measure the point at 6e-6 A"),
    (log_of([(1, 1), (2, -2), (3, 3)]), "not positive"),
    (log_of([(1, 1), (1, 1), (1, 1)]), "do not span"),
])
def test_garbled_log_fails(text, words):
    with pytest.raises(measure.MeasureError, match=words):
        measure.linearity(text)


def test_command_fails_on_missing_file(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "measure.py"), "linearity",
                           str(tmp_path / "absent.log")], capture_output=True, text=True)
    assert done.returncode == 1
    assert "error" in done.stderr and done.stdout == ""


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def supply_and_spikes(spikes, full=(), ramp=10e-6, end=30e-6, step=1e-9):
    """vdd ramps 0 to 1.2 V; each spike (start, width) resets the node to 1.2 V if listed in full."""
    time, vdd, node, spike = [], [], [], []
    t = 0.0
    while t <= end:
        v = min(1.2, 1.2 * t / ramp)
        high = any(start <= t < start + width for start, width in spikes)
        lifted = any(start <= t < start + width + 2e-9 for start, width in full)
        time.append(t)
        vdd.append(v)
        spike.append(v if high else 0.0)
        node.append(v if lifted else 0.5 * v)
        t += step
    return time, vdd, node, spike


def test_first_full_spike_known_answer():
    # vdd at 90% at 9 us; a spike at 5 us is before it, one at 12 us resets only partly
    spikes = [(5e-6, 5e-9), (12e-6, 5e-9), (14e-6, 5e-9)]
    time, vdd, node, spike = supply_and_spikes(spikes, full=[(5e-6, 5e-9), (14e-6, 5e-9)], end=16e-6)
    assert measure.first_full_spike_us(time, vdd, node, spike, 1.2) == pytest.approx(5.0, abs=2e-3)


def test_no_full_spike_fails():
    time, vdd, node, spike = supply_and_spikes([(12e-6, 5e-9)], full=[], end=14e-6)
    with pytest.raises(measure.MeasureError, match="no spike"):
        measure.first_full_spike_us(time, vdd, node, spike, 1.2)


def test_wrdata_column_count_checked(tmp_path):
    path = tmp_path / "w.txt"
    path.write_text("0 0 0 0 0 0\n1e-9 1 1e-9 1\n")
    with pytest.raises(measure.MeasureError, match="expected 6 columns"):
        measure.read_wrdata(str(path), 3)
    with pytest.raises(measure.MeasureError, match="No such file"):
        measure.read_wrdata(str(tmp_path / "absent.txt"), 3)


# ------------------------------------------------------------------------------
# One-point error against 1 uA
# ------------------------------------------------------------------------------

RANGE = (0.03, 0.1, 0.3, 1, 2, 3)


def test_range_error_known_answer():
    # f = I/(1 + 0.01 I): the gain at 3 uA against 1 uA is 1.01/1.03
    points = [(i, i / (1 + 0.01 * i)) for i in RANGE]
    errors = measure.gain_errors_pct(points)
    assert errors[3.0] == pytest.approx(100 * (1.01 / 1.03 - 1), rel=1e-12)
    assert errors[0.03] == pytest.approx(100 * (1.01 / 1.0003 - 1), rel=1e-12)
    assert measure.range_error_pct(points) == pytest.approx(100 * (1 - 1.01 / 1.03), rel=1e-12)


def test_range_error_ignores_a_common_factor_of_two():
    points = [(i, i / (1 + 0.01 * i)) for i in RANGE]
    double = [(i, 2 * f) for i, f in points]
    assert measure.range_error_pct(double) == pytest.approx(measure.range_error_pct(points), rel=1e-12)


def test_range_error_catches_a_factor_of_two_at_one_point():
    points = [(i, 2 * i if i == 0.03 else i) for i in RANGE]
    assert measure.range_error_pct(points) == pytest.approx(100.0, rel=1e-12)
    half = [(i, 0.5 * i if i == 3 else i) for i in RANGE]
    assert measure.range_error_pct(half) == pytest.approx(50.0, rel=1e-12)


def test_range_error_picks_the_worst_in_both_orders():
    low = [(i, i * (1.02 if i == 0.03 else 0.99 if i == 3 else 1)) for i in RANGE]
    high = [(i, i * (0.99 if i == 0.03 else 1.02 if i == 3 else 1)) for i in RANGE]
    assert measure.range_error_pct(low) == pytest.approx(2.0, rel=1e-9)
    assert measure.range_error_pct(high) == pytest.approx(2.0, rel=1e-9)
    assert measure.range_error_pct(list(reversed(low))) == pytest.approx(2.0, rel=1e-9)
    assert measure.gain_errors_pct(low)[0.03] == pytest.approx(2.0, rel=1e-9)
    assert measure.gain_errors_pct(high)[0.03] == pytest.approx(-1.0, rel=1e-9)


def test_range_error_fails_on_a_missing_point():
    points = [(i, i) for i in RANGE if i != 2]
    with pytest.raises(measure.MeasureError):
        measure.range_error_pct(points)
    without_reference = [(i, i) for i in RANGE if i != 1]
    with pytest.raises(measure.MeasureError):
        measure.range_error_pct(without_reference)


def test_range_error_fails_on_a_repeated_point():
    points = [(i, i) for i in RANGE] + [(3, 3.1)]
    with pytest.raises(measure.MeasureError):
        measure.range_error_pct(points)


def test_linearity_prints_range_error_and_each_gain_error():
    points = [(i, i / (1 + 0.01 * i)) for i in RANGE + (4.5, 6)]
    figures = measure.linearity(log_of(points))
    assert figures["range_error_pct"] == pytest.approx(100 * (1 - 1.01 / 1.03), rel=1e-12)
    assert figures["gain_error_30n_pct"] > 0 > figures["gain_error_3000n_pct"]
