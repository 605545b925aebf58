import json
import re
import shutil
from pathlib import Path

import pytest

from vemta import audit, characterize, cli
from vemta import config as configuration
from vemta.cells import kit_subcircuits

ROOT = Path(__file__).parents[1]
CASES = Path(__file__).parent / "cases" / "audit"
SWAP_CASES = Path(__file__).parent / "cases" / "swap"
CORNER = "slow_1p08V_125C"
CELLS = ["sg13g2_dfrbp_1"]
FLOP = "sg13g2_dfrbp_1.sigma.json"
REASON = "the sensitivity model misses the kit's sigma by +21 % at 0.9 ns, 0.08 pF"


def base():
    return (CASES / f"{CORNER}.lib").read_text()


def summary(name=FLOP):
    return json.loads((CASES / CORNER / name).read_text())


def changed(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


def build(tmp_path, library=None, summaries=None, cases=CASES, corner=CORNER):
    """The committed case under tmp_path/lib, with the library text and the summaries given in place of its own."""
    folder = tmp_path / "lib"
    shutil.copytree(cases, folder)
    if library is not None:
        (folder / f"{corner}.lib").write_text(library)
    for name, data in (summaries or {}).items():
        (folder / corner / name).write_text(data if isinstance(data, str) else json.dumps(data))
    return folder


def run(folder, corners=(CORNER,), cells=CELLS, limit=0.05):
    return audit.audit(folder, list(corners), list(cells), limit)


def row(result, cell, arc, table):
    return next(row for entry in result["corners"] for record in entry["cells"] for row in record["tables"]
                if (row["cell"], row["arc"], row["table"]) == (cell, arc, table))


def block(text, pin, table):
    """The ocv table group of one pin in the case library, with its closing line."""
    start = text.index(f"    pin ({pin}) {{")
    found = re.compile(rf"        ocv_sigma_{table} \(lvf_3x3\) \{{.*?\n        \}}\n", re.S).search(text, start)
    return found.group(0)


def left_out_summary():
    data = summary()
    arc = data["arcs"][1]
    assert arc["pin"] == "Q_N"
    arc["tables"]["cell_fall"].update({"written": False, "reason": REASON,
                                       "sigma": [[0.009, 0.011, 0.0195], [0.0112, 0.013, 0.024], [0.017, 0.019, 0.029]]})
    return data


# the configuration

def test_audit_section_of_the_configuration():
    settings = audit.settings(configuration.load(ROOT / "vemta.toml"))
    assert settings["corners"] == ["slow_1p08V_125C", "low_1p08V_m40C", "low_1p08V_27C", "low_1p08V_75C",
                                   "low_1p08V_125C"]
    assert settings["cells"] == ["sg13g2_dfrbp_1", "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1", "sg13g2_sdfbbp_1",
                                 "sg13g2_dlhq_1", "sg13g2_slgcp_1"]
    assert settings["limit"] == 0.05 and settings["libraries"] == "lib" and settings["report"] == "reports/audit.md"


def test_audit_section_is_required():
    with pytest.raises(configuration.ConfigError, match=r"\[audit\]"):
        audit.settings({"kit": {}})


# sigma/mean at the grid points

def test_one_point_against_a_hand_calculation(tmp_path):
    result = run(build(tmp_path))
    assert result["outcome"] == "clean" and result["absent"] == []
    # CLK->Q cell_rise at 0.2 ns, 0.01 pF: 0.0123 ns / 0.2460 ns = 5.0 %, its largest point and exactly the limit
    largest = row(result, "sg13g2_dfrbp_1", "CLK->Q", "cell_rise")["largest"]
    assert (largest["slew"], largest["load"]) == (0.2, 0.01)
    assert largest["sigma"] == pytest.approx(0.0123, rel=1e-12) and largest["mean"] == pytest.approx(0.246, rel=1e-12)
    assert largest["ratio"] == pytest.approx(0.05, rel=1e-12)


def test_picoseconds_are_scaled(tmp_path):
    # every time of the case library in ps: index_1 lines and the values, while the loads stay in pF
    lines = []
    inside = False
    for line in base().replace('time_unit : "1ns";', 'time_unit : "1ps";').splitlines():
        if "index_1 (" in line or "values (" in line or inside:
            line = re.sub(r'"[^"]*"', lambda quoted: re.sub(r"\d+\.?\d*", lambda match: f"{float(match.group(0)) * 1000:g}",
                                                             quoted.group(0)), line)
            inside = line.rstrip().endswith("\\")
        lines.append(line)
    text = "\n".join(lines)
    assert '"200, 246, 322, 421"' not in text and '"223, 246, 322, 421"' in text and '"9.4, 12.3, 18.8"' in text
    result = run(build(tmp_path, text))
    assert result["absent"] == []
    # 12.3 ps / 246 ps = 5.0 %, reported in ns
    largest = row(result, "sg13g2_dfrbp_1", "CLK->Q", "cell_rise")["largest"]
    assert (largest["slew"], largest["load"]) == (pytest.approx(0.2), 0.01)
    assert largest["sigma"] == pytest.approx(0.0123, rel=1e-12) and largest["mean"] == pytest.approx(0.246, rel=1e-12)
    assert largest["ratio"] == pytest.approx(0.05, rel=1e-12)
    assert [r["largest"]["ratio"] for r in result["corners"][0]["cells"][0]["tables"]] == pytest.approx(
        [r["largest"]["ratio"] for r in run(build(tmp_path / "ns"))["corners"][0]["cells"][0]["tables"]], rel=1e-12)


def test_exactly_at_the_limit_is_no_finding(tmp_path):
    table = row(run(build(tmp_path)), "sg13g2_dfrbp_1", "CLK->Q", "cell_rise")
    assert not table["finding"]
    assert table["region"] == {"count": 0, "of": 9, "slews": None, "loads": None, "points": []}
    assert table["transistors"] == []


def test_just_above_the_limit_is_a_finding(tmp_path):
    text = changed(base(), '"0.0094, 0.0123, 0.0188"', '"0.0094, 0.01231, 0.0188"')
    table = row(run(build(tmp_path, text)), "sg13g2_dfrbp_1", "CLK->Q", "cell_rise")
    # 0.01231 / 0.246 = 5.004 %
    assert table["finding"] and table["largest"]["ratio"] == pytest.approx(0.01231 / 0.246)
    assert table["region"]["count"] == 1 and table["region"]["slews"] == [0.2, 0.2] and table["region"]["loads"] == [0.01, 0.01]
    # X2 carries 9 % there, below the tenth that names a transistor
    assert [seen["name"] for seen in table["transistors"]] == ["X4", "X11"]


def test_region_and_its_transistors(tmp_path):
    table = row(run(build(tmp_path)), "sg13g2_dfrbp_1", "CLK->Q", "cell_fall")
    # 0.0119/0.236 = 5.04 %, 0.0211/0.394 = 5.36 %, 0.0171/0.318 = 5.38 %, 0.0262/0.476 = 5.50 %; 0.0135/0.296 = 4.56 %
    region = table["region"]
    assert table["finding"] and region["count"] == 4 and region["of"] == 9
    assert region["slews"] == [0.2, 1.0] and region["loads"] == [0.01, 0.1]
    assert sorted((slew, load) for slew, load, _ in region["points"]) == [(0.2, 0.01), (0.2, 0.1), (1.0, 0.01), (1.0, 0.1)]
    assert table["largest"]["ratio"] == pytest.approx(0.0262 / 0.476)
    assert (table["largest"]["slew"], table["largest"]["load"]) == (1.0, 0.1)
    assert table["largest"]["top"] == [["X3", 0.4], ["X12", 0.28], ["X9", 0.12]]
    # X12 and X3 stand at all four points, X12 with the larger summed share; X7 carries exactly a tenth at one point
    # and 11 % at another, and X9 12 % at one point and 8 % at another
    assert [(seen["name"], seen["points"]) for seen in table["transistors"]] == [("X12", 4), ("X3", 4), ("X7", 2), ("X9", 1)]


def test_carriers_keep_the_largest_and_every_tenth_in_either_order():
    assert audit.carriers([["X1", 0.05], ["X2", 0.04]]) == [("X1", 0.05)]
    assert audit.carriers([["X1", 0.5], ["X2", 0.1], ["X3", 0.0999]]) == [("X1", 0.5), ("X2", 0.1)]
    assert audit.named([["X3", 0.6], ["X1", 0.3]]) == "X3 60 %, X1 30 %"
    assert audit.named([["X1", 0.6], ["X3", 0.3]]) == "X1 60 %, X3 30 %"


def test_template_indices_and_a_smaller_grid(tmp_path):
    # the inverter's ocv table takes the 2 x 3 template's indices, each of them an index of the 3 x 4 nominal table
    table = row(run(build(tmp_path)), "sg13g2_inv_1", "A->Y", "cell_fall")
    assert table["grid"] == [2, 3] and table["region"]["count"] == 2 and table["region"]["of"] == 6
    assert table["largest"]["ratio"] == pytest.approx(0.0061 / 0.095)
    assert (table["largest"]["slew"], table["largest"]["load"]) == (1.0, 0.001)


def swapped(text):
    """The case library with pin Q_N ahead of pin Q."""
    q, qn = text.index("    pin (Q) {"), text.index("    pin (Q_N) {")
    end = text.index("  }\n  cell (sg13g2_inv_1)")
    return text[:q] + text[qn:end] + text[q:qn] + text[end:]


@pytest.mark.parametrize("order", ["Q first", "Q_N first"])
@pytest.mark.parametrize("peak", ["Q_N", "Q"])
def test_largest_of_two_arcs_in_either_order(tmp_path, order, peak):
    text, data = base(), summary()
    if peak == "Q":
        # 0.04 / 0.476 = 8.40 %, above Q_N's 0.0313 / 0.447 = 7.00 %
        text = changed(text, '"0.0135, 0.0171, 0.0262"', '"0.0135, 0.0171, 0.04"')
    if order == "Q_N first":
        text = swapped(text)
        data["arcs"].reverse()
    result = run(build(tmp_path, text, {FLOP: data}))
    assert result["absent"] == []
    largest = next(record for record in result["corners"][0]["cells"] if record["cell"] == "sg13g2_dfrbp_1")["largest"]
    if peak == "Q":
        assert (largest["arc"], largest["table"]) == ("CLK->Q", "cell_fall")
        assert largest["ratio"] == pytest.approx(0.04 / 0.476) and (largest["slew"], largest["load"]) == (1.0, 0.1)
    else:
        assert (largest["arc"], largest["table"]) == ("CLK->Q_N", "cell_rise")
        assert largest["ratio"] == pytest.approx(0.0313 / 0.447) and (largest["slew"], largest["load"]) == (0.02, 0.1)
    assert result["corners"][0]["largest"]["ratio"] == pytest.approx(largest["ratio"])


# a table left out of the library

def test_left_out_table(tmp_path):
    text = base()
    text = text.replace(block(text, "Q_N", "cell_fall"), "")
    result = run(build(tmp_path, text, {FLOP: left_out_summary()}))
    assert result["absent"] == [] and result["outcome"] == "not clean" and result["left_out"] == 1
    assert result["message"].endswith("audit not clean: 1 table left out")
    table = row(result, "sg13g2_dfrbp_1", "CLK->Q_N", "cell_fall")
    assert not table["written"] and table["reason"] == REASON
    # the kit's Monte Carlo: 0.0101/0.262 = 3.85 %, 0.0168/0.345 = 4.87 %, 0.0223/0.42 = 5.31 %
    assert [point["ratio"] for point in table["montecarlo"]["points"]] == pytest.approx([0.0101 / 0.262, 0.0168 / 0.345,
                                                                                      0.0223 / 0.42])
    assert table["finding"] and table["largest"]["ratio"] == pytest.approx(0.0223 / 0.42)
    assert (table["largest"]["slew"], table["largest"]["load"]) == (0.9, 0.08)
    assert table["region"] is None
    # the refused sensitivity table: 0.024/0.452 = 5.31 %, 0.019/0.365 = 5.21 %, 0.029/0.533 = 5.44 %; 0.017/0.343 = 4.96 %
    bound = table["bound"]
    assert bound["region"]["count"] == 3 and bound["region"]["slews"] == [0.2, 1.0] and bound["region"]["loads"] == [0.01, 0.1]
    assert bound["largest"]["ratio"] == pytest.approx(0.029 / 0.533)
    # all three stand at the three points, X21 with 1.07 of summed share and X12 with 1.01
    assert [(seen["name"], seen["points"]) for seen in bound["transistors"]] == [("X21", 3), ("X12", 3), ("X8", 3)]
    audit.write(result, tmp_path / "reports" / "audit.md")
    report = (tmp_path / "reports" / "audit.md").read_text()
    assert "not determined" in report and "As a bound only" in report and REASON in report


def test_left_out_table_still_in_the_library_fails(tmp_path):
    result = run(build(tmp_path, summaries={FLOP: left_out_summary()}))
    assert result["outcome"] == "failed"
    assert any("CLK->Q_N ocv_sigma_cell_fall" in item and "left out" in item for item in result["absent"])


# what is absent

def test_missing_corner(tmp_path):
    folder = build(tmp_path)
    result = run(folder, corners=[CORNER, "low_1p08V_27C"])
    assert result["outcome"] == "failed" and result["judged"] == 1
    assert result["absent"] == [f"low_1p08V_27C: no library {folder / 'low_1p08V_27C.lib'}"]
    assert "audit FAILED: low_1p08V_27C" in result["message"]
    audit.write(result, tmp_path / "audit.md")
    lines = (tmp_path / "audit.md").read_text().splitlines()
    assert lines[0] == "# LVF spread audit" and lines[2].startswith("Generated by `vemta audit` (vemta/audit.py) from ")
    assert lines.index("## Absent") < lines.index(f"## {CORNER}")


def test_missing_library_file(tmp_path):
    folder = build(tmp_path)
    (folder / f"{CORNER}.lib").unlink()
    result = run(folder)
    assert result["outcome"] == "failed" and result["judged"] == 0
    assert result["absent"] == [f"{CORNER}: no library {folder / f'{CORNER}.lib'}"]


def test_garbled_library(tmp_path):
    folder = build(tmp_path, base()[:base().index("  cell (sg13g2_inv_1)")])
    result = run(folder)
    assert result["outcome"] == "failed" and len(result["absent"]) == 1
    assert str(folder / f"{CORNER}.lib") in result["absent"][0] and "not closed" in result["absent"][0]


def test_missing_required_cell(tmp_path):
    result = run(build(tmp_path), cells=["sg13g2_dfrbp_1", "sg13g2_dlhq_1"])
    assert result["outcome"] == "failed"
    assert len(result["absent"]) == 1 and "required cell sg13g2_dlhq_1" in result["absent"][0]
    assert "sg13g2_dlhq_1" in result["message"]


def test_missing_lvf_arc(tmp_path):
    text = base()
    text = text.replace(block(text, "Q_N", "cell_rise"), "").replace(block(text, "Q_N", "cell_fall"), "")
    result = run(build(tmp_path, text))
    assert result["outcome"] == "failed" and len(result["absent"]) == 1
    assert "sg13g2_dfrbp_1 LVF arc CLK->Q_N carries none of its ocv tables" in result["absent"][0]


def test_missing_written_table(tmp_path):
    text = base()
    result = run(build(tmp_path, text.replace(block(text, "Q", "cell_fall"), "")))
    assert result["outcome"] == "failed" and len(result["absent"]) == 1
    assert "CLK->Q ocv_sigma_cell_fall: missing" in result["absent"][0]


def test_ocv_arc_the_summary_does_not_list(tmp_path):
    data = summary()
    del data["arcs"][1]
    result = run(build(tmp_path, summaries={FLOP: data}))
    assert result["outcome"] == "failed"
    assert any("CLK->Q_N carries ocv tables" in item for item in result["absent"])


def test_missing_summary(tmp_path):
    folder = build(tmp_path)
    (folder / CORNER / "sg13g2_inv_1.sigma.json").unlink()
    result = run(folder)
    assert result["outcome"] == "failed" and len(result["absent"]) == 1
    assert str(folder / CORNER / "sg13g2_inv_1.sigma.json") in result["absent"][0] and "no sigma summary" in result["absent"][0]


def test_summary_of_a_cell_the_library_lacks(tmp_path):
    folder = build(tmp_path)
    shutil.copy(folder / CORNER / FLOP, folder / CORNER / "sg13g2_dlhq_1.sigma.json")
    result = run(folder)
    assert result["outcome"] == "failed"
    assert any("lacks cell sg13g2_dlhq_1" in item for item in result["absent"])


def garbled(kind):
    if kind == "not JSON":
        return json.dumps(summary())[:-40]
    data = summary()
    if kind == "missing key":
        del data["run"]
    elif kind == "shape":
        del data["arcs"][0]["tables"]["cell_fall"]["top"][2]
    elif kind == "NaN":
        return json.dumps(data).replace("0.0142", "NaN")
    elif kind == "share":
        data["arcs"][1]["tables"]["cell_rise"]["top"][0][2][0][1] = 1.2
    elif kind == "unit":
        data["unit"] = "nV"
    elif kind == "vdd":
        data["vdd"] = 1.2
    return data


@pytest.mark.parametrize("kind, words", [("not JSON", "not JSON"), ("missing key", "no key run"),
                                         ("shape", "not 3 x 3"), ("NaN", "not a finite number"),
                                         ("share", "outside 0 to 1"), ("unit", "not a s unit"),
                                         ("vdd", "vdd is 1.2, and")])
def test_garbled_summary(tmp_path, kind, words):
    folder = build(tmp_path, summaries={FLOP: garbled(kind)})
    result = run(folder)
    assert result["outcome"] == "failed" and len(result["absent"]) == 1
    assert str(folder / CORNER / FLOP) in result["absent"][0] and words in result["absent"][0]
    assert str(folder / CORNER / FLOP) in result["message"]


def test_nominal_index_missing_is_an_error(tmp_path):
    # the delay template loses 0.01 pF, so the ocv tables' middle load has no nominal value and is not interpolated
    text = changed(base(), 'index_2 ("0.001, 0.01, 0.05, 0.1");', 'index_2 ("0.001, 0.011, 0.05, 0.1");')
    result = run(build(tmp_path, text))
    assert result["outcome"] == "failed"
    assert any("ocv_sigma_cell_rise: load 0.01 pF is not an index of the nominal table (0.001, 0.011, 0.05, 0.1)" in item
               for item in result["absent"])


def test_nominal_value_below_zero_is_an_error(tmp_path):
    text = changed(base(), '"0.095, 0.118, 0.195, 0.29"', '"-0.095, 0.118, 0.195, 0.29"')
    result = run(build(tmp_path, text))
    assert result["outcome"] == "failed" and len(result["absent"]) == 1
    assert "sg13g2_inv_1 A->Y combinational cell_fall" in result["absent"][0]
    assert "a value below zero, and sigma/mean needs a mean above zero" in result["absent"][0]



# the drive swap

LOW = "low_1p08V_125C"
DRIVE_1, DRIVE_2, LATCH = "sg13g2_dfrbpq_1", "sg13g2_dfrbpq_2", "sg13g2_dlhq_1"
SWAPS = {DRIVE_1: DRIVE_2}
LEFT_OUT = "the sensitivity model misses the kit's sigma by +18 % at 0.9 ns, 0.08 pF"


def swap_base():
    return (SWAP_CASES / f"{LOW}.lib").read_text()


def swap_summary(cell):
    return json.loads((SWAP_CASES / LOW / f"{cell}.sigma.json").read_text())


def build_swap(tmp_path, library=None, summaries=None):
    return build(tmp_path, library, summaries, cases=SWAP_CASES, corner=LOW)


def run_swap(folder):
    return audit.audit(folder, [LOW], [DRIVE_1, LATCH], 0.05, SWAPS, folder / "transistors.json")


def flop_swap(result):
    return row(result, DRIVE_1, "CLK->Q", "cell_rise")["swap"]


def at(swap, slew, load):
    return next(point for point in swap["points"] if (point["slew"], point["load"]) == (slew, load))


def cell_group(text, cell):
    start = text.index(f"  cell ({cell}) {{")
    return text[start:text.index("\n  }\n", start) + len("\n  }\n")]


def ocv_group(text, cell):
    start = text.index(f"  cell ({cell}) {{")
    return re.compile(r"        ocv_sigma_cell_rise \(\w+\) \{.*?\n        \}\n", re.S).search(text, start).group(0)


def columns(report, cell):
    line = next(line for line in report.splitlines() if line.startswith(f"| {cell} | "))
    return line.strip("| ").split(" | ")


def test_swap_clears_one_of_the_two_findings(tmp_path):
    swap = flop_swap(run_swap(build_swap(tmp_path)))
    assert swap["kind"] == "judged" and swap["cell"] == DRIVE_2
    assert [(point["slew"], point["load"], point["clears"]) for point in swap["points"]] == [(0.2, 0.01, True),
                                                                                           (1.0, 0.1, False)]
    assert (swap["cleared"], swap["of"]) == (1, 2)


def test_swap_exactly_at_the_limit_clears(tmp_path):
    # 0.05 times the nominal values at the four drive-2 corners around 0.2 ns, 0.01 pF, where its ocv and nominal
    # tables share the indices 0.02 and 0.5 ns, 0.001 and 0.02 pF
    text = changed(swap_base(), '"0.0091, 0.0104, 0.0168"', '"0.01105, 0.01235, 0.0168"')
    text = changed(text, '"0.0112, 0.0127, 0.0215"', '"0.0134, 0.0147, 0.0215"')
    point = at(flop_swap(run_swap(build_swap(tmp_path, text))), 0.2, 0.01)
    assert point["swap_ratio"] == pytest.approx(0.05, rel=1e-12) and point["clears"]


def test_swap_just_above_the_limit_does_not_clear(tmp_path):
    # 0.0134 times 1.0002 at 0.5 ns, 0.001 pF, which weighs 0.375 x 10/19 there: 5.0002 %
    text = changed(swap_base(), '"0.0091, 0.0104, 0.0168"', '"0.01105, 0.01235, 0.0168"')
    text = changed(text, '"0.0112, 0.0127, 0.0215"', '"0.01340268, 0.0147, 0.0215"')
    point = at(flop_swap(run_swap(build_swap(tmp_path, text))), 0.2, 0.01)
    assert 0.05 < point["swap_ratio"] < 0.05001 and not point["clears"]


def test_swap_between_grid_points_against_a_hand_calculation(tmp_path):
    point = at(flop_swap(run_swap(build_swap(tmp_path))), 0.2, 0.01)
    # drive 2 between 0.02 and 0.5 ns and between 0.001 and 0.02 pF in both tables: 0.010539 / 0.250941 = 4.20 %
    s, t = (0.2 - 0.02) / (0.5 - 0.02), (0.01 - 0.001) / (0.02 - 0.001)
    sigma = (1 - s) * (0.0091 + (0.0104 - 0.0091) * t) + s * (0.0112 + (0.0127 - 0.0112) * t)
    mean = (1 - s) * (0.221 + (0.247 - 0.221) * t) + s * (0.268 + (0.294 - 0.268) * t)
    assert point["sigma"] == pytest.approx(sigma, rel=1e-12)
    assert point["mean"] == pytest.approx(mean, rel=1e-12)
    assert point["swap_ratio"] == pytest.approx(sigma / mean, rel=1e-12)


def test_swap_in_the_last_interval_against_a_hand_calculation(tmp_path):
    point = at(flop_swap(run_swap(build_swap(tmp_path))), 1.0, 0.1)
    # drive 2 between 0.5 and 1.2 ns, its ocv table between 0.02 and 0.12 pF and its nominal table between 0.07 and
    # 0.12 pF: 0.02294 / 0.447514 = 5.13 %
    s = (1 - 0.5) / (1.2 - 0.5)
    t_sigma, t_mean = (0.1 - 0.02) / (0.12 - 0.02), (0.1 - 0.07) / (0.12 - 0.07)
    sigma = (1 - s) * (0.0127 + (0.0215 - 0.0127) * t_sigma) + s * (0.0163 + (0.0262 - 0.0163) * t_sigma)
    mean = (1 - s) * (0.352 + (0.41 - 0.352) * t_mean) + s * (0.437 + (0.495 - 0.437) * t_mean)
    assert point["sigma"] == pytest.approx(sigma, rel=1e-12)
    assert point["mean"] == pytest.approx(mean, rel=1e-12)
    assert point["swap_ratio"] == pytest.approx(sigma / mean, rel=1e-12)


@pytest.mark.parametrize("larger", ["second point", "first point"])
def test_swap_largest_point_in_either_order(tmp_path, larger):
    text = swap_base()
    if larger == "first point":
        # 0.0164 and 0.0176 at 0.02 ns lift 0.2 ns, 0.01 pF to 6.01 %, above the 5.13 % at 1 ns, 0.1 pF
        text = changed(text, '"0.0091, 0.0104, 0.0168"', '"0.0164, 0.0176, 0.0168"')
    swap = flop_swap(run_swap(build_swap(tmp_path, text)))
    ratios = [point["swap_ratio"] for point in swap["points"]]
    assert ratios[0] != ratios[1]
    expected = (0.2, 0.01) if larger == "first point" else (1.0, 0.1)
    assert (swap["largest"]["slew"], swap["largest"]["load"]) == expected
    assert swap["largest"]["swap_ratio"] == max(ratios)


def test_swap_to_a_cell_missing_from_the_library(tmp_path):
    text = swap_base()
    folder = build_swap(tmp_path, text.replace(cell_group(text, DRIVE_2), ""))
    (folder / LOW / f"{DRIVE_2}.sigma.json").unlink()
    result = run_swap(folder)
    assert result["outcome"] == "failed"
    assert len(result["absent"]) == 1 and f"the drive-2 cell {DRIVE_2} is not in" in result["absent"][0]
    assert flop_swap(result)["kind"] == "not judged"
    assert f"| {DRIVE_2} not judged, see Absent |" in audit.markdown(result)


@pytest.mark.parametrize("kind", ["missing summary", "missing ocv table", "garbled summary"])
def test_swap_without_a_readable_drive_2_fails(tmp_path, kind):
    text = swap_base()
    if kind == "missing ocv table":
        text = text.replace(ocv_group(text, DRIVE_2), "")
    folder = build_swap(tmp_path, text)
    path = folder / LOW / f"{DRIVE_2}.sigma.json"
    if kind == "missing summary":
        path.unlink()
    if kind == "garbled summary":
        path.write_text(path.read_text()[:-40])
    result = run_swap(folder)
    swap = flop_swap(result)
    assert result["outcome"] == "failed" and swap["kind"] == "not judged"
    assert swap["error"] in result["absent"] and DRIVE_2 in swap["error"]


def test_swap_outside_the_drive_2_table_fails(tmp_path):
    # drive 2 up to 0.9 ns leaves the finding at 1 ns beyond its tables
    text = swap_base().replace('"0.02, 0.5, 1.2"', '"0.02, 0.5, 0.9"')
    data = swap_summary(DRIVE_2)
    data["arcs"][0]["index_1"] = [0.02, 0.5, 0.9]
    result = run_swap(build_swap(tmp_path, text, {f"{DRIVE_2}.sigma.json": data}))
    swap = flop_swap(result)
    assert result["outcome"] == "failed" and swap["kind"] == "not judged"
    assert swap["error"] in result["absent"] and "1 ns lies outside the table's 0.02 to 0.9 ns" in swap["error"]


def test_finding_of_a_cell_without_a_drive_2(tmp_path):
    result = run_swap(build_swap(tmp_path))
    assert row(result, LATCH, "GATE->Q", "cell_rise")["finding"]
    assert columns(audit.markdown(result), LATCH)[11] == "no drive-strength variant in the kit clears it"


def test_swap_to_a_table_left_out(tmp_path):
    text = swap_base()
    data = swap_summary(DRIVE_2)
    data["arcs"][0]["tables"]["cell_rise"].update({"written": False, "reason": LEFT_OUT, "sigma": [
        [0.0093, 0.0106, 0.0171], [0.0114, 0.0129, 0.0219], [0.0146, 0.0166, 0.0267]]})
    result = run_swap(build_swap(tmp_path, text.replace(ocv_group(text, DRIVE_2), ""), {f"{DRIVE_2}.sigma.json": data}))
    swap = flop_swap(result)
    assert swap["kind"] == "not determined" and swap["reason"] == LEFT_OUT
    assert result["absent"] == [] and result["outcome"] == "not clean" and result["swaps_undetermined"] == 1


def test_swap_names_the_transistors_of_both_cells(tmp_path):
    report = audit.markdown(run_swap(build_swap(tmp_path)))
    line = next(line for line in report.splitlines()
                if line.startswith(f"| {DRIVE_1} | CLK->Q | cell_rise | 0.2 | 0.01 | "))
    assert ("| X5 46 % (nmos, gate CLK, drain clkneg), X15 21 % (pmos, gate net1, drain Q), X8 12 % (nmos, gate "
            "clkneg, drain VSS) | X9 51 % (nmos, gate CLK, drain clkneg), X2 17 % (nmos, gate clkneg, drain VSS) "
            "|") in line


def test_transistor_missing_from_the_list_fails(tmp_path):
    folder = build_swap(tmp_path)
    data = json.loads((folder / "transistors.json").read_text())
    del data["cells"][DRIVE_2]["X21"]
    (folder / "transistors.json").write_text(json.dumps(data))
    result = run_swap(folder)
    assert result["outcome"] == "failed"
    assert len(result["absent"]) == 1 and f"transistor X21 of {DRIVE_2}" in result["absent"][0]


def test_transistor_missing_at_two_points_is_absent_once(tmp_path):
    folder = build_swap(tmp_path)
    data = json.loads((folder / "transistors.json").read_text())
    del data["cells"][DRIVE_2]["X9"]
    (folder / "transistors.json").write_text(json.dumps(data))
    result = run_swap(folder)
    named = [[name for name, _, _ in point["swap_top_named"]] for point in flop_swap(result)["points"]]
    assert named == [["X9", "X2"], ["X19", "X21", "X9"]]
    assert result["outcome"] == "failed" and len(result["absent"]) == 1 and "transistor X9 of" in result["absent"][0]


def test_swap_to_a_drive_2_that_was_not_audited(tmp_path):
    data = swap_summary(DRIVE_2)
    data["vdd"] = 1.2
    result = run_swap(build_swap(tmp_path, summaries={f"{DRIVE_2}.sigma.json": data}))
    swap = flop_swap(result)
    assert result["outcome"] == "failed" and swap["kind"] == "not judged"
    assert f"the drive-2 cell {DRIVE_2} was not audited" in swap["error"] and "vdd is 1.2" in swap["error"]


@pytest.mark.parametrize("kind, words", [("missing", "no transistor list"), ("not JSON", "not JSON")])
def test_unreadable_transistor_list_fails(tmp_path, kind, words):
    folder = build_swap(tmp_path)
    path = folder / "transistors.json"
    if kind == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text()[:-40])
    result = run_swap(folder)
    assert result["outcome"] == "failed"
    assert len(result["absent"]) == 1 and str(path) in result["absent"][0] and words in result["absent"][0]


