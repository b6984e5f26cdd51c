# ==============================================================================
# test_model.py   Known answers for the model bench's own arithmetic
# ==============================================================================
import os
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "bench"))

import model  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "model")
VDD = 1.2
LEVELS = (0.25, 0.62, 0.97)


LEAK_LEVELS = (0.25, 0.62, 0.90, 0.95, 0.99)


def node_figures(leak=0.0, photo=1.0, reference=0.99, bit4_off=0.0):
    figures = {}
    for index, share in enumerate(LEVELS):
        figures[f"level_{index}"] = str(share)
        figures[f"leak_{index}"] = str(leak)
        figures[f"photo_{index}"] = str(leak + photo * 1e-6)
        figures[f"reference_{index}"] = str(leak + reference * 1e-6)
    for index, share in enumerate(LEAK_LEVELS):
        figures[f"leak_level_{index}"] = str(share)
        figures[f"leak16_{index}"] = str(leak)
        figures[f"leak0_{index}"] = str(leak + bit4_off)
    return figures


def charge_figures(capacitances, start=1.21, threshold=0.3):
    """Ramp times that a node of these capacitances gives at 1 uA."""
    figures = {}
    for code, c in capacitances.items():
        figures[f"ramp_{code}"] = repr(c * (start - threshold) / 1e-6)
        figures[f"start_{code}"] = str(start)
        figures[f"threshold_{code}"] = str(threshold)
        figures[f"trip_{code}"] = "1.2e-08"
        figures[f"reset_{code}"] = "6.4e-09"
        figures[f"width_{code}"] = "5.4e-09"
    return figures


TRIP = {"trip_current_0": "3e-08", "trip_delay_0": "-1.8e-08",
        "trip_current_1": "1e-06", "trip_delay_1": "1.16e-08",
        "trip_current_2": "3e-06", "trip_delay_2": "9.1e-09"}
NO_COUPLING = {f"C_COUPLE_{low}{high}": 0.0 for low in range(5) for high in range(low + 1, 5)}
UNIT = 25e-15
BINARY = {0: 750e-15, 1: 750e-15 + UNIT, 2: 750e-15 + 2 * UNIT, 4: 750e-15 + 4 * UNIT,
          8: 750e-15 + 8 * UNIT, 16: 750e-15 + 16 * UNIT}


# ------------------------------------------------------------------------------
# Figures from logs
# ------------------------------------------------------------------------------

def test_figures_are_read():
    figures = model.read_figures("ramp_0 = 6.79E-07\nnoise line\ncode = 13\n", "deck")
    assert figures == {"ramp_0": "6.79E-07", "code": "13"}


@pytest.mark.parametrize("line", ["charge: a measure failed at code 16",
                                  "Reference value : 1e-07Error: &share: no such variable.",
                                  "doAnalyses: TRAN:  Timestep too small",
                                  "Transient op finished successfully"])
def test_a_failed_run_is_refused(line):
    with pytest.raises(MeasureError):
        model.read_figures(f"ramp_0 = 1e-06\n{line}\n", "deck")


def test_missing_and_garbled_figures_fail():
    with pytest.raises(MeasureError):
        model.need({"ramp_0": "1e-6"}, "ramp_1", "charge")
    with pytest.raises(MeasureError):
        model.need({"ramp_0": "nan"}, "ramp_0", "charge")
    with pytest.raises(MeasureError):
        model.need({"ramp_0": "1e-6x"}, "ramp_0", "charge")


# ------------------------------------------------------------------------------
# Couplings from the netlist
# ------------------------------------------------------------------------------

def test_couplings_add_up_per_pair_in_either_order():
    values = model.couplings(os.path.join(CASES, "couplings.spice"))
    assert values["C_COUPLE_01"] == pytest.approx(6e-15)
    assert values["C_COUPLE_23"] == pytest.approx(9.5e-15)
    assert values["C_COUPLE_04"] == pytest.approx(0.25e-15)
    assert values["C_COUPLE_34"] == 0.0
    assert len(values) == 10


def test_a_garbled_capacitor_fails():
    with pytest.raises(MeasureError):
        model.parse_capacitance("5q")


# ------------------------------------------------------------------------------
# Parameters from the block decks
# ------------------------------------------------------------------------------

