import copy
import json
import re
import subprocess
from pathlib import Path
from types import SimpleNamespace

import numpy
import pytest

from vemta import characterize, liberty, spice, verilog
from vemta.latch import HOLD_WRITE, Latch
from vemta.liberty import LibertyError
from vemta.measure import MeasurementError
from vemta.raw import RawError

CASES = Path(__file__).parent / "cases" / "latch"
CORNER = {"name": "slow_1p08V_125C", "process": "ss", "section": "mos_ss", "vdd": 1.08, "temperature": 125,
          "shipped": "sg13g2_stdcell_slow_1p08V_125C"}
HEADER = {"thresholds": {"input_rise": 50, "input_fall": 50, "output_rise": 50, "output_fall": 50,
                         "slew_lower_rise": 20, "slew_upper_rise": 80, "slew_lower_fall": 20, "slew_upper_fall": 80},
          "derate": 1.0}
FRACTIONS = {key: value / 100 for key, value in HEADER["thresholds"].items()}


class LatchCell:
    name = "sg13g2_dlhq_1"
    inputs = ["D", "GATE"]
    outputs = ["Q"]
    ports = ["Q", "D", "GATE", "VDD", "VSS"]
    subcircuit = ".subckt sg13g2_dlhq_1 Q D GATE VDD VSS\n.ends sg13g2_dlhq_1"


def plan():
    return Latch(LatchCell(), HEADER)


def level_after(pin, moment):
    levels, times = pin
    passed = [k for k, (start, length) in enumerate(times) if start + length <= moment]
    return levels[passed[-1] + 1] if passed else levels[0]


# stimulus

def test_enable_arc_stores_a_one_then_a_zero_with_d_set_while_gate_is_low():
    point = plan().gate_arc(0.6, 0.1)
    characterize.point_parameters(point)
    gate, data = point["pins"]["gate"], point["pins"]["d"]
    assert gate[0] == [1, 0, 1, 0, 1] and data[0] == [0, 1, 0]
    edges = point["info"]["edges"]
    assert [(edge["input"], edge["input_rising"], edge["output"], edge["output_rising"]) for edge in edges] == [
        ("gate", True, "q", True), ("gate", True, "q", False)]
    # a 20 to 80 % slew of 0.6 ns is a straight ramp of 1 ns
    opening = [times for times in gate[1] if times[1] == pytest.approx(1.0)]
    assert [edge["start"] for edge in edges] == [start for start, _ in opening]
    for (data_start, data_length), edge, level in zip(data[1], edges, (1, 0)):
        # D moves while GATE is low and a clear second before the measured edge
        assert level_after(gate, data_start) == 0 and level_after(gate, data_start + data_length) == 0
        assert edge["start"] - (data_start + data_length) >= 1.0
        assert level_after(data, edge["start"]) == level
    assert edges[0]["stop"] < gate[1][2][0] and edges[1]["stop"] == point["stop"]
    assert point["loads"] == {"q": 0.1}