@pytest.mark.parametrize("change, words", [({"swaps": None}, "swaps must be a table"),
                                           ({"swaps": {DRIVE_2: DRIVE_1}}, f"{DRIVE_2} is not one of the cells"),
                                           ({"swaps": {DRIVE_1: DRIVE_1}}, "must name another cell"),
                                           ({"transistors": None}, "transistors must be a path")])
def test_audit_swaps_and_transistors_are_checked(change, words):
    config = configuration.load(ROOT / "vemta.toml")
    for key, value in change.items():
        if value is None:
            del config["audit"][key]
        else:
            config["audit"][key] = value
    with pytest.raises(configuration.ConfigError, match=words):
        audit.settings(config)


def test_project_swaps():
    chosen = audit.settings(configuration.load(ROOT / "vemta.toml"))
    assert chosen["swaps"] == {"sg13g2_dfrbp_1": "sg13g2_dfrbp_2", "sg13g2_dfrbpq_1": "sg13g2_dfrbpq_2"}


def test_swaps_are_the_kit_higher_drives(kit):
    config = configuration.load(ROOT / "vemta.toml")
    chosen = audit.settings(config)
    netlist, _ = characterize.kit_paths(kit, configuration.characterize_settings(config))
    names = [re.fullmatch(r"(.+)_(\d+)", name) for name in kit_subcircuits(netlist)]
    for cell in chosen["cells"]:
        stem, drive = re.fullmatch(r"(.+)_(\d+)", cell).groups()
        higher = {found[0] for found in names if found and found[1] == stem and int(found[2]) > int(drive)}
        assert higher == ({chosen["swaps"][cell]} if cell in chosen["swaps"] else set()), cell


