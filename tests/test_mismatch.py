# ==============================================================================
# test_mismatch.py   Known answers for the mismatch statistics
# ==============================================================================
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import mismatch  # noqa: E402


def write_samples(folder, corner, values, name="offset_mv"):
    for index, value in enumerate(values, 1):
        sample = folder / f"{corner}_sample_{index}"
        sample.mkdir()
        (sample / "run.log").write_text(f"noise line\n{name} = {value}\nother = 3\n")


def test_known_mean_and_sigma():
    mean, sigma, least, greatest = mismatch.statistics([1.0, 3.0, 5.0])
    assert (mean, sigma, least, greatest) == (3.0, 2.0, 1.0, 5.0)


def test_least_and_greatest_in_both_orders():
    assert mismatch.statistics([4.0, -2.0])[2:] == (-2.0, 4.0)
    assert mismatch.statistics([-2.0, 4.0])[2:] == (-2.0, 4.0)


def test_corners_kept_apart(tmp_path):
    write_samples(tmp_path, "tt", [1, 2, 3])
    write_samples(tmp_path, "slow", [10, 20])
    table = mismatch.collect(str(tmp_path), ["offset_mv"])
    assert sorted(table["tt"]["offset_mv"]) == [1, 2, 3]
    assert sorted(table["slow"]["offset_mv"]) == [10, 20]


@pytest.mark.parametrize("text, words", [
    ("offset_mv = x\n", "not a number"),
    ("offset_mv = nan\n", "not finite"),
    ("other = 1\n", "not printed: offset_mv"),
    ("offset_mv = 1\noffset_mv = 2\n", "more than once"),
])
def test_garbled_log_fails(text, words):
    with pytest.raises(mismatch.MismatchError, match=words):
        mismatch.read_figures(text, ["offset_mv"])


def test_one_sample_has_no_spread():
    with pytest.raises(mismatch.MismatchError, match="at least 2"):
        mismatch.statistics([1.0])


def test_command_fails_on_missing_folder(tmp_path):
    done = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "mismatch.py"),
                           str(tmp_path / "out.rst"), "run", f"{tmp_path / 'absent'}:offset_mv"],
                          capture_output=True, text=True)
    assert done.returncode == 1 and "error" in done.stderr
    assert not (tmp_path / "out.rst").exists()


def test_command_writes_table(tmp_path):
    write_samples(tmp_path, "tt", [1, 3, 5])
    out = tmp_path / "out.rst"
    done = subprocess.run([sys.executable, os.path.join(ROOT, "bench", "mismatch.py"),
                           str(out), "the test run", f"{tmp_path}:offset_mv"],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "the test run" in text and "     - 3\n     - 2\n" in text


# ------------------------------------------------------------------------------
# Crossings table
# ------------------------------------------------------------------------------

import crossings  # noqa: E402


def test_crossings_keep_every_value_in_order(tmp_path):
    (tmp_path / "divider").mkdir()
    (tmp_path / "divider" / "fs.log").write_text("ratio = 0.25\nleak = 2\nleak = 1\n")
    (tmp_path / "divider" / "sf.log").write_text("ratio = 0.26\n")
    table = crossings.collect(str(tmp_path))
    assert table["divider"]["fs"]["leak"] == [2.0, 1.0]
    assert table["divider"]["sf"]["ratio"] == [0.26]


def test_crossings_fail_on_a_log_with_no_figure(tmp_path):
    (tmp_path / "divider").mkdir()
    (tmp_path / "divider" / "fs.log").write_text("Note: done\n")
    with pytest.raises(mismatch.MismatchError, match="no figure"):
        crossings.collect(str(tmp_path))


def test_crossings_fail_on_a_missing_folder(tmp_path):
    with pytest.raises(mismatch.MismatchError, match="absent"):
        crossings.collect(str(tmp_path / "absent"))


def test_crossings_fail_on_a_stopped_run(tmp_path):
    (tmp_path / "divider").mkdir()
    (tmp_path / "divider" / "fs.log").write_text("ratio = 0.25\ntran simulation(s) aborted\n")
    with pytest.raises(mismatch.MismatchError, match="stopped"):
        crossings.collect(str(tmp_path))
