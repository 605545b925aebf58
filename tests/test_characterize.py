import copy
import functools
from pathlib import Path

import numpy
import pytest

from vemta import characterize, resetflop
from vemta import config as configuration
from vemta.measure import Bisection, MeasurementError, crossing, integral, transition
from conftest import answered

CASES = Path(__file__).parent / "cases" / "characterize"


def ramp_wave(levels):
    time = numpy.arange(len(levels), dtype=float)
    return time, numpy.array(levels, dtype=float)


# threshold crossings

def test_rising_and_falling_crossings_interpolate():
    time, wave = ramp_wave([0.0, 0.0, 1.0, 1.0, 0.2, 0.2])
    assert crossing(time, wave, 0.5, True) == pytest.approx(1.5)
    assert crossing(time, wave, 0.25, True) == pytest.approx(1.25)
    assert crossing(time, wave, 0.6, False) == pytest.approx(3.5)


def test_first_crossing_after_start_in_both_orders():
    time, wave = ramp_wave([0.0, 1.0, 0.0, 0.6, 0.6])
    assert crossing(time, wave, 0.5, True) == pytest.approx(0.5)
    assert crossing(time, wave, 0.5, True, start=1.0) == pytest.approx(2 + 0.5 / 0.6)
    time, wave = ramp_wave([0.0, 0.6, 0.0, 1.0, 1.0])
    assert crossing(time, wave, 0.5, True) == pytest.approx(0.5 / 0.6)
    assert crossing(time, wave, 0.5, True, start=1.0) == pytest.approx(2.5)


def test_crossing_just_outside_the_window_fails():
    time, wave = ramp_wave([0.0, 0.0, 1.0, 1.0])
    assert crossing(time, wave, 0.5, True, stop=1.5001) == pytest.approx(1.5)
    with pytest.raises(MeasurementError, match="no rising crossing"):
        crossing(time, wave, 0.5, True, stop=1.4999)
    with pytest.raises(MeasurementError, match="no rising crossing"):
        crossing(time, wave, 0.5, True, start=1.5001)
    with pytest.raises(MeasurementError, match="no falling crossing"):
        crossing(time, wave, 0.5, False)


def test_window_past_the_simulation_fails():
    time, wave = ramp_wave([0.0, 1.0, 1.0])
    with pytest.raises(MeasurementError, match="after the simulation"):
        crossing(time, wave, 0.5, True, stop=2.5)


