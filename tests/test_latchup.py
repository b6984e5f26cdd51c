# ==============================================================================
# test_latchup.py   Tests of the LU.b reach check and of the core's ties
# ==============================================================================
import os
import re
import shutil
import subprocess

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CHECK = os.path.join(ROOT, "layout", "latchup.py")
KLAYOUT_PATH = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "klayout")


def klayout(script, cwd=None, **values):
    command = ["klayout", "-zz", "-r", script]
    for key, value in values.items():
        command += ["-rd", f"{key}={value}"]
    env = dict(os.environ, KLAYOUT_PATH=KLAYOUT_PATH)
    return subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True, timeout=300)


def check(gds):
    result = klayout(CHECK, gds=gds)
    return result.returncode, result.stdout + result.stderr


@pytest.fixture(scope="module")
def cases(tmp_path_factory):
    folder = tmp_path_factory.mktemp("latchup")
    result = klayout(os.path.join(ROOT, "tests", "cases", "latchup", "cases.py"), out=folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder


def test_a_strip_with_one_end_in_reach_fails(cases):
    code, text = check(cases / "one_end.gds")
    assert code == 1, text
    part = re.search(r"beyond 20 um of any tie: ([-\d.]+) ([-\d.]+) \.\. ([-\d.]+) ([-\d.]+) um", text)
    assert part, text
    assert float(part.group(1)) == pytest.approx(19.7, abs=0.05)
    assert float(part.group(3)) == pytest.approx(30.0, abs=0.01)


def test_ties_at_both_ends_pass_with_the_largest_distance(cases):
    code, text = check(cases / "both_ends.gds")
    assert code == 0, text
    distance = float(re.search(r"within ([\d.]+) um of a substrate tie", text).group(1))
    # the strip's middle, 15.3 um from either tie's near edge
    assert distance == pytest.approx(15.3, abs=0.05)


@pytest.mark.parametrize("case, code, ties", [
    ("no_tie", 1, 0),
    ("tie_in_nwell", 1, 0),          # P+ Activ in an NWell is no substrate tie
    ("no_n_activ", 2, None),         # nothing for the check to judge
])
def test_cases_without_a_usable_tie_or_n_activ(cases, case, code, ties):
    result, text = check(cases / f"{case}.gds")
    assert result == code, text
    if ties is not None:
        assert f"{ties} substrate ties" in text


def test_a_missing_layout_cannot_be_judged(tmp_path):
    code, text = check(tmp_path / "none.gds")
    assert code == 2, text


def build_core(folder, patch=None):
    """Draws a copy of the core in folder, with a patch applied to the copy."""
    shutil.copytree(os.path.join(ROOT, "layout"), folder / "layout")
    os.makedirs(folder / "doc" / "plots")
    if patch:
        subprocess.run(["git", "apply", os.path.join(ROOT, patch)], cwd=folder, check=True)
    result = klayout("layout/core.py", cwd=folder)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder / "build" / "layout" / "core.gds"


def test_the_core_has_every_n_activ_in_reach(tmp_path):
    code, text = check(build_core(tmp_path))
    assert code == 0, text


def test_the_core_without_the_mirror_row_tie_fails(tmp_path):
    code, text = check(build_core(tmp_path, "tests/faults/fault_latchup_tie.patch"))
    assert code == 1, text
    centre = re.search(r"centre ([\d.]+), ([\d.]+)\)", text)
    assert centre, text
    assert (float(centre.group(1)), float(centre.group(2))) == pytest.approx((63.66, 37.01), abs=0.1)