# the command

def configuration_file(tmp_path, libraries, corners=(CORNER,), cells=CELLS):
    path = tmp_path / "vemta.toml"
    path.write_text(f'[kit]\nname = "nokit"\n[devices]\n[profile.ci]\nsamples = 2\nseed = 1\n'
                    f'[audit]\ncorners = {json.dumps(list(corners))}\ncells = {json.dumps(list(cells))}\n'
                    f'limit = 0.05\nswaps = {{}}\ntransistors = "{SWAP_CASES / "transistors.json"}"\n'
                    f'libraries = "{libraries}"\nreport = "{tmp_path / "reports" / "audit.md"}"\n')
    return path


def test_command_clean(tmp_path, capsys):
    folder = build(tmp_path)
    assert cli.main(["--config", str(configuration_file(tmp_path, folder)), "audit"]) == 0
    output = capsys.readouterr().out
    assert output.strip().endswith("audit: 1 corner judged, 2 cells, 3 findings above 5 %, the drive-2 swap clears "
                                   "0 of 0 points judged, audit clean")
    figures = json.loads((tmp_path / "reports" / "audit.json").read_text())
    assert figures["outcome"] == "clean" and figures["findings"] == 3 and figures["tables"] == 5
    report = (tmp_path / "reports" / "audit.md").read_text()
    assert report.startswith(f"# LVF spread audit\n\nGenerated by `vemta audit` (vemta/audit.py) from {folder / (CORNER + '.lib')}.\n")
    assert "| sg13g2_dfrbp_1 | CLK->Q | cell_fall | 5.50 % | 1 | 0.1 | 4 of 9 | 0.2 to 1 ns | 0.01 to 0.1 pF |" in report


