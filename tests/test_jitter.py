# ==============================================================================
# test_jitter.py   Known answers for the period jitter estimate
# ==============================================================================
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import jitter  # noqa: E402
from measure import MeasureError  # noqa: E402

# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
# 2 uA over a 0.5 us ramp, 100 fA/rtHz from the path and 200 fA/rtHz from the
# rest of the node, 1.0 pF at the trip, 1.2 pF at vdd, 100 uV of comparator
# noise and 50 uV of reset noise. By hand:
#   path       sqrt(1e-26 * 0.5e-6 / 2) / 2e-6 = 25 ps
#   core       sqrt(4e-26 * 0.5e-6 / 2) / 2e-6 = 50 ps
#   comparator 100e-6 * 1.0e-12 / 2e-6         = 50 ps
#   reset      50e-6 * 1.2e-12 / 2e-6          = 30 ps
#   circuit    sqrt(25^2 + 50^2 + 50^2 + 30^2) = 80.777 ps, 161.55 ppm of 0.5 us
#   shot       sqrt(q * 0.5e-6 / 2e-6)         = 200.14 ps
#   with shot  sqrt(80.777^2 + 200.14^2)       = 215.82 ps
KNOWN = dict(current=2e-6, window=0.5e-6, path_density=100e-15, core_density=200e-15, cap_trip=1.0e-12,
             cap_top=1.2e-12, comparator_noise=100e-6, reset_noise=50e-6)


def matches_known(sigma):
    return (sigma["path"] == pytest.approx(25e-12, rel=1e-6)
            and sigma["core"] == pytest.approx(50e-12, rel=1e-6)
            and sigma["comparator"] == pytest.approx(50e-12, rel=1e-6)
            and sigma["reset"] == pytest.approx(30e-12, rel=1e-6)
            and sigma["circuit"] == pytest.approx(80.777e-12, rel=1e-4)
            and sigma["shot"] == pytest.approx(200.14e-12, rel=1e-4))


def test_known_answer():
    sigma = jitter.period_jitter(**KNOWN)
    assert matches_known(sigma)
    assert 1e6 * sigma["circuit"] / KNOWN["window"] == pytest.approx(161.55, rel=1e-4)
    assert sigma["total"] == pytest.approx(215.82e-12, rel=1e-4)


@pytest.mark.parametrize("change", [
    {"path_density": 100e-15 * 2 ** 0.5},
    {"core_density": 100e-15},
    {"cap_trip": 1.2e-12, "cap_top": 1.0e-12},
    {"comparator_noise": 50e-6, "reset_noise": 100e-6},
    {"current": 0.5e-6, "window": 2e-6},
])
def test_doubled_or_swapped_inputs_miss_the_known_answer(change):
    assert not matches_known(jitter.period_jitter(**{**KNOWN, **change}))


def test_kt_over_c():
    assert jitter.kt_over_c(25, 1e-12) == pytest.approx(64.16e-6, rel=1e-3)


@pytest.mark.parametrize("change", [{"current": 0}, {"window": -1e-6}, {"reset_noise": -1e-6}])
def test_impossible_inputs_fail(change):
    with pytest.raises(MeasureError):
        jitter.period_jitter(**{**KNOWN, **change})


# ------------------------------------------------------------------------------
# Run logs
# ------------------------------------------------------------------------------

PATH_LOG = "node_cap_trip_ff = 1000\nnode_cap_top_ff = 1200\n" + "".join(
    f"path_{label}_window_ns = 500\npath_{label}_fa_rthz = 100\ncore_{label}_fa_rthz = 0\n"
    for label in ("30n", "1u", "3u"))
COMPARATOR_LOG = "cmp_whole_band_uv = 500\n" + "".join(
    f"cmp_{label}_uv = 100\ncmp_{label}_lag_band_mhz = 50\ncmp_{label}_ramp_band_mhz = 60\n"
    for label in ("30n", "1u", "3u"))
RESET_LOG = "reset_noise_uv = 50\ntemp_c = 25\n"


def write_logs(folder, path_log=PATH_LOG, comparator_log=COMPARATOR_LOG, reset_log=RESET_LOG):
    for bench, text in (("jitter_path", path_log), ("jitter_comparator", comparator_log),
                        ("jitter_reset", reset_log)):
        (folder / bench).mkdir(exist_ok=True)
        for corner in jitter.CORNERS:
            (folder / bench / f"{corner}.log").write_text(text)


def test_logs_give_the_known_answer_at_2_ua(tmp_path):
    write_logs(tmp_path)
    rows = jitter.corner_rows(str(tmp_path), "tt")
    assert [row["label"] for row in rows] == ["30n", "1u", "3u"]
    one_ua = rows[1]["sigma"]
    assert one_ua["comparator"] == pytest.approx(100e-12, rel=1e-6)
    assert one_ua["reset"] == pytest.approx(60e-12, rel=1e-6)
    assert one_ua["path"] == pytest.approx(50e-12, rel=1e-6)


@pytest.mark.parametrize("bench, text, words", [
    ("reset", "temp_c = 25\n", "not printed: reset_noise_uv"),
    ("reset", "reset_noise_uv = x\ntemp_c = 25\n", "not a number"),
    ("reset", "reset_noise_uv = nan\ntemp_c = 25\n", "not finite"),
    ("reset", "reset_noise_uv = 5\nreset_noise_uv = 6\ntemp_c = 25\n", "more than once"),
    ("comparator", COMPARATOR_LOG + "error: no trip at the 3u ramp\n", "no trip"),
    ("path", PATH_LOG.replace("path_1u_fa_rthz = 100\n", ""), "not printed: path_1u_fa_rthz"),
])
def test_missing_or_garbled_log_fails(tmp_path, bench, text, words):
    write_logs(tmp_path, **{f"{bench}_log": text})
    with pytest.raises(MeasureError, match=words):
        jitter.corner_rows(str(tmp_path), "tt")


def test_command_fails_on_a_missing_log(tmp_path):
    write_logs(tmp_path)
    os.remove(tmp_path / "jitter_reset" / "fast.log")
    out = tmp_path / "out.rst"
    done = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "jitter.py"), str(out), "run",
                           str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 1 and "fast.log" in done.stderr
    assert not out.exists()


def test_command_writes_table(tmp_path):
    write_logs(tmp_path)
    out = tmp_path / "out.rst"
    done = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "jitter.py"), str(out),
                           "make jitter, test run", str(tmp_path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert text.startswith(".. Generated by `make jitter`")
    assert "make jitter, test run" in text
    assert "sigma_T" in done.stdout
