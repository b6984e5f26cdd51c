# ==============================================================================
# test_datasheet_table.py   Known answers for the datasheet tables
# ==============================================================================
import os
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
