import copy
import json
import re
from pathlib import Path

import numpy
import pytest

from vemta import characterize, clockgate, lef, liberty, verilog
from vemta.liberty import LibertyError
from vemta.measure import MeasurementError

CASES = Path(__file__).parent / "cases" / "clock_gate"
KIT_VERILOG = "libs.ref/sg13g2_stdcell/verilog/sg13g2_stdcell.v"
SLOW = {"name": "slow_1p08V_125C", "process": "ss", "section": "mos_ss", "vdd": 1.08, "temperature": 125,
        "shipped": "sg13g2_stdcell_slow_1p08V_125C"}
HEADER = {"thresholds": {"input_rise": 50, "input_fall": 50, "output_rise": 50, "output_fall": 50,
                         "slew_lower_rise": 20, "slew_upper_rise": 80, "slew_lower_fall": 20, "slew_upper_fall": 80},
          "derate": 1.0}


def record():
    return json.loads((CASES / "sg13g2_slgcp_1.json").read_text())


def kit_module(kit):
    return verilog.read(kit.root / KIT_VERILOG, "sg13g2_slgcp_1")


def write(tmp_path, kit, data):
    folder = tmp_path / "characterize" / SLOW["name"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{data['cell']}.json").write_text(json.dumps(data))
    output = tmp_path / "lib" / "gate.lib"
    liberty.write(SLOW, [data["cell"]], tmp_path / "characterize", kit.root, output, "tests", lambda text: None,
                  valid_temperatures=(-40, 125))
    return output.read_text()


def writer(kit, module, data):
    header = liberty.shipped_header(kit.root, SLOW)
    library = liberty.parse_header(liberty.header_text(header), header.name)
    macro = lef.read(kit.root / "libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef", "sg13g2_slgcp_1")
    scales = liberty.Scales(1.0, 1.0, 1.0, 1.0)
    return liberty.CellWriter(data, module, macro, liberty.Templates(library), scales, "case", lambda text: None)


def group(text, head):
    start = text.index(head)
    depth, at = 0, text.index("{", start)
    while True:
        if text[at] == "{":
            depth += 1
        elif text[at] == "}":
            depth -= 1
            if depth == 0:
                return text[start:at + 1]
        at += 1


# the writer on a small record

def test_writer_gives_statetable_internal_pin_and_roles(tmp_path, kit):
    text = write(tmp_path, kit, record())
    assert 'clock_gating_integrated_cell : "latch_posedge_precontrol";' in text
    table = group(text, 'statetable ("CLK GATE SCE", "int_GATE")')
    rows = [row.strip(' ,\\"') for row in re.search(r'table : "(.*?)";', table, re.S).group(1).split("\n")]
    assert rows == ["L L L : - : L", "L L H : - : H", "L H L : - : H", "L H H : - : H", "H - - : - : N"]
    internal = group(text, "pin (int_GATE)")
    assert "direction : internal;" in internal and "internal_node : int_GATE;" in internal
    output = group(text, "pin (GCLK)")
    assert 'state_function : "CLK & int_GATE";' in output and "clock_gate_out_pin : true;" in output
    assert "function :" not in output.replace("state_function", "")
    clock = group(text, "pin (CLK)")
    assert "clock_gate_clock_pin : true;" in clock and "clock : true;" in clock
    assert "clock_gate_enable_pin : true;" in group(text, "pin (GATE)")
    assert "clock_gate_test_pin : true;" in group(text, "pin (SCE)")
    for pin in ("GATE", "SCE", "GCLK"):
        assert "clock_gate_clock_pin" not in group(text, f"pin ({pin})")
    assert "latch (" not in text
    combinational = group(output, "timing ()")
    assert "timing_sense : positive_unate;" in combinational and "cell_fall" in combinational


def test_written_gate_is_read_back_by_the_library_parser(tmp_path, kit):
    library = liberty.parse_library(write(tmp_path, kit, record()), "gate.lib")
    (cell,) = library.groups("cell")
    (table,) = cell.groups("statetable")
    assert table.names == ['"CLK GATE SCE"', '"int_GATE"']
    liberty.check_statetable(["CLK", "GATE", "SCE"], table.simple("table").strip('"'), kit_module(kit))


def test_gate_without_test_pin_gets_its_own_table():
    module = verilog.read(CASES / "posedge_no_test.v", "cg_plain")
    gate = liberty.clock_gate(module)
    assert (gate.kind, gate.clock, gate.enable, gate.test, gate.node) == ("latch_posedge", "CLK", "GATE", None,
                                                                          "int_GATE")
    inputs, rows = liberty.statetable(module, gate)
    assert inputs == ["CLK", "GATE"]
    assert liberty.table_text(rows) == ["L L : - : L", "L H : - : H", "H - : - : N"]


@pytest.mark.parametrize("case, module, message", [
    ("latch_open_high.v", "cg_high", "transparent while CLK is high"),
    ("enable_and_test.v", "cg_and", "not the OR of enable and test pins"),
    ("output_or.v", "cg_or", "GCLK = CLK | IQ is not CLK & latch"),
])
def test_other_gate_models_are_refused(case, module, message):
    with pytest.raises(LibertyError, match=re.escape(message)):
        liberty.clock_gate(verilog.read(CASES / case, module))


def test_plain_latch_and_flop_are_no_clock_gates(kit):
    assert liberty.clock_gate(verilog.read(kit.root / KIT_VERILOG, "sg13g2_dlhq_1")) is None
    assert liberty.clock_gate(verilog.read(kit.root / KIT_VERILOG, "sg13g2_dfrbp_1")) is None


# a table or function that disagrees with the Verilog

@pytest.mark.parametrize("table, message", [
    ("L L L : - : L, L L H : - : H, L H L : - : L, L H H : - : H, H - - : - : N", "GATE=1 SCE=0"),
    ("L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : H", "with the latch at 0"),
    ("L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H", "no row"),
    ("L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N, H H H : - : L", "CLK=1 GATE=1 SCE=1"),
])
def test_statetable_that_disagrees_with_the_verilog_is_refused(kit, table, message):
    module = kit_module(kit)
    good = "L L L : - : L, L L H : - : H, L H L : - : H, L H H : - : H, H - - : - : N"
    liberty.check_statetable(["CLK", "GATE", "SCE"], good, module)
    with pytest.raises(LibertyError, match=message):
        liberty.check_statetable(["CLK", "GATE", "SCE"], table, module)


@pytest.mark.parametrize("inputs, table, message", [
    (["CLK", "GATE"], "L L : - : L, L H : - : H, H - : - : N", "the latch needs CLK GATE SCE"),
    (["CLK", "GATE", "SCE"], "L L L : - : L, L L : - : H", "cannot be read"),
    (["CLK", "GATE", "SCE"], "L L L : - L", "cannot be read"),
    (["CLK", "GATE", "SCE"], "L L X : - : L", "cannot be read"),
])
def test_garbled_statetable_is_refused(kit, inputs, table, message):
    with pytest.raises(LibertyError, match=message):
        liberty.check_statetable(inputs, table, kit_module(kit))


def test_state_function_that_disagrees_with_the_verilog_is_refused(kit):
    term = liberty.with_node(kit_module(kit).functions["GCLK"], "int_GATE")
    names = ["GATE", "CLK", "SCE", "int_GATE"]
    for text in ("CLK & int_GATE", "CLK * int_GATE", "(int_GATE & CLK)", "!(!CLK | int_GATE')"):
        liberty.check_function(text, term, names, "GCLK")
    for text in ("CLK | int_GATE", "CLK & GATE", "CLK", "CLK ^ int_GATE", "!CLK & int_GATE"):
        with pytest.raises(LibertyError, match="differs from the Verilog"):
            liberty.check_function(text, term, names, "GCLK")
    for text, message in (("CLK & IQ", "no pin of the cell"), ("(CLK & int_GATE", "unclosed"),
                          ("CLK & int_GATE)", "cannot be read past"), ("CLK &", "no pin of the cell")):
        with pytest.raises(LibertyError, match=re.escape(message)):
            liberty.check_function(text, term, names, "GCLK")


def test_record_whose_roles_disagree_with_the_verilog_is_refused(tmp_path, kit):
    data = record()
    data["clock_gate"] = {**data["clock_gate"], "enable": "SCE", "test": "GATE"}
    with pytest.raises(LibertyError, match="drove the clock gate's pins"):
        write(tmp_path, kit, data)
    del data["clock_gate"]
    with pytest.raises(LibertyError, match="drove the clock gate's pins as None"):
        write(tmp_path, kit, data)
    data = record()
    with pytest.raises(LibertyError, match="Verilog model of sg13g2_dlhq_1 is none"):
        writer(kit, verilog.read(kit.root / KIT_VERILOG, "sg13g2_dlhq_1"), {**data, "cell": "sg13g2_dlhq_1",
                                                                              "arcs": [], "constraints": [],
                                                                              "min_pulse_width": [],
                                                                              "capacitance": {}, "leakage": None,
                                                                              "internal_power": None}).lines()


@pytest.mark.parametrize("sense", ["negative_unate", "non_unate"])
def test_arc_sense_against_the_function(tmp_path, kit, sense):
    data = record()
    data["arcs"][0]["timing_sense"] = sense
    with pytest.raises(LibertyError, match="the function gives positive_unate"):
        write(tmp_path, kit, data)


def test_sense_of_a_function():
    term = ("or", ("and", ("pin", "A"), ("state", "IQ")), ("not", ("pin", "B")))
    module = verilog.Module("made_up", ["A", "B", "C"], ["Y", "Z"],
                            {"Y": term, "Z": ("xor", ("pin", "A"), ("pin", "B"))})
    assert liberty.combinational_sense(module, "A", "Y", "x") == "positive_unate"
    assert liberty.combinational_sense(module, "B", "Y", "x") == "negative_unate"
    assert liberty.combinational_sense(module, "A", "Z", "x") == "non_unate"
    with pytest.raises(LibertyError, match="C never changes Y"):
        liberty.combinational_sense(module, "C", "Y", "x")


# stimulus

class GateCell:
    name = "sg13g2_slgcp_1"
    inputs = ["GATE", "CLK", "SCE"]
    outputs = ["GCLK"]


def plan():
    return clockgate.ClockGate(GateCell(), HEADER)


def test_plan_is_registered_for_the_kind():
    class Kind:
        kind = "clock_gate"

    assert characterize.plan_class(Kind()) is clockgate.ClockGate


def test_wrong_pins_are_refused():
    class Other(GateCell):
        inputs = ["GATE", "CLK", "TE"]

    with pytest.raises(MeasurementError, match="not those of the clock gate"):
        clockgate.ClockGate(Other(), HEADER)


def test_clock_arc_measures_rise_then_fall_with_the_gate_open():
    point = plan().clock_arc((1, 0), 0.6, 0.1)
    levels, times = point["pins"]["clk"]
    assert levels == [0, 1, 0] and times[0][1] == pytest.approx(1.0) and times[1][1] == pytest.approx(1.0)
    assert point["pins"]["gate"] == ([1], []) and point["pins"]["sce"] == ([0], [])
    edges = [(edge["input_rising"], edge["output"], edge["output_rising"]) for edge in point["info"]["edges"]]
    assert edges == [(True, "gclk", True), (False, "gclk", False)]
    first, second = point["info"]["edges"]
    assert first["start"] == times[0][0] and second["start"] == times[1][0] and first["stop"] < second["start"]
    assert point["loads"] == {"gclk": 0.1}
    characterize.point_parameters(point)


def test_lvf_columns_follow_the_edges_of_the_point():
    gate = plan()
    point = gate.lvf_point(0.13, 0.09)
    assert point["pins"]["gate"] == ([1], [])
    columns = gate.lvf_columns()
    for name, edge in (("cell_rise", 0), ("rise_transition", 0), ("cell_fall", 1), ("fall_transition", 1)):
        column = columns[("CLK", "GCLK", name)]
        assert column // 3 == edge and point["info"]["edges"][edge]["output_rising"] == (edge == 0)
        assert column % 3 == (0 if name.startswith("cell") else 1)


@pytest.mark.parametrize("kind, edge, follows", [("setup", "rise", True), ("setup", "fall", False),
                                                 ("hold", "rise", False), ("hold", "fall", True)])
@pytest.mark.parametrize("pin", ["GATE", "SCE"])
def test_constraint_places_the_edge_and_says_what_gclk_must_do(kind, edge, follows, pin):
    offset = 0.25
    point = plan().constraint(kind, pin, edge, 0.3, 0.6, offset, 0.001)
    node, other = pin.lower(), "sce" if pin == "GATE" else "gate"
    levels, ((data_start, data_ramp),) = point["pins"][node]
    assert levels == ([0, 1] if edge == "rise" else [1, 0])
    assert point["pins"][other] == ([0], [])
    (clock_start, clock_ramp), = point["pins"]["clk"][1]
    lead = (clock_start + clock_ramp / 2) - (data_start + data_ramp / 2)
    assert lead == pytest.approx(offset if kind == "setup" else -offset)
    test = point["info"]["edge"]
    assert test["output"] == "gclk" and test["output_rising"] and test["forbid"] == (not follows)
    assert test["start"] == clock_start
    characterize.point_parameters(point)


@pytest.mark.parametrize("kind", clockgate.PULSES)
def test_low_pulse_changes_the_enable_while_clk_is_high(kind):
    point = plan().pulse(kind, 0.0186, 0.2, 0.001)
    clock_levels, clock_times = point["pins"]["clk"]
    gate_levels, ((gate_at, _),) = point["pins"]["gate"]
    assert clock_levels == [0, 1, 0, 1]
    assert clock_times[0][0] + clock_times[0][1] < gate_at < clock_times[1][0]
    assert clock_times[2][0] - clock_times[1][0] == pytest.approx(0.2)
    test = point["info"]["edge"]
    if kind == "clk_low_open":
        assert gate_levels == [0, 1] and test["input_rising"] and test["output_rising"]
        assert test["start"] == clock_times[2][0]
    else:
        assert gate_levels == [1, 0] and not test["input_rising"] and not test["output_rising"]
        assert test["start"] == clock_times[1][0]
    characterize.point_parameters(point)


def test_leakage_states_cover_both_stored_levels_with_clk_high():
    gate = plan()
    states = gate.leakage_states()
    whens = [gate.leakage(state)["info"]["when"] for state in states]
    assert len(states) == 12 and len(set(whens)) == 12
    assert "!CLK&GATE&!SCE&!GCLK" in whens and "CLK&!GATE&!SCE&GCLK" in whens and "CLK&GATE&SCE&!GCLK" in whens
    point = gate.leakage((1, 0, 0, 1))
    assert point["pins"]["gate"][0] == [1, 0] and point["info"]["levels"] == {"gclk": 1}
    shapes = {tuple((pin, len(times)) for pin, (_, times) in sorted(gate.leakage(state)["pins"].items()))
              for state in states}
    assert len(shapes) == 1


def test_input_states_hold_gclk_low():
    gate = plan()
    for pin, clock in gate.input_states():
        point = gate.input(pin, clock, 0.0186)
        assert point["pins"][pin][0] == [0, 1, 0]
        others = [other for other in ("gate", "sce") if other != pin]
        assert all(point["pins"][other] == ([0], []) for other in others)
        when = gate.input_condition(pin, clock)
        assert when.endswith("&!GCLK") and ("!CLK" in when) == (pin != "clk" and not clock)
    assert gate.input_condition("gate", 1) == "CLK&!SCE&!GCLK"


# measurement of GCLK on a made-up waveform

def arc_data(rise_at, fall_at, point):
    time = numpy.linspace(0.0, point["stop"], 20001) * 1e-9
    (rise_start, rise_length), (fall_start, fall_length) = point["pins"]["clk"][1]

    def edge(start, length, at, rising):
        shape = numpy.clip((time - start * 1e-9) / (length * 1e-9), 0, 1)
        return shape if rising else 1 - shape

    clock = numpy.minimum(edge(rise_start, rise_length, 0, True), edge(fall_start, fall_length, 0, False))
    output = numpy.minimum(numpy.clip((time - (rise_at - 0.001) * 1e-9) / 0.002e-9, 0, 1),
                           1 - numpy.clip((time - (fall_at - 0.001) * 1e-9) / 0.002e-9, 0, 1))
    return {"time": time, "v(clk)": 1.2 * clock, "v(gclk)": 1.2 * output, "i(vvdd)": numpy.full(time.size, -1e-9)}


FRACTIONS = {key: value / 100 for key, value in HEADER["thresholds"].items()}


def test_gclk_crossing_just_outside_the_window_fails():
    point = plan().clock_arc((1, 0), 0.0186, 0.001)
    first, second = point["info"]["edges"]
    clock_mid = point["pins"]["clk"][1][0][0] + point["pins"]["clk"][1][0][1] / 2
    inside = arc_data(first["stop"] - 0.003, second["stop"] - 0.003, point)
    row = characterize.measure_edge(inside, characterize.scaled(first), FRACTIONS, 1.0, 1.2)
    assert row[0] == pytest.approx(first["stop"] - 0.003 - clock_mid, abs=1e-4)
    assert row[1] == pytest.approx(0.0012, abs=1e-4)
    characterize.measure_edge(inside, characterize.scaled(second), FRACTIONS, 1.0, 1.2)
    # GCLK rises just after the rising edge's window ends
    late = arc_data(first["stop"] + 0.002, second["stop"] - 0.003, point)
    with pytest.raises(MeasurementError, match="no rising crossing"):
        characterize.measure_edge(late, characterize.scaled(first), FRACTIONS, 1.0, 1.2)
    # GCLK falls just after the falling edge's window ends
    late = arc_data(first["stop"] - 0.003, second["stop"] + 0.002, point)
    with pytest.raises(MeasurementError, match="no falling crossing"):
        characterize.measure_edge(late, characterize.scaled(second), FRACTIONS, 1.0, 1.2)


def test_missing_gclk_waveform_fails():
    point = plan().clock_arc((1, 0), 0.0186, 0.001)
    first, _ = point["info"]["edges"]
    data = arc_data(first["stop"] - 0.003, point["stop"] - 0.01, point)
    del data["v(gclk)"]
    with pytest.raises(KeyError):
        characterize.measure_edge(data, characterize.scaled(first), FRACTIONS, 1.0, 1.2)


def test_blocked_gclk_passes_only_when_it_stays_low():
    test = plan().constraint("setup", "GATE", "fall", 0.0186, 0.0186, 0.3, 0.001)["info"]["edge"]
    point = {"pins": {"clk": ([0, 1, 0], [(test["start"], 0.031), (test["stop"] + 0.5, 0.031)])},
             "stop": test["stop"] + 1.0}
    edge = characterize.scaled(test)
    low = arc_data(point["stop"] + 1, point["stop"] + 2, point)
    assert characterize.measure_search(low, edge, FRACTIONS, 1.2)[0] == 1.0
    # a pulse on GCLK inside the window, and one that starts just before the window ends
    pulse = arc_data(test["start"] + 0.2, test["start"] + 0.4, point)
    assert characterize.measure_search(pulse, edge, FRACTIONS, 1.2)[0] == 0.0
    late = arc_data(test["stop"] - 0.005, test["stop"] + 0.3, point)
    assert characterize.measure_search(late, edge, FRACTIONS, 1.2)[0] == 0.0


# the record from made-up stage results

CONSTRAINT_SLEWS = [0.0186, 1.263]


def constraint_result(values, written, constrained, related):
    """What constraint_process returns on a grid left unrefined, from each search's values row by row."""
    tables = {key: numpy.reshape(found, (len(constrained), len(related))).tolist() for key, found in values.items()}
    return {"index_1": list(constrained), "index_2": list(related), "tables": tables,
            "written": {name: numpy.max([tables[key] for key in keys], axis=0).tolist() for name, keys in written.items()},
            "transients": [], "secants": [], "rounds": 0, "added": {"index_1": [], "index_2": []}}


def results(open_width, close_width):
    gate = plan()
    slews, loads = [0.0186, 0.6408], [0.001, 0.3]
    table = numpy.zeros((2, 2, 6))
    for i in range(2):
        for j in range(2):
            table[i, j] = [0.1 + i + 10 * j, 0.2 + i + 10 * j, 0.3 + i + 10 * j,
                           0.4 + i + 10 * j, 0.5 + i + 10 * j, 0.6 + i + 10 * j]
    found = {"clk": {"index_1": slews, "index_2": loads, "table": table, "states": [(1, 0)],
                     "probe_miss": {"slew": 0.01, "load": 0.01}, "added": {"slew": [], "load": []}},
             "leakage": numpy.arange(12, dtype=float).reshape(12, 1) + 1000.0}
    # each width grows by 10 ps at the slower constrained slew
    widths = {"clk_low_open": [open_width, open_width + 0.01], "clk_low_close": [close_width, close_width + 0.01]}
    found["pulse"] = constraint_result(widths, {"fall_constraint": list(clockgate.PULSES)}, CONSTRAINT_SLEWS, [None])
    edges = ("rise", "fall")
    for pin in ("gate", "sce"):
        for kind in ("setup", "hold"):
            found[f"{kind}_{pin}"] = constraint_result({edge: [0.1 * k for k in range(4)] for edge in edges},
                                                       {f"{edge}_constraint": [edge] for edge in edges},
                                                       CONSTRAINT_SLEWS, CONSTRAINT_SLEWS)
    for pin, clock in gate.input_states():
        found[f"input_{pin}_{clock}"] = numpy.array([[0.002 + clock * 0.001, 0.01, 0.003, 0.02]] * 2)
    return found


class Corner:
    extrapolated = False

    def describe(self):
        return {"name": "slow_1p08V_125C", "process": "ss", "vdd": 1.08, "temperature": 125}


def assembled(open_width, close_width):
    header = {**HEADER, "constraint": ("c", [CONSTRAINT_SLEWS, CONSTRAINT_SLEWS]), "passive": ("p", [[0.0186, 0.6408]]),
              "library": "sg13g2_stdcell_slow_1p08V_125C"}
    settings = {"resolution": 0.002, "pushout": 0.1, "parasitics": "c"}

    class Cell(GateCell):
        netlist = Path("sg13g2_slgcp_1.spice")

    return plan().assemble(Cell(), Corner(), header, results(open_width, close_width), settings, {"run": "tests"})


def test_assembled_record_takes_the_rise_and_fall_columns():
    data = assembled(0.2, 0.15)
    (arc,) = data["arcs"]
    assert arc["cell_rise"][1][1] == pytest.approx(11.1) and arc["rise_transition"][1][1] == pytest.approx(11.2)
    assert arc["cell_fall"][1][1] == pytest.approx(11.4) and arc["fall_transition"][1][1] == pytest.approx(11.5)
    (power,) = data["internal_power"]["arcs"]
    assert power["rise_power"][0][1] == pytest.approx(10.3) and power["fall_power"][0][1] == pytest.approx(10.6)
    assert data["clock_gate"] == {"clock": "CLK", "enable": "GATE", "test": "SCE", "output": "GCLK"}
    assert [(entry["pin"], entry["timing_type"]) for entry in data["constraints"]] == [
        ("GATE", "setup_rising"), ("GATE", "hold_rising"), ("SCE", "setup_rising"), ("SCE", "hold_rising")]
    assert data["capacitance"]["GATE"]["rise"] == pytest.approx(0.002)
    assert len(data["leakage"]["states"]) == 12 and data["leakage"]["cell"] == pytest.approx(1005.5)
    assert len([entry for entry in data["internal_power"]["inputs"] if entry["pin"] == "GATE"]) == 2


@pytest.mark.parametrize("open_width, close_width", [(0.25, 0.18), (0.18, 0.25)])
def test_low_pulse_is_the_greater_of_both_levels_in_both_orders(open_width, close_width):
    (pulse,) = assembled(open_width, close_width)["min_pulse_width"]
    assert pulse["pin"] == "CLK" and pulse["low"] == [0.25, 0.26] and "high" not in pulse
    assert pulse["index_1"] == CONSTRAINT_SLEWS


def test_assembled_record_is_written(tmp_path, kit):
    data = assembled(0.25, 0.18)
    data.update(header="sg13g2_stdcell_slow_1p08V_125C", manifest="tests")
    text = write(tmp_path, kit, data)
    assert text.count("internal_power ()") == 6 and text.count("leakage_power ()") == 12


# the fine check of one setup and one hold

def check_record(setup, hold):
    constraints = []
    for pin in ("GATE", "SCE"):
        for timing_type, value, other in (("setup_rising", setup, 0.31), ("hold_rising", hold, -0.19)):
            rise = [[0.0, 0.0], [0.0, value if pin == "GATE" else 0.0]]
            fall = [[0.0, 0.0], [0.0, other]]
            constraints.append({"pin": pin, "timing_type": timing_type, "index_1": CONSTRAINT_SLEWS,
                                "index_2": CONSTRAINT_SLEWS, "rise_constraint": rise, "fall_constraint": fall})
    return {"constraints": constraints}


def fine(value):
    return {"value": value, "resolution": 0.0002, "index": (1, 1), "edge": "rise",
            "slews": [CONSTRAINT_SLEWS[1], CONSTRAINT_SLEWS[1]]}


def gate_checks(record, results, settings):
    return plan().checks(record, results, settings)


def test_fine_check_bound_just_inside_and_just_past():
    settings = {"resolution": 0.002}
    bound = 0.002 * 1.1 + 0.001
    checks, failures = gate_checks(check_record(0.15, -0.12),
                                                {"check_setup": fine(0.15 + bound - 1e-6),
                                                 "check_hold": fine(-0.12 - bound + 1e-6)}, settings)
    assert not failures and all(check["passed"] for check in checks)
    checks, failures = gate_checks(check_record(0.15, -0.12),
                                                {"check_setup": fine(0.15 + bound + 1e-6),
                                                 "check_hold": fine(-0.12 - bound - 1e-6)}, settings)
    assert len(failures) == 2 and "setup_rising rise_constraint of GATE" in failures[0]
    assert "hold_rising rise_constraint of GATE" in failures[1]


def test_fine_check_sees_a_swapped_edge_and_a_missing_group():
    settings = {"resolution": 0.002}
    checks, failures = gate_checks(check_record(0.31, -0.19),
                                                {"check_setup": fine(0.15), "check_hold": fine(-0.12)}, settings)
    assert len(failures) == 2 and all(check["swap_visible"] for check in checks)
    data = check_record(0.15, -0.12)
    data["constraints"] = [entry for entry in data["constraints"] if entry["pin"] != "GATE"]
    checks, failures = gate_checks(data, {"check_setup": fine(0.15), "check_hold": fine(-0.12)}, settings)
    assert len(failures) == 2 and "setup_rising rise_constraint of GATE: the record holds no such" in failures[0]


# the own check's deck

class FakeCorner:
    name, section, temperature, vdd = "slow_1p08V_125C", "mos_ss", 125.0, 1.08


class FakeStage:
    corner = FakeCorner()
    header = {**HEADER, "constraint": ("c", [[0.0186, 0.51636, 2.5074], [0.0186, 0.51636, 2.5074]])}
    cache = Path("cache")
    version = "test"

    class cell:
        name = "sg13g2_slgcp_1"
        ports = ["GCLK", "CLK", "GATE", "SCE", "VDD", "VSS"]
        subcircuit = ".subckt sg13g2_slgcp_1 GCLK CLK GATE SCE VDD VSS\n.ends sg13g2_slgcp_1"


@pytest.mark.parametrize("kind, sign, forbid", [("setup", 1, False), ("hold", -1, True)])
def test_check_deck_moves_gate_by_the_offset(kind, sign, forbid):
    task = plan().check_task(FakeStage(), kind, "rise", 0.51636, 0.51636, 0.001, [-0.3, 0.4], "bracket",
                             pushout=0.1, forbid=forbid)
    deck = task["deck"]
    assert f".param middle={{4e-9 - {sign}*offset*1e-9}}" in deck
    assert "vgate gate 0 pwl(0 {0*vdd}" in deck and "{1*vdd})" in deck and "vsce sce 0 0" in deck
    assert "xcell gclk clk gate sce vdd vss sg13g2_slgcp_1" in deck and "cgclk gclk 0 0.001p" in deck
    assert deck.count("alterparam offset=") == 2 and "alterparam offset=-0.3" in deck
    tests = [point["info"]["edge"] for point in task["points"]]
    assert all(test["forbid"] == forbid and test["output"] == "gclk" for test in tests)
    assert tests[0]["start"] == pytest.approx(4.0 - 0.51636 / 0.6 / 2)


def test_check_offset_before_the_deck_starts_fails():
    with pytest.raises(MeasurementError, match="before the deck starts"):
        plan().check_task(FakeStage(), "setup", "rise", 2.5074, 0.51636, 0.001, [2.0], "search")


def test_leakage_state_with_the_wrong_gclk_level_fails():
    info = {**plan().leakage((1, 0, 0, 1))["info"], "sources": {"vvdd": 1.2}}
    data = {"i(vvdd)": numpy.array([-2e-9]), "v(gclk)": numpy.array([1.19])}
    assert characterize.measure_leakage(data, info, 1.2)[0] == pytest.approx(2400.0)
    data["v(gclk)"] = numpy.array([0.02])
    with pytest.raises(MeasurementError, match="gclk is at 0.02 V"):
        characterize.measure_leakage(data, info, 1.2)


def test_searches_take_the_plan_step():
    gate = plan()
    gate.search_step = 0.01
    assert gate.constraint("setup", "GATE", "rise", 0.3, 0.3, 0.1, 0.001)["step"] == 0.01
    assert gate.pulse("clk_low_open", 0.3, 0.6, 0.001)["step"] == 0.01
