import copy
import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy
import pytest

from vemta import characterize, liberty, proof
from vemta import config as configuration
from vemta.assemble import assemble, leave_out
from vemta.liberty import LibertyError
from vemta.measure import MeasurementError
from vemta.proof import CONSTRAINED, RELATED, ProofError
from vemta.search import AtLowEnd
from conftest import answered

ROOT = Path(__file__).parent.parent

CASES = Path(__file__).parent / "cases" / "proof"
FLOP = CASES / "flop.lib"
CELL = "sg13g2_dfrbp_1"
SETUP = ("D", "CLK", "setup_rising", "rise_constraint")
HOLD = ("D", "CLK", "hold_rising", "rise_constraint")
BOUNDS = {"bound": 0.05, "floor": 0.002, "refine": 4.0}


def library(tmp_path=None, *replacements):
    """The case library, or a copy under tmp_path with each (old, new) replaced once."""
    if tmp_path is None:
        return proof.open_library(FLOP)
    text = FLOP.read_text()
    for old, new in replacements:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    path = tmp_path / "case.lib"
    path.write_text(text)
    return proof.open_library(path)


def at(constrained, related):
    return {CONSTRAINED: constrained, RELATED: related}


@pytest.fixture(scope="module")
def config():
    return configuration.load("vemta.toml")


# judging

def test_relative_bound_just_inside_and_just_outside():
    table = proof.written_table(library(), CELL, HOLD)
    # corners 0.3, 0.22 at 0.1 ns and 0.014, 0.006 at 0.9 ns, so every corner differs
    # (0.3, 0.5) is a quarter of 0.1..0.9 and half of 0.1..0.9
    # row 0.1: 0.3 - 0.08 / 2 = 0.26, row 0.9: 0.014 - 0.008 / 2 = 0.01, then 0.26 - 0.25 / 4 = 0.1975 ns
    written = proof.lookup(table, at(0.3, 0.5))
    assert written == pytest.approx(0.1975, rel=1e-12)
    # written 4.99 % and 5.01 % above the reference, then below it
    for factor, passed in ((1.0499, True), (1.0501, False), (0.9501, True), (0.9499, False)):
        comparison = proof.judge(written, written / factor, 0.05, 0.002)
        assert comparison["passed"] is passed, factor
        assert comparison["bound"] == pytest.approx(0.05 * written / factor)


def test_floor_just_inside_and_just_outside():
    table = proof.written_table(library(), CELL, HOLD)
    # (0.85, 0.3): 15/16 of the constrained interval, a quarter of the related one
    # row 0.1: 0.3 - 0.02 = 0.28, row 0.9: 0.014 - 0.002 = 0.012, then 0.28 - 0.268 * 15 / 16 = 0.02875 ns
    written = proof.lookup(table, at(0.85, 0.3))
    assert written == pytest.approx(0.02875, rel=1e-12)
    # 5 % of about 29 ps is 1.4 ps, so the 2 ps floor holds
    for reference, passed in ((0.02675 + 1e-6, True), (0.02675 - 1e-6, False), (0.03075 - 1e-6, True),
                              (0.03075 + 1e-6, False)):
        comparison = proof.judge(written, reference, 0.05, 0.002)
        assert comparison["bound"] == 0.002 and comparison["passed"] is passed, reference


def test_judge_refuses_a_value_that_is_no_number():
    for written, reference in ((float("nan"), 0.1), (0.1, float("inf")), ("0.1", 0.1), (0.1, None)):
        with pytest.raises(ProofError, match="not a number"):
            proof.judge(written, reference, 0.05, 0.002)


def test_zero_reference_without_floor_passes_an_exact_match():
    assert proof.judge(0.0, 0.0, 0.05, 0.0)["passed"]


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_is_the_larger_share_in_either_order(order):
    comparisons = [proof.judge(0.103, 0.1, 0.05, 0.002), proof.judge(0.096, 0.1, 0.05, 0.002)]
    # shares 0.6 and 0.8
    chosen = proof.worst([comparisons[k] for k in order])
    assert chosen["written"] == 0.096 and chosen["share"] == pytest.approx(0.8)


def test_worst_of_equal_shares_is_the_first_and_of_none_fails():
    first, second = proof.judge(1.25, 1.0, 0.05, 0.002), proof.judge(0.75, 1.0, 0.05, 0.002)
    assert proof.worst([first, second]) is first and proof.worst([second, first]) is second
    with pytest.raises(ProofError, match="no comparison"):
        proof.worst([])


# judged points

def test_judged_points_lie_off_the_grid_at_their_fractions():
    constrained, related = [0.02, 0.2, 1.0], [0.0186, 0.0931, 0.3724, 1.4896]
    points = proof.judged_points(constrained, related, ["first", "between", "last"])
    # two constrained intervals: the middle one is the first; three related ones: the middle is the second
    assert points["first"] == pytest.approx((0.02 + 0.35 * 0.18, 0.0186 + 0.6 * 0.0745))
    assert points["between"] == pytest.approx((0.02 + 0.55 * 0.18, 0.0931 + 0.45 * 0.2793))
    assert points["last"] == pytest.approx((0.2 + 0.65 * 0.8, 0.3724 + 0.4 * 1.1172))
    with pytest.raises(ProofError, match="no interval"):
        proof.point_on([0.3], (0, 0.35), "related transition")


def test_a_judged_point_on_an_index_is_refused():
    table = proof.written_table(library(), CELL, SETUP)
    proof.check_off_grid(table, at(0.11, 0.33))
    with pytest.raises(ProofError, match="judged constrained_pin_transition 0.2 is an index"):
        proof.check_off_grid(table, at(0.2, 0.33))
    # an axis of one index holds every value
    proof.check_off_grid(proof.written_table(library(), CELL, ("CLK", "CLK", "min_pulse_width", "rise_constraint")),
                         at(0.2, 0.2))


# interpolation as OpenSTA does it

def test_setup_between_four_grid_values():
    table = proof.written_table(library(), CELL, SETUP)
    # 0.065 ns is a quarter of 0.02..0.2, 0.33 ns four fifths of 0.05..0.4
    # row 0.02: 0.11 + 0.8 * (0.08 - 0.11) = 0.086, row 0.2: 0.15 + 0.8 * (0.118 - 0.15) = 0.1244
    # then 0.086 + 0.25 * (0.1244 - 0.086) = 0.0956 ns
    assert proof.lookup(table, at(0.065, 0.33)) == pytest.approx(0.0956, rel=1e-12)


def test_setup_in_the_last_interval_of_both_axes():
    table = proof.written_table(library(), CELL, SETUP)
    # 0.8 ns is three quarters of 0.2..1, 0.675 ns a quarter of 0.4..1.5
    # row 0.2: 0.118 + 0.25 * (0.061 - 0.118) = 0.10375, row 1: 0.262 + 0.25 * (0.197 - 0.262) = 0.24575
    # then 0.10375 + 0.75 * (0.24575 - 0.10375) = 0.21025 ns
    assert proof.lookup(table, at(0.8, 0.675)) == pytest.approx(0.21025, rel=1e-12)