def test_transition_of_rise_and_fall():
    time, wave = ramp_wave([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    assert transition(time, wave, 0.2, 0.8, True) == pytest.approx(0.6)
    assert transition(time, wave, 0.2, 0.8, False) == pytest.approx(0.6)
    time, wave = ramp_wave([0.0, 0.0, 0.5, 1.0])
    assert transition(time, wave, 0.2, 0.8, True) == pytest.approx((2 + 0.3 / 0.5) - (1 + 0.2 / 0.5))


def test_integral_with_interpolated_ends():
    time, values = ramp_wave([0.0, 2.0, 2.0, 0.0])
    assert integral(time, values, 0.5, 2.5) == pytest.approx(0.5 * 1.5 + 2.0 + 0.5 * 1.5)
    with pytest.raises(MeasurementError):
        integral(time, values, -0.1, 1.0)


# constraint search

def search(boundary, low, high, resolution):
    bisection = Bisection(low, high, resolution, "test")
    bisection.bracket(low >= boundary, high >= boundary)
    while not bisection.done:
        probe = bisection.probe()
        bisection.update(probe, probe >= boundary)
    return bisection.result


@pytest.mark.parametrize("boundary", [0.3, -0.27, 0.999, -0.999, 0.0001])
def test_search_ends_on_the_passing_side_within_resolution(boundary):
    result = search(boundary, -1.0, 1.0, 0.002)
    assert boundary <= result <= boundary + 0.002


def test_search_stops_at_the_resolution_and_not_before():
    bisection = Bisection(0.0, 1.0, 0.25, "test")
    bisection.bracket(False, True)
    bisection.update(0.5, True)
    assert not bisection.done
    bisection.update(0.25, False)
    assert bisection.done and bisection.result == 0.5
    # an interval just past the resolution is not finished
    bisection = Bisection(0.0, 0.2501, 0.25, "test")
    bisection.bracket(False, True)
    assert not bisection.done
    bisection = Bisection(0.0, 0.2499, 0.25, "test")
    bisection.bracket(False, True)
    assert bisection.done


@pytest.mark.parametrize("low_passed, high_passed, where", [(True, True, "low end"), (False, False, "high end")])
def test_unbracketed_search_fails(low_passed, high_passed, where):
    bisection = Bisection(-1.0, 1.0, 0.002, "setup D rise")
    with pytest.raises(MeasurementError, match=f"not bracketed.*{where}"):
        bisection.bracket(low_passed, high_passed)


def test_unfinished_search_has_no_result():
    bisection = Bisection(-1.0, 1.0, 0.002, "hold")
    bisection.bracket(False, True)
    with pytest.raises(MeasurementError, match="not finished"):
        bisection.result


def test_pushout_limit_just_inside_and_just_past():
    assert characterize.passes([1.0, 0.1099], 0.1, 0.10, False)
    assert not characterize.passes([1.0, 0.1101], 0.1, 0.10, False)
    assert not characterize.passes([0.0, 0.1], 0.1, 0.10, False)
    assert characterize.passes([1.0, numpy.nan], None, 0.10, True)


# side states and grid refinement

def test_slowest_side_state_in_both_orders():
    values = {("a", 1, 1): [0.30, 0.05, 1.0], ("b", 1, 1): [0.31, 0.04, 2.0]}
    assert characterize.combine(values, ["a", "b"], 1, 1, 1) == [0.31, 0.04, 2.0]
    values = {("a", 1, 1): [0.31, 0.05, 1.0], ("b", 1, 1): [0.30, 0.04, 2.0]}
    assert characterize.combine(values, ["a", "b"], 1, 1, 1) == [0.31, 0.05, 1.0]


def test_midpoint_miss_flags_only_past_both_limits():
    left, right = [1.0, 1.0, 0.0], [2.0, 1.0, 0.0]
    flagged, worst = characterize.midpoint_misses(left, [1.5 * 1.03, 1.0, 9.0], right, 0.02, 0.0008)
    assert flagged and worst == pytest.approx(0.03 / 1.03)
    flagged, _ = characterize.midpoint_misses(left, [1.5 * 1.01, 1.0, 9.0], right, 0.02, 0.0008)
    assert not flagged
    # below the absolute floor a relative miss does not add a point
    flagged, _ = characterize.midpoint_misses([0.001, 1, 0], [0.0013, 1, 0], [0.001, 1, 0], 0.02, 0.0008)
    assert not flagged


@pytest.mark.parametrize("delay_miss, slew_miss", [(0.05, 0.01), (0.01, 0.05)])
def test_midpoint_miss_is_the_worst_of_delay_and_slew_in_both_orders(delay_miss, slew_miss):
    left, right = [1.0, 2.0, 0.0], [3.0, 4.0, 0.0]
    middle = [2.0 * (1 + delay_miss), 3.0 * (1 + slew_miss), 0.0]
    flagged, worst = characterize.midpoint_misses(left, middle, right, 0.02, 0.0008)
    assert flagged and worst == pytest.approx(0.05 / 1.05)


def energy_data(before, after, pulse=1e-3, stray=0.0, stray_at=None):
    # 1 mA for 1 ns from 1.5 ns in a 4 ns window, over a leakage step at 2 ns, and a stray current of
    # 0.1 ns where asked
    time = numpy.linspace(-1e-9, 5e-9, 6001)
    current = numpy.where(time < 2e-9, before, after) + numpy.where((time >= 1.5e-9) & (time < 2.5e-9), pulse, 0.0)
    if stray_at is not None:
        current = current + numpy.where((time >= stray_at) & (time < stray_at + 0.1e-9), stray, 0.0)
    return {"time": time, "i(vvdd)": -current}


@pytest.mark.parametrize("before, after", [(2e-6, 5e-6), (5e-6, 2e-6)])
def test_supply_energy_takes_each_end_current_on_its_side_of_the_state_change(before, after):
    energy = characterize.supply_energy(energy_data(before, after), 0.0, 4e-9, 1.2, 2e-9)
    # by hand: the pulse's charge alone, since each leakage is taken out on its own side
    assert energy == pytest.approx(1.2 * 1e-3 * 1e-9, rel=1e-3)


def test_supply_energy_with_the_state_change_at_the_wrong_moment_keeps_the_leakage_step():
    # the step taken at 1 ns leaves the 3 uA difference over 1 ns in the energy, with its sign
    energy = characterize.supply_energy(energy_data(2e-6, 5e-6), 0.0, 4e-9, 1.2, 1e-9)
    assert energy == pytest.approx(1.2 * (1e-3 * 1e-9 - 3e-6 * 1e-9), rel=1e-3)


@pytest.mark.parametrize("end", [0.0, 4e-9])
def test_supply_energy_just_inside_the_quiet_limit_at_either_end(end):
    # 0.5 % of the pulse's 1.2 pJ is 6 fJ; a stray of 49 uA over 0.1 ns at 1.2 V carries 5.9 fJ
    data = energy_data(0.0, 0.0, stray=4.9e-5, stray_at=end - 0.3e-9)
    characterize.supply_energy(data, 0.0, 4e-9, 1.2, 2e-9)


@pytest.mark.parametrize("end, name", [(0.0, "start"), (4e-9, "end")])
def test_supply_energy_just_past_the_quiet_limit_at_either_end_fails(end, name):
    data = energy_data(0.0, 0.0, stray=5.1e-5, stray_at=end - 0.3e-9)
    with pytest.raises(MeasurementError, match=f"not quiet at the energy window's {name}"):
        characterize.supply_energy(data, 0.0, 4e-9, 1.2, 2e-9)


def test_supply_energy_quiet_floor_for_a_small_energy():
    # with no pulse the stray is the energy; 8 nA over 0.1 ns carries 0.96e-18 J, under the 1e-18 J floor, and 9 nA
    # 1.08e-18 J
    characterize.supply_energy(energy_data(0.0, 0.0, pulse=0.0, stray=8e-9, stray_at=3.7e-9), 0.0, 4e-9, 1.2, 2e-9)
    with pytest.raises(MeasurementError, match="not quiet"):
        characterize.supply_energy(energy_data(0.0, 0.0, pulse=0.0, stray=9e-9, stray_at=3.7e-9), 0.0, 4e-9, 1.2,
                                   2e-9)


def test_supply_energy_without_a_quiet_span_before_the_window_fails():
    with pytest.raises(MeasurementError, match="outside"):
        characterize.supply_energy(energy_data(0.0, 0.0), -0.8e-9, 4e-9, 1.2, 2e-9)


def test_supply_energy_state_change_outside_the_window_fails():
    with pytest.raises(MeasurementError, match="outside the energy window"):
        characterize.supply_energy(energy_data(0.0, 0.0), 0.0, 4e-9, 1.2, 4.5e-9)


# shipped header

def test_header_of_the_slow_corner(kit):
    header = characterize.read_header(kit.root / "libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_slow_1p08V_125C.lib")
    assert header["thresholds"]["input_rise"] == 50 and header["thresholds"]["slew_upper_fall"] == 80
    name, (slews, loads) = header["delay"]
    assert len(slews) == 7 and len(loads) == 7 and slews[0] < slews[-1]
    assert header["constraint"][1][0] == header["constraint"][1][1]


def test_garbled_header_fails():
    text = (CASES / "garbled_header.lib").read_text()
    # the value of slew_upper_threshold_pct_rise on line 15 carries a stray word
    with pytest.raises(characterize.HeaderError, match="garbled_header.lib, line 15: expected ';', found 'pct'"):
        characterize.parse_header(text, "garbled_header.lib")


def test_header_without_delay_template_fails():
    text = (CASES / "garbled_header.lib").read_text().replace("0.555 pct", "80")
    with pytest.raises(characterize.HeaderError, match="no lu_table_template over input_net_transition"):
        characterize.parse_header(text.replace("input_net_transition", "input_transition"), "header")


# deck stimulus

def test_overlapping_edges_are_refused():
    point = {"pins": {"clk": ([0, 1, 0], [(1.0, 0.5), (1.4, 0.1)])}, "stop": 3.0}
    with pytest.raises(ValueError, match="overlaps"):
        characterize.point_parameters(point)
    point = {"pins": {"clk": ([0, 1], [(1.0, 0.5)])}, "stop": 1.2}
    with pytest.raises(ValueError, match="after the window"):
        characterize.point_parameters(point)


# searches over a grid, driven without ngspice

class FakeStage:
    def task(self, name, kind, points, **extra):
        return {"kind": kind, "points": points}


def drive_search(boundary, grid, full, seeds=None):
    def builder(c, r, offset):
        return {"c": c, "r": r, "offset": offset}

    def rows(task):
        values = [[1.0 if point["offset"] >= boundary(point["c"], point["r"]) else 0.0, 0.4]
                  for point in task["points"]]
        if task["kind"] == "bracket":
            half = len(values) // 2
            if any(row[0] for row in values[:half]) or not all(row[0] for row in values[half:]):
                raise MeasurementError("search not bracketed")
        return {"values": numpy.array(values)}

    return searched(builder, rows, grid, full, seeds)


def searched(builder, rows, grid, full, seeds):
    """The search process driven to its end, with rows(task) standing in for each deck."""
    settings = {"resolution": 0.002, "pushout": 0.1}
    process = characterize.search_process(FakeStage(), "test", builder, grid, lambda c, r: full, settings,
                                          seeds=seeds, coordinates=grid)
    return answered(process, rows)


GRID = [(c, r) for c in (0.0, 0.5, 1.0, 2.5) for r in (0.0, 0.5, 1.0, 2.5)]
CORNERS = [k for k, (c, r) in enumerate(GRID) if c in (0.0, 2.5) and r in (0.0, 2.5)]


@pytest.mark.parametrize("seeds", [None, CORNERS])
def test_grid_search_finds_every_boundary(seeds):
    def boundary(c, r):
        return 0.1 + 0.3 * c - 0.2 * r + 0.15 * c * c

    result = drive_search(boundary, GRID, (-2.0, 2.0), seeds)
    for (c, r), value in zip(GRID, result["values"]):
        assert boundary(c, r) <= value <= boundary(c, r) + 0.002


def test_grid_search_widens_a_missed_interval():
    def boundary(c, r):
        return 0.9 if (c, r) == (1.0, 1.0) else 0.1 * c

    result = drive_search(boundary, GRID, (-2.0, 2.0), CORNERS)
    assert 0.9 <= result["values"][GRID.index((1.0, 1.0))] <= 0.902


def test_grid_search_outside_the_whole_interval_fails():
    def boundary(c, r):
        return 3.0 if (c, r) == (0.5, 0.5) else 0.1 * c

    with pytest.raises(MeasurementError, match="not bracketed"):
        drive_search(boundary, GRID, (-2.0, 2.0), CORNERS)


def test_grid_search_that_passes_below_the_whole_interval_fails():
    def boundary(c, r):
        return -3.0 if (c, r) == (0.5, 0.5) else 0.1 * c

    with pytest.raises(MeasurementError, match="not bracketed"):
        drive_search(boundary, GRID, (-2.0, 2.0), CORNERS)


def drive_pushout(limit, grid, full, seeds):
    """The search over a grid whose delay is pushed out exponentially towards an unsettled offset below the limit."""
    def builder(c, r, offset):
        return {"c": c, "r": r, "offset": offset}

    def row(point):
        distance = point["offset"] - (limit(point["c"], point["r"]) - 0.06)
        if distance <= 0:
            return [0.0, numpy.nan]
        return [1.0, 0.4 * (1.0 + 3.0 * numpy.exp(-distance * numpy.log(30.0) / 0.06))]

    return searched(builder, lambda task: {"values": numpy.array([row(point) for point in task["points"]])},
                    grid, full, seeds)


def test_grid_search_on_a_pushout_curve_takes_fewer_transients_than_halving():
    # 0.4 ns far from the limit, 0.44 ns (a push-out of 10 %) exactly at it
    def limit(c, r):
        return 0.1 + 0.3 * c - 0.2 * r + 0.15 * c * c

    result = drive_pushout(limit, GRID, (-2.0, 2.0), CORNERS)
    for (c, r), value in zip(GRID, result["values"]):
        assert limit(c, r) <= value <= limit(c, r) + 0.002
    # halving the whole interval alone takes two ends and 11 probes a point
    assert sum(result["transients"]) < 0.6 * 13 * len(GRID)


def drive_constraint(boundaries, constrained, related, floor=False):
    """The constraint process driven to its end, each key's test passing from boundaries[key](c, r) on."""
    def grid_point(key, c, r):
        return key, c, r

    def builder(key, c, r, offset):
        return {"key": key, "c": c, "r": r, "offset": offset}

    def rows(task):
        values = [[1.0 if point["offset"] >= boundaries[point["key"]](point["c"], point["r"]) else 0.0, 0.4]
                  for point in task["points"]]
        return {"values": numpy.array(values)}

    searches = {key: (f"test {key}", functools.partial(grid_point, key), builder, lambda key, c, r: (0.0, 1.0), False)
                for key in boundaries}
    settings = {"resolution": 0.002, "pushout": 0.1, "proof_bound": 0.05, "proof_floor": 0.002, "refine_share": 0.5}
    process = characterize.constraint_process(FakeStage(), searches, {"rise_constraint": list(boundaries)},
                                              constrained, related, settings, floor=floor)
    return answered(process, rows)


@pytest.mark.parametrize("rise, fall", [(0.1, 0.05), (0.05, 0.1)])
def test_constraint_table_holds_the_greater_search_in_both_orders(rise, fall):
    slews = [0.02, 0.5, 1.0, 2.5]
    boundaries = {"rise": lambda c, r: rise + 0.1 * c - 0.02 * r, "fall": lambda c, r: fall + 0.1 * c - 0.02 * r}
    result = drive_constraint(boundaries, slews, slews)
    assert result["index_1"] == slews and result["index_2"] == slews
    assert result["added"] == {"index_1": [], "index_2": []}
    greater = boundaries["rise" if rise > fall else "fall"]
    for i, c in enumerate(slews):
        for j, r in enumerate(slews):
            assert greater(c, r) <= result["written"]["rise_constraint"][i][j] <= greater(c, r) + 0.002
            for key, boundary in boundaries.items():
                assert boundary(c, r) <= result["tables"][key][i][j] <= boundary(c, r) + 0.002


@pytest.mark.parametrize("widths, widest", [([0.13, 0.14, 0.12, 0.11], 1), ([0.14, 0.13, 0.11, 0.12], 0),
                                            ([0.11, 0.12, 0.13, 0.14], 3)])
def test_pulse_width_is_the_widest_side_state_at_every_slew(widths, widest):
    slews = [0.02, 0.5, 1.0, 2.5]
    boundaries = {side: (lambda c, r, width=width: width + 0.05 * c)
                  for side, width in zip(resetflop.PULSE_SIDES, widths)}
    result = drive_constraint(boundaries, slews, [None], floor=True)
    assert result["index_1"] == slews and result["index_2"] == [None]
    assert result["written"]["rise_constraint"] == result["tables"][resetflop.PULSE_SIDES[widest]]
    for i, c in enumerate(slews):
        width = widths[widest] + 0.05 * c
        assert width <= result["written"]["rise_constraint"][i][0] <= width + 0.002


def test_pulse_that_passes_at_the_low_end_takes_it_only_with_the_floor():
    boundaries = {1: lambda c, r: -0.1, 0: lambda c, r: 0.12}
    result = drive_constraint(boundaries, [0.02, 2.5], [None], floor=True)
    assert result["tables"][1] == [[0.0], [0.0]]
    assert result["written"]["rise_constraint"] == result["tables"][0]
    with pytest.raises(MeasurementError, match="not bracketed.*low end"):
        drive_constraint(boundaries, [0.02, 2.5], [None])


def test_bilinear_interpolation_off_the_grid():
    corners = {(0.0, 0.0): 1.0, (2.0, 0.0): 3.0, (0.0, 4.0): 5.0, (2.0, 4.0): 11.0}
    assert characterize.interpolate(corners, [(1.0, 1.0)]) == [pytest.approx(3.5)]
    assert characterize.interpolate(corners, [(2.0, 4.0), (0.0, 4.0)]) == [pytest.approx(11.0), pytest.approx(5.0)]
    assert characterize.interpolate(corners, [(1.5, 3.0)]) == [pytest.approx(
        0.25 * 0.25 * 1 + 0.75 * 0.25 * 3 + 0.25 * 0.75 * 5 + 0.75 * 0.75 * 11)]


# stimulus of the reset flop

HEADER = {"thresholds": {"input_rise": 50, "input_fall": 50, "output_rise": 50, "output_fall": 50,
                         "slew_lower_rise": 20, "slew_upper_rise": 80, "slew_lower_fall": 20, "slew_upper_fall": 80},
          "derate": 1.0}


class FlopCell:
    inputs = ["CLK", "D", "RESET_B"]
    outputs = ["Q", "Q_N"]


def test_clock_arc_loads_both_outputs_and_measures_each_edge():
    flop = resetflop.ResetFlop(FlopCell(), HEADER)
    point = flop.clock_arc(0.6, 0.1)
    assert point["loads"] == {"q": 0.1, "q_n": 0.1}
    edges = [(edge["output"], edge["output_rising"]) for edge in point["info"]["edges"]]
    assert edges == [("q", True), ("q_n", False), ("q", False), ("q_n", True)]
    # a 20 to 80 % slew of 0.6 ns is a straight ramp of 1 ns
    assert point["pins"]["clk"][1][0][1] == pytest.approx(1.0)
    characterize.point_parameters(point)


def test_reset_arc_clears_q_and_presets_q_n():
    flop = resetflop.ResetFlop(FlopCell(), HEADER)
    point = flop.reset_arc((1, 0), 0.3, 0.01)
    edges = [(edge["input"], edge["input_rising"], edge["output"], edge["output_rising"])
             for edge in point["info"]["edges"]]
    assert edges == [("reset_b", False, "q", False), ("reset_b", False, "q_n", True)]
    assert point["pins"]["clk"][0][-1] == 1 and point["pins"]["d"][0][-1] == 0


@pytest.mark.parametrize("side", [(0, 0), (0, 1), (1, 0), (1, 1)])
def test_reset_pulse_starts_from_its_side_state(side):
    flop = resetflop.ResetFlop(FlopCell(), HEADER)
    point = flop.pulse("reset_low", 0.3, 0.6, 0.001, side)
    characterize.point_parameters(point)
    start = characterize.START

    def level(pin, moment):
        levels, edges = point["pins"][pin]
        return levels[sum(1 for edge_start, _ in edges if edge_start < moment)]

    # Q holds a 1 from the first clock edge with D high, and the side state stands when RESET_B falls
    assert level("clk", characterize.PREPARE + 0.1) == 1 and level("d", characterize.PREPARE + 0.1) == 1
    assert (level("clk", start), level("d", start)) == side
    assert point["pins"]["reset_b"][1][1][0] == start and "CLK={} D={}".format(*side) in point["info"]["label"]


def test_reset_pulse_side_states_share_one_deck():
    flop = resetflop.ResetFlop(FlopCell(), HEADER)
    shapes = [{pin: len(edges[1]) for pin, edges in flop.pulse("reset_low", 0.3, 0.6, 0.001, side)["pins"].items()}
              for side in resetflop.PULSE_SIDES]
    assert all(shape == shapes[0] for shape in shapes)


@pytest.mark.parametrize("kind, edge, leads", [("setup", "rise", True), ("hold", "rise", False),
                                               ("recovery", "rise", True), ("removal", "rise", False)])
def test_constraint_offset_places_the_data_edge(kind, edge, leads):
    flop = resetflop.ResetFlop(FlopCell(), HEADER)
    offset = 0.25
    point = flop.constraint(kind, edge, 0.3, 0.6, offset, 0.001)
    pin = "d" if kind in ("setup", "hold") else "reset_b"
    data_start, data_ramp = point["pins"][pin][1][-1]
    clock_start, clock_ramp = point["pins"]["clk"][1][-1]
    lead = (clock_start + clock_ramp / 2) - (data_start + data_ramp / 2)
    assert lead == pytest.approx(offset if leads else -offset)
    characterize.point_parameters(point)


# search measurement on a made-up waveform

def search_data(output_levels):
    time = numpy.array([0.0, 1.0, 2.0, 3.0, 4.0]) * 1e-9
    return {"time": time, "v(clk)": numpy.array([0.0, 0.0, 1.0, 1.0, 1.0]),
            "v(q)": numpy.array(output_levels, dtype=float)}


FRACTIONS = {key: value / 100 for key, value in HEADER["thresholds"].items()}
TEST_EDGE = {"input": "clk", "input_rising": True, "output": "q", "output_rising": True, "start": 0.5e-9, "stop": 4e-9}


def test_search_measurement_passes_fails_and_refuses_a_bad_window():
    row = characterize.measure_search(search_data([0, 0, 0, 1, 1]), TEST_EDGE, FRACTIONS, 1.0)
    assert row[0] == 1.0 and row[1] == pytest.approx(1.0)
    # the output goes up and comes back: the value was not kept
    assert characterize.measure_search(search_data([0, 0, 0, 1, 0]), TEST_EDGE, FRACTIONS, 1.0)[0] == 0.0
    assert characterize.measure_search(search_data([0, 0, 0, 0, 0]), TEST_EDGE, FRACTIONS, 1.0)[0] == 0.0
    # a window past the simulation is a fault of the deck, never a failed test
    with pytest.raises(MeasurementError, match="after the simulation"):
        characterize.measure_search(search_data([0, 0, 0, 1, 1]), {**TEST_EDGE, "stop": 4.01e-9}, FRACTIONS, 1.0)
    # so is a clock that never rises
    data = search_data([0, 0, 0, 1, 1])
    data["v(clk)"] = numpy.zeros(5)
    with pytest.raises(MeasurementError, match="input clk"):
        characterize.measure_search(data, TEST_EDGE, FRACTIONS, 1.0)


def test_window_a_rounding_hair_past_the_end_is_accepted():
    time, wave = ramp_wave([0.0, 1.0, 1.0])
    assert crossing(time * 1e-9, wave, 0.5, True, stop=2e-9 * (1 + 1e-11)) == pytest.approx(0.5e-9)


# the fine-resolution check of one setup and one hold value

CHECK_SLEWS = [0.0186, 0.51636]


def check_record(setup, hold):
    table = [[0.0, 0.0], [0.0, 0.0]]
    rise_setup = [row[:] for row in table]
    rise_setup[1][1] = setup
    rise_hold = [row[:] for row in table]
    rise_hold[1][1] = hold
    return {"constraints": [
        {"pin": "D", "timing_type": "setup_rising", "index_1": CHECK_SLEWS, "index_2": CHECK_SLEWS,
         "rise_constraint": rise_setup, "fall_constraint": [[0.0, 0.0], [0.0, 0.29]]},
        {"pin": "D", "timing_type": "hold_rising", "index_1": CHECK_SLEWS, "index_2": CHECK_SLEWS,
         "rise_constraint": rise_hold, "fall_constraint": [[0.0, 0.0], [0.0, -0.12]]}]}


def fine(value):
    return {"value": value, "resolution": 0.0002, "index": (1, 1), "slews": [CHECK_SLEWS[1], CHECK_SLEWS[1]]}


def test_fine_check_bound_just_inside_and_just_past():
    settings = {"resolution": 0.002}
    bound = 0.002 * 1.1 + 0.001
    checks, failures = characterize.compare_checks(check_record(0.347, -0.084),
                                                   {"check_setup": fine(0.347 - bound + 1e-6),
                                                    "check_hold": fine(-0.084 + bound - 1e-6)}, settings)
    assert not failures and all(check["passed"] for check in checks)
    checks, failures = characterize.compare_checks(check_record(0.347, -0.084),
                                                   {"check_setup": fine(0.347 - bound - 1e-6),
                                                    "check_hold": fine(-0.084 + bound + 1e-6)}, settings)
    assert len(failures) == 2 and "setup_rising" in failures[0] and "hold_rising" in failures[1]


def test_fine_check_catches_a_factor_of_two_and_a_swapped_edge():
    settings = {"resolution": 0.002}
    _, failures = characterize.compare_checks(check_record(2 * 0.347, -0.084),
                                              {"check_setup": fine(0.347), "check_hold": fine(-0.084)}, settings)
    assert len(failures) == 1
    # the stage's fall value written where the rise value belongs
    checks, failures = characterize.compare_checks(check_record(0.29, -0.12),
                                                   {"check_setup": fine(0.347), "check_hold": fine(-0.084)}, settings)
    assert len(failures) == 2 and all(check["swap_visible"] for check in checks)


def test_fine_check_finds_its_slews_in_a_refined_grid():
    settings = {"resolution": 0.002}
    record = check_record(0.347, -0.084)
    # a constrained slew added below the checked one moves it to the third row
    for entry in record["constraints"]:
        entry["index_1"] = [CHECK_SLEWS[0], 0.2, CHECK_SLEWS[1]]
        for key in ("rise_constraint", "fall_constraint"):
            entry[key].insert(1, [9.0, 9.0])
    checks, failures = characterize.compare_checks(record, {"check_setup": fine(0.347), "check_hold": fine(-0.084)},
                                                   settings)
    assert not failures and [check["what"].split(" at ")[1] for check in checks] == ["index (2, 1)"] * 2
    with pytest.raises(MeasurementError, match="0.3 ns is not an index of its index_1"):
        characterize.compare_checks(record, {"check_setup": {**fine(0.347), "slews": [0.3, CHECK_SLEWS[1]]},
                                             "check_hold": fine(-0.084)}, settings)


# leakage at the operating point

def test_leakage_sums_every_source_and_checks_the_state():
    info = {"levels": {"q": 1}, "when": "Q", "sources": {"vvdd": 1.2, "vclk": 1.2, "vd": 0.0}}
    data = {"i(vvdd)": numpy.array([-2e-9]), "i(vclk)": numpy.array([-1e-11]), "i(vd)": numpy.array([5e-12]),
            "v(q)": numpy.array([1.19])}
    assert characterize.measure_leakage(data, info, 1.2)[0] == pytest.approx((1.2 * 2e-9 + 1.2 * 1e-11) * 1e12)
    data["v(q)"] = numpy.array([0.2])
    with pytest.raises(MeasurementError, match="q is at 0.2 V"):
        characterize.measure_leakage(data, info, 1.2)


def test_leakage_holds_only_the_nets_at_a_logic_level():
    # a tenth of 1.08 V is 0.108 V from either rail
    voltages = {"v(q)": 1.08, "xcell.net1": 0.1079, "xcell.net2": 0.1081, "xcell.net3": 0.9721, "xcell.net4": 0.9719,
                "xcell.net5": -0.0001, "xcell.net12": 0.754762}
    assert characterize.held_nodes(voltages, 1.08) == {"v(q)": 1.08, "xcell.net1": 0.1079, "xcell.net3": 0.9721,
                                                        "xcell.net5": -0.0001}


def test_internal_nets_leave_out_the_ports():
    from vemta.cells import Cell
    text = ".subckt c A Y VDD VSS\nX1 n1 A VDD VDD sg13_lv_pmos w=1u l=0.13u\nC1 n1 n2 1f\nX2 Y n1 VSS VSS sg13_lv_nmos\n.ends c"
    cell = Cell("c", ["A", "Y", "VDD", "VSS"], ["A"], ["Y"], Path("c.spice"), text)
    assert cell.internal_nets == ["n1", "n2"]


# tables and their refinement, driven without ngspice

def drive_table(function, states, slews, loads, settings):
    def builder(state, slew, load):
        return {"info": {"state": state, "slew": slew, "load": load}}

    process = characterize.table_process(FakeStage(), "test", builder, states, slews, loads, 1, settings)
    tasks = next(process)
    try:
        while True:
            results = []
            for task in tasks:
                rows = [function(point["info"]["state"], point["info"]["slew"], point["info"]["load"])
                        for point in task["points"]]
                results.append({"values": numpy.array(rows)})
            tasks = process.send(results)
    except StopIteration as stop:
        return stop.value


def test_refinement_adds_points_only_where_interpolation_misses():
    def curved(state, slew, load):
        delay = 0.2 + 0.1 * slew + 0.5 * numpy.sqrt(load)
        return [delay, 0.05 + load, 1.0]

    settings = {"refine": 0.02, "refine_floor": 0.0008}
    result = drive_table(curved, [None], [0.1, 0.5, 1.0], [0.0, 0.04, 0.3], settings)
    assert result["index_1"] == [0.1, 0.5, 1.0]
    assert 0.02 in result["index_2"] and 0.01 in result["index_2"]
    assert set(result["index_2"]) >= {0.0, 0.04, 0.3}
    # every table value is the function at its own indices
    for i, slew in enumerate(result["index_1"]):
        for j, load in enumerate(result["index_2"]):
            assert result["table"][i][j][0] == pytest.approx(curved(None, slew, load)[0])


def test_straight_tables_keep_the_shipped_grid():
    def straight(state, slew, load):
        return [0.2 + 0.1 * slew + 2.0 * load, 0.05 + load, 1.0]

    result = drive_table(straight, [None], [0.1, 0.5, 1.0], [0.0, 0.04, 0.3], {"refine": 0.02, "refine_floor": 0.0008})
    assert result["index_1"] == [0.1, 0.5, 1.0] and result["index_2"] == [0.0, 0.04, 0.3]


@pytest.mark.parametrize("slow", [(0, 1), (1, 0)])
def test_side_state_screening_keeps_the_slowest(slow):
    def states(state, slew, load):
        return [0.3 + (0.05 if state == slow else 0.0) + slew + load, 0.05, 1.0]

    result = drive_table(states, [(0, 1), (1, 0)], [0.1, 1.0], [0.0, 0.3], {"refine": 0.02, "refine_floor": 0.0008})
    assert result["states"] == [slow]
    assert result["table"][0][0][0] == pytest.approx(0.45)


@pytest.fixture(scope="module")
def config():
    return configuration.load("vemta.toml")


@pytest.mark.parametrize("value", [0, -0.01, 0.03, "fine", True])
def test_search_step_out_of_range_fails(config, value):
    changed = copy.deepcopy(config)
    changed["profile"]["full"]["search_step"] = value
    with pytest.raises(configuration.ConfigError, match="search_step"):
        configuration.search_step(changed, "full", characterize.SEARCH_STEP)


def test_search_step_of_each_profile(config):
    assert configuration.search_step(config, "ci", characterize.SEARCH_STEP) == 0.005
    assert configuration.search_step(config, "full", characterize.SEARCH_STEP) == 0.01


def test_searches_take_the_plan_step():
    flop = resetflop.ResetFlop(FlopCell(), HEADER)
    flop.search_step = 0.01
    assert flop.pulse("clk_high", 0.3, 0.6, 0.001)["step"] == 0.01
    assert flop.constraint("hold", "rise", 0.3, 0.3, 0.1, 0.001)["step"] == 0.01


def test_drive_gives_each_process_its_own_cost(tmp_path, monkeypatch):
    cached = tmp_path / "cached.npz"
    cached.write_text("")

    def run_all(stage, tasks, kit, measure, work, jobs):
        return [{"values": numpy.zeros((1, 1)), "core_seconds": task["seconds"]} for task in tasks], {}

    monkeypatch.setattr(characterize.spice, "run_all", run_all)

    def process(seconds, rounds, cache):
        for _ in range(rounds):
            yield [{"cache": str(cache), "seconds": seconds}]
        return seconds

    finished, cost = characterize.drive({"a": process(2.0, 3, tmp_path / "none.npz"), "b": process(5.0, 1, cached)},
                                        None, tmp_path, 1)
    assert finished == {"a": 2.0, "b": 5.0}
    assert cost["processes"]["a"] == {"core_seconds": 6.0, "simulated_core_seconds": 6.0, "decks": 3, "simulated": 3,
                                      "cached": 0}
    assert cost["processes"]["b"] == {"core_seconds": 5.0, "simulated_core_seconds": 0.0, "decks": 1, "simulated": 0,
                                      "cached": 1}
    assert cost["core_seconds"] == 11.0 and cost["decks"] == 4 and cost["cached"] == 1
