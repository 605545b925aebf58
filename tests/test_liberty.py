import copy
import json
import re
from pathlib import Path

import numpy
import pytest

from vemta import lef, liberty, verilog
from vemta.liberty import LibertyError

CASES = Path(__file__).parent / "cases" / "liberty"
SLOW = {"name": "slow_1p08V_125C", "process": "ss", "section": "mos_ss", "vdd": 1.08, "temperature": 125,
        "shipped": "sg13g2_stdcell_slow_1p08V_125C"}
HEADERS = {"ss": "sg13g2_stdcell_slow_1p08V_125C", "tt": "sg13g2_stdcell_typ_1p20V_25C"}
LOW = {"name": "low_1p08V_27C", "process": "tt", "section": "mos_tt", "vdd": 1.08, "temperature": 27, "shipped": False}


def characterisation(corner=SLOW):
    data = json.loads((CASES / "sg13g2_dfrbp_1.json").read_text())
    data["corner"] = {key: corner[key] for key in ("name", "process", "vdd", "temperature")}
    data["header"] = HEADERS[corner["process"]]
    return data


def write(tmp_path, kit, data, corner=SLOW, cells=("sg13g2_dfrbp_1",), messages=None, record=None):
    folder = tmp_path / "characterize" / corner["name"]
    folder.mkdir(parents=True, exist_ok=True)
    (folder / f"{data['cell']}.json").write_text(json.dumps(data))
    sigma = None
    if record is not None:
        sigma = tmp_path / "sigma"
        (sigma / corner["name"]).mkdir(parents=True, exist_ok=True)
        (sigma / corner["name"] / f"{data['cell']}.json").write_text(json.dumps(record))
    output = tmp_path / "lib" / f"{corner['name']}.lib"
    say = messages.append if messages is not None else (lambda text: None)
    liberty.write(corner, list(cells), tmp_path / "characterize", kit.root, output, "tests", say,
                  valid_temperatures=(-40, 125), sigma=sigma)
    return output.read_text()


def sigma_record():
    return json.loads((CASES / "sigma_sg13g2_dfrbp_1.json").read_text())


def attribute(text, name):
    return re.findall(rf"^\s*{name}\s*:\s*([^;]+);", text, re.M)


# header

def test_low_corner_takes_typ_header_and_own_conditions(tmp_path, kit):
    assert liberty.shipped_header(kit.root, LOW).name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    text = write(tmp_path, kit, characterisation(LOW), LOW)
    assert attribute(text, "nom_voltage") == ["1.08"]
    assert attribute(text, "nom_temperature") == ["27"]
    assert attribute(text, "voltage") == ["1.08"]
    assert attribute(text, "temperature") == ["27"]
    assert "voltage_map (VDD, 1.08);" in text
    assert attribute(text, "default_operating_conditions") == ["low_1p08V_27C"]
    assert "typ_1p20V_25C.lib" in text.splitlines()[2]
    assert "1.2" not in attribute(text, "nom_voltage") + attribute(text, "voltage")


def test_nearest_header_by_supply():
    kit_root = Path(__import__("os").environ["PDK_ROOT"]) / "ihp-sg13g2"
    near_high = dict(LOW, vdd=1.45)
    assert liberty.shipped_header(kit_root, near_high).name == "sg13g2_stdcell_typ_1p50V_25C.lib"
    assert liberty.shipped_header(kit_root, dict(LOW, vdd=1.30)).name == "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert liberty.shipped_header(kit_root, dict(LOW, process="ff", vdd=1.32)).name == "sg13g2_stdcell_fast_1p32V_m40C.lib"


def test_first_lines_name_generator_and_run(tmp_path, kit):
    text = write(tmp_path, kit, characterisation())
    first = text.splitlines()[:3]
    assert "vemta liberty (vemta/liberty.py)" in first[0]
    assert "from run tests" in first[1]