def test_setup_beyond_the_last_index_is_extrapolated():
    table = proof.written_table(library(), CELL, SETUP)
    # 1.4 ns and 2.05 ns lie one and a half of the last interval on
    # row 0.2: 0.118 - 1.5 * 0.057 = 0.0325, row 1: 0.262 - 1.5 * 0.065 = 0.1645
    # then 0.0325 + 1.5 * (0.1645 - 0.0325) = 0.2305 ns
    assert proof.lookup(table, at(1.4, 2.05)) == pytest.approx(0.2305, rel=1e-12)


def test_own_index_lines_replace_the_template():
    table = proof.written_table(library(), CELL, ("D", "CLK", "setup_rising", "fall_constraint"))
    assert table["indices"] == [[0.01, 0.3, 1.2], [0.01, 0.3, 1.2]]
    # half of 0.3..1.2 on both axes: (0.1 + 0.06 + 0.23 + 0.18) / 4 = 0.1425 ns
    assert proof.lookup(table, at(0.75, 0.75)) == pytest.approx(0.1425, rel=1e-12)


@pytest.mark.parametrize("slew", [0.01, 0.2, 0.7, 3.0])
def test_pulse_width_of_one_index_holds_at_any_slew(slew):
    table = proof.written_table(library(), CELL, ("CLK", "CLK", "min_pulse_width", "rise_constraint"))
    assert table["indices"] == [[0.2]] and proof.lookup(table, at(slew, slew)) == 0.15


def test_pulse_width_over_the_related_slew():
    table = proof.written_table(library(), CELL, ("CLK", "CLK", "min_pulse_width", "fall_constraint"))
    # 0.6 ns is half of 0.2..1: 0.12 + 0.06 / 2 = 0.15 ns, read on the related axis alone
    assert proof.lookup(table, at(5.0, 0.6)) == pytest.approx(0.15, rel=1e-12)


def test_units_scale_the_tables(tmp_path):
    scaled = library(tmp_path, ('time_unit : "1ns";', 'time_unit : "1000ps";'),
                     ('leakage_power_unit : "1pW";', 'leakage_power_unit : "1nW";'))
    assert proof.lookup(proof.written_table(scaled, CELL, SETUP), at(0.065, 0.33)) == pytest.approx(0.0956, rel=1e-12)
    states, whole = proof.written_leakage(scaled, CELL)
    assert states == pytest.approx({"!CLK&D&Q": 120000.0, "CLK&!D&!Q": 180000.0}, rel=1e-12)
    assert whole == pytest.approx(150000.0, rel=1e-12)


# tables that are absent or garbled

def test_a_missing_table_fails():
    for cell, address, message in ((CELL, ("D", "CLK", "recovery_rising", "rise_constraint"), "no tables"),
                                   (CELL, ("RESET_B", "CLK", "recovery_rising", "rise_constraint"), "no pin groups"),
                                   ("sg13g2_dfrbp_2", SETUP, "holds no cell sg13g2_dfrbp_2")):
        with pytest.raises(ProofError, match=message):
            proof.written_table(library(), cell, address)
    with pytest.raises(ProofError, match="no tables"):
        proof.power_table(library(), CELL, "Q", "D", "rise_power")


@pytest.mark.parametrize("old, new, message", [
    ('"0.15, 0.118, 0.061", \\\n', "", "2 rows of 3, 3 values, and its indices give 3 x 3"),
    ('"0.15, 0.118, 0.061"', '"0.15, 0.118"', "3 rows of 3, 2, 3 values"),
    ('"0.15, 0.118, 0.061"', '"0.15, O.118, 0.061"', "is not made of numbers"),
    ("rise_constraint (constraint_3x3)", "rise_constraint (constraint_4x4)", "template constraint_4x4 is not in"),
])
def test_a_garbled_table_fails(tmp_path, old, new, message):
    with pytest.raises(ProofError, match=message):
        proof.written_table(library(tmp_path, (old, new)), CELL, SETUP)


def test_index_lines_that_do_not_rise_fail(tmp_path):
    with pytest.raises(ProofError, match="index_1 does not rise"):
        proof.written_table(library(tmp_path, ('index_1 ("0.01, 0.3, 1.2");', 'index_1 ("0.01, 1.2, 0.3");')), CELL,
                            ("D", "CLK", "setup_rising", "fall_constraint"))


def test_an_unreadable_library_fails(tmp_path):
    with pytest.raises(ProofError, match="no such Liberty file"):
        proof.open_library(tmp_path / "absent.lib")
    with pytest.raises(ProofError, match="no such Liberty file"):
        proof.open_library(tmp_path)
    cut = tmp_path / "cut.lib"
    cut.write_text(FLOP.read_text()[:2000])
    with pytest.raises(ProofError, match="is not closed at the end of the file"):
        proof.open_library(cut)
    garbage = tmp_path / "garbage.lib"
    garbage.write_bytes(bytes(range(256)))
    with pytest.raises(ProofError, match="garbage.lib"):
        proof.open_library(garbage)


# capacitance

VDD = 1.08


def pulse(time, start, peak):
    # up over 0.05 ns, flat for 0.1 ns, down over 0.05 ns: 0.15 ns of the peak
    return numpy.interp(time, numpy.array([start, start + 0.05, start + 0.15, start + 0.2]) * 1e-9,
                        [0.0, peak, peak, 0.0], left=0.0, right=0.0)


def edge_data(scale=1.0):
    time = numpy.linspace(0.0, 4e-9, 401)
    # 14.4 uA for 0.15 ns is 2.16 fC, 14.112 uA is 2.1168 fC; over 1.08 V, 2 fF and 1.96 fF
    pin = scale * (pulse(time, 1.2, -14.4e-6) + pulse(time, 2.7, 14.112e-6))
    # 1 nA of leakage, and 20 uA for 0.15 ns from the supply in the falling window
    supply = -(1e-9 + pulse(time, 2.8, 20e-6))
    level = numpy.interp(time, numpy.array([1.2, 1.25, 2.7, 2.75]) * 1e-9, [0.0, VDD, VDD, 0.0])
    return {"time": time, "i(vd)": pin, "i(vvdd)": supply, "v(q)": numpy.zeros_like(time), "v(d)": level}


EDGE_INFO = {"pin": "d", "outputs": ["q"], "rise": (1.0, 2.0), "fall": (2.5, 3.5)}


def test_capacitance_from_the_charge_of_its_edge():
    rise, rise_energy, fall, fall_energy = characterize.measure_input(edge_data(), EDGE_INFO, VDD)
    assert rise == pytest.approx(0.002, rel=1e-9) and fall == pytest.approx(0.00196, rel=1e-9)
    # 3 fC above the leakage at 1.08 V: 3.24 fJ
    assert rise_energy == pytest.approx(0.0, abs=1e-12) and fall_energy == pytest.approx(3.24e-3, rel=1e-9)
    assert proof.judge(0.002, rise, 0.05, 0.0)["passed"] and proof.judge(0.00196, fall, 0.05, 0.0)["passed"]
    # a factor of 2 in the charge
    doubled = characterize.measure_input(edge_data(2.0), EDGE_INFO, VDD)
    assert doubled[0] == pytest.approx(0.004, rel=1e-9)
    assert not proof.judge(0.002, doubled[0], 0.05, 0.0)["passed"]
    assert not proof.judge(2 * 0.002, rise, 0.05, 0.0)["passed"]


