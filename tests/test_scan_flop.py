import copy
import json
import re
from pathlib import Path

import numpy
import pytest

from vemta import characterize, lef, liberty, scanflop, verilog
from vemta.liberty import LibertyError
from vemta.measure import MeasurementError

CASES = Path(__file__).parent / "cases" / "scan_flop"
SLOW = {"name": "slow_1p08V_125C", "process": "ss", "section": "mos_ss", "vdd": 1.08, "temperature": 125,
        "shipped": "sg13g2_stdcell_slow_1p08V_125C"}
HEADER = {"thresholds": {"input_rise": 50, "input_fall": 50, "output_rise": 50, "output_fall": 50,
                         "slew_lower_rise": 20, "slew_upper_rise": 80, "slew_lower_fall": 20, "slew_upper_fall": 80},
          "derate": 1.0}
INPUTS = ["clk", "d", "reset_b", "scd", "sce", "set_b"]


class ScanCell:
    name = "sg13g2_sdfbbp_1"
    inputs = ["CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"]
    outputs = ["Q", "Q_N"]
    ports = ["Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B", "VDD", "VSS"]
    netlist = Path("sg13g2_sdfbbp_1.spice")
    subcircuit = ".subckt sg13g2_sdfbbp_1 Q Q_N CLK D RESET_B SCD SCE SET_B VDD VSS\n.ends"


def flop():
    return scanflop.ScanFlop(ScanCell(), HEADER)


# the Liberty writer on a small record

def record():
    return json.loads((CASES / "sg13g2_sdfbbp_1.json").read_text())