def test_binary_array_is_recovered():
    values = model.parameters(node_figures(), charge_figures(BINARY), TRIP, VDD, NO_COUPLING)
    assert values["C_FIXED"] == pytest.approx(750e-15, rel=1e-9)
    for bit in range(5):
        assert values[f"C_BIT{bit}"] == pytest.approx((1 << bit) * UNIT, rel=1e-9)
    assert values["V_MID"] == pytest.approx(0.62 * VDD)
    assert values["GAIN_REF_MID"] == pytest.approx(0.99)
    assert values["T_TRIP_LOW"] == pytest.approx(-1.8e-8)


def test_coupling_is_taken_off_each_bit_alone():
    # bits 0 and 1 coupled by 5 fF: each alone reads 5 fF more than its own
    coupled = dict(BINARY)
    coupled[1] += 5e-15
    coupled[2] += 5e-15
    coupling = dict(NO_COUPLING, C_COUPLE_01=5e-15)
    values = model.parameters(node_figures(), charge_figures(coupled), TRIP, VDD, coupling)
    assert values["C_BIT0"] == pytest.approx(UNIT, rel=1e-9)
    assert values["C_BIT1"] == pytest.approx(2 * UNIT, rel=1e-9)
    # both on: the coupling is gone, so code 3 has exactly three units
    assert model.model_charge(values, 3) == pytest.approx((750e-15 + 3 * UNIT) * 0.91, rel=1e-9)
    assert model.model_charge(values, 1) == pytest.approx((750e-15 + UNIT + 5e-15) * 0.91, rel=1e-9)


def test_discharge_leakage_counts_in_the_charge_of_a_ramp():
    # 10 nA of discharge leakage on top of 1 uA: the same ramp holds 1% more charge
    plain = model.parameters(node_figures(), charge_figures(BINARY), TRIP, VDD, NO_COUPLING)
    leaky = model.parameters(node_figures(leak=10e-9), charge_figures(BINARY), TRIP, VDD, NO_COUPLING)
    assert leaky["C_FIXED"] / plain["C_FIXED"] == pytest.approx(1.01, rel=1e-9)
    assert leaky["GAIN_PHOTO_LOW"] == pytest.approx(1.0)


def test_a_bit_that_adds_nothing_fails():
    dead = dict(BINARY)
    dead[4] = BINARY[0]
    with pytest.raises(MeasureError):
        model.parameters(node_figures(), charge_figures(dead), TRIP, VDD, NO_COUPLING)


def test_mean_current_is_harmonic():
    # half the swing at 1 uA and half at 3 uA: 1 / mean(1, 1/3) = 1.5 uA
    levels, leaks = (0.3, 0.75, 1.2), (0.0, 0.0, 0.0)
    current = model.mean_current(1e-6, 1.2, 0.3, levels, leaks)
    assert current == pytest.approx(1e-6)
    stepped = model.mean_current(2e-6, 1.2, 0.3, (0.74, 0.75, 0.76), (-1e-6, 0.0, 1e-6))
    assert stepped == pytest.approx(1.5e-6, rel=1e-9)


# ------------------------------------------------------------------------------
# Figures of the rows
# ------------------------------------------------------------------------------

def test_deviation_has_its_sign():
    assert model.deviation_pct(1.02, 1.0) == pytest.approx(2.0)
    assert model.deviation_pct(1.0, 1.02) == pytest.approx(-1.9607843, rel=1e-6)
    with pytest.raises(MeasureError):
        model.deviation_pct(1.0, 0.0)


@pytest.mark.parametrize("order", [(-20.0, 25.0, 85.0), (85.0, 25.0, -20.0)])
def test_drift_is_the_spread_in_either_order(order):
    rates = {-20.0: 0.99, 25.0: 1.00, 85.0: 1.02}
    assert model.drift_pct({t: rates[t] for t in order}, 25.0) == pytest.approx(3.0)


def test_drift_needs_the_room_temperature():
    with pytest.raises(MeasureError):
        model.drift_pct({-20.0: 1.0, 85.0: 1.01}, 25.0)


# ------------------------------------------------------------------------------
# Top-level wiring read from the converter netlist
# ------------------------------------------------------------------------------

def test_decks_follow_the_converter_wiring():
    lines = model.converter_body(os.path.join(CASES, "converter_swapped.spice"))
    assert "XCORE node trim4 trim3 trim2 trim0 trim1 reset_n vth cmp vbp vdd 0 core" in lines
    assert "XWNODE node 0 cparasitic c=7f" in lines
    assert len(lines) == 5


