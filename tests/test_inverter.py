import json
from pathlib import Path

import numpy
import pytest

from vemta import characterize, inverter, liberty, raw, spice, verilog
from vemta.liberty import LibertyError
from vemta.measure import MeasurementError

from test_characterize_spice import hand_capacitance

CASES = Path(__file__).parent / "cases" / "inverter"
SLOW = {"name": "slow_1p08V_125C", "process": "ss", "section": "mos_ss", "vdd": 1.08, "temperature": 125,
        "shipped": "sg13g2_stdcell_slow_1p08V_125C"}
HEADER = {"thresholds": {"input_rise": 50, "input_fall": 50, "output_rise": 50, "output_fall": 50,
                         "slew_lower_rise": 20, "slew_upper_rise": 80, "slew_lower_fall": 20, "slew_upper_fall": 80},
          "derate": 1.0}
FRACTIONS = {key: value / 100 for key, value in HEADER["thresholds"].items()}


class InverterCell:
    name = "sg13g2_inv_1"
    inputs = ["A"]
    outputs = ["Y"]


def plan():
    return inverter.Inverter(InverterCell(), HEADER)


def record():
    return json.loads((CASES / "sg13g2_inv_1.json").read_text())


def write(tmp_path, kit, data):
    folder = tmp_path / "characterize" / SLOW["name"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sg13g2_inv_1.json").write_text(json.dumps(data))
    output = tmp_path / "lib" / "slow.lib"
    liberty.write(SLOW, ["sg13g2_inv_1"], tmp_path / "characterize", kit.root, output, "tests", lambda text: None,
                  valid_temperatures=(-40, 125))
    return output.read_text()


# the writer

def test_writer_gives_the_inverter_its_arc_power_capacitance_and_leakage(tmp_path, kit):
    text = write(tmp_path, kit, record())
    library = liberty.parse_library(text, "written")
    cell = library.groups("cell")[0]
    pins = {pin.names[0]: pin for pin in cell.groups("pin")}
    assert pins["Y"].simple("function") == '"!A"'
    assert pins["A"].simple("rise_capacitance") == "0.00298" and pins["A"].simple("fall_capacitance") == "0.00296"
    assert pins["A"].simple("capacitance") == "0.00298"
    (timing,) = pins["Y"].groups("timing")
    assert timing.simple("timing_type") == "combinational" and timing.simple("timing_sense") == "negative_unate"
    tables = [item[1].kind for item in timing.items if item[0] == "group"]
    assert tables == ["cell_rise", "rise_transition", "cell_fall", "fall_transition"]
    (power,) = pins["Y"].groups("internal_power")
    assert power.simple("related_pin") == '"A"'
    assert [item[1].kind for item in power.items if item[0] == "group"] == ["rise_power", "fall_power"]
    assert [group.simple("when") for group in cell.groups("leakage_power")] == ['"A"', '"!A"']
    assert cell.simple("cell_leakage_power") == "300"


def test_positive_sense_on_the_inverter_is_refused(tmp_path, kit):
    data = record()
    data["arcs"][0]["timing_sense"] = "positive_unate"
    with pytest.raises(LibertyError, match="timing_sense is positive_unate, and the function gives negative_unate"):
        write(tmp_path, kit, data)


def test_missing_sense_is_refused(tmp_path, kit):
    data = record()
    del data["arcs"][0]["timing_sense"]
    with pytest.raises(LibertyError, match="timing_sense is None"):
        write(tmp_path, kit, data)


def module(inputs, function, storage=None):
    return verilog.Module("made_up", inputs, ["Y"], {"Y": function}, storage)


A, B = ("pin", "A"), ("pin", "B")


@pytest.mark.parametrize("function, related, sense", [
    (("not", A), "A", "negative_unate"),
    (A, "A", "positive_unate"),
    (("and", A, B), "B", "positive_unate"),
    (("not", ("or", A, B)), "A", "negative_unate"),
    (("xor", A, B), "A", "non_unate"),
])
def test_sense_comes_from_the_function(function, related, sense):
    assert liberty.combinational_sense(module(["A", "B"], function), related, "Y", "arc") == sense


def test_input_outside_the_function_has_no_sense():
    with pytest.raises(LibertyError, match="B never changes Y"):
        liberty.combinational_sense(module(["A", "B"], ("not", A)), "B", "Y", "arc")


def test_transparent_latch_passes_its_data():
    latch = verilog.Storage("latch", ("pin", "GATE"), ("pin", "D"))
    made_up = verilog.Module("made_up", ["D", "GATE"], ["Q", "Q_N"], {"Q": ("state", "IQ"), "Q_N": ("state", "IQN")},
                             latch)
    assert liberty.combinational_sense(made_up, "D", "Q", "arc") == "positive_unate"
    assert liberty.combinational_sense(made_up, "D", "Q_N", "arc") == "negative_unate"


def test_kit_cells_get_their_senses(kit):
    path = kit.root / "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
    assert liberty.combinational_sense(verilog.read(path, "sg13g2_inv_1"), "A", "Y", "arc") == "negative_unate"
    assert liberty.combinational_sense(verilog.read(path, "sg13g2_buf_1"), "A", "X", "arc") == "positive_unate"
    assert liberty.combinational_sense(verilog.read(path, "sg13g2_slgcp_1"), "CLK", "GCLK", "arc") == "positive_unate"


# the stimulus

def test_lvf_point_measures_y_falling_for_a_rising_and_y_rising_for_a_falling():
    point = plan().lvf_point(0.6, 0.1)
    edges = [(edge["input"], edge["input_rising"], edge["output"], edge["output_rising"])
             for edge in point["info"]["edges"]]
    assert edges == [("a", True, "y", False), ("a", False, "y", True)]
    levels, times = point["pins"]["a"]
    assert levels == [0, 1, 0]
    # a 20 to 80 % slew of 0.6 ns is a straight ramp of 1 ns
    assert [length for _, length in times] == pytest.approx([1.0, 1.0])
    first, second = point["info"]["edges"]
    assert first["start"] == times[0][0] and second["start"] == times[1][0]
    # the second edge waits a settling time past the first window
    assert second["start"] == pytest.approx(first["stop"] + characterize.settle(0.1))
    assert point["loads"] == {"y": 0.1} and first["loads"] == {"y": 0.1}
    characterize.point_parameters(point)


def test_lvf_columns_follow_the_edges():
    point = plan().lvf_point(0.06, 0.009)
    edges = point["info"]["edges"]
    columns = plan().lvf_columns()
    assert set(columns) == {("A", "Y", name) for name in ("cell_rise", "cell_fall", "rise_transition", "fall_transition")}
    for name, column in ((name, column) for (_, _, name), column in columns.items()):
        edge = edges[column // 3]
        assert edge["output_rising"] == name.startswith(("cell_rise", "rise"))
        assert edge["input_rising"] != edge["output_rising"]
        assert column % 3 == (0 if name.startswith("cell") else 1)


def test_lvf_arcs_take_the_combinational_arc_only():
    data = {"arcs": [{"related_pin": "A", "pin": "Y", "timing_type": "three_state_enable"},
                     {"related_pin": "A", "pin": "Y", "timing_type": "combinational"},
                     {"related_pin": "B", "pin": "Y", "timing_type": "combinational"}]}
    assert plan().lvf_arcs(data) == [data["arcs"][1]]


def test_leakage_states_hold_y_opposite_to_a():
    states = [plan().leakage(state)["info"] for state in plan().leakage_states()]
    assert [(info["when"], info["inputs"], info["levels"]) for info in states] == [
        ("A", {"a": 1}, {"y": 0}), ("!A", {"a": 0}, {"y": 1})]


def test_inverter_kind_has_its_plan():
    assert characterize.PLANS["inverter"] == ("vemta.inverter", "Inverter")


# measurements on made-up waveforms

def edge_data(crossing):
    """A rises at 1 ns; Y falls linearly through half the supply at the given time."""
    time = numpy.linspace(0.0, 6.0, 601) * 1e-9
    a = numpy.clip((time * 1e9 - 1.0) / 0.1, 0, 1)
    y = numpy.clip(0.5 - (time * 1e9 - crossing) / 0.4, 0, 1)
    return {"time": time, "v(a)": a, "v(y)": y, "i(vvdd)": numpy.zeros_like(time)}


EDGE = {"input": "a", "input_rising": True, "output": "y", "output_rising": False, "start": 0.9e-9, "stop": 3.0e-9,
        "loads": {"y": 0.001}}


def test_output_crossing_inside_the_window_is_measured():
    delay, slew, _ = characterize.measure_edge(edge_data(2.6), EDGE, FRACTIONS, 1.0, 1.0)
    assert delay == pytest.approx(2.6 - 1.05, abs=1e-6)
    assert slew == pytest.approx(0.24, abs=1e-6)
    moment_in, moment_out = characterize.edge_delay(edge_data(2.99), EDGE, FRACTIONS, 1.0)
    assert (moment_out - moment_in) * 1e9 == pytest.approx(2.99 - 1.05, abs=1e-6)


def test_output_crossing_just_past_the_window_fails():
    with pytest.raises(MeasurementError, match="no falling crossing of 0.5 V"):
        characterize.measure_edge(edge_data(3.01), EDGE, FRACTIONS, 1.0, 1.0)


def input_data(end_rise, end_fall, scale=1.0):
    """A rises over 1 to 2 ns and falls over 3 to 4 ns; its driver's current is a triangle on each edge."""
    time = numpy.linspace(0.0, 5.0, 501) * 1e-9
    nanoseconds = time * 1e9
    y = numpy.interp(nanoseconds, [0, 1, 2, 2.9, 3, 4, 5], [1, 1, end_rise, end_rise, end_rise, end_fall, end_fall])
    pulse = lambda start: numpy.clip(1 - abs(nanoseconds - start - 0.5) / 0.5, 0, None)
    current = -2e-6 * scale * (pulse(1.0) - pulse(3.0))
    return {"time": time, "v(a)": numpy.zeros_like(time), "v(y)": y, "i(va)": current}


INPUT = {"pin": "a", "output": "y", "rise": [0.9, 2.9], "fall": [2.9, 4.9], "label": "test"}


def test_input_charge_against_a_hand_calculation():
    # a triangle of 2 uA peak and 1 ns base carries 1 fC, so 1 fF at 1 V
    rise, fall = inverter.input_row(input_data(0.0, 1.0), INPUT, 1.0)
    assert rise == pytest.approx(0.001, rel=1e-9) and fall == pytest.approx(0.001, rel=1e-9)


@pytest.mark.parametrize("end_rise, end_fall, passed", [(0.099, 0.901, True), (0.101, 0.95, False),
                                                        (0.0, 0.899, False)])
def test_input_output_must_reach_the_other_rail(end_rise, end_fall, passed):
    data = input_data(end_rise, end_fall)
    if passed:
        inverter.input_row(data, INPUT, 1.0)
    else:
        with pytest.raises(MeasurementError, match="not at the"):
            inverter.input_row(data, INPUT, 1.0)


def test_input_charge_taken_back_fails():
    with pytest.raises(MeasurementError, match="delivered"):
        inverter.input_row(input_data(0.0, 1.0, scale=-1.0), INPUT, 1.0)


def test_input_without_its_current_fails():
    data = input_data(0.0, 1.0)
    del data["i(va)"]
    with pytest.raises(MeasurementError, match="no i\\(va\\)"):
        inverter.input_row(data, INPUT, 1.0)


def test_garbled_raw_fails():
    task = {"points": [{"info": INPUT}], "vdd": 1.0}
    with pytest.raises(raw.RawError):
        inverter.measure_input(CASES / "garbled.raw", task)
    with pytest.raises(raw.RawError):
        inverter.measure_admittance(CASES / "garbled.raw", {**task, "frequency": 1e6, "pin": "a", "output": "y"})


ADMITTANCE = {"frequency": 1e6, "pin": "a", "output": "y"}


def ac_data(capacitance, frequency=1e6):
    current = -1j * 2 * numpy.pi * frequency * capacitance
    return {"frequency": numpy.array([frequency + 0j]), "i(va)": numpy.array([current]),
            "v(y)": numpy.array([-3.0 + 4.0j])}


def test_admittance_gives_capacitance_and_gain():
    capacitance, gain = inverter.admittance_row(ac_data(2.5e-15), ADMITTANCE)
    assert capacitance == pytest.approx(0.0025) and gain == pytest.approx(5.0)


def test_admittance_of_another_analysis_fails():
    with pytest.raises(MeasurementError, match="not one AC point"):
        inverter.admittance_row(ac_data(2.5e-15, frequency=1e3), ADMITTANCE)
    data = ac_data(2.5e-15)
    del data["frequency"]
    with pytest.raises(MeasurementError, match="no frequency"):
        inverter.admittance_row(data, ADMITTANCE)
    with pytest.raises(MeasurementError, match="input capacitance"):
        inverter.admittance_row(ac_data(-2.5e-15), ADMITTANCE)


def test_swept_charge_against_a_hand_calculation():
    # uneven steps: 0.5 * (1 + 3) * 0.2 + 0.5 * (3 + 2) * 0.3 + 0.5 * (2 + 2) * 0.5 = 2.15, over 1 V
    assert inverter.swept_capacitance([0.0, 0.2, 0.5, 1.0], [1.0, 3.0, 2.0, 2.0], 1.0) == pytest.approx(2.15)


@pytest.mark.parametrize("levels, values", [([0.0, 0.5, 0.9], [1, 1, 1]), ([0.1, 0.5, 1.0], [1, 1, 1]),
                                            ([0.0, 0.5, 1.0], [1, 1]), ([0.0, 0.6, 0.5, 1.0], [1, 1, 1, 1])])
def test_sweep_that_misses_a_rail_or_a_value_fails(levels, values):
    with pytest.raises(MeasurementError):
        inverter.swept_capacitance(levels, values, 1.0)


# the own check of the input capacitance

def check(rise, fall, swept=0.003):
    data = {"capacitance": {"A": {"rise": rise, "fall": fall}}}
    return inverter.compare_capacitance(data, {"check_capacitance": {"value": swept}}, "A")


def test_capacitance_check_bound_just_inside_on_both_sides():
    bound = inverter.CAPACITANCE_BOUND
    checks, failures = check(0.003 * (1 + bound - 1e-6), 0.003 * (1 - bound + 1e-6))
    assert not failures and len(checks) == 2 and all(item["passed"] for item in checks)


PAST = inverter.CAPACITANCE_BOUND + 1e-6


@pytest.mark.parametrize("rise, fall, failed", [(0.003 * (1 + PAST), 0.003, "rise"), (0.003, 0.003 * (1 - PAST), "fall"),
                                                (0.003 * (1 - PAST), 0.003, "rise"), (0.003, 0.003 * (1 + PAST), "fall")])
def test_capacitance_check_bound_just_past_fails_that_edge_alone(rise, fall, failed):
    checks, failures = check(rise, fall)
    assert len(failures) == 1 and failures[0].startswith(f"{failed} capacitance of A")
    assert [item["passed"] for item in checks] == [failed != "rise", failed != "fall"]


def test_capacitance_check_catches_a_factor_of_two():
    _, failures = check(0.006, 0.003)
    assert len(failures) == 1


def test_capacitance_check_without_its_values_fails():
    assert inverter.compare_capacitance({"capacitance": {"A": {"rise": 0.003, "fall": 0.003}}}, {}, "A")[1]
    assert inverter.compare_capacitance({"capacitance": {}}, {"check_capacitance": {"value": 0.003}}, "A")[1] == [
        "rise capacitance of A: the record holds no value (None)", "fall capacitance of A: the record holds no value (None)"]
    _, failures = check(float("nan"), 0.003)
    assert len(failures) == 1
    _, failures = check(0.003, 0.003, swept=0.0)
    assert failures and "gave no value" in failures[0]


def fake_measure(raw_path, task):
    return {"values": numpy.array([[len(task["points"])]]), "path": str(raw_path)}


def test_task_may_name_its_own_measurement():
    result = characterize.measure_planned("out.raw", {"measure": ("test_inverter", "fake_measure"), "points": [1, 2]})
    assert result["values"][0][0] == 2 and result["path"] == "out.raw"


# the decks in ngspice

@pytest.fixture(scope="module")
def inverter_stage(kit, tmp_path_factory, slow_cell):
    cell, corner, header = slow_cell("sg13g2_inv_1", "signoff/lib.toml")
    stage = characterize.Stage(kit, cell, corner, header, tmp_path_factory.mktemp("build"))
    return stage, inverter.Inverter(cell, header)


def test_lvf_edges_in_ngspice(inverter_stage, kit, tmp_path):
    stage, made = inverter_stage
    point = made.lvf_point(0.06, 0.009)
    task = stage.task("lvf point", "edges", [point])
    raw_path, _ = spice.simulate(task["deck"], tmp_path / "run", kit)
    (plot,) = raw.read(raw_path)
    time, y = plot.data["time"], plot.data["v(y)"]
    vdd = stage.corner.vdd
    first, second = (characterize.scaled(edge) for edge in point["info"]["edges"])
    assert characterize.level_at(time, y, first["start"]) > 0.99 * vdd
    assert characterize.level_at(time, y, first["stop"]) < 0.01 * vdd
    assert characterize.level_at(time, y, second["start"]) < 0.001 * vdd
    assert characterize.level_at(time, y, second["stop"]) > 0.99 * vdd
    row = characterize.measure_task(raw_path, task)["values"][0]
    assert all(value > 0 for value in (row[0], row[1], row[3], row[4]))


def test_swept_and_transient_capacitance_against_hand_calculation(inverter_stage, kit, tmp_path):
    stage, made = inverter_stage
    slew = stage.header["passive"][1][0][0]
    task = stage.task("hand check", "inverter_input", [made.input(slew)], saves=["i(va)"])
    raw_path, _ = spice.simulate(task["deck"], tmp_path / "input", kit)
    rise, fall = inverter.measure_input(raw_path, task)["values"][0]
    sweep = inverter.admittance_task(stage, made)
    raw_path, _ = spice.simulate(sweep["deck"], tmp_path / "sweep", kit)
    values = inverter.measure_admittance(raw_path, sweep)["values"]
    swept = inverter.swept_capacitance([point["info"]["level"] for point in sweep["points"]], values[:, 0],
                                       stage.corner.vdd)
    expected = hand_capacitance(stage.cell.subcircuit, "A", "Y")
    # a factor of 2 either way falls outside
    for value in (rise, fall, swept):
        assert 0.67 < value / expected < 1.5, (value, expected)
    # the gain through the switching point shows that Y followed A in the sweep
    assert values[:, 1].max() > 2