def test_capacitance_edge_that_switches_the_output_fails():
    data = edge_data()
    data["v(q)"] = numpy.where(data["time"] > 1.5e-9, VDD, 0.0)
    with pytest.raises(MeasurementError, match="output q switched while d rises alone"):
        characterize.measure_input(data, EDGE_INFO, VDD)


def swept():
    # 1.6 fF with a bump to 3.2 fF at 0.54 V over 0.27..0.81 V, every 2 mV
    levels = numpy.linspace(0.0, VDD, 541)
    capacitance = 0.0016 + numpy.interp(levels, [0.27, 0.54, 0.81], [0.0, 0.0016, 0.0], left=0.0, right=0.0)
    return levels, capacitance


def test_swept_capacitance_by_hand():
    levels, capacitance = swept()
    # (1.6 fF * 1.08 V + 0.54 V * 1.6 fF / 2) / 1.08 V = (1.728 + 0.432) / 1.08 = 2 fF
    assert proof.swept_capacitance(levels, capacitance, VDD) == pytest.approx(0.002, rel=1e-9)
    assert proof.swept_capacitance(levels, 2 * capacitance, VDD) == pytest.approx(0.004, rel=1e-9)
    with pytest.raises(MeasurementError, match="not from 0 to 1.08 V"):
        proof.swept_capacitance(levels[:-1], capacitance[:-1], VDD)
    with pytest.raises(MeasurementError, match="540 capacitances for 541 levels"):
        proof.swept_capacitance(levels, capacitance[1:], VDD)


def sweep(value, kept=True, state="CLK=0 Q=0", measured=True):
    return {"pin": "D", "state": state, "value": value, "kept": kept, "peak": 0.0032, "measured": measured}


def test_swept_capacitance_catches_a_factor_of_two(tmp_path):
    levels, capacitance = swept()
    value = proof.swept_capacitance(levels, capacitance, VDD)
    rows = proof.judge_capacitance(library(), CELL, [sweep(value)], BOUNDS)
    # rise 2 fF, fall 1.96 fF, both within 5 % and with no floor
    assert [(row["table"], row["passed"]) for row in rows] == [("rise_capacitance", True), ("fall_capacitance", True)]
    assert rows[1]["bound"] == pytest.approx(0.0001) and rows[1]["difference"] == pytest.approx(-0.00004)
    doubled = proof.swept_capacitance(levels, 2 * capacitance, VDD)
    assert not any(row["passed"] for row in proof.judge_capacitance(library(), CELL, [sweep(doubled)], BOUNDS))
    written = library(tmp_path, ("rise_capacitance : 0.002;", "rise_capacitance : 0.004;"))
    assert [row["passed"] for row in proof.judge_capacitance(written, CELL, [sweep(value)], BOUNDS)] == [False, True]


def test_capacitance_is_judged_only_where_the_outputs_kept():
    rows = proof.judge_capacitance(library(), CELL, [sweep(0.002), sweep(0.004, False, "CLK=1 Q=0", False)], BOUNDS)
    assert {row["state"] for row in rows} == {"CLK=0 Q=0"} and all(row["passed"] for row in rows)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_only_the_measured_state_gates_and_the_others_are_its_spread(order):
    found = [sweep(0.002), sweep(0.0012, state="CLK=0 Q=1", measured=False)]
    rows = proof.judge_capacitance(library(), CELL, [found[k] for k in order], BOUNDS)
    gating = [row for row in rows if row["kind"] == "capacitance"]
    others = [row for row in rows if row["kind"] == "capacitance state"]
    assert {row["state"] for row in gating} == {"CLK=0 Q=0"} and all(row["passed"] for row in gating)
    assert {row["state"] for row in others} == {"CLK=0 Q=1"} and not any(row["passed"] for row in others)
    result = {"comparisons": rows, "corner": "slow_1p08V_125C", "bound": 0.05}
    assert proof.failures(result) == [] and len(proof.spread(result)) == 2
    # a sweep of the measured state that is missing fails
    with pytest.raises(ProofError, match="measured the pin in"):
        proof.judge_capacitance(library(), CELL, [found[1]], BOUNDS)


def test_levels_of_a_condition_and_of_a_state():
    assert proof.levels_of("!CLK&D&RESET_B&!Q") == {"CLK": 0, "D": 1, "RESET_B": 1, "Q": 0}
    assert proof.levels_of("CLK=0&d=1", "=") == {"CLK": 0, "D": 1}
    # a pin that switches an output in every state is judged switching
    rows = proof.judge_capacitance(library(), CELL, [sweep(0.002, False)], BOUNDS)
    assert len(rows) == 2 and all(row["switching"] for row in rows)


# leakage

def test_settled_just_inside_and_just_outside():
    assert proof.SETTLED == 0.005
    for middle, expected in ((100.4999, True), (100.5001, False), (99.5001, True), (99.4999, False)):
        assert proof.settled(100.0, middle) is expected, middle


def test_leakage_within_its_bound_but_not_settled_does_not_pass():
    states = [{"when": "!CLK&D&Q", "value": 121.0, "middle": 125.0, "window": 1e6, "settled": False},
              {"when": "CLK&!D&!Q", "value": 181.0, "middle": 181.1, "window": 1e3, "settled": True}]
    rows = proof.judge_leakage(library(), CELL, states, BOUNDS)
    assert [(row["state"], row["share"] < 1, row["passed"]) for row in rows] == [
        ("!CLK&D&Q", True, False), ("CLK&!D&!Q", True, True), ("mean", True, False)]
    # the mean of 121 and 181 pW against cell_leakage_power 150 pW
    assert rows[2]["reference"] == pytest.approx(151.0) and rows[2]["table"] == "cell_leakage_power"
    assert proof.describe(rows[0]).endswith(", not settled")
    states[0]["settled"] = True
    assert all(row["passed"] for row in proof.judge_leakage(library(), CELL, states, BOUNDS))


def test_leakage_of_some_states_has_no_cell_row():
    rows = proof.judge_leakage(library(), CELL, [{"when": "CLK&!D&!Q", "value": 181.0, "window": 1e3,
                                                   "settled": True}], BOUNDS)
    assert [row["state"] for row in rows] == ["CLK&!D&!Q"]


def test_leakage_state_absent_from_the_library_fails():
    with pytest.raises(ProofError, match="has no leakage_power when CLK&D&Q"):
        proof.judge_leakage(library(), CELL, [{"when": "CLK&D&Q", "value": 120.0, "window": 1e3, "settled": True}],
                            BOUNDS)


def test_leakage_given_twice_fails(tmp_path):
    with pytest.raises(ProofError, match=r"given twice \(!CLK&D&Q\)"):
        proof.written_leakage(library(tmp_path, ('when : "CLK&!D&!Q";', 'when : "!CLK&D&Q";')), CELL)


# internal power

class Plan:
    def lvf_columns(self):
        return {("CLK", "Q", "cell_rise"): 0, ("CLK", "Q", "rise_transition"): 1, ("CLK", "Q", "cell_fall"): 3,
                ("CLK", "Q", "fall_transition"): 4}


