import json
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from vemta import functions, liberty

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "functions"
WRITER_CASES = Path(__file__).parent / "cases" / "liberty"
CELLS = ("sg13g2_dfrbp_1", "sg13g2_sdfbbp_1", "sg13g2_dlhq_1", "sg13g2_slgcp_1", "sg13g2_inv_1")
COMMITTED = sorted((ROOT / "lib" / "ci").glob("*.lib")) + [ROOT / "lib" / "slow_1p08V_125C.lib"] + \
    sorted((ROOT / "lib" / "slow_1p08V_125C").glob("*.lib"))
SLOW = {"name": "slow_1p08V_125C", "process": "ss", "section": "mos_ss", "vdd": 1.08, "temperature": 125,
        "shipped": "sg13g2_stdcell_slow_1p08V_125C"}


@pytest.fixture(scope="module")
def models(kit):
    return kit.root / liberty.STDCELL / "verilog" / "sg13g2_stdcell.v"


def case_text(cells, replacements=()):
    text = "".join((CASES / f"{cell}.lib").read_text() for cell in cells)
    for old, new in replacements:
        assert old in text, old
        text = text.replace(old, new)
    return (CASES / "header.lib").read_text() + text + "}\n"


def check(models, cell, *replacements):
    library = liberty.parse_library(case_text([cell], replacements), "case.lib")
    return functions.check_library(library, models, "case.lib")


def refused(models, cell, *replacements, says):
    found = check(models, cell, *replacements)
    assert found, "the check passed"
    assert any(says in finding for finding in found), found
    return found


# expressions

@pytest.mark.parametrize("text, term", [
    ("A", ("pin", "A")),
    ("A'", ("not", ("pin", "A"))),
    ("!A'", ("not", ("not", ("pin", "A")))),
    ("A B", ("and", ("pin", "A"), ("pin", "B"))),
    ("A*B+C", ("or", ("and", ("pin", "A"), ("pin", "B")), ("pin", "C"))),
    ("A | B & C", ("or", ("pin", "A"), ("and", ("pin", "B"), ("pin", "C")))),
    ("A & B ^ C", ("and", ("pin", "A"), ("xor", ("pin", "B"), ("pin", "C")))),
    ("(A)(B')", ("and", ("pin", "A"), ("not", ("pin", "B")))),
    ("!(A + B) C", ("and", ("not", ("or", ("pin", "A"), ("pin", "B"))), ("pin", "C"))),
    ("A !B", ("and", ("pin", "A"), ("not", ("pin", "B")))),
    ("0 | 1", ("or", ("const", 0), ("const", 1))),
    ("CLK * int_GATE", ("and", ("pin", "CLK"), ("pin", "int_GATE"))),
])
def test_expressions(text, term):
    assert functions.parse(text) == term


@pytest.mark.parametrize("text", ["", "A |", "(A", "A)", "A && B", "A @ B", "2", "!", "A ^ ^ B"])
def test_garbled_expressions_fail(text):
    with pytest.raises(functions.ExpressionError):
        functions.parse(text)


# cells that agree

@pytest.mark.parametrize("cell", CELLS)
def test_hand_written_cells_agree(models, cell):
    assert check(models, cell) == []


def test_cells_in_one_library_agree(models):
    library = liberty.parse_library(case_text(CELLS), "case.lib")
    assert functions.check_library(library, models, "case.lib") == []


def test_kit_model_of_the_reset_flop_passes_with_the_written_function(tmp_path, kit, models):
    data = json.loads((WRITER_CASES / "sg13g2_dfrbp_1.json").read_text())
    data["corner"] = {key: SLOW[key] for key in ("name", "process", "vdd", "temperature")}
    data["header"] = SLOW["shipped"]
    folder = tmp_path / "characterize" / SLOW["name"]
    folder.mkdir(parents=True)
    (folder / "sg13g2_dfrbp_1.json").write_text(json.dumps(data))
    output = liberty.write(SLOW, ["sg13g2_dfrbp_1"], tmp_path / "characterize", kit.root, tmp_path / "out.lib", "tests",
                           lambda text: None, valid_temperatures=(-40, 125))
    text = output.read_text()
    assert 'clear : "!RESET_B";' in text and 'function : "IQN";' in text
    assert functions.check_library(liberty.read_library(output), models, str(output)) == []


