import copy

import pytest

from vemta import cells, characterize
from vemta import config as configuration
from vemta import verilog as verilog_models


@pytest.fixture(scope="module")
def config():
    return configuration.load("vemta.toml")


def test_made_up_cell_is_named_in_the_error(kit, config):
    settings = configuration.characterize_settings(config)
    with pytest.raises(cells.CellError, match="sg13g2_nocell_1 is not in the kit's netlist .* or the kit's Verilog"):
        characterize.find_cell(kit, settings, "sg13g2_nocell_1")


def test_cell_missing_from_the_verilog_alone(kit, tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_nocell_1 A Y VDD VSS\n.ends\n")
    verilog = tmp_path / "cells.v"
    verilog.write_text("module other (A, Y);\n  input A;\n  output Y;\nendmodule\n")
    with pytest.raises(cells.CellError, match="sg13g2_nocell_1 is not in the kit's Verilog cells.v"):
        cells.find("sg13g2_nocell_1", netlist, verilog, netlist)


def test_missing_extracted_netlist_says_how_to_make_it(tmp_path):
    verilog = tmp_path / "cells.v"
    verilog.write_text("module sg13g2_nocell_1 (A, Y);\n  input A;\n  output Y;\n  buf (Y, A);\nendmodule\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sg13g2_nocell_1 A Y VDD VSS\n.ends\n")
    with pytest.raises(cells.CellError, match="signoff extract"):
        cells.find("sg13g2_nocell_1", netlist, verilog, tmp_path / "extracted" / "sg13g2_nocell_1.spice")


def test_every_configured_cell_is_in_the_kit(kit, config):
    settings = configuration.characterize_settings(config)
    netlist, verilog = characterize.kit_paths(kit, settings)
    subcircuits = cells.kit_subcircuits(netlist)
    for name in settings["cells"]:
        assert name in subcircuits and verilog_models.read(verilog, name).outputs


def test_ports_and_pins_of_the_reset_flop(tmp_path, kit, config):
    settings = configuration.characterize_settings(config)
    netlist, verilog = characterize.kit_paths(kit, settings)
    cell = cells.find("sg13g2_dfrbp_1", netlist, verilog, netlist)
    assert cell.inputs == ["CLK", "D", "RESET_B"] and cell.outputs == ["Q", "Q_N"]
    assert cell.kind == "reset_flop"


@pytest.mark.parametrize("temperature, extrapolated", [(125, False), (125.5, True), (-40, False), (-40.5, True),
                                                       (150, True)])
def test_temperature_outside_the_range_is_model_extrapolation(config, temperature, extrapolated):
    changed = copy.deepcopy(config)
    changed["corners"]["low_1p08V_125C"]["temperature"] = temperature
    corner = configuration.corners(changed)["low_1p08V_125C"]
    assert corner.describe()["extrapolated"] is extrapolated
    notes = characterize.corner_notes(corner)
    assert bool(notes) is extrapolated
    if extrapolated:
        assert "model extrapolation" in notes[0] and f"{temperature:g} C" in notes[0]


def test_ci_profile_names_one_cell_and_one_corner(config):
    names, corners, budget = configuration.profile_selection(config, "ci")
    assert names == ["sg13g2_dfrbp_1"]
    assert [(c.name, c.section, c.vdd, c.temperature) for c in corners] == [("slow_1p08V_125C", "mos_ss", 1.08, 125)]
    assert budget == 1000


def test_profile_with_an_unknown_corner_fails(config):
    changed = copy.deepcopy(config)
    changed["profile"]["ci"]["corners"] = ["nokit_corner"]
    with pytest.raises(configuration.ConfigError, match="nokit_corner"):
        configuration.profile_selection(changed, "ci")


def test_cell_without_a_plan_fails_before_any_run(kit, config, tmp_path):
    changed = copy.deepcopy(config)
    changed["profile"]["ci"]["cells"] = ["sg13g2_nand2_1"]
    changed["characterize"]["cells"].append("sg13g2_nand2_1")
    changed["characterize"]["netlist"] = str(tmp_path / "{cell}.spice")
    (tmp_path / "sg13g2_nand2_1.spice").write_text(".subckt sg13g2_nand2_1 Y A B VDD VSS\n.ends\n")
    with pytest.raises(cells.CellError, match="sg13g2_nand2_1: no characterisation plan"):
        characterize.run(changed, kit, "ci", tmp_path / "build", 1, tmp_path / "manifest.json")
    assert not (tmp_path / "build").exists()


@pytest.mark.parametrize("name, kind", [("sg13g2_dfrbpq_1", "reset_flop"), ("sg13g2_sdfbbp_1", "scan_flop"),
                                        ("sg13g2_dlhq_1", "latch"), ("sg13g2_slgcp_1", "clock_gate"),
                                        ("sg13g2_inv_1", "inverter"), ("sg13g2_nand2_1", None)])
def test_kind_of_each_audited_cell(kit, config, name, kind):
    settings = configuration.characterize_settings(config)
    netlist, verilog = characterize.kit_paths(kit, settings)
    assert cells.find(name, netlist, verilog, netlist).kind == kind


def test_cell_of_no_kind_has_no_plan(kit, config):
    settings = configuration.characterize_settings(config)
    netlist, verilog = characterize.kit_paths(kit, settings)
    with pytest.raises(cells.CellError, match="no characterisation plan"):
        characterize.plan_class(cells.find("sg13g2_nand2_1", netlist, verilog, netlist))
