# ==============================================================================
# test_step_table.py   Tests of the trim step table
# ==============================================================================
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import step_table  # noqa: E402
from measure import MeasureError  # noqa: E402


def write_log(path, values):
    path.write_text("".join(f"cnode_ff_{code} = {value}\n" for code, value in enumerate(values)))
    return str(path)


def test_a_binary_array_has_no_step_error(tmp_path):
    values = [700 + 25 * code for code in range(32)]
    assert step_table.step_errors(step_table.capacitances(write_log(tmp_path / "run.log", values))) == \
        pytest.approx([0.0] * 31)


def test_known_step_error():
    values = [700 + 25 * code for code in range(32)]
    values[1] += 5
    errors = step_table.step_errors(values)
    assert errors[0] == pytest.approx(0.2)
    assert errors[1] == pytest.approx(-0.2)
    assert max(abs(error) for error in errors[2:]) == pytest.approx(0.0)


def test_a_missing_code_fails(tmp_path):
    values = [700 + 25 * code for code in range(32)]
    path = write_log(tmp_path / "run.log", values)
    text = open(path).read().replace("cnode_ff_17 = 1125\n", "")
    open(path, "w").write(text)
    with pytest.raises(MeasureError, match="code 17"):
        step_table.capacitances(path)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(MeasureError):
        step_table.capacitances(str(tmp_path / "none.log"))


def test_a_falling_capacitance_fails():
    with pytest.raises(MeasureError):
        step_table.step_errors([1000 - code for code in range(32)])