@pytest.mark.parametrize("path", COMMITTED, ids=lambda path: str(path.relative_to(ROOT)))
def test_committed_libraries_pass(models, path):
    library = liberty.read_library(path)
    assert library.groups("cell")
    assert functions.check_library(library, models, str(path)) == []


# flip-flops

def test_inverted_clear_is_refused(models):
    found = refused(models, "sg13g2_dfrbp_1", ('clear : "!RESET_B"', 'clear : "RESET_B"'), says="clear 'RESET_B'")
    assert found[0].startswith("case.lib, line 21: sg13g2_dfrbp_1:"), found


def test_swapped_next_state_is_refused(models):
    refused(models, "sg13g2_sdfbbp_1", ('"(D & !SCE) | (SCD & SCE)"', '"(D & SCE) | (SCD & !SCE)"'),
            says="next_state '(D & SCE) | (SCD & !SCE)'")


def test_clock_of_the_wrong_edge_is_refused(models):
    refused(models, "sg13g2_dfrbp_1", ('clocked_on : "CLK"', 'clocked_on : "!CLK"'), says="clocked_on '!CLK'")


@pytest.mark.parametrize("first, second", [("L", "H"), ("H", "H"), ("L", "L"), ("N", "N")])
def test_wrong_clear_preset_var_is_refused(models, first, second):
    refused(models, "sg13g2_sdfbbp_1", ("clear_preset_var1 : H;", f"clear_preset_var1 : {first};"),
            ("clear_preset_var2 : L;", f"clear_preset_var2 : {second};"), says="so H and L")


def test_missing_clear_preset_var_is_refused(models):
    refused(models, "sg13g2_sdfbbp_1", ("      clear_preset_var1 : H;\n      clear_preset_var2 : L;\n", ""),
            says="clear_preset_var1 and 2 are None and None")


def test_clear_preset_var_without_both_controls_is_refused(models):
    refused(models, "sg13g2_dfrbp_1", ('clear : "!RESET_B";', 'clear : "!RESET_B";\n      clear_preset_var1 : L;'),
            says="has not both a clear and a preset")


def test_missing_preset_is_refused(models):
    refused(models, "sg13g2_sdfbbp_1", ('      preset : "!SET_B";\n', ""), says="has no preset")


def test_preset_that_the_model_lacks_is_refused(models):
    refused(models, "sg13g2_dfrbp_1", ('clear : "!RESET_B";', 'clear : "!RESET_B";\n      preset : "!D";'),
            says="the Verilog model has none")


def test_flop_without_storage_group_is_refused(models):
    found = refused(models, "sg13g2_dfrbp_1", ('    ff (IQ, IQN) {\n      clocked_on : "CLK";\n      next_state : "D";\n'
                                               '      clear : "!RESET_B";\n    }\n', ""),
                    says="holds a ff and the cell no ff, latch or statetable group")
    assert any("function of Q 'IQ' names IQ" in finding for finding in found), found


def test_flop_written_as_latch_is_refused(models):
    refused(models, "sg13g2_dfrbp_1", ("ff (IQ, IQN)", "latch (IQ, IQN)"), says="a latch group, and the Verilog model holds a ff")


def test_unread_attribute_of_the_ff_is_refused(models):
    refused(models, "sg13g2_dfrbp_1", ('next_state : "D";', 'next_state : "D";\n      clocked_on_also : "!CLK";'),
            says="clocked_on_also in the ff group")


def test_state_names_follow_the_group(models):
    assert check(models, "sg13g2_dfrbp_1", ("ff (IQ, IQN)", "ff (STORED, STORED_N)"), ('"IQ"', '"STORED"'),
                 ('"IQN"', '"STORED_N"')) == []
    refused(models, "sg13g2_dfrbp_1", ("ff (IQ, IQN)", "ff (STORED, STORED_N)"), ('"IQN"', '"STORED_N"'),
            says="function of Q 'IQ' names IQ")