def test_power_against_hand_interpolation():
    # 0.2 ns is a quarter of 0.1..0.5, 0.04 pF three quarters of 0.01..0.05
    # rise: row 0.1: 0.004 + 0.75 * 0.001 = 0.00475, row 0.5: 0.006 + 0.75 * 0.0012 = 0.0069, then 0.0052875 pJ
    # fall: row 0.1: 0.003 + 0.75 * 0.0008 = 0.0036, row 0.5: 0.0052 + 0.75 * 0.0009 = 0.005875, then 0.00416875
    # input D at 0.3 ns: rise 0.0014, fall 0.0015 pJ
    found = {"arcs": [0.3, 0.1, 0.0052875 * 1.04, 0.3, 0.1, 0.00416875 * 0.94, 0.3, 0.1, 9.0],
             "inputs": [{"pin": "D", "when": "!CLK&!Q", "rise_power": 0.0014, "fall_power": 0.0015 * 1.06}]}
    rows = proof.judge_power(library(), CELL, Plan(), found, 0.2, 0.04, 0.3, BOUNDS)
    assert [(row["pin"], row["table"], row["passed"]) for row in rows] == [
        ("Q", "rise_power", True), ("Q", "fall_power", False), ("D", "rise_power", True), ("D", "fall_power", False)]
    assert rows[0]["written"] == pytest.approx(0.0052875, rel=1e-12)
    assert rows[1]["written"] == pytest.approx(0.00416875, rel=1e-12)
    assert rows[3]["written"] == pytest.approx(0.0015, rel=1e-12)
    chosen = proof.judge_power(library(), CELL, Plan(), {**found, "inputs": []}, 0.2, 0.04, 0.3, BOUNDS,
                               [("Q", "CLK", "fall_power")])
    assert [row["table"] for row in chosen] == ["fall_power"]
    with pytest.raises(ProofError, match="judged input_transition_time 0.1 is an index"):
        proof.judge_power(library(), CELL, Plan(), found, 0.1, 0.04, 0.3, BOUNDS)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_side_arc_power_is_that_of_the_state_of_the_longest_delay_in_either_order(order):
    # the CLK to Q rise table stands in for a side arc's: 0.0052875 pJ at the point, as above; the slower state
    # (0.31 ns) carries an energy within 4 %, the faster one (0.30 ns) one 20 % off
    rows = [[0.31, 0.1, 0.0052875 * 1.04], [0.30, 0.1, 0.0052875 * 1.2]]
    states = ["CLK=0 D=1", "CLK=1 D=0"]
    arc = {"related_pin": "CLK", "tables": [("Q", "rise_power", 0)], "rows": [rows[k] for k in order],
           "states": [states[k] for k in order]}
    found = {"arcs": None, "side_arcs": [arc], "inputs": []}
    (row,) = proof.judge_power(library(), CELL, Plan(), found, 0.2, 0.04, 0.3, BOUNDS)
    assert row["side_state"] == "CLK=0 D=1" and row["passed"]
    assert row["reference"] == pytest.approx(0.0052875 * 1.04)
    # a table left out of the judged list is not judged
    assert proof.judge_power(library(), CELL, Plan(), found, 0.2, 0.04, 0.3, BOUNDS, [("Q", "CLK", "fall_power")]) == []


# the grid of a constraint table

@pytest.mark.parametrize("axis", ["index_1", "index_2"])
@pytest.mark.parametrize("factor, added", [(1 - 1e-6, False), (1 + 1e-6, True)])
def test_interval_miss_of_the_floor_just_inside_and_just_past(axis, factor, added):
    # ends 10 and 14 ps interpolate to 12 ps; the probe lies 1 ps off, half the 2 ps floor, as 5 % of 13 ps is
    # only 0.65 ps
    probes = [((axis, 0.5), {"rise": 0.012 + 0.001 * factor}, [{"rise": 0.010}, {"rise": 0.014}]),
              ((axis, 1.5), {"rise": 0.012 - 0.001 * factor}, [{"rise": 0.010}, {"rise": 0.014}])]
    found, worst = characterize.interval_misses(probes, {"rise_constraint": ["rise"]}, 0.5, 0.05, 0.002)
    other = "index_2" if axis == "index_1" else "index_1"
    assert found[axis] == ({0.5, 1.5} if added else set()) and found[other] == set()
    assert worst == pytest.approx(0.5 * factor, rel=1e-9)


@pytest.mark.parametrize("axis", ["index_1", "index_2"])
@pytest.mark.parametrize("step, added", [(1e-6, False), (-1e-6, True)])
def test_interval_miss_of_the_relative_bound_just_inside_and_just_past(axis, step, added):
    # ends 1 and 1.2 ns interpolate to 1.1 ns; at 1.1 / 0.975 ns the probe lies 2.5 % of itself off, half its
    # 5 % bound; 1.1 / (0.975 + e) uses 0.5 - 20 e of the bound
    middle = 1.1 / (0.975 + step)
    probes = [((axis, 0.75), {"rise": middle}, [{"rise": 1.0}, {"rise": 1.2}])]
    found, worst = characterize.interval_misses(probes, {"rise_constraint": ["rise"]}, 0.5, 0.05, 0.002)
    assert found[axis] == ({0.75} if added else set())
    assert worst == pytest.approx(0.5 - 20 * step, rel=1e-6)


@pytest.mark.parametrize("hidden, shown", [("a", "b"), ("b", "a")])
def test_interval_miss_is_that_of_the_written_table(hidden, shown):
    # the written table holds the greater search, which runs straight, so the other's bend adds nothing
    probes = [(("index_1", 0.5), {hidden: 1.5, shown: 2.0}, [{hidden: 1.0, shown: 2.0}, {hidden: 1.0, shown: 2.0}])]
    found, worst = characterize.interval_misses(probes, {"rise_constraint": ["a", "b"]}, 0.5, 0.05, 0.002)
    assert found == {"index_1": set(), "index_2": set()} and worst == 0.0
    # on its own the bent search misses by 0.5 ns against 5 % of 1.5 ns
    found, worst = characterize.interval_misses(probes, {"rise_constraint": ["a", "b"], "fall_constraint": [hidden]},
                                                0.5, 0.05, 0.002)
    assert found["index_1"] == {0.5} and worst == pytest.approx(0.5 / (0.05 * 1.5))


def test_grid_position_in_a_refined_grid():
    entry = {"index_1": [0.0186, 0.2, 0.51636], "index_2": [0.0186, 0.51636]}
    assert characterize.grid_position(entry, [0.51636, 0.0186], "check") == [2, 0]
    with pytest.raises(MeasurementError, match="0.2 ns is not an index of its index_2"):
        characterize.grid_position(entry, [0.51636, 0.2], "check")


# processes in step

def test_together_gives_each_process_its_own_results():
    received = {"a": [], "b": []}

    def process(name, rounds, width):
        for round_ in range(rounds):
            results = yield [f"{name}{round_}.{k}" for k in range(width)]
            received[name].append(results)
        return f"{name} done"

    def instant():
        return "instant"
        yield

    driver = characterize.together([process("a", 3, 2), instant(), process("b", 1, 1)])
    handed = []
    tasks = next(driver)
    try:
        while True:
            handed.append(tasks)
            tasks = driver.send([task.upper() for task in tasks])
    except StopIteration as stop:
        values = stop.value
    assert handed == [["a0.0", "a0.1", "b0.0"], ["a1.0", "a1.1"], ["a2.0", "a2.1"]]
    assert received == {"a": [["A0.0", "A0.1"], ["A1.0", "A1.1"], ["A2.0", "A2.1"]], "b": [["B0.0"]]}
    assert values == ["a done", "instant", "b done"]