def test_the_product_converter_is_read_with_vss_as_ground():
    lines = model.converter_body(model.CONVERTER)
    core = next(line for line in lines if line.startswith("XCORE"))
    assert core.split()[1:7] == ["node", "trim4", "trim3", "trim2", "trim1", "trim0"]
    assert all(" vss" not in line for line in lines)


def test_one_pin_of_one_block_is_renamed():
    lines = model.converter_lines("* @converter XPULSE:reset_n=reset_p",
                                  os.path.join(CASES, "converter_swapped.spice"))
    assert "XPULSE cmp reset_p spike vbn vdd 0 pulse_generator" in lines
    assert any(line.startswith("XCORE") and " reset_n " in line for line in lines)


@pytest.mark.parametrize("marker", ["* @converter XNONE:reset_n=reset_p", "* @converter XPULSE-reset_n"])
def test_a_wrong_rename_fails(marker):
    with pytest.raises(MeasureError):
        model.converter_lines(marker, os.path.join(CASES, "converter_swapped.spice"))


def test_a_converter_without_its_end_fails():
    with pytest.raises(MeasureError):
        model.converter_body(os.path.join(CASES, "converter_open.spice"))


def test_worst_signed_keeps_the_sign_in_both_orders():
    assert model.worst_signed([0.2, -0.7]) == -0.7
    assert model.worst_signed([-0.7, 0.2]) == -0.7
    assert model.worst_signed([0.9, -0.7]) == 0.9
    with pytest.raises(MeasureError):
        model.worst_signed([])


def test_couplings_follow_the_top_level_trim_order():
    order = model.trim_order(os.path.join(CASES, "converter_swapped.spice"), model.CORE)
    assert order == {4: 4, 3: 3, 2: 2, 1: 0, 0: 1}
    values = model.couplings(os.path.join(CASES, "couplings.spice"), order)
    straight = model.couplings(os.path.join(CASES, "couplings.spice"))
    assert values["C_COUPLE_01"] == straight["C_COUPLE_01"]
    assert values["C_COUPLE_04"] == straight["C_COUPLE_14"]
    assert values["C_COUPLE_14"] == straight["C_COUPLE_04"]
    assert values["C_COUPLE_23"] == straight["C_COUPLE_23"]
    assert values["C_COUPLE_14"] == pytest.approx(0.25e-15)


def test_the_product_converter_drives_each_core_bit_from_its_own_pin():
    assert model.trim_order() == {bit: bit for bit in range(5)}


def test_leakage_grows_with_each_enabled_bit():
    # 10 nA more with bit 4 on than with every bit off: 10 nA for each enabled
    # bit, so code 16 holds 1% more charge per ramp than it shows at 1 uA and
    # code 3 2%
    plain = model.parameters(node_figures(), charge_figures(BINARY), TRIP, VDD, NO_COUPLING)
    leaky = model.parameters(node_figures(bit4_off=-10e-9, leak=10e-9), charge_figures(BINARY), TRIP, VDD,
                             NO_COUPLING)
    assert leaky["C_FIXED"] == pytest.approx(plain["C_FIXED"], rel=1e-9)
    assert (leaky["C_FIXED"] + leaky["C_BIT4"]) / (plain["C_FIXED"] + plain["C_BIT4"]) == pytest.approx(
        1.01, rel=1e-9)
    assert model.leak_table(leaky, 0)[1] == [0.0] * 5
    assert model.leak_table(leaky, 3)[1] == pytest.approx([20e-9] * 5)
    assert model.leak_table(leaky, 31)[1] == pytest.approx([50e-9] * 5)
    assert model.leak_table(leaky, 0)[0] == pytest.approx([share * VDD for share in LEAK_LEVELS])


def test_leakage_between_five_levels():
    levels = (0.3, 0.7, 1.0, 1.1, 1.2)
    leaks = (0.0, 1.0, 2.0, 4.0, 8.0)
    assert model.between(0.1, levels, leaks) == 0.0
    assert model.between(1.05, levels, leaks) == pytest.approx(3.0)
    assert model.between(1.15, levels, leaks) == pytest.approx(6.0)
    assert model.between(1.3, levels, leaks) == 8.0
