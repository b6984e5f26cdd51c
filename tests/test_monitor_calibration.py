# ==============================================================================
# test_monitor_calibration.py   Mismatch header of the monitor calibration bench
# ==============================================================================
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

from measure import MeasureError  # noqa: E402
from monitor_calibration import mismatch_header  # noqa: E402

MODELS = "/kit/models"
PLAIN = f"""* run at slow, 1.08 V, -20 C
.lib {MODELS}/cornerMOSlv.lib mos_ss
.lib {MODELS}/cornerMOShv.lib mos_ss
.lib {MODELS}/cornerRES.lib res_bcs
.lib {MODELS}/cornerCAP.lib cap_bcs
.lib {MODELS}/cornerHBT.lib hbt_wcs
.lib {MODELS}/cornerDIO.lib dio_ss
.option seed=1 method=gear reltol=1e-4
.temp -20
.param vdd=1.08
"""


def test_every_device_library_draws_mismatch_with_the_seed():
    text = mismatch_header(PLAIN, 22)
    assert f".lib {MODELS}/cornerMOSlv.lib mos_ss_mismatch" in text
    assert f".lib {MODELS}/cornerMOShv.lib mos_ss_mismatch" in text
    assert f".lib {MODELS}/cornerRES.lib res_bcs_mismatch" in text
    assert f".lib {MODELS}/cornerCAP.lib cap_bcs_mismatch" in text
    assert f".lib {MODELS}/cornerHBT.lib hbt_wcs_mismatch" in text
    assert ".option seed=22 method=gear reltol=1e-4" in text


def test_corner_temperature_and_supply_are_kept():
    text = mismatch_header(PLAIN, 21)
    assert f".lib {MODELS}/cornerDIO.lib dio_ss\n" in text
    assert ".temp -20\n" in text
    assert ".param vdd=1.08\n" in text
    assert "seed=1 " not in text


def test_two_seeds_give_two_headers():
    assert mismatch_header(PLAIN, 21) != mismatch_header(PLAIN, 22)


@pytest.mark.parametrize("broken", [
    PLAIN.replace("mos_ss\n", "mos_ss_mismatch\n", 1),
    PLAIN.replace(f".lib {MODELS}/cornerCAP.lib cap_bcs\n", ""),
    PLAIN.replace("seed=1 ", ""),
    PLAIN.replace("seed=1 ", "seed=7 "),
    PLAIN + f".lib {MODELS}/cornerRES.lib res_bcs\n",
    "",
])
def test_a_header_that_is_not_one_plain_corner_fails(broken):
    with pytest.raises(MeasureError):
        mismatch_header(broken, 21)