def test_swapped_outputs_are_refused(models):
    refused(models, "sg13g2_dfrbp_1", ('function : "IQ";', 'function : "IQN";'), says="function of Q 'IQN' gives 1 and the Verilog model's 'IQ' 0")


# latches and clock gates

def test_latch_enable_of_the_wrong_level_is_refused(models):
    refused(models, "sg13g2_dlhq_1", ('enable : "GATE"', 'enable : "!GATE"'), says="enable '!GATE' of the latch")


def test_latch_written_as_ff_is_refused(models):
    refused(models, "sg13g2_dlhq_1", ("latch (IQ, IQN)", "ff (IQ, IQN)"), says="a ff group, and the Verilog model holds a latch")


def test_statetable_row_that_disagrees_is_refused(models):
    found = refused(models, "sg13g2_slgcp_1", ("L L L : - : L", "L L L : - : H"),
                    says="row 1 of the statetable gives the next state 1 and the Verilog latch 0")
    assert "GATE=0 CLK=0 SCE=0 with the stored bit 0" in found[0], found


def test_statetable_that_holds_while_transparent_is_refused(models):
    refused(models, "sg13g2_slgcp_1", ("L H H : - : H", "L H H : - : N"),
            says="row 4 of the statetable gives the next state 0 and the Verilog latch 1")


def test_statetable_of_the_wrong_clock_level_is_refused(models):
    refused(models, "sg13g2_slgcp_1", ("L L L :", "H L L :"), ("L L H :", "H L H :"), ("L H L :", "H H L :"),
            ("L H H :", "H H H :"), ("H - - :", "L - - :"), says="of the statetable gives the next state")


@pytest.mark.parametrize("rows", [("H - - : - : N", "H - - : - : L"), ("H - - : - : L", "H - - : - : N")])
def test_rows_that_disagree_fail_in_both_orders(models, rows):
    first, second = rows
    refused(models, "sg13g2_slgcp_1", ("H - - : - : N", f"{first},\\\n               {second}"),
            says="rows 5 and 6 of the statetable give different next states")


def test_statetable_with_an_uncovered_combination_is_refused(models):
    refused(models, "sg13g2_slgcp_1", ("L H L : - : H,\\\n               ", ""),
            says="no row of the statetable covers GATE=1 CLK=0 SCE=0")


def test_statetable_without_its_internal_pin_is_refused(models):
    refused(models, "sg13g2_slgcp_1", ('internal_node : "int_GATE";', 'internal_node : "other";'),
            says="no internal pin has internal_node int_GATE")


def test_statetable_of_an_unknown_input_is_refused(models):
    refused(models, "sg13g2_slgcp_1", ('"CLK GATE SCE"', '"CLK GATE TE"'), says="reads TE, which is no input")


@pytest.mark.parametrize("old, new", [("H - - : - : N", "H - - : - : X"), ("H - - : - : N", "R - - : - : N"),
                                      ("H - - : - : N", "H - - : N"), ("H - - : - : N", "H - : - : N")])
def test_garbled_statetable_fails(models, old, new):
    refused(models, "sg13g2_slgcp_1", (old, new), says="the statetable cannot be parsed: row 5")


def test_statetable_without_table_fails(models):
    refused(models, "sg13g2_slgcp_1", ("table :", "comment :"), says="the statetable has no table")


def test_gate_output_of_the_wrong_level_is_refused(models):
    refused(models, "sg13g2_slgcp_1", ('"CLK * int_GATE"', '"!CLK * int_GATE"'),
            says="state_function of GCLK '!CLK * int_GATE' gives 1 and the Verilog model's 'CLK & IQ' 0")


# combinational cells and inputs

def test_wrong_inverter_function_is_refused(models):
    refused(models, "sg13g2_inv_1", ('"!A"', '"A"'), says="function of Y 'A' gives 0 and the Verilog model's '!A' 1 at A=0")


