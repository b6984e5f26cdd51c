# ==============================================================================
# test_datasheet_table.py   Known answers for the datasheet tables
# ==============================================================================
import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import datasheet_table  # noqa: E402
from measure import MeasureError  # noqa: E402

SPEC_MAX = {"name": "startup", "max": 5}
SPEC_MIN = {"name": "pin_stability", "min": 45}
SPEC_BOTH = {"name": "node_leakage", "min": -1, "max": 1}


@pytest.mark.parametrize("order", [(1.1, 0.7, 1.3), (1.3, 0.7, 1.1)])
def test_typical_is_the_tt_figure_nearest_a_lone_max(order):
    entries = [("tt", value, "us") for value in order] + [("fast", 0.03, "us"), ("slow", 2.0, "us")]
    assert datasheet_table.summary(entries, SPEC_MAX) == (0.03, 1.3, 2.0)


@pytest.mark.parametrize("order", [(87.9, 55.1), (55.1, 87.9)])
def test_typical_is_the_tt_figure_nearest_a_lone_min(order):
    entries = [("tt", value, "deg") for value in order]
    assert datasheet_table.summary(entries, SPEC_MIN)[1] == 55.1


def test_typical_of_a_two_sided_row_is_the_least_margin():
    entries = [("tt", 0.03, "nA"), ("tt", -0.9, "nA"), ("fast", -2.46, "nA")]
    assert datasheet_table.summary(entries, SPEC_BOTH) == (-2.46, -0.9, 0.03)


def test_typical_of_sampled_rows_is_the_median():
    entries = [(f"tt sample {k}", value, "%") for k, value in enumerate((0.3, -0.9, -0.5), 1)]
    assert datasheet_table.summary(entries, SPEC_BOTH)[1] == -0.5


def test_corners_show_samples_as_a_range():
    entries = [("slow sample 1", 0.9, "%"), ("slow sample 2", -0.6, "%"), ("slow", 0.1, "%")]
    assert datasheet_table.per_corner(entries, "slow", SPEC_BOTH) == "0.1; -0.6 to 0.9 (2 samples)"
    assert datasheet_table.per_corner(entries, "fast", {"corners": ["tt"]}) == "row at tt only"