def test_command_not_clean(tmp_path, capsys):
    text = base()
    folder = build(tmp_path, text.replace(block(text, "Q_N", "cell_fall"), ""), {FLOP: left_out_summary()})
    assert cli.main(["--config", str(configuration_file(tmp_path, folder)), "audit"]) == 1
    assert capsys.readouterr().out.strip().endswith("audit not clean: 1 table left out")


def test_command_failed_with_the_project_configuration(tmp_path, capsys):
    # the project's five corners and six cells against the one-corner case: absent corners and cells fail it
    folder = build(tmp_path)
    report = tmp_path / "out" / "audit.md"
    status = cli.main(["--config", str(ROOT / "vemta.toml"), "audit", "--libraries", str(folder), "--report", str(report)])
    assert status == 1
    assert "audit FAILED: slow_1p08V_125C: required cell sg13g2_dfrbp_2" in capsys.readouterr().out
    figures = json.loads(report.with_suffix(".json").read_text())
    assert figures["outcome"] == "failed"
    assert any(item.startswith("low_1p08V_m40C: no library") for item in figures["absent"])
    assert report.read_text().splitlines()[4] == "## Absent"


# the committed libraries

def test_committed_libraries_give_the_committed_report(monkeypatch):
    chosen = audit.settings(configuration.load(ROOT / "vemta.toml"))
    result = audit.audit(ROOT / chosen["libraries"], chosen["corners"], chosen["cells"], chosen["limit"],
                         chosen["swaps"], ROOT / chosen["transistors"])

    # the corners not built yet are the only absence, and their row stands on the pending list
    missing = [corner for corner in chosen["corners"] if not (ROOT / chosen["libraries"] / f"{corner}.lib").is_file()]
    assert result["absent"] == [f"{corner}: no library {ROOT / chosen['libraries'] / (corner + '.lib')}"
                                for corner in missing]
    rows = [line for line in (ROOT / "signoff" / "pending").read_text().splitlines()
            if line.startswith("vemta:audit:absent ")]
    assert len(rows) == (1 if missing else 0) and all(corner in rows[0] for corner in missing)

    # make audit writes the report from the committed libraries with the relative folder of vemta.toml
    monkeypatch.chdir(ROOT)
    relative = audit.audit(chosen["libraries"], chosen["corners"], chosen["cells"], chosen["limit"], chosen["swaps"],
                           chosen["transistors"])
    assert (ROOT / chosen["report"]).read_text() == audit.markdown(relative)