# a search that passes at the low end

class Stage:
    def __init__(self):
        self.tasks = []

    def task(self, name, kind, points, **extra):
        self.tasks.append({"name": name, "kind": kind, **extra})
        return {"kind": kind, "points": points}


def drive(stage, process, boundary):
    def rows(task):
        return {"values": numpy.array([[1.0 if point["offset"] >= boundary(point["c"], point["r"]) else 0.0, 0.4]
                                       for point in task["points"]])}

    return answered(process, rows)


def floor_search(boundary, grid, floor, seeds=None):
    stage = Stage()
    process = characterize.search_process(stage, "pulse", lambda c, r, offset: {"c": c, "r": r, "offset": offset},
                                          grid, lambda c, r: (0.05, 1.0), {"resolution": 0.002, "pushout": 0.1},
                                          seeds=seeds, coordinates=grid, floor=floor)
    return drive(stage, process, boundary), stage


def test_proof_searches_at_a_finer_resolution_and_time_step(monkeypatch):
    plans = []

    class Plan:
        def __init__(self, cell, header):
            self.header = header
            plans.append(self)

        def processes(self, stage, settings):
            self.settings = settings
            return {"hold": "the hold process"}

        def proof_entries(self):
            return [(("D", "CLK", "hold_rising", "rise_constraint"), "hold", ["rise"])]

    monkeypatch.setattr(characterize, "plan_class", lambda cell: Plan)
    monkeypatch.setattr(characterize, "Stage", lambda *arguments: None)
    cell = type("Cell", (), {"name": "cell"})()
    header = {"constraint": ("constraint_template", [[0.1, 0.5], [0.2, 0.6]])}
    processes, entries, resolution = proof.search_processes(
        None, cell, None, header, "build", {"resolution": 0.0005, "search_step": 0.01}, 4,
        {"first": (0.25, 0.8)}, None)
    (plan,) = plans
    assert plan.search_step == pytest.approx(0.0025) and plan.settings["resolution"] == pytest.approx(0.000125)
    assert resolution == pytest.approx(0.000125)
    assert plan.header["constraint"] == ("constraint_template", [[0.25], [0.8]])
    assert processes == {"cell: first: hold": "the hold process"}
    assert entries == {("D", "CLK", "hold_rising", "rise_constraint"): {"first": ("hold", ["rise"])}}


def test_search_with_the_floor_takes_the_low_end():
    # the pulse at 0.5 ns already passes at 0.05 ns, its low end
    def boundary(c, r):
        return 0.0 if c == 0.5 else 0.3

    grid = [(0.02, 0.0), (0.5, 0.0)]
    result, stage = floor_search(boundary, grid, True)
    assert result["values"][1] == 0.05 and 0.3 <= result["values"][0] <= 0.302
    assert result["secants"][1] == 0 and result["transients"][1] == 2
    assert all(task["floor"] for task in stage.tasks if task["kind"] == "bracket")
    with pytest.raises(MeasurementError, match="not bracketed.*low end"):
        floor_search(boundary, grid, False)


def test_search_without_the_floor_asks_for_none():
    result, stage = floor_search(lambda c, r: 0.3, [(0.02, 0.0)], False)
    assert 0.3 <= result["values"][0] <= 0.302 and not any("floor" in task for task in stage.tasks)


def test_search_with_the_floor_from_seeds():
    grid = [(c, r) for c in (0.02, 0.5, 1.0) for r in (0.02, 0.5, 1.0)]
    seeds = [k for k, (c, r) in enumerate(grid) if c in (0.02, 1.0) and r in (0.02, 1.0)]

    # every point passes at its low end but the slowest corner's
    def boundary(c, r):
        return 0.4 if (c, r) == (1.0, 1.0) else 0.0

    result, _ = floor_search(boundary, grid, True, seeds)
    for (c, r), value in zip(grid, result["values"]):
        low = 0.4 if (c, r) == (1.0, 1.0) else 0.05
        assert low <= value <= low + 0.002, (c, r)


def test_at_low_end_is_finished_with_its_low_end():
    search = AtLowEnd(0.05)
    assert search.done and search.result == search.low == search.high == 0.05
    assert search.probes == 0 and search.secants == 0 and search.gradient() is None


@pytest.mark.parametrize("floor", [False, True])
def test_bracket_measurement_allows_a_pass_at_the_low_end_only_with_the_floor(monkeypatch, floor):
    monkeypatch.setattr(characterize, "measure_task",
                        lambda raw_path, task: {"values": numpy.array([[1.0, 0.4], [1.0, 0.4]])})
    task = {"points": [{"info": {"label": "low"}}, {"info": {"label": "high"}}], "pushout": 0.1, "forbid": False}
    if floor:
        assert len(characterize.measure_bracket("out.raw", {**task, "floor": True})["values"]) == 2
    else:
        with pytest.raises(MeasurementError, match=r"passes at the low end \(low\)"):
            characterize.measure_bracket("out.raw", task)


def test_constraint_grid_gains_midpoints_where_the_table_bends():
    # straight up to 1 ns, then bending by (c - 1)^2; flat over the related slew
    def boundary(c, r):
        return 0.1 + 0.1 * c + max(0.0, c - 1.0) ** 2

    slews = [0.02, 0.5, 1.0, 2.5]
    searches = {"rise": ("setup", lambda c, r: (c, r), lambda c, r, offset: {"c": c, "r": r, "offset": offset},
                         lambda c, r: (-1.0, 4.0), False)}
    settings = {"resolution": 0.002, "pushout": 0.1, "proof_bound": 0.05, "proof_floor": 0.002, "refine_share": 0.5}
    stage = Stage()
    result = drive(stage, characterize.constraint_process(stage, searches, {"rise_constraint": ["rise"]}, slews, slews,
                                                          settings), boundary)
    # first probes: only 1..2.5 bends, 0.8375 ns at 1.75 against 1.4 ns between its ends, 13.4 times its bound;
    # the straight intervals miss by at most the 2 ps resolution. Then 1..1.75 and 1.75..2.5 miss by 0.1406 ns
    # at 1.375 (0.378 ns) and 2.125 (1.578 ns)
    assert result["added"] == {"index_1": [1.75, 1.375, 2.125], "index_2": []}
    assert result["index_1"] == [0.02, 0.5, 1.0, 1.375, 1.75, 2.125, 2.5] and result["index_2"] == slews
    assert 13.0 < result["probe_miss"] < 14.0
    for i, c in enumerate(result["index_1"]):
        for j, r in enumerate(result["index_2"]):
            assert boundary(c, r) <= result["written"]["rise_constraint"][i][j] <= boundary(c, r) + 0.002