def test_lvf_columns_follow_the_edges_of_the_point():
    latch = plan()
    edges = latch.lvf_point(0.2, 0.01)["info"]["edges"]
    columns = latch.lvf_columns()
    for table, column in columns.items():
        edge = edges[column // 3]
        assert edge["output_rising"] == ("rise" in table[2])
        assert column % 3 == (0 if table[2].startswith("cell") else 1)
    assert {table[:2] for table in columns} == {("GATE", "Q")}
    arcs = [{"related_pin": "GATE", "timing_type": "rising_edge"}, {"related_pin": "D", "timing_type": "combinational"}]
    assert latch.lvf_arcs({"arcs": arcs}) == arcs[:1]


def test_data_arc_holds_gate_high():
    point = plan().data_arc(0.6, 0.1)
    characterize.point_parameters(point)
    assert point["pins"]["gate"] == ([1], [])
    edges = point["info"]["edges"]
    assert [(edge["input"], edge["input_rising"], edge["output_rising"]) for edge in edges] == [
        ("d", True, True), ("d", False, False)]
    assert [start for start, _ in point["pins"]["d"][1]] == [edge["start"] for edge in edges]


@pytest.mark.parametrize("kind", ["setup", "hold"])
@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("offset", [-0.3, 0.25])
def test_constraint_offset_places_d_against_the_closing_edge(kind, edge, offset):
    point = plan().constraint(kind, edge, 0.3, 0.6, offset, 0.001)
    characterize.point_parameters(point)
    data_start, data_ramp = point["pins"]["d"][1][-1]
    gate_start, gate_ramp = point["pins"]["gate"][1][-1]
    assert point["pins"]["gate"][0] == [1, 0]
    lead = (gate_start + gate_ramp / 2) - (data_start + data_ramp / 2)
    assert lead == pytest.approx(offset if kind == "setup" else -offset)
    rise = edge == "rise"
    test = point["info"]["edge"]
    assert (test["input"], test["output"], test["output_rising"], test["forbid"]) == ("d", "q", rise, kind == "hold")
    assert point["pins"]["d"][0][-2:] == ([0, 1] if rise else [1, 0])
    if kind == "setup":
        assert len(point["pins"]["d"][1]) == 1 and test["start"] == data_start
    else:
        # the level to keep is written before the window opens
        written_start, written_length = point["pins"]["d"][1][0]
        assert test["start"] == min(data_start, gate_start)
        assert test["start"] - (written_start + written_length) == pytest.approx(HOLD_WRITE)
    assert test["stop"] == point["stop"] > max(gate_start + gate_ramp, data_start + data_ramp)


@pytest.mark.parametrize("stored", [0, 1])
def test_pulse_writes_the_level_that_d_set_while_gate_was_low(stored):
    point = plan().pulse(stored, 0.0186, 0.15, 0.001)
    characterize.point_parameters(point)
    gate, data = point["pins"]["gate"], point["pins"]["d"]
    assert gate[0] == [1, 0, 1, 0] and data[0] == [1 - stored, stored]
    assert gate[1][2][0] - gate[1][1][0] == pytest.approx(0.15)
    assert level_after(gate, data[1][0][0]) == 0
    test = point["info"]["edge"]
    assert (test["input"], test["input_rising"], test["output_rising"]) == ("gate", True, bool(stored))


def test_leakage_states_keep_q_equal_to_d_while_gate_is_high():
    latch = plan()
    states = latch.leakage_states()
    assert len(set(states)) == 6
    for gate, data, stored in states:
        if gate:
            assert data == stored
        point = latch.leakage((gate, data, stored))
        characterize.point_parameters(point)
        assert point["info"]["levels"] == {"q": stored}
        assert level_after(point["pins"]["gate"], 2.9) == gate and level_after(point["pins"]["d"], 2.9) == data
    assert latch.leakage((0, 1, 0))["info"]["when"] == "!GATE&D&!Q"


@pytest.mark.parametrize("pin", ["gate", "d"])
def test_input_alone_moves_no_output(pin):
    point = plan().input(pin, 0.3)
    characterize.point_parameters(point)
    other = "d" if pin == "gate" else "gate"
    moved = point["pins"][pin][1][-2:]
    assert [start for start, _ in moved] == [point["info"]["rise"][0], point["info"]["fall"][0]]
    # D rests at 0 and GATE falls before the window, so Q holds the 0 stored at the start
    assert point["pins"]["d"][0][0] == 0 and level_after(point["pins"][other], characterize.START) == 0


# measurement of the enable arc on made-up waveforms

def enable_data(edge, crossing, vdd=1.0):
    """GATE rises over 50 ps from the window's start, and Q over 2 ps with its midpoint at crossing (times in s)."""
    start, stop = edge["start"], edge["stop"]
    time = numpy.concatenate([numpy.linspace(0.0, stop + 50e-12, 40001), [crossing - 1e-12, crossing + 1e-12]])
    time = numpy.unique(time)
    gate = numpy.interp(time, [start, start + 0.05e-9], [0.0, vdd])
    q = numpy.interp(time, [crossing - 1e-12, crossing + 1e-12], [0.0, vdd])
    return {"time": time, "v(gate)": gate, "v(q)": q, "i(vvdd)": numpy.zeros_like(time)}


def test_enable_arc_with_q_crossing_just_inside_the_window_is_measured():
    edge = characterize.scaled(plan().gate_arc(0.0186, 0.001)["info"]["edges"][0])
    crossing = edge["stop"] - 3e-12
    delay, slew, _ = characterize.measure_edge(enable_data(edge, crossing), edge, FRACTIONS, 1.0, 1.0)
    assert delay == pytest.approx((crossing - (edge["start"] + 0.025e-9)) * 1e9, abs=1e-6)
    assert slew == pytest.approx(1.2e-3, rel=1e-3)


def test_enable_arc_with_q_crossing_just_outside_the_window_fails():
    edge = characterize.scaled(plan().gate_arc(0.0186, 0.001)["info"]["edges"][0])
    with pytest.raises(MeasurementError, match="no rising crossing"):
        characterize.measure_edge(enable_data(edge, edge["stop"] + 2e-12), edge, FRACTIONS, 1.0, 1.0)


def test_enable_arc_with_q_already_high_fails():
    edge = characterize.scaled(plan().gate_arc(0.0186, 0.001)["info"]["edges"][0])
    data = enable_data(edge, edge["start"] - 1e-9)
    with pytest.raises(MeasurementError, match="not at the low rail"):
        characterize.measure_edge(data, edge, FRACTIONS, 1.0, 1.0)


@pytest.mark.parametrize("content", [b"", b"Title: garbled\nNo. Variables: x\n"])
def test_garbled_raw_file_fails(tmp_path, content):
    path = tmp_path / "out.raw"
    path.write_bytes(content)
    task = {"points": [plan().gate_arc(0.0186, 0.001)], "thresholds": HEADER["thresholds"], "derate": 1.0,
            "vdd": 1.08, "kind": "edges"}
    with pytest.raises(RawError):
        characterize.measure_task(path, task)
    with pytest.raises(RawError):
        characterize.measure_task(tmp_path / "missing.raw", task)


# the record

def constraint_result(values, written, constrained, related):
    """What constraint_process returns on a grid left unrefined, from each search's values row by row."""
    tables = {key: numpy.reshape(found, (len(constrained), len(related))).tolist() for key, found in values.items()}
    return {"index_1": list(constrained), "index_2": list(related), "tables": tables,
            "written": {name: numpy.max([tables[key] for key in keys], axis=0).tolist() for name, keys in written.items()},
            "transients": [], "secants": [], "rounds": 0, "added": {"index_1": [], "index_2": []}}


def made_up_results(widths):
    slews, loads = [0.0186, 0.6408], [0.001, 0.3]
    constrained = [0.0186, 2.5074]

    def table(offset):
        # every column and corner differs
        return {"index_1": slews, "index_2": loads, "probe_miss": {"slew": 0.01, "load": 0.02},
                "added": {"slew": [], "load": []},
                "table": numpy.array([[[offset + 0.1 * column + i + 10 * j for column in range(6)]
                                       for j in range(2)] for i in range(2)])}

    # widths to store a 1 and a 0, each 10 ps longer at the slower constrained slew
    stored = {level: [width, width + 0.01] for level, width in zip((1, 0), widths)}
    results = {"gate": table(0.0), "data": table(100.0),
               "pulse": constraint_result(stored, {"rise_constraint": [1, 0]}, constrained, [None]),
               "input_d": numpy.array([[0.0026, 0.006, 0.0027, 0.009]] * 3),
               "input_gate": numpy.array([[0.0028, 0.007, 0.0029, 0.01]] * 3),
               "leakage": numpy.arange(6, dtype=float).reshape(6, 1) + 2000}
    for kind in ("setup", "hold"):
        values = {edge: [0.1 * number + 0.01 * k for k in range(4)] for number, edge in enumerate(("rise", "fall"))}
        results[kind] = constraint_result(values, {"rise_constraint": ["rise"], "fall_constraint": ["fall"]},
                                          constrained, constrained)
    header = {"constraint": ("c", (constrained, constrained)), "passive": ("p", ([0.0186, 0.6408, 2.5074],)),
              "library": "sg13g2_stdcell_slow_1p08V_125C", "thresholds": HEADER["thresholds"]}
    return results, header


class MadeUpCorner:
    extrapolated = False

    def describe(self):
        return {key: CORNER[key] for key in ("name", "process", "vdd", "temperature")}


def assembled(widths):
    results, header = made_up_results(widths)
    settings = {"resolution": 0.002, "pushout": 0.1, "parasitics": "c"}
    cell = SimpleNamespace(name="sg13g2_dlhq_1", netlist=Path("sg13g2_dlhq_1.spice"), inputs=["D", "GATE"])
    return plan().assemble(cell, MadeUpCorner(), header, results, settings, {"run": "tests"})


@pytest.mark.parametrize("widths, wanted", [((0.142, 0.118), [0.142, 0.152]), ((0.118, 0.142), [0.142, 0.152])])
def test_greater_pulse_width_is_written_in_both_orders(widths, wanted):
    record = assembled(widths)
    assert record["min_pulse_width"] == [{"pin": "GATE", "index_1": [0.0186, 2.5074], "resolution": 0.002,
                                          "high": wanted}]


def test_record_takes_rise_from_the_first_edge_and_fall_from_the_second():
    record = assembled((0.1, 0.1))
    gate, data = record["arcs"]
    assert (gate["related_pin"], gate["timing_type"], gate["timing_sense"]) == ("GATE", "rising_edge", "non_unate")
    assert (data["related_pin"], data["timing_type"], data["timing_sense"]) == ("D", "combinational", "positive_unate")
    assert gate["cell_rise"] == [[0.0, 10.0], [1.0, 11.0]]
    assert gate["rise_transition"][1][1] == pytest.approx(11.1)
    assert gate["cell_fall"][0][1] == pytest.approx(10.3) and gate["fall_transition"][1][0] == pytest.approx(1.4)
    assert data["cell_rise"][0][0] == 100.0
    power = record["internal_power"]["arcs"][0]
    assert power["rise_power"][0][0] == pytest.approx(0.2) and power["fall_power"][0][0] == pytest.approx(0.5)
    setup, hold = record["constraints"]
    assert (setup["timing_type"], hold["timing_type"]) == ("setup_falling", "hold_falling")
    assert setup["fall_constraint"] == [[0.1, 0.11], [0.12, 0.13]]
    assert [state["when"] for state in record["leakage"]["states"]][:2] == ["GATE&!D&!Q", "GATE&D&Q"]
    assert "D-to-Q delay" in record["definitions"]["constraint"]


# the grid search with a reference delay that follows the constrained slew, taken at each point's own far end

class FakeStage:
    def task(self, name, kind, points, **extra):
        return {"kind": kind, "points": points}


def drive_search(boundary, delay):
    grid = [(c, r) for c in (0.0, 0.5, 1.0, 2.5) for r in (0.0, 0.5, 1.0, 2.5)]
    corners = [k for k, (c, r) in enumerate(grid) if c in (0.0, 2.5) and r in (0.0, 2.5)]

    def rows(task):
        values = [[1.0 if point["offset"] >= boundary(point["c"]) else 0.0, delay(point["c"])] for point in task["points"]]
        if task["kind"] == "bracket":
            half = len(values) // 2
            if any(row[0] for row in values[:half]) or not all(row[0] for row in values[half:]):
                raise MeasurementError("search not bracketed")
        return {"values": numpy.array(values)}

    process = characterize.search_process(FakeStage(), "test", lambda c, r, offset: {"c": c, "r": r, "offset": offset},
                                          grid, lambda c, r: (-2.0, 2.0), {"resolution": 0.002, "pushout": 0.1},
                                          seeds=corners, coordinates=grid)
    tasks = next(process)
    try:
        while True:
            tasks = process.send([rows(task) for task in tasks])
    except StopIteration as stop:
        return grid, stop.value["values"]


def test_grid_search_takes_each_point_own_reference():
    def boundary(c):
        return 0.1 + 0.2 * c

    def delay(c):
        return 0.3 + 0.4 * c

    grid, values = drive_search(boundary, delay)
    for (c, r), value in zip(grid, values):
        assert boundary(c) <= value <= boundary(c) + 0.002


# the own check at a tenth of the resolution

CHECK_SLEWS = [0.0186, 0.51636]


def check_record(setup, hold):
    table = [[0.0, 0.0], [0.0, 0.0]]
    rise_setup = copy.deepcopy(table)
    rise_setup[1][1] = setup
    rise_hold = copy.deepcopy(table)
    rise_hold[1][1] = hold
    return {"constraints": [
        {"pin": "D", "timing_type": "setup_falling", "index_1": CHECK_SLEWS, "index_2": CHECK_SLEWS,
         "rise_constraint": rise_setup, "fall_constraint": [[0.0, 0.0], [0.0, 0.19]]},
        {"pin": "D", "timing_type": "hold_falling", "index_1": CHECK_SLEWS, "index_2": CHECK_SLEWS,
         "rise_constraint": rise_hold, "fall_constraint": [[0.0, 0.0], [0.0, -0.3]]}]}


def fine(value):
    return {"value": value, "resolution": 0.0002, "index": (1, 1), "slews": [CHECK_SLEWS[1], CHECK_SLEWS[1]]}


def test_fine_check_of_the_falling_constraints_just_inside_and_just_past():
    settings = {"resolution": 0.002}
    bound = 0.002 * 1.1 + 0.001
    checks, failures = plan().checks(check_record(0.25, -0.23), {"check_setup": fine(0.25 + bound - 1e-6),
                                                                 "check_hold": fine(-0.23 - bound + 1e-6)}, settings)
    assert not failures and [check["what"].split()[0] for check in checks] == ["setup_falling", "hold_falling"]
    _, failures = plan().checks(check_record(0.25, -0.23), {"check_setup": fine(0.25 + bound + 1e-6),
                                                            "check_hold": fine(-0.23 - bound - 1e-6)}, settings)
    assert len(failures) == 2 and "setup_falling" in failures[0] and "hold_falling" in failures[1]


def test_fine_check_without_its_constraint_fails():
    record = check_record(0.25, -0.23)
    del record["constraints"][1]
    checks, failures = plan().checks(record, {"check_setup": fine(0.25), "check_hold": fine(-0.23)},
                                     {"resolution": 0.002})
    assert [check["passed"] for check in checks] == [True, False]
    assert failures == ["hold_falling rise_constraint of D: the record holds no such constraint to compare the fine "
                        "search with"]


def fake_stage():
    corner = SimpleNamespace(name="slow_1p08V_125C", section="mos_ss", temperature=125.0, vdd=1.08)
    header = {"constraint": ("c", ([0.0186, 0.51636, 2.5074], [0.0186, 0.51636, 2.5074])), **HEADER}
    return SimpleNamespace(cell=LatchCell(), corner=corner, header=header, version="v", cache=Path("cache"))


@pytest.mark.parametrize("kind, sign", [("setup", 1), ("hold", -1)])
def test_check_deck_puts_d_at_the_offset_from_the_closing_edge(kind, sign):
    task = plan().check_task(fake_stage(), kind, "rise", 0.51636, 0.51636, 0.001, [-0.2, 0.3], "bracket",
                             pushout=0.1, forbid=kind == "hold")
    deck = task["deck"]
    assert f".param middle={{4e-9 - {sign}*offset*1e-9}}" in deck
    assert "vgate gate 0 pwl(0 {vdd} {4e-9 - gate*0.5e-9} {vdd} {4e-9 + gate*0.5e-9} 0)" in deck
    levels = re.search(r"vd d 0 pwl\(0 \{(\d)\*vdd\}.*?1.02n \{(\d)\*vdd\}.*\{(\d)\*vdd\}\)", deck).groups()
    assert levels == (("0", "0", "1") if kind == "setup" else ("1", "0", "1"))
    assert deck.count("alterparam offset=") == 2 and "cq q 0 0.001p" in deck
    ramp = 0.51636 / 0.6
    for offset, point in zip((-0.2, 0.3), task["points"]):
        test = point["info"]["edge"]
        data_start = 4.0 - sign * offset - ramp / 2
        assert test["start"] == pytest.approx(data_start if kind == "setup" else min(data_start, 4.0 - ramp / 2))
        assert test["forbid"] == (kind == "hold")


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_check_process_reaches_a_tenth_of_the_resolution(kind):
    boundary = -0.2345 if kind == "hold" else 0.2811

    def row(offset):
        # past the boundary the delay is the far end's, and just before it 20 % longer
        if kind == "hold":
            return [1.0 if offset >= boundary else 0.0, numpy.nan]
        return [1.0, 0.3] if offset >= boundary else [1.0, 0.36]

    process = plan().check_process(fake_stage(), kind, "rise", (1, 1), 0.001, {"resolution": 0.002, "pushout": 0.1})
    tasks = next(process)
    try:
        while True:
            offsets = [float(line.split("=")[1]) for line in tasks[0]["deck"].splitlines()
                       if line.startswith("alterparam offset=")]
            tasks = process.send([{"values": numpy.array([row(offset) for offset in offsets])}])
    except StopIteration as stop:
        result = stop.value
    assert boundary <= result["value"] <= boundary + 0.0002
    assert result["resolution"] == pytest.approx(0.0002) and result["index"] == (1, 1)
    assert result["slews"] == [0.51636, 0.51636]


def test_check_deck_refuses_an_edge_before_the_written_level():
    with pytest.raises(ValueError, match="before the written level"):
        plan().check_task(fake_stage(), "setup", "rise", 2.5074, 2.5074, 0.001, [2.9], "search")


# the writer

def write(tmp_path, kit, data):
    folder = tmp_path / "characterize" / CORNER["name"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "sg13g2_dlhq_1.json").write_text(json.dumps(data))
    output = tmp_path / f"{CORNER['name']}.lib"
    liberty.write(CORNER, ["sg13g2_dlhq_1"], tmp_path / "characterize", kit.root, output, "tests", lambda text: None,
                  valid_temperatures=(-40, 125))
    return output


def case():
    return json.loads((CASES / "sg13g2_dlhq_1.json").read_text())


def test_writer_gives_the_latch_group_and_its_timing(tmp_path, kit):
    text = write(tmp_path, kit, case()).read_text()
    assert 'latch (IQ, IQN) {\n      enable : "GATE";\n      data_in : "D";\n    }' in text
    gate = text[text.index("    pin (GATE) {"):text.index("    pin (Q) {")]
    assert "clock : true;" in gate and "timing_type : min_pulse_width;" in gate
    assert "clock : true;" not in text[text.index("    pin (D) {"):text.index("    pin (GATE) {")]
    assert re.search(r'related_pin : "GATE";\s*timing_type : rising_edge;\s*timing_sense : non_unate;', text)
    assert re.search(r'related_pin : "D";\s*timing_type : combinational;\s*timing_sense : positive_unate;', text)
    assert len(re.findall(r"timing_type : (setup|hold)_falling;", text)) == 2
    assert 'function : "IQ";' in text


def test_opensta_reads_the_latch_with_no_warning(tmp_path, kit):
    library = write(tmp_path, kit, case())
    script = tmp_path / "arcs.tcl"
    script.write_text(f"read_liberty {library}\nreport_lib_cell vemta_{CORNER['name']}/sg13g2_dlhq_1\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                            timeout=120)
    text = result.stdout + result.stderr
    assert result.returncode == 0 and not re.search(r"(?im)^\s*\[?(warning|error)", text), text
    arcs = re.findall(r"^ (\w+) -> (\w+)\n  ([^\n]+)$", text.split("Timing arcs", 1)[1], re.M)
    assert set(arcs) == {("GATE", "D", "setup"), ("GATE", "D", "hold"), ("GATE", "GATE", "width"),
                         ("GATE", "Q", "Latch En to Q"), ("D", "Q", "Latch D to Q")}


@pytest.mark.parametrize("sense", ["negative_unate", "non_unate"])
def test_wrong_sense_of_the_data_arc_fails(tmp_path, kit, sense):
    data = case()
    data["arcs"][1]["timing_sense"] = sense
    with pytest.raises(LibertyError, match=f"timing_sense is {sense}, and the function gives positive_unate"):
        write(tmp_path, kit, data)


def test_enable_arc_on_the_closing_edge_fails(tmp_path, kit):
    data = case()
    data["arcs"][0]["timing_type"] = "falling_edge"
    with pytest.raises(LibertyError, match="does not open the latch"):
        write(tmp_path, kit, data)


def test_edge_arc_from_the_data_pin_fails(tmp_path, kit):
    data = case()
    data["arcs"][1].update(timing_type="rising_edge", timing_sense="non_unate")
    with pytest.raises(LibertyError, match="enables no latch"):
        write(tmp_path, kit, data)


def test_constraint_without_tables_fails(tmp_path, kit):
    data = case()
    for key in ("rise_constraint", "fall_constraint"):
        del data["constraints"][0][key]
    with pytest.raises(LibertyError, match="neither rise_constraint nor fall_constraint"):
        write(tmp_path, kit, data)


def test_garbled_table_fails(tmp_path, kit):
    data = case()
    data["arcs"][1]["cell_fall"][2] = "0.3, 0.4"
    with pytest.raises(LibertyError, match="not 3 x 3"):
        write(tmp_path, kit, data)


def sense(kit, cell, related, pin, timing_type="combinational"):
    module = verilog.read(kit.root / "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v", cell)
    writer = liberty.CellWriter({"cell": cell}, module, None, None, None, "tests", lambda text: None)
    return writer.expected_sense({"timing_type": timing_type, "related_pin": related, "pin": pin}, f"{cell} {related}")


@pytest.mark.parametrize("cell, related, pin, wanted", [
    ("sg13g2_dlhq_1", "D", "Q", "positive_unate"), ("sg13g2_inv_1", "A", "Y", "negative_unate"),
    ("sg13g2_xor2_1", "A", "X", "non_unate"), ("sg13g2_slgcp_1", "CLK", "GCLK", "positive_unate"),
    ("sg13g2_nand2b_1", "A_N", "Y", "positive_unate"), ("sg13g2_dlhq_1", "GATE", "Q", "non_unate")])
def test_combinational_sense_follows_the_function(kit, cell, related, pin, wanted):
    assert sense(kit, cell, related, pin) == wanted


def test_combinational_arc_through_a_flop_fails(kit):
    with pytest.raises(LibertyError, match="D never changes"):
        sense(kit, "sg13g2_dfrbp_1", "D", "Q")


def test_enable_edge_of_the_latch_is_non_unate(kit):
    assert sense(kit, "sg13g2_dlhq_1", "GATE", "Q", "rising_edge") == "non_unate"


# in ngspice

@pytest.fixture(scope="module")
def latch_stage(kit, tmp_path_factory, slow_cell):
    cell, corner, header = slow_cell("sg13g2_dlhq_1")
    assert cell.kind == "latch" and characterize.plan_class(cell) is Latch
    stage = characterize.Stage(kit, cell, corner, header, tmp_path_factory.mktemp("build"))
    return stage, Latch(cell, header)


def simulate(stage, kit, tmp_path, task):
    raw_path, _ = spice.simulate(task["deck"], tmp_path / "run", kit)
    return characterize.measure_any(raw_path, task)["values"]


def test_enable_arc_in_ngspice_stores_both_levels(latch_stage, kit, tmp_path):
    stage, latch = latch_stage
    row = simulate(stage, kit, tmp_path, stage.task("enable arc", "edges", [latch.gate_arc(0.0186, 0.001)]))[0]
    assert 0.1 < row[0] < 0.6 and 0.1 < row[3] < 0.6
    assert 0 < row[1] < 0.1 and 0 < row[4] < 0.1


@pytest.mark.parametrize("kind", ["setup", "hold"])
def test_constraint_search_is_bracketed_in_ngspice(latch_stage, kit, tmp_path, kind):
    stage, latch = latch_stage
    low, high = latch.interval("rise", 0.51636, 0.51636)
    points = [latch.constraint(kind, "rise", 0.51636, 0.51636, offset, 0.001) for offset in (low, high)]
    rows = simulate(stage, kit, tmp_path, stage.task(f"{kind} ends", "bracket", points, pushout=0.1,
                                                      forbid=kind == "hold"))
    assert rows[0][0] == 0.0 and rows[1][0] == 1.0


def test_searches_take_the_plan_step():
    latch = plan()
    latch.search_step = 0.01
    assert latch.constraint("setup", "rise", 0.3, 0.3, 0.1, 0.001)["step"] == 0.01
    assert latch.pulse(1, 0.3, 0.6, 0.001)["step"] == 0.01