def test_one_committed_swap_against_a_hand_calculation():
    chosen = audit.settings(configuration.load(ROOT / "vemta.toml"))
    result = audit.audit(ROOT / chosen["libraries"], ["slow_1p08V_125C"], chosen["cells"], chosen["limit"],
                         chosen["swaps"], ROOT / chosen["transistors"])
    swap = row(result, "sg13g2_dfrbp_1", "CLK->Q", "cell_rise")["swap"]
    point = next(point for point in swap["points"] if point["load"] == pytest.approx(0.0122))
    # sg13g2_dfrbp_2 CLK->Q at 2.5074 ns in lib/slow_1p08V_125C.lib: ocv_sigma_cell_rise 0.0414639 and 0.0414782 at
    # 0.001 and 0.0234 pF, and cell_rise 0.830609 at 0.0122 pF, an index of its nominal table
    text = (ROOT / "lib" / "slow_1p08V_125C.lib").read_text()
    assert '"0.0414639, 0.0414782, 0.0414736, 0.0430043"' in text
    assert '"0.811736, 0.822409, 0.830609, 0.850144, 0.880868, 0.93459, 1.02652, 1.181, 1.43916"' in text
    sigma = 0.0414639 + (0.0414782 - 0.0414639) * (0.0122 - 0.001) / (0.0234 - 0.001)
    assert (point["slew"], swap["cell"]) == (pytest.approx(2.5074), "sg13g2_dfrbp_2")
    assert point["sigma"] == pytest.approx(sigma, rel=1e-9) and point["mean"] == pytest.approx(0.830609, rel=1e-9)
    # 0.04147105 / 0.830609 = 4.99 %, which clears the 5.27 % of sg13g2_dfrbp_1 there
    assert point["swap_ratio"] == pytest.approx(0.04147105 / 0.830609, rel=1e-9) and point["clears"]