def bend_between_lines():
    """A bump in the constraint over 0.5 to 1 ns of the constrained slew that only the second row, 0.5 ns of the
    related slew, reaches: zero on the other rows and at every shipped index."""
    def boundary(c, r):
        return 0.1 + 0.1 * c + 0.2 * max(0.0, 1 - abs(c - 0.75) / 0.25) * max(0.0, 1 - abs(r - 0.5) / 0.3)

    slews = [0.02, 0.5, 1.0, 2.5]
    searches = {"rise": ("hold", lambda c, r: (c, r), lambda c, r, offset: {"c": c, "r": r, "offset": offset},
                         lambda c, r: (-1.0, 4.0), False)}
    settings = {"resolution": 0.002, "pushout": 0.1, "proof_bound": 0.05, "proof_floor": 0.002, "refine_share": 0.5}
    stage = Stage()
    result = drive(stage, characterize.constraint_process(stage, searches, {"rise_constraint": ["rise"]}, slews, slews,
                                                          settings), boundary)
    return result, boundary


def test_constraint_grid_is_probed_on_every_line():
    result, boundary = bend_between_lines()
    # the first, middle and last rows (0.02, 1.0 and 2.5 ns) see no bump; the row at 0.5 ns reads 0.2 ns above
    # interpolation at 0.75 ns. Then the new column at 0.75 ns bends over the related slew: 0.04 ns at 0.26 ns
    # against 0.1 ns between its ends, and 0.033 ns at 0.75 ns against 0.1 ns
    assert result["added"] == {"index_1": [0.75], "index_2": [0.26, 0.75]}
    assert result["index_1"] == [0.02, 0.5, 0.75, 1.0, 2.5]
    assert result["index_2"] == [0.02, 0.26, 0.5, 0.75, 1.0, 2.5]
    for i, c in enumerate(result["index_1"]):
        for j, r in enumerate(result["index_2"]):
            assert boundary(c, r) <= result["written"]["rise_constraint"][i][j] <= boundary(c, r) + 0.002


def test_constraint_probes_on_three_lines_miss_the_bend(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "vemta", copy / "vemta", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "--quiet", "-p1", "-d", str(copy), "-i",
                    str(ROOT / "tests" / "faults" / "constraint_probes_three_lines.patch")], check=True)
    script = "import json, test_proof\nprint(json.dumps(test_proof.bend_between_lines()[0]['added']))\n"
    result = subprocess.run([sys.executable, "-c", script], capture_output=True, text=True, timeout=120, cwd=tmp_path,
                            env={**os.environ, "PYTHONPATH": os.pathsep.join([str(copy), str(ROOT / "tests")])})
    assert result.returncode == 0, result.stdout + result.stderr
    assert json.loads(result.stdout) == {"index_1": [], "index_2": []}


# what the library leaves out

def flop_cell():
    (cell,) = liberty.read_library(FLOP).groups("cell")
    return cell


def pin(cell, name):
    return next(group for group in cell.groups("pin") if group.names[0] == name)


def timing_types(cell, name):
    return [group.simple("timing_type") for group in pin(cell, name).groups("timing")]


def timing_address(timing_type, table):
    return {"group": "timing", "pin": "D", "related_pin": "CLK", "timing_type": timing_type, "table": table}


def test_leave_out_a_constraint_table_then_its_timing_group():
    cell = flop_cell()
    leave_out(cell, timing_address("setup_rising", "rise_constraint"), FLOP)
    setup = pin(cell, "D").groups("timing")[0]
    assert [group.kind for group in setup.groups("fall_constraint")] == ["fall_constraint"]
    assert not setup.groups("rise_constraint") and setup.simple("related_pin") == '"CLK"'
    leave_out(cell, timing_address("setup_rising", "fall_constraint"), FLOP)
    assert timing_types(cell, "D") == ["hold_rising"]
    # the hold group and the other pins keep every table
    assert len(pin(cell, "D").groups("timing")[0].groups("rise_constraint")) == 1
    assert timing_types(cell, "CLK") == ["min_pulse_width"]


def test_leave_out_a_leakage_state_and_an_input_power_table():
    cell = flop_cell()
    leave_out(cell, {"group": "leakage_power", "when": "CLK&!D&!Q"}, FLOP)
    assert [group.simple("when") for group in cell.groups("leakage_power")] == ['"!CLK&D&Q"']
    leave_out(cell, {"group": "internal_power", "pin": "D", "table": "fall_power", "when": "!CLK&!Q"}, FLOP)
    (power,) = pin(cell, "D").groups("internal_power")
    assert power.groups("rise_power") and not power.groups("fall_power")


@pytest.mark.parametrize("address", [
    timing_address("recovery_rising", "rise_constraint"),
    {**timing_address("setup_rising", "rise_constraint"), "related_pin": "D"},
    {**timing_address("setup_rising", "rise_constraint"), "pin": "Q"},
    {"group": "leakage_power", "when": "CLK&D&Q"},
    {"group": "internal_power", "pin": "Q", "related_pin": "D", "table": "rise_power"},
])
def test_leave_out_of_nothing_fails(address):
    with pytest.raises(LibertyError, match="not one"):
        leave_out(flop_cell(), address, FLOP)


def test_leaving_out_a_table_twice_fails():
    cell = flop_cell()
    leave_out(cell, timing_address("hold_rising", "fall_constraint"), FLOP)
    with pytest.raises(LibertyError, match="0 tables to leave out"):
        leave_out(cell, timing_address("hold_rising", "fall_constraint"), FLOP)


def test_assemble_leaves_out_what_omit_names(tmp_path):
    omit = {CELL: [timing_address("setup_rising", "rise_constraint"), {"group": "leakage_power", "when": "!CLK&D&Q"}],
            "sg13g2_inv_1": [{"group": "leakage_power", "when": "A"}]}
    output = assemble([FLOP], tmp_path / "out.lib", lambda text: None, omit=omit)
    written = proof.open_library(output)
    with pytest.raises(ProofError, match="no tables"):
        proof.written_table(written, CELL, SETUP)
    assert proof.lookup(proof.written_table(written, CELL, ("D", "CLK", "setup_rising", "fall_constraint")),
                        at(0.75, 0.75)) == pytest.approx(0.1425)
    assert proof.written_leakage(written, CELL)[0] == {"CLK&!D&!Q": 180.0}
    whole = assemble([FLOP], tmp_path / "whole.lib", lambda text: None)
    assert proof.written_leakage(proof.open_library(whole), CELL)[0] == {"!CLK&D&Q": 120.0, "CLK&!D&!Q": 180.0}


# the configuration

def test_selection_of_each_profile(config):
    chosen = proof.selection(config, "ci")
    assert chosen["points"] == ["first", "last"] and ("D", "CLK", "setup_rising", "rise_constraint") in chosen["tables"]
    assert chosen["capacitance"] == ["D"] and chosen["power"] == [("Q", "CLK", "rise_power")] and chosen["inputs"] == []
    full = proof.selection(config, "full")
    assert {key: value for key, value in full.items() if key != "cases"} == {
        "points": ["first", "between", "last"], "tables": None, "capacitance": None, "leakage": None, "power": None,
        "inputs": None}
    assert chosen["cases"] == [] and {"corner": "slow_1p08V_125C", "cell": "sg13g2_dfrbpq_1",
                                      "table": ("Q", "CLK", "rise_power"), "point": (0.45, 0.15)} in full["cases"]