def test_header_keeps_units_thresholds_and_templates(tmp_path, kit):
    text = write(tmp_path, kit, characterisation())
    assert attribute(text, "time_unit") == ['"1ns"']
    assert attribute(text, "slew_upper_threshold_pct_rise") == ["80"]
    assert "lu_table_template (TIMING_DELAY_7x7ds1)" in text
    assert "cell_rise (TIMING_DELAY_7x7ds1)" in text
    assert text.count("cell (") == 1


def test_refined_grid_gets_its_own_template(tmp_path, kit):
    data = characterisation()
    arc = data["arcs"][0]
    arc["index_1"] = arc["index_1"][:6] + [1.9, arc["index_1"][6]]
    for key in ("cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        arc[key] = arc[key][:6] + [[value + 0.01 for value in arc[key][6]], [value + 0.02 for value in arc[key][6]]]
    text = write(tmp_path, kit, data)
    assert "lu_table_template (delay_template_8x7)" in text
    assert '1.263, 1.9, 2.5074' in text
    assert "cell_rise (TIMING_DELAY_7x7ds1)" in text


def test_extrapolated_temperature_is_marked(tmp_path, kit):
    hot = dict(LOW, name="low_1p08V_150C", temperature=150)
    text = write(tmp_path, kit, characterisation(hot), hot)
    assert "model extrapolation" in text.splitlines()[3]
    assert "model extrapolation" in attribute(text, "comment")[0]


def test_garbled_header_fails():
    with pytest.raises(LibertyError, match="not closed"):
        liberty.parse_header(liberty.header_text(CASES / "garbled_header.lib"), "garbled_header.lib")


def test_damaged_kit_header_fails(tmp_path, kit):
    text = liberty.shipped_header(kit.root, SLOW).read_text()
    extra = text.replace("  }\n  lu_table_template (TIMING_DELAY_7x7ds1)", "  }\n  }\n  lu_table_template (TIMING_DELAY_7x7ds1)", 1)
    missing = text.replace('  time_unit : "1ns";\n', '  time_unit : "1ns"\n', 1)
    for damaged in (extra, missing):
        assert damaged != text
        path = tmp_path / "damaged.lib"
        path.write_text(damaged)
        with pytest.raises(LibertyError, match="brace too many|expected ';'"):
            liberty.parse_header(liberty.header_text(path), path.name)


def test_header_without_cells_fails(tmp_path):
    path = tmp_path / "cut.lib"
    path.write_text((CASES / "garbled_header.lib").read_text().split("cell (")[0])
    with pytest.raises(LibertyError, match="no cell group"):
        liberty.header_text(path)


def test_header_without_thresholds_fails():
    text = liberty.header_text(CASES / "garbled_header.lib").replace("  output_threshold_pct_rise : 50;\n", "")
    text = text.replace("    variable_2 : total_output_net_capacitance;\n  lu_table", "    variable_2 : total_output_net_capacitance;\n  }\n  lu_table")
    with pytest.raises(LibertyError, match="output_threshold_pct_rise"):
        liberty.parse_header(text)


# characterisation input

def test_missing_characterisation_fails(tmp_path, kit):
    with pytest.raises(LibertyError, match="no characterisation"):
        liberty.write(SLOW, ["sg13g2_dfrbp_1"], tmp_path, kit.root, tmp_path / "out.lib", "tests",
                      valid_temperatures=(-40, 125))


def test_unknown_cell_fails(tmp_path, kit):
    data = characterisation()
    data["cell"] = "nokit_dfrbp_1"
    with pytest.raises(LibertyError, match="nokit_dfrbp_1"):
        write(tmp_path, kit, data, cells=("nokit_dfrbp_1",))


def test_other_thresholds_fail(tmp_path, kit):
    data = characterisation()
    data["thresholds"]["slew_upper_fall"] = 90
    with pytest.raises(LibertyError, match="slew_upper_fall"):
        write(tmp_path, kit, data)


def test_stale_corner_fails(tmp_path, kit):
    data = characterisation()
    data["corner"]["vdd"] = 1.2
    with pytest.raises(LibertyError, match="vdd"):
        write(tmp_path, kit, data)


def test_reset_to_q_n_written_as_clear_fails(tmp_path, kit):
    data = characterisation()
    arc = next(arc for arc in data["arcs"] if arc["pin"] == "Q_N" and arc["related_pin"] == "RESET_B")
    arc["timing_type"] = "clear"
    with pytest.raises(LibertyError, match="must be preset"):
        write(tmp_path, kit, data)


def test_clear_arc_with_rise_table_fails(tmp_path, kit):
    data = characterisation()
    arc = next(arc for arc in data["arcs"] if arc["pin"] == "Q" and arc["related_pin"] == "RESET_B")
    arc["cell_rise"] = copy.deepcopy(arc["cell_fall"])
    with pytest.raises(LibertyError, match="carries cell_rise"):
        write(tmp_path, kit, data)


def test_clear_and_preset_tables(tmp_path, kit):
    text = write(tmp_path, kit, characterisation())
    q_n = text[text.index("pin (Q_N)"):]
    reset = q_n[q_n.index('related_pin : "RESET_B"'):]
    assert re.match(r'related_pin : "RESET_B";\s+timing_type : preset;\s+timing_sense : negative_unate;\s+cell_rise', reset)
    assert "cell_fall" not in reset.split("}\n      }")[0]


def test_wrong_table_shape_fails(tmp_path, kit):
    data = characterisation()
    data["arcs"][0]["cell_rise"][3].pop()
    with pytest.raises(LibertyError, match="not 7 x 7"):
        write(tmp_path, kit, data)


def test_absent_stage_is_left_out_and_said(tmp_path, kit):
    data = characterisation()
    del data["internal_power"]
    messages = []
    text = write(tmp_path, kit, data, messages=messages)
    assert "internal_power" not in text
    assert any("internal_power" in line and "left out" in line for line in messages)


def test_pins_function_and_area(tmp_path, kit):
    text = write(tmp_path, kit, characterisation())
    text = text[text.index("cell ("):]
    assert attribute(text, "area") == ["52.6176"]
    assert "pg_pin (VDD)" in text and "pg_pin (VSS)" in text
    assert attribute(text, "related_power_pin") == ["VDD"] * 5
    assert attribute(text, "related_ground_pin") == ["VSS"] * 5
    assert attribute(text, "clear") == ['"!RESET_B"']
    assert attribute(text, "next_state") == ['"D"']
    assert attribute(text, "function") == ['"IQ"', '"IQN"']


@pytest.mark.parametrize("rise, fall", [(0.0021, 0.0017), (0.0017, 0.0021)])
def test_capacitance_is_the_greater_edge(tmp_path, kit, rise, fall):
    data = characterisation()
    data["capacitance"]["D"] = {"rise": rise, "fall": fall}
    text = write(tmp_path, kit, data)
    pin = text[text.index("pin (D)"):text.index("pin (RESET_B)")]
    assert attribute(pin, "capacitance") == ["0.0021"]


# interpolation

TABLE = {"index_1": [0.1, 0.3, 0.7], "index_2": [0.01, 0.05, 0.2],
         "values": [[1.0, 2.0, 4.0], [3.0, 5.0, 11.0], [6.0, 9.0, 20.0]]}


def test_interpolation_on_the_grid():
    assert liberty.interpolate(TABLE["index_1"], TABLE["index_2"], TABLE["values"], 0.3, 0.05) == pytest.approx(5.0)
    assert liberty.interpolate(TABLE["index_1"], TABLE["index_2"], TABLE["values"], 0.7, 0.2) == pytest.approx(20.0)


def test_interpolation_off_the_grid_in_the_last_interval():
    # x = 0.6 is three quarters of 0.3..0.7, y = 0.15 is two thirds of 0.05..0.2
    # row 0.3: 5 + 6 * 2/3 = 9, row 0.7: 9 + 11 * 2/3 = 16.3333, then 9 + 7.3333 * 0.75 = 14.5
    assert liberty.interpolate(TABLE["index_1"], TABLE["index_2"], TABLE["values"], 0.6, 0.15) == pytest.approx(14.5)


def test_interpolation_off_the_grid_in_the_first_interval():
    # x = 0.15 is a quarter of 0.1..0.3, y = 0.02 is a quarter of 0.01..0.05
    # row 0.1: 1.25, row 0.3: 3.5, then 1.25 + 2.25 * 0.25 = 1.8125
    assert liberty.interpolate(TABLE["index_1"], TABLE["index_2"], TABLE["values"], 0.15, 0.02) == pytest.approx(1.8125)


def test_interpolation_past_the_last_index_extrapolates():
    # y = 0.35 is twice the last interval: row 0.7 gives 20 + 11 = 31 at x = 0.7
    assert liberty.interpolate(TABLE["index_1"], TABLE["index_2"], TABLE["values"], 0.7, 0.35) == pytest.approx(31.0)


def test_entry_for_unknown_pin_fails(tmp_path, kit):
    data = characterisation()
    data["arcs"][1]["pin"] = "QN"
    with pytest.raises(LibertyError, match="QN"):
        write(tmp_path, kit, data)


def test_configured_header_is_taken(kit):
    named = dict(LOW, header="sg13g2_stdcell_typ_1p50V_25C")
    assert liberty.shipped_header(kit.root, named).name == "sg13g2_stdcell_typ_1p50V_25C.lib"


@pytest.mark.parametrize("first, second", [(0.3, 0.35), (0.35, 0.3)])
def test_max_capacitance_is_the_greatest_last_load(tmp_path, kit, first, second):
    data = characterisation()
    arcs = [arc for arc in data["arcs"] if arc["pin"] == "Q"]
    for arc, last in zip(arcs, (first, second)):
        arc["index_2"] = arc["index_2"][:-1] + [last]
    text = write(tmp_path, kit, data)
    pin = text[text.index("pin (Q)"):text.index("pin (Q_N)")]
    assert attribute(pin, "max_capacitance") == ["0.35"]


def test_input_power_description_is_no_condition(tmp_path, kit):
    data = characterisation()
    data["internal_power"]["inputs"][0]["when"] = "outputs held"
    messages = []
    text = write(tmp_path, kit, data, messages=messages)
    assert "outputs held" not in text
    assert any("outputs held" in line for line in messages)


def test_leakage_condition_of_unknown_pin_fails(tmp_path, kit):
    data = characterisation()
    data["leakage"]["states"][0]["when"] = "!CLK & SET_B"
    with pytest.raises(LibertyError, match="SET_B"):
        write(tmp_path, kit, data)


def test_pulse_width_keeps_its_slew(tmp_path, kit):
    data = characterisation()
    data["min_pulse_width"][1]["slew"] = 0.0186
    text = write(tmp_path, kit, data)
    assert re.search(r'lu_table_template \(pulse_template_1\) \{\s+variable_1 : constrained_pin_transition;\s+index_1 \("0.0186"\);', text)
    reset = text[text.index("pin (RESET_B)"):]
    assert re.search(r'timing_type : min_pulse_width;\s+fall_constraint \(pulse_template_1\) \{\s+values \("0.213"\);', reset)


def test_other_header_fails(tmp_path, kit):
    data = characterisation()
    data["header"] = "sg13g2_stdcell_slow_1p35V_125C"
    with pytest.raises(LibertyError, match="slow_1p35V_125C"):
        write(tmp_path, kit, data)


# kit views

def verilog_path(kit):
    return kit.root / liberty.STDCELL / "verilog" / "sg13g2_stdcell.v"


def test_reset_flop_function(kit):
    module = verilog.read(verilog_path(kit), "sg13g2_dfrbp_1")
    assert (module.inputs, module.outputs) == (["CLK", "D", "RESET_B"], ["Q", "Q_N"])
    assert [verilog.text(module.functions[pin]) for pin in module.outputs] == ["IQ", "IQN"]
    storage = module.storage
    assert (storage.kind, verilog.text(storage.clock), verilog.text(storage.data)) == ("ff", "CLK", "D")
    assert verilog.text(storage.clear) == "!RESET_B" and storage.preset is None


def test_scan_flop_with_set_and_reset(kit):
    storage = verilog.read(verilog_path(kit), "sg13g2_sdfbbp_1").storage
    assert verilog.text(storage.data) == "(D & !SCE) | (SCD & SCE)"
    assert (verilog.text(storage.clear), verilog.text(storage.preset), storage.both) == ("!RESET_B", "!SET_B", 1)


def test_latch_and_clock_gate(kit):
    latch = verilog.read(verilog_path(kit), "sg13g2_dlhq_1").storage
    assert (latch.kind, verilog.text(latch.clock), verilog.text(latch.data)) == ("latch", "GATE", "D")
    gate = verilog.read(verilog_path(kit), "sg13g2_slgcp_1")
    assert (verilog.text(gate.storage.clock), verilog.text(gate.storage.data)) == ("!CLK", "GATE | SCE")
    assert verilog.text(gate.functions["GCLK"]) == "CLK & IQ"


def test_combinational_functions(kit):
    assert verilog.text(verilog.read(verilog_path(kit), "sg13g2_mux2_1").functions["X"]) == "(A0 & !S) | (A1 & S)"
    assert verilog.text(verilog.read(verilog_path(kit), "sg13g2_nand2b_1").functions["Y"]) == "!(!A_N & B)"


def test_lef_area_and_supplies(kit):
    macro = lef.read(kit.root / liberty.STDCELL / "lef" / "sg13g2_stdcell.lef", "sg13g2_dfrbp_1")
    assert macro.area == pytest.approx(13.92 * 3.78)
    assert {name: use for name, use in macro.uses.items() if use != "SIGNAL"} == {"VDD": "POWER", "VSS": "GROUND"}


def test_cell_missing_from_kit_views_fails(kit):
    with pytest.raises(LibertyError, match="nokit_inv_1"):
        liberty.kit_views(kit.root, "nokit_inv_1")


def test_nothing_below_the_header_is_read(tmp_path, kit):
    text = liberty.shipped_header(kit.root, SLOW).read_text()
    start = text.index("  cell (")
    path = tmp_path / "cut.lib"
    path.write_text(text[:start] + "  cell (x) {\n  this is no Liberty {{{\n")
    library = liberty.parse_header(liberty.header_text(path), path.name)
    assert library.simple("nom_voltage") == "1.08"
    assert not library.groups("cell")


@pytest.mark.parametrize("key", ["header", "run", "manifest"])
def test_characterisation_without_its_provenance_fails(tmp_path, kit, key):
    data = characterisation()
    del data[key]
    with pytest.raises(LibertyError, match=f"names no {key}"):
        write(tmp_path, kit, data)


# ocv sigma tables

OCV = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


def timing_group(text, related, pin):
    body = text[text.index(f"    pin ({pin}) {{"):]
    body = body[:body.index("\n    }\n")]
    return next(part for part in body.split("timing () {")[1:] if f'related_pin : "{related}";' in part)


def ocv_tables(group):
    found = re.findall(r"(ocv_sigma_\w+) \((\w+)\) \{\s*(.*?)values \((.*?)\);\s*\}", group, re.S)
    return {name: (template, attributes.split("\n"), [[float(value) for value in row.split(",")]
                                                     for row in re.findall(r'"([^"]*)"', values)])
            for name, template, attributes, values in found}


def test_ocv_tables_follow_the_delay_tables(tmp_path, kit):
    record = sigma_record()
    text = write(tmp_path, kit, characterisation(), record=record)
    assert re.search(r"lu_table_template \(lvf_template_4x4\) \{\s+variable_1 : input_net_transition;\s+"
                     r"variable_2 : total_output_net_capacitance;\s+index_1 \(\"0.0186, 0.174, 0.6408, 2.5074\"\);\s+"
                     r"index_2 \(\"0.001, 0.0122, 0.0648, 0.3\"\);", text)
    for pin, arc in zip(("Q", "Q_N"), record["arcs"]):
        group = timing_group(text, "CLK", pin)
        assert group.index("fall_transition (") < group.index("ocv_sigma_cell_rise (")
        tables = ocv_tables(group)
        assert list(tables) == [f"ocv_sigma_{name}" for name in OCV]
        for name in OCV:
            template, attributes, values = tables[f"ocv_sigma_{name}"]
            assert template == "lvf_template_4x4"
            assert [line.strip() for line in attributes[:3]] == [
                "sigma_type : early_and_late;", 'index_1 ("0.0186, 0.174, 0.6408, 2.5074");',
                'index_2 ("0.001, 0.0122, 0.0648, 0.3");']
            assert values == arc[f"ocv_sigma_{name}"]
    rise = ocv_tables(timing_group(text, "CLK", "Q"))["ocv_sigma_cell_rise"][2]
    assert (rise[0][0], rise[0][3], rise[3][0], rise[3][3]) == (0.0021, 0.0054, 0.0033, 0.00777)
    assert "ocv_sigma" not in timing_group(text, "RESET_B", "Q")


def test_ocv_values_are_scaled_to_the_time_unit(tmp_path, kit):
    record = sigma_record()
    record["unit"] = "ps"
    for arc in record["arcs"]:
        for name in OCV:
            arc[f"ocv_sigma_{name}"] = [[value * 1000 for value in row] for row in arc[f"ocv_sigma_{name}"]]
    text = write(tmp_path, kit, characterisation(), record=record)
    values = ocv_tables(timing_group(text, "CLK", "Q"))["ocv_sigma_cell_fall"][2]
    assert numpy.allclose(values, sigma_record()["arcs"][0]["ocv_sigma_cell_fall"], rtol=1e-9)
    assert values[3][3] == pytest.approx(0.00639)


def test_ocv_tables_on_the_delay_grid_keep_their_own_template(tmp_path, kit):
    data, record = characterisation(), sigma_record()
    delay = data["arcs"][0]
    arc = record["arcs"][0]
    arc["index_1"], arc["index_2"] = delay["index_1"], delay["index_2"]
    for name in OCV:
        arc[f"ocv_sigma_{name}"] = [[0.001 * (1 + row + column / 10) for column in range(7)] for row in range(7)]
    text = write(tmp_path, kit, data, record=record)
    assert "cell_rise (TIMING_DELAY_7x7ds1)" in timing_group(text, "CLK", "Q")
    assert "ocv_sigma_cell_rise (lvf_template_7x7)" in timing_group(text, "CLK", "Q")


def test_comment_names_the_sigma_run(tmp_path, kit):
    record = sigma_record()
    record["run"], record["manifest"] = "sigmarun", "build/runs/sigmarun/manifest.json"
    first = write(tmp_path, kit, characterisation(), record=record).splitlines()[1]
    assert "from run tests" in first and "sigma from run sigmarun (build/runs/sigmarun/manifest.json)" in first


def test_no_sigma_folder_writes_no_ocv_tables(tmp_path, kit):
    assert "ocv_sigma" not in write(tmp_path, kit, characterisation())


def test_missing_sigma_record_fails(tmp_path, kit):
    data = characterisation()
    folder = tmp_path / "characterize" / SLOW["name"]
    folder.mkdir(parents=True)
    (folder / "sg13g2_dfrbp_1.json").write_text(json.dumps(data))
    with pytest.raises(LibertyError, match="no sigma record"):
        liberty.write(SLOW, ["sg13g2_dfrbp_1"], tmp_path / "characterize", kit.root, tmp_path / "out.lib", "tests",
                      valid_temperatures=(-40, 125), sigma=tmp_path / "sigma")


@pytest.mark.parametrize("key, value, message", [("cell", "sg13g2_dfrbp_2", "sg13g2_dfrbp_2"),
                                                 ("corner", "typ_1p20V_25C", "typ_1p20V_25C")])
def test_sigma_record_of_another_cell_or_corner_fails(tmp_path, kit, key, value, message):
    record = sigma_record()
    if key == "cell":
        record["cell"] = value
    else:
        record["corner"]["name"] = value
    with pytest.raises(LibertyError, match=message):
        write(tmp_path, kit, characterisation(), record=record)


def test_misshaped_ocv_table_fails(tmp_path, kit):
    record = sigma_record()
    record["arcs"][1]["ocv_sigma_fall_transition"][2].pop()
    with pytest.raises(LibertyError, match="ocv_sigma_fall_transition: the table is not 4 x 4"):
        write(tmp_path, kit, characterisation(), record=record)


def test_sigma_arc_without_timing_group_fails(tmp_path, kit):
    record = sigma_record()
    record["arcs"][0]["timing_type"] = "falling_edge"
    with pytest.raises(LibertyError, match=r"CLK to Q \(falling_edge\) matches no timing group"):
        write(tmp_path, kit, characterisation(), record=record)


def test_ocv_table_of_an_absent_edge_fails(tmp_path, kit):
    record = sigma_record()
    arc = copy.deepcopy(record["arcs"][0])
    arc["pin"], arc["timing_type"] = "Q", "clear"
    arc["related_pin"] = "RESET_B"
    record["arcs"].append(arc)
    with pytest.raises(LibertyError, match="ocv_sigma_cell_rise belongs to no cell_rise table"):
        write(tmp_path, kit, characterisation(), record=record)


def test_omitted_arc_is_written_without_ocv_tables(tmp_path, kit):
    record = sigma_record()
    record["arcs"] = record["arcs"][:1]
    record["omitted"] = [{"related_pin": "CLK", "pin": "Q_N", "reason": "model missed the gate"}]
    messages = []
    text = write(tmp_path, kit, characterisation(), record=record, messages=messages)
    assert "ocv_sigma" not in timing_group(text, "CLK", "Q_N")
    assert "cell_rise (" in timing_group(text, "CLK", "Q_N")
    assert len(ocv_tables(timing_group(text, "CLK", "Q"))) == 4
    assert any("CLK to Q_N" in line and "omitted" in line and "model missed the gate" in line for line in messages)


def test_omitted_arc_with_tables_fails(tmp_path, kit):
    record = sigma_record()
    record["omitted"] = [{"related_pin": "CLK", "pin": "Q_N", "reason": "model missed the gate"}]
    with pytest.raises(LibertyError, match="listed in omitted"):
        write(tmp_path, kit, characterisation(), record=record)


def test_omitted_table_is_left_out_alone(tmp_path, kit):
    record = sigma_record()
    del record["arcs"][0]["ocv_sigma_rise_transition"]
    record["omitted"] = [{"related_pin": "CLK", "pin": "Q", "table": "rise_transition", "reason": "model missed"}]
    messages = []
    text = write(tmp_path, kit, characterisation(), record=record, messages=messages)
    assert len(ocv_tables(timing_group(text, "CLK", "Q"))) == 3
    assert "ocv_sigma_rise_transition" not in timing_group(text, "CLK", "Q")
    assert any("ocv_sigma_rise_transition of CLK to Q omitted" in line and "model missed" in line for line in messages)


def test_omitted_table_still_in_the_record_fails(tmp_path, kit):
    record = sigma_record()
    record["omitted"] = [{"related_pin": "CLK", "pin": "Q", "table": "rise_transition", "reason": "model missed"}]
    with pytest.raises(LibertyError, match="carries ocv_sigma_rise_transition, which omitted lists"):
        write(tmp_path, kit, characterisation(), record=record)


def test_omitted_table_of_an_unknown_kind_fails(tmp_path, kit):
    record = sigma_record()
    record["omitted"] = [{"related_pin": "CLK", "pin": "Q", "table": "rise_power", "reason": "model missed"}]
    with pytest.raises(LibertyError, match="omitted table rise_power"):
        write(tmp_path, kit, characterisation(), record=record)


def test_negative_sigma_fails(tmp_path, kit):
    record = sigma_record()
    record["arcs"][0]["ocv_sigma_cell_fall"][1][2] = -0.001
    with pytest.raises(LibertyError, match="below zero"):
        write(tmp_path, kit, characterisation(), record=record)