def test_a_garbled_value_fails(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\nrate_mid,tt,0.95x,MHz,schematic\n")
    with pytest.raises(MeasureError):
        datasheet_table.read_values(str(table))


def test_an_empty_table_fails(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit,netlist\n")
    with pytest.raises(MeasureError):
        datasheet_table.read_values(str(table))


# ------------------------------------------------------------------------------
# Project in a temporary git repository
# ------------------------------------------------------------------------------

CONFIGURATION = '''kind = "models"
kit  = "ihp-sg13g2"

[library]
cells = ["core", "bias_mirror"]

[[cell]]
name   = "core"
layout = "build/layout/core.gds"

[[bench]]
name = "rate"
deck = "bench/rate.sp"

[[bench]]
name = "stability"
deck = "bench/stability.sp"

[[bench]]
name    = "model"
command = "python3 bench/model.py"
cell    = ["core", "bias_mirror"]

[[bench]]
name    = "model_range"
command = "python3 bench/model.py range"
cell    = ["core", "bias_mirror"]

[[bench]]
name    = "reset_level"
command = "python3 bench/reset_level.py"
cell    = ["core", "bias_mirror"]

[[bench]]
name       = "flow"
command    = "flow/run_flow.sh"
no_corners = "one run"

[[bench]]
name    = "monitor_calibration"
command = "python3 bench/monitor_calibration.py"
cell    = ["core", "bias_mirror"]

[[spec]]
name   = "rate_mid"
figure = "rate.rate_mhz"
min    = 0.75
max    = 1.25
unit   = "MHz"

[[spec]]
name   = "pin_stability"
figure = "stability.phase_margin_deg"
min    = 45

[[spec]]
name   = "flow_setup"
figure = "flow.setup_slack_ns"
min    = 0
'''

CORE_CONFIGURATION = '''kind = "analog"

[[cell]]
name   = "core"
layout = "build/layout/core.gds"

[[bench]]
name = "core"
deck = "bench/core.sp"

[[spec]]
name   = "trim_low_ratio"
figure = "core.trim_low_ratio"
max    = 0.7
'''

FILES = {
    "signoff/converter.toml": CONFIGURATION,
    "signoff/core.toml": CORE_CONFIGURATION,
    "signoff/pending": "comparator_delay           the project's own\nconverter:spec:pin_stability   not run\n",
    "circuit/converter.spice": ".subckt converter a b\nXBIAS a n bias_mirror\nXCORE n b core $ drawn\n.ends\n",
    "bench/rate.sp": "* rate bench\n.include ../circuit/converter.spice\nXDUT in out converter\n",
    "bench/stability.sp": "* stability bench\nXBIAS ibias pdb\n+ vdd 0 bias_mirror\n",
    "bench/core.sp": "* core bench\nXDUT node vth CORE\n",
}

VALUES = ("row,where,value,unit,netlist\n"
          "rate_mid,tt,0.95,MHz,schematic\nrate_mid,slow,1.16,MHz,schematic\nrate_mid,fast,0.79,MHz,schematic\n"
          "pin_stability,tt,55.1,deg,schematic\nflow_setup,tt,98.9,ns,configured\n")
CORE_VALUES = "row,where,value,unit,netlist\ntrim_low_ratio,tt,0.65,,layout\n"


def git(root, *words):
    environment = dict(os.environ, GIT_AUTHOR_NAME="test", GIT_AUTHOR_EMAIL="test@localhost",
                       GIT_COMMITTER_NAME="test", GIT_COMMITTER_EMAIL="test@localhost")
    return subprocess.run(["git", "-C", str(root), *words], check=True, capture_output=True, text=True,
                          env=environment).stdout.strip()


@pytest.fixture
def project(tmp_path):
    for name, text in FILES.items():
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(text)
    git(tmp_path, "init", "-q")
    git(tmp_path, "add", ".")
    git(tmp_path, "commit", "-q", "-m", "Project for the table tests")
    for name, text in (("converter", VALUES), ("core", CORE_VALUES)):
        folder = tmp_path / "build" / "signoff" / name / "spec"
        folder.mkdir(parents=True)
        (folder / "values.csv").write_text(text)
    return tmp_path


def generate(project, *options):
    """Exit code and error text of the generator run on the project's two configurations."""
    command = [sys.executable, os.path.join(ROOT, "bench", "datasheet_table.py"), str(project / "table.rst"),
               "signoff/converter.toml", "signoff/core.toml", "--run", "CI run, make test, 2026-12-23",
               "--root", str(project), *options]
    done = subprocess.run(command, capture_output=True, text=True)
    return done.returncode, done.stderr


def source_column(project, row):
    """The Source cell of a row of the written summary table."""
    summary = (project / "table.rst").read_text().split(".. list-table:: Figures per corner")[0]
    entry = next(entry for entry in summary.split("   * - ") if entry.startswith(row + "\n"))
    return entry.rstrip().split("\n     - ")[-1]


# ------------------------------------------------------------------------------
# Sources
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("configuration, figure, netlist, source", [
    ("converter", "rate.rate_mhz", "schematic", "transistors, extracted core"),
    ("converter", "stability.phase_margin_deg", "schematic", "transistors, schematic"),
    ("core", "core.trim_low_ratio", "layout", "transistors, extracted core alone"),
    ("converter", "model.gain_error_pct", "schematic", "model"),
    ("converter", "model.agreement_pct", "schematic", "model against transistors, extracted core"),
    ("converter", "model.trimmed_gain_error_pct", "schematic", "transistors at the calibrated code, extracted core"),
    ("converter", "model_range.range_agreement_pct", "schematic", "model against transistors, extracted core"),
    ("converter", "model_range.range_error_calibrated_pct", "schematic",
     "transistors at the calibrated code, extracted core"),
    ("converter", "reset_level.held_diff_mv", "schematic", "transistors, charge deck and converter, extracted core"),
    ("converter", "flow.setup_slack_ns", "configured", "OpenROAD flow"),
    ("converter", "monitor_calibration.gain_error_tx_pct", "schematic", "model, two channels with the logic"),
])
def test_source_known_answers(project, configuration, figure, netlist, source):
    settings = datasheet_table.read_configuration(str(project), f"signoff/{configuration}.toml")
    spec = {"name": "row", "figure": figure}
    assert datasheet_table.source_of(str(project), spec, settings, netlist) == source


def test_a_source_that_no_rule_gives_fails(project):
    settings = datasheet_table.read_configuration(str(project), "signoff/converter.toml")
    settings["bench"].append({"name": "sweep", "command": "python3 bench/sweep.py"})
    with pytest.raises(MeasureError, match="sweep"):
        datasheet_table.source_of(str(project), {"name": "row", "figure": "sweep.x"}, settings, "schematic")


def test_a_netlist_that_does_not_fit_the_bench_fails(project):
    settings = datasheet_table.read_configuration(str(project), "signoff/converter.toml")
    with pytest.raises(MeasureError, match="rate_mid"):
        datasheet_table.source_of(str(project), {"name": "rate_mid", "figure": "rate.rate_mhz"}, settings, "layout")


# ------------------------------------------------------------------------------
# Whole runs
# ------------------------------------------------------------------------------

def test_the_table_names_the_commit_and_the_sources(project):
    assert generate(project) == (0, "")
    text = (project / "table.rst").read_text()
    commit = git(project, "rev-parse", "--short", "HEAD")
    assert f"from commit {commit} (CI run, make test, 2026-12-23)." in text
    assert source_column(project, "rate_mid") == "transistors, extracted core"
    assert source_column(project, "pin_stability") == "transistors, schematic"
    assert source_column(project, "trim_low_ratio") == "transistors, extracted core alone"


def test_a_row_with_no_figure_fails(project):
    values = project / "build" / "signoff" / "converter" / "spec" / "values.csv"
    values.write_text(VALUES.replace("flow_setup,tt,98.9,ns,configured\n", ""))
    code, error = generate(project)
    assert code == 1 and "flow_setup" in error
    assert not (project / "table.rst").exists()


def test_a_pending_row_that_did_not_run_is_marked_open(project):
    values = project / "build" / "signoff" / "converter" / "spec" / "values.csv"
    values.write_text(VALUES.replace("pin_stability,tt,55.1,deg,schematic\n", ""))
    assert generate(project, "--not-run", "pin_stability") == (0, "")
    assert source_column(project, "pin_stability") == "open, see signoff/pending"


def test_a_row_not_run_must_stand_on_the_pending_list(project):
    values = project / "build" / "signoff" / "converter" / "spec" / "values.csv"
    values.write_text(VALUES.replace("flow_setup,tt,98.9,ns,configured\n", ""))
    code, error = generate(project, "--not-run", "flow_setup")
    assert code == 1 and "converter:spec:flow_setup" in error


def test_a_missing_values_file_fails(project):
    (project / "build" / "signoff" / "core" / "spec" / "values.csv").unlink()
    code, error = generate(project)
    assert code == 1 and "no such file" in error


def test_a_table_without_the_netlist_column_fails(tmp_path):
    table = tmp_path / "values.csv"
    table.write_text("row,where,value,unit\nrate_mid,tt,0.95,MHz\n")
    with pytest.raises(MeasureError, match="columns"):
        datasheet_table.read_values(str(table))


# ------------------------------------------------------------------------------
# Commit
# ------------------------------------------------------------------------------

def test_the_commit_comes_from_git(project):
    assert datasheet_table.commit_of(str(project)) == git(project, "rev-parse", "--short", "HEAD")


def test_a_changed_tracked_file_fails(project):
    with open(project / "bench" / "rate.sp", "a") as deck:
        deck.write("* changed after the commit\n")
    with pytest.raises(MeasureError, match="bench/rate.sp"):
        datasheet_table.commit_of(str(project))
    assert generate(project)[0] == 1


def test_untracked_files_and_other_folders_pass(project):
    (project / "bench" / "scratch.sp").write_text("* not tracked\n")
    (project / "doc").mkdir()
    (project / "doc" / "notes.rst").write_text("Not design data.\n")
    git(project, "add", "doc/notes.rst")
    assert datasheet_table.commit_of(str(project))


def test_a_folder_outside_git_fails(tmp_path):
    with pytest.raises(MeasureError, match="git"):
        datasheet_table.commit_of(str(tmp_path))