@pytest.mark.parametrize("value, own, theirs", [("1", 1, 0), ("0", 0, 1)])
def test_unequal_values_fail_in_both_orders(models, value, own, theirs):
    refused(models, "sg13g2_inv_1", ('"!A"', f'"{value}"'), says=f"gives {own} and the Verilog model's '!A' {theirs}")


def test_garbled_expression_fails_with_its_line(models):
    found = refused(models, "sg13g2_inv_1", ('"!A"', '"!(A"'), says="function of Y '!(A' cannot be parsed")
    assert found[0].startswith("case.lib, line 24: sg13g2_inv_1:"), found


def test_missing_function_fails(models):
    refused(models, "sg13g2_inv_1", ('      function : "!A";\n', ""), says="output Y has no function")


def test_function_of_an_unknown_pin_fails(models):
    refused(models, "sg13g2_inv_1", ('"!A"', '"!B"'), says="names B, which is no input or state")


def test_inverter_with_a_storage_group_is_refused(models):
    refused(models, "sg13g2_inv_1", ("    pin (A) {", '    ff (IQ, IQN) {\n      clocked_on : "A";\n      next_state : "A";\n    }\n    pin (A) {'),
            says="a ff group, and the Verilog model holds no storage")


def test_missing_and_extra_pins_are_refused(models):
    found = refused(models, "sg13g2_inv_1", ("pin (A)", "pin (B)"), says="the Verilog inputs A are no input pins")
    assert any("the input pins B are no inputs of the Verilog model" in finding for finding in found), found


def test_output_written_as_input_is_refused(models):
    refused(models, "sg13g2_inv_1", ("direction : output;", "direction : input;"), says="the Verilog outputs Y are no output pins")


def test_cell_missing_from_the_models_fails(models):
    refused(models, "sg13g2_inv_1", ("cell (sg13g2_inv_1)", "cell (nokit_inv_1)"), says="no Verilog model to check against")


def test_missing_models_fail(tmp_path):
    library = liberty.parse_library(case_text(["sg13g2_inv_1"]), "case.lib")
    found = functions.check_library(library, tmp_path / "absent.v", "case.lib")
    assert len(found) == 1 and "no Verilog models" in found[0]


def test_library_without_cells_fails(models):
    library = liberty.parse_library(case_text([]), "case.lib")
    assert functions.check_library(library, models, "case.lib") == ["case.lib: holds no cell, so no function is checked"]


# the writer

def test_writer_with_a_planted_inversion_bug_writes_nothing(tmp_path, kit):
    copy = tmp_path / "copy"
    shutil.copytree(ROOT / "vemta", copy / "vemta", ignore=shutil.ignore_patterns("__pycache__"))
    subprocess.run(["patch", "--quiet", "-p1", "-d", str(copy), "-i", str(ROOT / "tests" / "faults" / "inversion_dropped.patch")],
                   check=True)
    data = json.loads((WRITER_CASES / "sg13g2_dfrbp_1.json").read_text())
    data["corner"] = {key: SLOW[key] for key in ("name", "process", "vdd", "temperature")}
    data["header"] = SLOW["shipped"]
    folder = tmp_path / "characterize" / SLOW["name"]
    folder.mkdir(parents=True)
    (folder / "sg13g2_dfrbp_1.json").write_text(json.dumps(data))
    output = tmp_path / "out.lib"
    script = ("import sys\nfrom vemta import liberty\n"
              f"corner = {SLOW!r}\n"
              "try:\n"
              f"    liberty.write(corner, ['sg13g2_dfrbp_1'], {str(tmp_path / 'characterize')!r}, {str(kit.root)!r}, "
              f"{str(output)!r}, 'tests', lambda text: None, valid_temperatures=(-40, 125))\n"
              "except liberty.LibertyError as error:\n"
              "    print(error)\n"
              "    sys.exit(3)\n")
    result = subprocess.run([sys.executable, "-c", script], env={**os.environ, "PYTHONPATH": str(copy)}, cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    assert result.returncode == 3, result.stdout + result.stderr
    assert "the function check refuses the library" in result.stdout
    assert "clear 'RESET_B' of the ff" in result.stdout
    assert not output.exists()