def test_proof_case_of_a_cell_the_profile_lacks_fails(config):
    changed = copy.deepcopy(config)
    changed["profile"]["ci"]["proof"]["cases"] = [{"corner": "slow_1p08V_125C", "cell": "sg13g2_dfrbpq_1",
                                                    "table": ["Q", "CLK", "rise_power"], "point": [0.45, 0.15]}]
    with pytest.raises(configuration.ConfigError, match="does not hold"):
        proof.selection(changed, "ci")


@pytest.mark.parametrize("case, words", [
    ({"corner": "slow_1p08V_125C", "cell": "sg13g2_dfrbpq_1", "table": ["Q", "CLK", "rise_power"]}, "each case"),
    ({"corner": "slow_1p08V_125C", "cell": "sg13g2_dfrbpq_1", "table": ["Q", "CLK", "cell_rise"],
      "point": [0.45, 0.15]}, "table"),
    ({"corner": "slow_1p08V_125C", "cell": "sg13g2_dfrbpq_1", "table": ["Q", "CLK"], "point": [0.45, 0.15]},
     "table"),
    ({"corner": "slow_1p08V_125C", "cell": "sg13g2_dfrbpq_1", "table": ["Q", "CLK", "rise_power"],
      "point": [0.45]}, "point"),
    ({"corner": "slow_1p08V_125C", "cell": "sg13g2_dfrbpq_1", "table": ["Q", "CLK", "rise_power"],
      "point": [0.45, 0.0]}, "point"),
    ({"corner": "slow_1p08V_125C", "cell": "sg13g2_dfrbpq_1", "table": ["Q", "CLK", "rise_power"],
      "point": ["0.45", 0.15]}, "point"),
    ({"corner": 1, "cell": "sg13g2_dfrbpq_1", "table": ["Q", "CLK", "rise_power"], "point": [0.45, 0.15]},
     "names"),
])
def test_garbled_proof_case_fails(config, case, words):
    changed = copy.deepcopy(config)
    changed["profile"]["ci"]["proof"]["cases"] = [{**case, "cell": "sg13g2_dfrbp_1"} if "cell" in case else case]
    with pytest.raises(configuration.ConfigError, match=words):
        proof.selection(changed, "ci")


@pytest.mark.parametrize("key, value", [
    ("tables", [["D", "CLK", "setup_rising"]]),
    ("tables", ["D", "CLK", "setup_rising", "rise_constraint"]),
    ("tables", "D CLK setup_rising rise_constraint"),
    ("power", [["Q", "CLK", "rise_power", "CLK"]]),
    ("inputs", [["D"]]),
    ("capacitance", "D"),
    ("capacitance", [["D"]]),
    ("leakage", [1]),
    ("points", ["first", "middle"]),
    ("points", []),
])
def test_garbled_proof_entry_fails(config, key, value):
    changed = copy.deepcopy(config)
    changed["profile"]["ci"]["proof"][key] = value
    with pytest.raises(configuration.ConfigError, match=f"proof {key}"):
        proof.selection(changed, "ci")


@pytest.mark.parametrize("value", [3, [["first"]]])
def test_proof_points_that_are_no_list_of_names_fail(config, value):
    changed = copy.deepcopy(config)
    changed["profile"]["ci"]["proof"]["points"] = value
    with pytest.raises(configuration.ConfigError, match="proof points"):
        proof.selection(changed, "ci")


def test_proof_entry_that_is_no_table_fails(config):
    changed = copy.deepcopy(config)
    changed["profile"]["ci"]["proof"] = ["first"]
    with pytest.raises(configuration.ConfigError, match="proof must be a table"):
        proof.selection(changed, "ci")


def test_proof_bounds_of_the_configuration(config):
    assert configuration.proof_bounds(config) == BOUNDS


@pytest.mark.parametrize("key", ["bound", "floor", "refine"])
@pytest.mark.parametrize("value", [None, 0, 0.0, -0.05, True, "5 %"])
def test_proof_bounds_missing_or_not_above_zero_fail(config, key, value):
    changed = copy.deepcopy(config)
    if value is None:
        del changed["proof"][key]
    else:
        changed["proof"][key] = value
    with pytest.raises(configuration.ConfigError, match=rf"\[proof\] {key} must be a number above 0"):
        configuration.proof_bounds(changed)


def test_proof_section_is_required(config):
    changed = copy.deepcopy(config)
    del changed["proof"]
    with pytest.raises(configuration.ConfigError, match=r"section \[proof\] is missing"):
        configuration.proof_bounds(changed)


# figures and report

def constraint_row(point, written, reference, timing_type="setup_rising"):
    return {"kind": "constraint", "cell": CELL, "pin": "D", "related_pin": "CLK", "timing_type": timing_type,
            "table": "rise_constraint", "point": point, **proof.judge(written, reference, 0.05, 0.002)}


def result():
    rows = [constraint_row("first", 0.1, 0.1), constraint_row("last", 0.2, 0.22), constraint_row("first", 0.1, 0.12),
            constraint_row("first", 0.05, 0.0505, "hold_rising"),
            {"kind": "capacitance", "cell": CELL, "pin": "D", "table": "rise_capacitance", "state": "CLK=0",
             **proof.judge(0.002, 0.0025, 0.05, 0.0)},
            {"kind": "leakage", "cell": CELL, "pin": "", "table": "leakage_power", "state": "!CLK&D&Q",
             "settled": True, **proof.judge(125.0, 150.0, 0.05, 0.0)},
            {"kind": "power", "cell": CELL, "pin": "D", "state": "!CLK&!Q", "table": "fall_power",
             **proof.judge(0.0015, 0.0015, 0.05, 0.0)}]
    return {"profile": "full", "corner": "slow_1p08V_125C", "cells": [CELL], "libraries": {CELL: "lib/x.lib"},
            "points": {"first": [0.083, 0.0633], "last": [0.72, 0.8193]}, "power_point": [0.3, 0.04, 0.3],
            "bound": 0.05, "floor": 0.002, "resolution": 0.000125, "stage_resolution": 0.0005, "comparisons": rows,
            "passed": False, "cost": {"core_seconds": 120.4, "simulated_core_seconds": 100.0, "decks": 9,
                                      "simulated": 7, "cells": {CELL: {"constraint": 100.0, "leakage": 20.4}},
                                      "wall_seconds": 30.0, "jobs": 4, "load": [1.0, 3.5]}}


def test_address_of_each_kind():
    rows = result()["comparisons"]
    assert proof.address_of(rows[1]) == timing_address("setup_rising", "rise_constraint")
    assert proof.address_of(rows[4]) is None
    assert proof.address_of(rows[5]) == {"group": "leakage_power", "when": "!CLK&D&Q"}
    assert proof.address_of({**rows[5], "table": "cell_leakage_power", "state": "mean"}) is None
    assert proof.address_of(rows[6]) == {"group": "internal_power", "pin": "D", "table": "fall_power",
                                         "when": "!CLK&!Q"}
    assert proof.address_of({**rows[6], "pin": "Q", "related_pin": "CLK", "table": "rise_power"}) == {
        "group": "internal_power", "pin": "Q", "table": "rise_power", "related_pin": "CLK"}


