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


def run_command(*words):
    return subprocess.run([sys.executable, os.path.join(ROOT, "bench", "mismatch.py"), *map(str, words)],
                          capture_output=True, text=True)


def write_commit(folder, text="1a2b3c4"):
    path = folder / "commit"
    path.write_text(text + "\n")
    return path


def test_command_fails_on_missing_folder(tmp_path):
    done = run_command(tmp_path / "out.rst", "run", write_commit(tmp_path), f"{tmp_path / 'absent'}:offset_mv")
    assert done.returncode == 1 and "error" in done.stderr
    assert not (tmp_path / "out.rst").exists()


def test_command_writes_table(tmp_path):
    write_samples(tmp_path, "tt", [1, 3, 5])
    out = tmp_path / "out.rst"
    done = run_command(out, "the test run", write_commit(tmp_path), f"{tmp_path}:offset_mv")
    assert done.returncode == 0, done.stderr
    text = out.read_text()
    assert "the test run, started on commit 1a2b3c4." in text and "     - 3\n     - 2\n" in text


# ------------------------------------------------------------------------------
# Commit of the run
# ------------------------------------------------------------------------------

def git(root, *words):
    environment = dict(os.environ, GIT_AUTHOR_NAME="test", GIT_AUTHOR_EMAIL="test@localhost",
                       GIT_COMMITTER_NAME="test", GIT_COMMITTER_EMAIL="test@localhost")
    return subprocess.run(["git", "-C", str(root), *words], capture_output=True, text=True, check=True,
                          env=environment).stdout.strip()


def test_commit_of_a_clean_and_a_dirty_tree(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "deck.sp").write_text("* deck\n")
    git(tmp_path, "add", "deck.sp")
    git(tmp_path, "commit", "-q", "-m", "deck")
    head = git(tmp_path, "rev-parse", "--short", "HEAD")
    assert mismatch.commit_of(str(tmp_path)) == head
    (tmp_path / "deck.sp").write_text("* changed deck\n")
    assert mismatch.commit_of(str(tmp_path)) == head + " with uncommitted changes"


def test_recorded_commit_is_read_back(tmp_path):
    assert mismatch.read_commit(write_commit(tmp_path, "1a2b3c4 with uncommitted changes")) == \
        "1a2b3c4 with uncommitted changes"


@pytest.mark.parametrize("text", ["", "HEAD", "1a2b", "1a2b3c4 dirty"])
def test_garbled_commit_fails(tmp_path, text):
    with pytest.raises(mismatch.MismatchError, match="no commit recorded"):
        mismatch.read_commit(write_commit(tmp_path, text))


def test_command_fails_without_a_commit(tmp_path):
    write_samples(tmp_path, "tt", [1, 3, 5])
    out = tmp_path / "out.rst"
    done = run_command(out, "the test run", tmp_path / "absent", f"{tmp_path}:offset_mv")
    assert done.returncode == 1 and "absent" in done.stderr
    assert not out.exists()


def test_stamp_names_this_checkout(tmp_path):
    done = run_command("--stamp", tmp_path / "commit")
    assert done.returncode == 0, done.stderr
    head = git(ROOT, "rev-parse", "--short", "HEAD")
    assert (tmp_path / "commit").read_text().split()[0] == head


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