def write(tmp_path, kit, data):
    folder = tmp_path / "characterize" / SLOW["name"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{data['cell']}.json").write_text(json.dumps(data))
    output = tmp_path / "lib" / f"{SLOW['name']}.lib"
    liberty.write(SLOW, [data["cell"]], tmp_path / "characterize", kit.root, output, "tests", lambda text: None,
                  valid_temperatures=(-40, 125))
    return output.read_text()


def timing_group(text, pin, related):
    body = text[text.index(f"pin ({pin})"):]
    body = body[:body.index("\n    }")]
    start = body.index(f'related_pin : "{related}";\n        timing_type')
    return body[start:body.index("\n      }", start)]


def test_ff_group_holds_the_scan_mux_clear_and_preset(tmp_path, kit):
    text = write(tmp_path, kit, record())
    group = text[text.index("ff (IQ, IQN) {"):]
    group = group[:group.index("}")]
    assert re.findall(r"(\w+) : ([^;]+);", group) == [
        ("clocked_on", '"CLK"'), ("next_state", '"(D & !SCE) | (SCD & SCE)"'), ("clear", '"!RESET_B"'),
        ("preset", '"!SET_B"'), ("clear_preset_var1", "H"), ("clear_preset_var2", "L")]


@pytest.mark.parametrize("pin, related, kind, sense, edge", [
    ("Q", "RESET_B", "clear", "positive_unate", "fall"), ("Q_N", "RESET_B", "preset", "negative_unate", "rise"),
    ("Q", "SET_B", "preset", "negative_unate", "rise"), ("Q_N", "SET_B", "clear", "positive_unate", "fall")])
def test_asynchronous_arcs_take_their_type_from_the_output_level(tmp_path, kit, pin, related, kind, sense, edge):
    group = timing_group(write(tmp_path, kit, record()), pin, related)
    assert f"timing_type : {kind};" in group and f"timing_sense : {sense};" in group
    other = "rise" if edge == "fall" else "fall"
    assert f"cell_{edge}" in group and f"cell_{other}" not in group


def test_every_constraint_and_pulse_is_written(tmp_path, kit):
    text = write(tmp_path, kit, record())
    for pin, kinds in (("D", ("setup", "hold")), ("SCD", ("setup", "hold")), ("SCE", ("setup", "hold")),
                       ("RESET_B", ("recovery", "removal")), ("SET_B", ("recovery", "removal"))):
        body = text[text.index(f"pin ({pin})"):]
        body = body[:body.index("\n    }")]
        for kind in kinds:
            assert f"timing_type : {kind}_rising;" in body
    for pin in ("CLK", "RESET_B", "SET_B"):
        assert "min_pulse_width" in text[text.index(f"pin ({pin})"):].split("\n    }")[0]


def test_set_to_q_n_written_as_preset_fails(tmp_path, kit):
    data = record()
    arc = next(arc for arc in data["arcs"] if arc["pin"] == "Q_N" and arc["related_pin"] == "SET_B")
    arc["timing_type"], arc["timing_sense"] = "preset", "negative_unate"
    arc["cell_rise"], arc["rise_transition"] = arc.pop("cell_fall"), arc.pop("fall_transition")
    with pytest.raises(LibertyError, match="asserting SET_B drives Q_N to 0, so the arc must be clear"):
        write(tmp_path, kit, data)


def test_inverted_clear_is_refused(tmp_path, kit, monkeypatch):
    def views(kit_root, cell):
        module = verilog.read(CASES / "inverted_clear.v", cell)
        return module, lef.read(Path(kit_root) / liberty.STDCELL / "lef" / "sg13g2_stdcell.lef", cell)

    monkeypatch.setattr(liberty, "kit_views", views)
    with pytest.raises(LibertyError, match="RESET_B to Q \\(clear\\): timing_sense is positive_unate, and the "
                                           "function gives negative_unate"):
        write(tmp_path, kit, record())


def test_set_arc_with_a_garbled_table_fails(tmp_path, kit):
    data = record()
    arc = next(arc for arc in data["arcs"] if arc["pin"] == "Q" and arc["related_pin"] == "SET_B")
    arc["cell_rise"][1][0] = "0.2"
    with pytest.raises(LibertyError, match="SET_B to Q \\(preset\\) cell_rise: the table holds a value"):
        write(tmp_path, kit, data)


# stimulus

def points():
    scan = flop()
    found = [scan.clock_arc(0.1, 0.01, state) for state in scanflop.CLOCK_STATES]
    found += [builder(state, 0.1, 0.01) for builder in (scan.reset_arc, scan.set_arc) for state in scanflop.ASYNC_STATES]
    found += [scan.scan_constraint(kind, pin, edge, select, 0.3, 0.6, 0.2, 0.001)
              for _, kind, pin, edge, select in scan.searches()]
    found += [scan.scan_pulse(kind, state, 0.02, 0.2, 0.001) for kind, _, _, states in scanflop.PULSES
              for state in states]
    found += [scan.input(pin, 0.02) for pin in INPUTS]
    found += [scan.leakage(state) for state in scan.leakage_states()]
    return found


def test_every_stimulus_drives_every_input():
    for point in points():
        assert sorted(point["pins"]) == INPUTS, point["info"]["label"]
        characterize.point_parameters(point)


def test_points_of_d_clock_and_reset_hold_the_quiet_levels():
    scan = flop()
    found = [scan.clock_arc(0.1, 0.01), scan.lvf_point(0.1, 0.01)]
    found += [scan.reset_arc(state, 0.1, 0.01) for state in scanflop.ASYNC_STATES]
    found += [scan.scan_constraint(kind, pin, edge, None, 0.3, 0.6, 0.2, 0.001)
              for kind, pin, edge in (("setup", "D", "rise"), ("hold", "D", "fall"), ("recovery", "RESET_B", "rise"),
                                      ("removal", "RESET_B", "rise"))]
    found += [scan.scan_pulse(kind, state, 0.02, 0.2, 0.001)
              for kind, state in (("clk_high", 1), ("clk_low", 1), ("reset_low", (1, 1)), ("reset_low", (0, 0)))]
    found += [scan.input(pin, 0.02) for pin in ("clk", "d", "reset_b")]
    for point in found:
        held = {pin: point["pins"][pin] for pin in scanflop.QUIET}
        assert held == {"set_b": ([1], []), "sce": ([0], []), "scd": ([0], [])}, point["info"]["label"]


@pytest.mark.parametrize("kind, edge, select, levels, rising", [
    ("setup", "rise", (0, 1), [0, 0, 1], True), ("setup", "rise", (1, 0), [0, 0, 1], False),
    ("setup", "fall", (0, 1), [1, 1, 0], False), ("setup", "fall", (1, 0), [1, 1, 0], True),
    ("hold", "rise", (0, 1), [1, 0, 1], False), ("hold", "rise", (1, 0), [1, 0, 1], True),
    ("hold", "fall", (0, 1), [0, 1, 0], True), ("hold", "fall", (1, 0), [0, 1, 0], False)])
def test_select_points_store_either_level(kind, edge, select, levels, rising):
    point = flop().scan_constraint(kind, "SCE", edge, select, 0.3, 0.6, 0.25, 0.001)
    pins = point["pins"]
    assert pins["sce"][0] == levels
    assert (pins["d"], pins["scd"], pins["set_b"]) == (([select[0]], []), ([select[1]], []), ([1], []))
    test = point["info"]["edge"]
    assert (test["input"], test["output"], test["output_rising"]) == ("clk", "q", rising)
    data_start, data_ramp = pins["sce"][1][-1]
    clock_start, clock_ramp = pins["clk"][1][-1]
    lead = (clock_start + clock_ramp / 2) - (data_start + data_ramp / 2)
    assert lead == pytest.approx(0.25 if kind == "setup" else -0.25)


@pytest.mark.parametrize("kind, edge, levels, rising", [
    ("setup", "rise", [0, 0, 1], True), ("setup", "fall", [1, 1, 0], False),
    ("hold", "rise", [1, 0, 1], False), ("hold", "fall", [0, 1, 0], True)])
def test_scan_data_points_hold_the_select_high(kind, edge, levels, rising):
    point = flop().scan_constraint(kind, "SCD", edge, None, 0.3, 0.6, 0.25, 0.001)
    assert point["pins"]["scd"][0] == levels
    assert (point["pins"]["sce"], point["pins"]["d"]) == (([1], []), ([0], []))
    assert point["info"]["edge"]["output_rising"] == rising


def test_select_levels_that_store_nothing_are_refused():
    with pytest.raises(ValueError, match="changes no stored level"):
        flop().scan_constraint("setup", "SCE", "rise", (1, 1), 0.3, 0.6, 0.25, 0.001)


def test_set_recovery_and_removal_release_set_b_near_the_clock():
    for kind, forbid in (("recovery", False), ("removal", True)):
        point = flop().scan_constraint(kind, "SET_B", "rise", None, 0.3, 0.6, 0.25, 0.001)
        pins = point["pins"]
        assert pins["set_b"][0] == [0, 1] and pins["reset_b"] == ([1], []) and pins["d"] == ([0], [])
        test = point["info"]["edge"]
        assert (test["output"], test["output_rising"], test["forbid"]) == ("q", False, forbid)


@pytest.mark.parametrize("state", scanflop.ASYNC_STATES)
def test_set_arc_presets_q_and_clears_q_n(state):
    point = flop().set_arc(state, 0.3, 0.01)
    edges = [(edge["input"], edge["input_rising"], edge["output"], edge["output_rising"])
             for edge in point["info"]["edges"]]
    assert edges == [("set_b", False, "q", True), ("set_b", False, "q_n", False)]
    pins = point["pins"]
    # a 0 is stored first, and the clock and D then take the side state
    assert pins["d"][0] == [0, state[1]] and pins["clk"][0] == [0, 1, state[0]]
    assert pins["set_b"][0] == [1, 0] and pins["set_b"][1][0][0] > pins["d"][1][0][0]
    assert pins["set_b"][1][0][0] < point["info"]["edges"][0]["stop"] <= point["stop"]


@pytest.mark.parametrize("kind, state, pin, stored", [
    ("reset_low", (1, 1), "reset_b", 1), ("reset_low", (0, 0), "reset_b", 1),
    ("set_low", (1, 0), "set_b", 0), ("set_low", (0, 1), "set_b", 0)])
def test_asynchronous_pulses_start_from_each_side_state(kind, state, pin, stored):
    point = flop().scan_pulse(kind, state, 0.02, 0.15, 0.001)
    pins = point["pins"]
    assert pins["clk"][0][-1] == state[0] and pins["d"][0] == [stored, state[1]]
    levels, times = pins[pin]
    assert levels[-3:] == [1, 0, 1]
    assert times[-1][0] - times[-2][0] == pytest.approx(0.15)
    test = point["info"]["edge"]
    assert (test["input"], test["input_rising"], test["output_rising"]) == (pin, False, stored == 0)


@pytest.mark.parametrize("kind, stored", [("clk_high", 1), ("clk_high", 0), ("clk_low", 1), ("clk_low", 0)])
def test_clock_pulses_store_either_level(kind, stored):
    point = flop().scan_pulse(kind, stored, 0.02, 0.15, 0.001)
    pins = point["pins"]
    assert pins["d"] == ([stored], [])
    # a 0 is stored over the 1 that SET_B left, a 1 over the 0 that RESET_B left
    assert pins["set_b"][0] == ([1] if stored else [0, 1]) and pins["reset_b"][0] == ([0, 1] if stored else [1])
    assert pins["clk"][0] == ([0, 1, 0] if kind == "clk_high" else [1, 0, 1])
    assert point["info"]["edge"]["output_rising"] == (stored == 1)


def test_input_points_keep_the_outputs_still():
    scan = flop()
    set_point = scan.input("set_b", 0.02)
    assert set_point["pins"]["reset_b"] == ([1], []) and set_point["pins"]["set_b"][0] == [0, 1, 0, 1]
    assert scan.input_condition("SET_B") == "!CLK&!D&RESET_B&!SCD&!SCE&Q&!Q_N"
    assert scan.input_condition("SCE") == "!CLK&!D&RESET_B&!SCD&SET_B&!Q&Q_N"


def test_leakage_states_name_every_pin_and_the_stored_level():
    scan = flop()
    states = scan.leakage_states()
    assert len(states) == len(set(states)) == 25
    whens = [scan.leakage(state)["info"]["when"] for state in states]
    assert len(set(whens)) == 25
    assert "!CLK&!D&!RESET_B&!SCD&!SCE&!SET_B&Q&!Q_N" in whens
    assert all(when.count("&") == 7 for when in whens)
    reset = scan.leakage((1, 1, 0, 0, 0, 1, 1))["info"]
    assert reset["levels"] == {"q": 0, "q_n": 1} and reset["inputs"]["reset_b"] == 0


# a measured edge of a SET_B arc whose output crossing lies just outside its window

def set_edge_data(crossing):
    point = flop().set_arc((0, 0), 0.02, 0.001)
    edge = point["info"]["edges"][0]
    start, stop = edge["start"], edge["stop"]
    time = numpy.array([0.0, start, start + 0.02, crossing - 0.01, crossing + 0.01, stop + 1.0]) * 1e-9
    data = {"time": time, "v(set_b)": numpy.array([1.0, 1.0, 0.0, 0.0, 0.0, 0.0]),
            "v(q)": numpy.array([0.0, 0.0, 0.0, 0.0, 1.0, 1.0]), "i(vvdd)": numpy.zeros(6)}
    return data, characterize.scaled(edge)


def test_set_arc_crossing_just_inside_and_just_outside_the_window():
    fractions = {key: value / 100 for key, value in HEADER["thresholds"].items()}
    point = flop().set_arc((0, 0), 0.02, 0.001)
    stop = point["info"]["edges"][0]["stop"]
    data, edge = set_edge_data(stop - 0.0001)
    delay = characterize.edge_delay(data, edge, fractions, 1.0)
    assert delay[1] == pytest.approx((stop - 0.0001) * 1e-9)
    data, edge = set_edge_data(stop + 0.0001)
    with pytest.raises(MeasurementError, match="no rising crossing"):
        characterize.edge_delay(data, edge, fractions, 1.0)


# side states of the clock arcs

class FakeStage:
    def task(self, name, kind, points, **extra):
        return {"kind": kind, "points": points}


def drive_clock(delay):
    scan = flop()
    scan.clock_arc = lambda slew, load, state: {"info": {"state": state, "slew": slew, "load": load}}
    process = scan.clock_process(FakeStage(), [0.1, 1.0], [0.001, 0.3], 1, {"refine": 0.02, "refine_floor": 0.0008})
    tasks = next(process)
    try:
        while True:
            results = []
            for task in tasks:
                rows = [[delay(point["info"]["state"], point["info"]["slew"], point["info"]["load"]), 0.05, 1.0]
                        for point in task["points"]]
                results.append({"values": numpy.array(rows)})
            tasks = process.send(results)
    except StopIteration as stop:
        return stop.value


@pytest.mark.parametrize("step, kept", [(0.00049, 1), (0.00051, 4)])
def test_clock_side_states_are_one_only_within_the_bound(step, kept):
    states = list(scanflop.CLOCK_STATES)

    def delay(state, slew, load):
        return 0.4 + slew + load + (step if state == states[2] and slew == 1.0 else 0.0)

    result = drive_clock(delay)
    assert result["spread"] == pytest.approx(step)
    assert len(result["states"]) == kept and result["states"][0] == states[0]


@pytest.mark.parametrize("slower", [1, 3])
def test_a_slower_clock_side_state_is_kept_in_either_place(slower):
    states = list(scanflop.CLOCK_STATES)

    def delay(state, slew, load):
        return 0.4 + slew + load + (0.05 if state == states[slower] else 0.0)

    result = drive_clock(delay)
    assert result["states"] == [states[slower]]
    assert result["table"][0][0][0] == pytest.approx(0.4 + 0.1 + 0.001 + 0.05)


# assembly of the record

class FakeCorner:
    extrapolated = False
    valid_temperatures = (-40, 125)

    def describe(self):
        return dict(SLOW)


ASSEMBLY_HEADER = {**HEADER, "constraint": ("constraint", ([0.02, 2.0], [0.02, 2.0])),
                   "passive": ("passive", ([0.02, 2.0],)), "library": "sg13g2_stdcell_slow_1p08V_125C"}
SETTINGS = {"resolution": 0.002, "pushout": 0.1, "parasitics": "c"}


def table_result(edges, states):
    table = numpy.arange(2 * 2 * 3 * edges, dtype=float).reshape(2, 2, 3 * edges) / 100
    return {"index_1": [0.02, 2.0], "index_2": [0.001, 0.3], "table": table, "states": states,
            "probe_miss": {"slew": 0.01, "load": 0.02}, "added": {"slew": [], "load": []}}


def constraint_result(values, written, constrained, related):
    """What constraint_process returns on a grid left unrefined, from each search's values row by row."""
    tables = {key: numpy.reshape(found, (len(constrained), len(related))).tolist() for key, found in values.items()}
    return {"index_1": list(constrained), "index_2": list(related), "tables": tables,
            "written": {name: numpy.max([tables[key] for key in keys], axis=0).tolist() for name, keys in written.items()},
            "transients": [], "secants": [], "rounds": 0, "added": {"index_1": [], "index_2": []}}


def results(pulses=None, select=None):
    """pulses maps a pulse kind to side states and their widths at each constrained slew."""
    scan = flop()
    _, (constrained, related) = ASSEMBLY_HEADER["constraint"]
    found = {"clk": {**table_result(4, ["SCE=0 SCD=0"]), "screened": list(scanflop.CLOCK_STATES), "spread": 3e-5},
             "reset": table_result(2, [(0, 1), (1, 1)]), "set": table_result(2, [(1, 0)])}
    for kind, pin in scanflop.CONSTRAINTS:
        values, written = {}, {}
        for name, search_kind, search_pin, edge, levels in scan.searches():
            if (search_kind, search_pin) == (kind, pin):
                values[name] = (select or {}).get(name, [0.1, 0.2, 0.3, 0.4])
                written.setdefault(f"{edge}_constraint", []).append(name)
        found[f"{kind}_{pin}"] = constraint_result(values, written, constrained, related)
    for kind, pin, level, states in scanflop.PULSES:
        widths = {state: [0.15, 0.15] for state in states}
        widths.update((pulses or {}).get(kind, {}))
        table = "rise_constraint" if level == "high" else "fall_constraint"
        found[f"pulse_{kind}"] = constraint_result(widths, {table: list(states)}, constrained, [None])
    for pin in INPUTS:
        found[f"input_{pin}"] = numpy.array([[0.002, 0.01, 0.002, 0.011], [0.002, 0.012, 0.002, 0.013]])
    found["leakage"] = numpy.arange(25, dtype=float).reshape(25, 1) + 3000
    return found


def assemble(found):
    return flop().assemble(ScanCell(), FakeCorner(), ASSEMBLY_HEADER, found, SETTINGS, {"run": "tests"})


@pytest.mark.parametrize("first, second", [([0.1, 0.5, 0.3, 0.2], [0.4, 0.2, 0.3, 0.6]),
                                           ([0.4, 0.2, 0.3, 0.6], [0.1, 0.5, 0.3, 0.2])])
def test_select_constraint_is_the_larger_of_both_levels_in_either_order(first, second):
    data = assemble(results(select={"setup_SCE_rise_01": first, "setup_SCE_rise_10": second}))
    entry = next(item for item in data["constraints"] if item["pin"] == "SCE" and item["timing_type"] == "setup_rising")
    assert entry["rise_constraint"] == [[0.4, 0.5], [0.3, 0.6]]
    assert entry["levels"]["rise_constraint D=0 SCD=1"] == [first[:2], first[2:]]
    assert entry["fall_constraint"] == [[0.1, 0.2], [0.3, 0.4]]


@pytest.mark.parametrize("slow, fast", [((0, 1), (1, 1)), ((1, 1), (0, 1))])
def test_pulse_width_is_the_widest_side_state_in_either_order(slow, fast):
    data = assemble(results(pulses={"reset_low": {slow: [0.2361, 0.2402], fast: [0.2255, 0.229]}}))
    entry = next(item for item in data["min_pulse_width"] if item["pin"] == "RESET_B")
    assert entry["low"] == [0.2361, 0.2402] and entry["index_1"] == [0.02, 2.0]
    assert sorted(entry["states"]["low"].values())[-2:] == [[0.2255, 0.229], [0.2361, 0.2402]]


def test_record_holds_every_arc_with_its_type():
    data = assemble(results())
    arcs = [(arc["related_pin"], arc["pin"], arc["timing_type"], arc["timing_sense"]) for arc in data["arcs"]]
    assert sorted(arcs) == sorted([("CLK", "Q", "rising_edge", "non_unate"), ("RESET_B", "Q", "clear", "positive_unate"),
                                   ("SET_B", "Q", "preset", "negative_unate"), ("CLK", "Q_N", "rising_edge", "non_unate"),
                                   ("RESET_B", "Q_N", "preset", "negative_unate"),
                                   ("SET_B", "Q_N", "clear", "positive_unate")])
    assert len(arcs) == 6
    set_q = next(arc for arc in data["arcs"] if (arc["related_pin"], arc["pin"]) == ("SET_B", "Q"))
    # SET_B arcs measure Q first and Q_N second in each row
    assert set_q["cell_rise"] == [[0.0, 0.06], [0.12, 0.18]]
    assert [entry["pin"] for entry in data["min_pulse_width"]] == ["CLK", "RESET_B", "SET_B"]
    assert len(data["leakage"]["states"]) == 25 and data["leakage"]["cell"] == 3012.0


def test_missing_search_result_fails():
    found = results()
    del found["hold_SCE"]["tables"]["hold_SCE_fall_10"]
    with pytest.raises(KeyError, match="hold_SCE_fall_10"):
        assemble(found)
    found = results()
    del found["removal_SET_B"]
    with pytest.raises(KeyError, match="removal_SET_B"):
        assemble(found)


def test_written_record_passes_the_writer(tmp_path, kit):
    data = assemble(results())
    data.update({"cell": "sg13g2_sdfbbp_1", "header": "sg13g2_stdcell_slow_1p08V_125C", "manifest": "tests"})
    data["corner"] = {key: SLOW[key] for key in ("name", "process", "vdd", "temperature")}
    text = write(tmp_path, kit, copy.deepcopy(data))
    assert text.count("timing_type : min_pulse_width;") == 3


# the fine check's own bench

def test_check_deck_holds_the_quiet_set_and_scan_pins(tmp_path):
    class Corner:
        name, section, temperature, vdd = "slow_1p08V_125C", "mos_ss", 125, 1.08

    class Stage:
        cell, corner, cache, version = ScanCell(), Corner(), tmp_path, "tests"
        header = {**HEADER, "constraint": ("constraint", ([0.02, 0.5], [0.02, 0.5]))}

    task = characterize.check_task(Stage(), flop(), "setup", "rise", 0.5, 0.5, 0.001, [0.1, 0.4], "bracket")
    deck = task["deck"]
    assert "vset_b set_b 0 {vdd}" in deck and "vsce sce 0 0" in deck and "vscd scd 0 0" in deck
    assert "xcell q q_n clk d reset_b scd sce set_b vdd vss sg13g2_sdfbbp_1" in deck


def test_searches_take_the_plan_step():
    plan = flop()
    plan.search_step = 0.01
    assert plan.scan_constraint("setup", "SCD", "rise", None, 0.3, 0.3, 0.1, 0.001)["step"] == 0.01
    assert plan.scan_pulse("set_low", (0, 1), 0.3, 0.6, 0.001)["step"] == 0.01