def test_describe_failures_and_summary():
    found = result()
    # 0.2 against 0.22 ns: -20 ps against 5 % of 220 ps
    assert proof.describe(found["comparisons"][1]) == (
        "sg13g2_dfrbp_1 CLK->D setup_rising rise_constraint last: written 200.0 ps, direct 220.0 ps, -20.0 ps "
        "against 11.0 ps")
    assert proof.describe(found["comparisons"][4]) == (
        "sg13g2_dfrbp_1 D rise_capacitance CLK=0: written 0.002, direct 0.0025, -20.00% against 5%")
    assert len(proof.failures(found)) == 4
    text = proof.summary(found)
    assert text.startswith("proof: slow_1p08V_125C: 3 of 7 figures within their bound; nearest its bound or furthest "
                           "past it: sg13g2_dfrbp_1 D rise_capacitance CLK=0")
    assert text.endswith("120 core-s on 4 jobs at a load average of 1.0 to 3.5")


def test_cell_figures_leave_out_a_table_once():
    figures = proof.cell_figures(result(), CELL, "build/proof/full/slow_1p08V_125C.json")
    assert figures["counts"] == {"constraint": {"judged": 4, "passed": 2}, "capacitance": {"judged": 1, "passed": 0},
                                 "leakage": {"judged": 1, "passed": 0}, "power": {"judged": 1, "passed": 1}}
    # shares: 20 / 11 and 20 / 6 ps, so the first point's miss is the worst
    assert figures["worst"]["constraint"]["reference"] == 0.12
    assert [entry["address"] for entry in figures["left_out"]] == [
        timing_address("setup_rising", "rise_constraint"), {"group": "leakage_power", "when": "!CLK&D&Q"}]
    assert len(figures["left_out"][0]["figures"]) == 2
    assert all("setup_rising rise_constraint" in figure for figure in figures["left_out"][0]["figures"])
    assert [entry["table"] for entry in figures["kept"]] == ["rise_capacitance"]
    assert figures["cost"] == {"constraint": 100.0, "leakage": 20.4} and figures["library"] == "lib/x.lib"


def test_figures_read_back_into_omissions(tmp_path):
    figures = proof.cell_figures(result(), CELL, "run")
    (tmp_path / f"{CELL}.proof.json").write_text(json.dumps(figures))
    found = proof.read_figures(tmp_path)
    assert list(found) == [CELL]
    omit = proof.omissions(found)
    assert omit == {CELL: [timing_address("setup_rising", "rise_constraint"),
                           {"group": "leakage_power", "when": "!CLK&D&Q"}]}
    output = assemble([FLOP], tmp_path / "out.lib", lambda text: None, omit=omit)
    assert timing_types(liberty.read_library(output).groups("cell")[0], "D") == ["setup_rising", "hold_rising"]


def test_figures_that_cannot_be_read_fail(tmp_path):
    path = tmp_path / f"{CELL}.proof.json"
    path.write_text("{")
    with pytest.raises(ProofError, match="cannot be read"):
        proof.read_figures(tmp_path)
    figures = proof.cell_figures(result(), CELL, "run")
    del figures["left_out"]
    path.write_text(json.dumps(figures))
    with pytest.raises(ProofError, match="no left_out"):
        proof.read_figures(tmp_path)


def test_report_names_what_is_left_out_and_what_stays():
    figures = {CELL: proof.cell_figures(result(), CELL, "run")}
    text = proof.report("slow_1p08V_125C", figures, "lib/slow_1p08V_125C.lib")
    assert "2 tables miss their bound and are left out of lib/slow_1p08V_125C.lib" in text
    assert "1 figures miss their bound and cannot be left out" in text
    assert "a resolution of 0.125 ps against the stage's 0.5 ps" in text
    assert "| sg13g2_dfrbp_1 | 100 | 0 | 0 | 20 | 0 | 120 |" in text
    with pytest.raises(ProofError, match="no proof figures"):
        proof.report("slow_1p08V_125C", {}, "lib/slow_1p08V_125C.lib")


def test_report_gives_each_run_its_own_cells_and_cost():
    first = proof.cell_figures(result(), CELL, "run")
    other = {**first, "cell": "sg13g2_dfrbp_2", "jobs": 8, "load": [0.2, 12.9], "simulated": 431.4}
    first.update(jobs=4, load=[1.0, 3.5], simulated=0.0)
    text = proof.report("slow_1p08V_125C", {CELL: first, "sg13g2_dfrbp_2": other}, "lib/x.lib")
    assert ("Of the 241 core-s, the last run of each cell ran these: 0 in the run of sg13g2_dfrbp_1, on 4 jobs at "
            "a load average of 1.0 to 3.5, counting the run's own simulations; 431 in the run of sg13g2_dfrbp_2, on "
            "8 jobs at a load average of 0.2 to 12.9, counting the run's own simulations. The rest came") in text
    alone = proof.report("slow_1p08V_125C", {CELL: first}, "lib/x.lib")
    assert "Of the 120 core-s, 0 ran in the last run, on 4 jobs at a load average of 1.0 to 3.5, counting" in alone


def test_report_of_a_clean_proof():
    clean = result()
    clean["comparisons"] = [row for row in clean["comparisons"] if row["passed"]]
    text = proof.report("slow_1p08V_125C", {CELL: proof.cell_figures(clean, CELL, "run")}, "lib/x.lib")
    assert "Every judged figure lies within its bound." in text and "left out of" not in text


# the committed proof figures against the pending list

def pending_rows():
    rows = {}
    for line in (ROOT / "signoff" / "pending").read_text().splitlines():
        if line.strip() and not line.startswith("#"):
            key, _, reason = line.partition(" ")
            rows[key] = reason.strip()
    return rows


def committed_figures():
    return sorted((ROOT / "lib").glob("*/*.proof.json"))


def test_every_committed_miss_stands_on_the_pending_list():
    rows = pending_rows()
    assert committed_figures(), "no committed proof figures"
    for path in committed_figures():
        figures = json.loads(path.read_text())
        corner, cell = figures["corner"], figures["cell"]
        row = rows.get(f"vemta:proof:{corner}:{cell}", "")
        for entry in figures["left_out"]:
            address = entry["address"]
            if address["group"] == "timing":
                name = f"{address['timing_type']} {address['table']} of {address['pin']}"
            elif address["group"] == "internal_power":
                name = f"{address['table']} of {address['pin']}"
            else:
                name = f"leakage_power when {address['when']}"
            assert name in row, f"{path}: {name} is left out and not on signoff/pending"
        for entry in figures["kept"]:
            assert f"{entry['table']} of {entry['pin']}" in row, f"{path}: {entry['figure']} is not on signoff/pending"
        spread = rows.get(f"vemta:proof:capacitance_states:{corner}", "")
        for entry in figures["spread"]:
            assert f"{cell} {entry['pin']} " in spread, f"{path}: {entry['figure']} is not on signoff/pending"
        if not figures["left_out"] and not figures["kept"]:
            assert not row, f"vemta:proof:{corner}:{cell} stands on signoff/pending, and nothing of it missed"


def test_committed_libraries_hold_no_table_that_the_proof_left_out():
    for path in committed_figures():
        figures = json.loads(path.read_text())
        library = ROOT / "lib" / f"{figures['corner']}.lib"
        cell = next(group for group in liberty.read_library(library).groups("cell") if group.names[0] == figures["cell"])
        for entry in figures["left_out"]:
            with pytest.raises(LibertyError, match="not one"):
                leave_out(cell, entry["address"], library)
