import json
import os
import re
import subprocess
from pathlib import Path

import numpy
import pytest

from vemta import liberty

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "liberty"
TCL = ROOT / "vemta" / "tcl"
CORNER = {"name": "slow_1p08V_125C", "process": "ss", "section": "mos_ss", "vdd": 1.08, "temperature": 125,
          "shipped": "sg13g2_stdcell_slow_1p08V_125C"}
ROLES = {"rising_edge": "Reg Clk to Q", "falling_edge": "Reg Clk to Q", "clear": "Reg Set/Clr", "preset": "Reg Set/Clr",
         "min_pulse_width": "width", "combinational": "combinational"}


def run(command, folder, **variables):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120,
                            env={**os.environ, **{key: str(value) for key, value in variables.items()}})
    assert result.returncode == 0, f"{command[0]} failed:\n{result.stdout}\n{result.stderr}"
    return result.stdout


@pytest.fixture(scope="module")
def library(tmp_path_factory, kit):
    folder = tmp_path_factory.mktemp("sta")
    (folder / "characterize" / CORNER["name"]).mkdir(parents=True)
    (folder / "characterize" / CORNER["name"] / "sg13g2_dfrbp_1.json").write_bytes((CASES / "sg13g2_dfrbp_1.json").read_bytes())
    return liberty.write(CORNER, ["sg13g2_dfrbp_1"], folder / "characterize", kit.root, folder / f"{CORNER['name']}.lib", "tests",
                         valid_temperatures=(-40, 125))


@pytest.fixture(scope="module")
def netlist(library):
    output = library.parent / "shift_register.v"
    run(["yosys", "-q", "-c", str(TCL / "map.tcl")], library.parent, VEMTA_LIBERTY=library,
        VEMTA_DESIGN=CASES / "shift_register.v", VEMTA_TOP="shift_register", VEMTA_NETLIST=output)
    return output


def written_arcs(text):
    arcs, pin, timing, related = set(), None, False, None
    for line in text.splitlines():
        words = line.split()
        if words[:1] == ["pin"]:
            pin = re.search(r"\((\w+)\)", line).group(1)
        elif words[:2] == ["timing", "()"]:
            timing, related = True, None
        elif words[:2] == ["internal_power", "()"]:
            timing = False
        elif timing and words[:1] == ["related_pin"]:
            related = words[2].strip('";')
        elif timing and words[:1] == ["timing_type"]:
            kind = words[2].rstrip(";")
            arcs.add((related, pin, ROLES.get(kind, kind.split("_")[0])))
    return arcs


def listed_arcs(library_path):
    script = library_path.parent / "arcs.tcl"
    script.write_text(f"read_liberty {library_path}\nreport_lib_cell vemta_{CORNER['name']}/sg13g2_dfrbp_1\n")
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], library_path.parent)
    assert not re.search(r"(?im)^\s*\[?(warning|error)", text), text
    arcs, lines = set(), text.split("Timing arcs", 1)[1].splitlines()
    for at, line in enumerate(lines):
        found = re.fullmatch(r" (\w+) -> (\w+)", line)
        if found:
            arcs.add((found.group(1), found.group(2), lines[at + 1].strip()))
    return arcs


def unlisted(library_path):
    return written_arcs(library_path.read_text()) - listed_arcs(library_path)


def test_every_flop_is_dfrbp_1(netlist):
    text = netlist.read_text()
    instances = re.findall(r"^\s*(\S+)\s+\S+\s*\(\s*$", text, re.M)
    assert len(instances) == 4
    assert set(instances) == {"sg13g2_dfrbp_1"}


def test_every_written_arc_is_listed(library):
    assert len(written_arcs(library.read_text())) == 10
    assert unlisted(library) == set()


def test_preset_written_as_clear_is_not_listed(library):
    wrong = library.with_name("clear_for_preset.lib")
    wrong.write_text(library.read_text().replace("timing_type : preset;", "timing_type : clear;"))
    assert unlisted(wrong) == {("RESET_B", "Q_N", "Reg Set/Clr")}


def case_arc():
    return next(arc for arc in json.loads((CASES / "sg13g2_dfrbp_1.json").read_text())["arcs"]
                if (arc["related_pin"], arc["pin"]) == ("CLK", "Q"))


def committed_arc(text):
    # the CLK to Q tables of a written library, on the indices of their templates
    axes = {name: [[float(value) for value in axis.split(",")] for axis in re.findall(r'index_\d \("([^"]*)"\)', body)]
            for name, body in re.findall(r"lu_table_template \((\w+)\) \{(.*?)\}", text, re.S)}
    pin = text[text.index("    pin (Q) {"):text.index("    pin (Q_N) {")]
    group = next(part for part in pin.split("timing () {")[1:]
                 if 'related_pin : "CLK";' in part and "timing_type : rising_edge;" in part)
    arc = {}
    for kind, template, values in re.findall(r"(cell_rise|cell_fall|rise_transition|fall_transition) \((\w+)\) \{"
                                             r"\s*values \((.*?)\);", group, re.S):
        arc["index_1"], arc["index_2"] = axes[template]
        arc[kind] = [[float(value) for value in row.split(",")] for row in re.findall(r'"([^"]*)"', values)]
    return arc


@pytest.fixture(scope="module")
def committed(tmp_path_factory):
    folder = tmp_path_factory.mktemp("committed")
    path = folder / f"{CORNER['name']}.lib"
    path.write_bytes((ROOT / "lib" / "ci" / f"{CORNER['name']}.lib").read_bytes())
    return path


@pytest.mark.parametrize("source", ["case", "committed"])
@pytest.mark.parametrize("slew, load", [(0.2, 0.05), (2.1, 0.25)])
def test_clock_to_q_delay_equals_table(library, committed, source, slew, load):
    library = library if source == "case" else committed
    netlist = library.parent / "shift_register.v"
    run(["yosys", "-q", "-c", str(TCL / "map.tcl")], library.parent, VEMTA_LIBERTY=library,
        VEMTA_DESIGN=CASES / "shift_register.v", VEMTA_TOP="shift_register", VEMTA_NETLIST=netlist)
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(TCL / "time.tcl")], library.parent, VEMTA_LIBERTY=library,
               VEMTA_NETLIST=netlist, VEMTA_TOP="shift_register", VEMTA_CLOCK="clk", VEMTA_CLOCK_SLEW=slew, VEMTA_LOAD=load)
    assert not re.search(r"(?im)^\s*\[?(warning|error)", text), text
    arc = case_arc() if source == "case" else committed_arc(library.read_text())
    paths = text.split("Startpoint:")[1:]
    assert len(paths) == 2
    edges = set()
    for path in paths:
        clock = re.search(r"^\s+([\d.]+)\s+[\d.]+\s+[\d.]+ \^ \S+/CLK \(sg13g2_dfrbp_1\)$", path, re.M)
        output = re.search(r"^\s+([\d.]+)\s+([\d.]+)\s+([\d.]+)\s+[\d.]+ ([\^v]) \S+/Q \(sg13g2_dfrbp_1\)$", path, re.M)
        assert clock and output, path
        at_slew, at_load = float(clock.group(1)), float(output.group(1))
        assert at_slew == pytest.approx(slew) and at_load == pytest.approx(load)
        edge = "rise" if output.group(4) == "^" else "fall"
        edges.add(edge)
        expected = liberty.interpolate(arc["index_1"], arc["index_2"], arc[f"cell_{edge}"], at_slew, at_load)
        assert float(output.group(3)) == pytest.approx(expected, abs=2e-6)
        expected = liberty.interpolate(arc["index_1"], arc["index_2"], arc[f"{edge}_transition"], at_slew, at_load)
        assert float(output.group(2)) == pytest.approx(expected, abs=2e-6)
    assert edges == {"rise", "fall"}


def test_every_arc_of_the_committed_library_is_listed(committed):
    assert len(written_arcs(committed.read_text())) == 10
    assert unlisted(committed) == set()


def test_committed_tables_are_read_as_the_case_writes_them(library):
    # the reader of written tables against the made-up characterisation it was written from
    expected, read = case_arc(), committed_arc(library.read_text())
    for key in ("index_1", "index_2", "cell_rise", "cell_fall", "rise_transition", "fall_transition"):
        assert numpy.allclose(read[key], expected[key], rtol=1e-5), key


def test_library_with_ocv_tables_is_read_with_every_arc(kit, tmp_path):
    (tmp_path / "characterize" / CORNER["name"]).mkdir(parents=True)
    (tmp_path / "sigma" / CORNER["name"]).mkdir(parents=True)
    for folder, case in (("characterize", "sg13g2_dfrbp_1.json"), ("sigma", "sigma_sg13g2_dfrbp_1.json")):
        (tmp_path / folder / CORNER["name"] / "sg13g2_dfrbp_1.json").write_bytes((CASES / case).read_bytes())
    path = liberty.write(CORNER, ["sg13g2_dfrbp_1"], tmp_path / "characterize", kit.root, tmp_path / f"{CORNER['name']}.lib",
                         "tests", valid_temperatures=(-40, 125), sigma=tmp_path / "sigma")
    assert path.read_text().count("sigma_type : early_and_late;") == 8
    assert len(written_arcs(path.read_text())) == 10
    assert unlisted(path) == set()


# statistical timing

def sigma_arc():
    record = json.loads((CASES / "sigma_sg13g2_dfrbp_1.json").read_text())
    return next(arc for arc in record["arcs"] if (arc["related_pin"], arc["pin"]) == ("CLK", "Q"))


@pytest.fixture(scope="module")
def lvf_library(library, kit):
    sigma = library.parent / "sigma"
    (sigma / CORNER["name"]).mkdir(parents=True)
    (sigma / CORNER["name"] / "sg13g2_dfrbp_1.json").write_bytes((CASES / "sigma_sg13g2_dfrbp_1.json").read_bytes())
    return liberty.write(CORNER, ["sg13g2_dfrbp_1"], library.parent / "characterize", kit.root, library.with_name("lvf.lib"),
                         "tests", valid_temperatures=(-40, 125), sigma=sigma)


def pocv(library, netlist, slew, load):
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(TCL / "pocv.tcl")], library.parent, VEMTA_LIBERTY=library,
               VEMTA_NETLIST=netlist, VEMTA_TOP="shift_register", VEMTA_CLOCK="clk", VEMTA_CLOCK_SLEW=slew, VEMTA_LOAD=load)
    assert not re.search(r"(?im)^\s*\[?(warning|error)", text), text
    return text


def pocv_arcs(text, slew, load):
    # the launching CLK to Q arc as OpenSTA reports it: the quantile, {table: {analysis: (mean, sigma)}} and the path rows
    quantile = float(re.search(r"^pocv mode normal quantile ([\d.]+)$", text, re.M).group(1))
    paths = {}
    for path in text.split("Startpoint:")[1:]:
        analysis = re.search(r"^Path Type: (max|min)$", path, re.M).group(1)
        clock = re.search(r"^\s+([\d.]+)\s+[\d.]+\s+[\d.]+ \^ \S+/CLK \(sg13g2_dfrbp_1\)$", path, re.M)
        output = re.search(r"^\s+([\d.]+)\s+sigma\n\s+([\d.]+)\s+[\d.]+\s+([\d.]+)\s+[\d.]+ ([\^v]) (\S+) \(sg13g2_dfrbp_1\)$",
                           path, re.M)
        assert clock and output, path
        assert float(clock.group(1)) == pytest.approx(slew) and float(output.group(2)) == pytest.approx(load)
        assert analysis not in paths
        paths[analysis] = {"sigma": float(output.group(1)), "delay": float(output.group(3)),
                           "edge": "rise" if output.group(4) == "^" else "fall", "pin": output.group(5)}
    assert set(paths) == {"max", "min"} and paths["max"]["pin"] == paths["min"]["pin"]
    pin = paths["max"]["pin"]
    launch = re.search(rf"^launch {re.escape(pin)}\n(.*?)(?=^launch |\Z)", text, re.M | re.S)
    assert launch and len(re.findall(r"^launch ", text, re.M)) == 1, text
    block = re.search(r"^CLK -> Q Reg Clk to Q\n((?:  .*\n?)+)", launch.group(1), re.M)
    assert block, launch.group(1)
    pair = r"(-?[\d.]+)\[(-?[\d.]+)\]"
    tables = {}
    for line in block.group(1).splitlines():
        found = re.fullmatch(rf"  \^ -> ([\^v]) {pair}:{pair}", line)
        assert found, line
        values = [float(value) for value in found.groups()[1:]]
        tables["cell_rise" if found.group(1) == "^" else "cell_fall"] = {"min": tuple(values[:2]), "max": tuple(values[2:])}
    slews = re.search(rf"^{re.escape(pin)} \^ {pair}:{pair} v {pair}:{pair}$", launch.group(1), re.M)
    assert slews, launch.group(1)
    values = [float(value) for value in slews.groups()]
    tables["rise_transition"] = {"min": tuple(values[0:2]), "max": tuple(values[2:4])}
    tables["fall_transition"] = {"min": tuple(values[4:6]), "max": tuple(values[6:8])}
    assert len(tables) == 4
    return quantile, tables, paths


def check_pocv(text, slew, load, nominal, sigma):
    quantile, tables, paths = pocv_arcs(text, slew, load)
    assert quantile == 3
    for kind, analyses in tables.items():
        expected_mean = liberty.interpolate(nominal["index_1"], nominal["index_2"], nominal[kind], slew, load)
        table = None if sigma is None else sigma.get(f"ocv_sigma_{kind}")
        expected_sigma = 0.0 if table is None else liberty.interpolate(sigma["index_1"], sigma["index_2"], table, slew, load)
        for analysis, (mean, deviation) in analyses.items():
            assert mean == pytest.approx(expected_mean, abs=2e-6), f"{kind} {analysis} mean"
            assert deviation == pytest.approx(expected_sigma, abs=2e-6), f"{kind} {analysis} sigma"
    for analysis, path in paths.items():
        mean, deviation = tables[f"cell_{path['edge']}"][analysis]
        assert path["sigma"] == pytest.approx(deviation, abs=2e-6)
        sign = 1 if analysis == "max" else -1
        assert path["delay"] == pytest.approx(mean + sign * quantile * deviation, abs=4e-6)


# both points lie between the ocv indices in each axis, the second in the last interval
@pytest.mark.parametrize("slew, load", [(0.3, 0.03), (1.5, 0.2)])
def test_clock_to_q_sigma_equals_table(lvf_library, netlist, slew, load):
    check_pocv(pocv(lvf_library, netlist, slew, load), slew, load, case_arc(), sigma_arc())


def committed_sigma(path):
    # the ocv tables of the committed CLK to Q arc, read with the project's parser
    cell = next(group for group in liberty.read_library(path).groups("cell") if group.names == ["sg13g2_dfrbp_1"])
    pin = next(group for group in cell.groups("pin") if group.names == ["Q"])
    timing = next(group for group in pin.groups("timing")
                  if group.simple("related_pin") == '"CLK"' and group.simple("timing_type") == "rising_edge")
    sigma = {}
    for item in timing.items:
        if item[0] == "group" and item[1].kind.startswith("ocv_sigma_"):
            group = item[1]
            assert group.simple("sigma_type") == "early_and_late"
            sigma["index_1"], sigma["index_2"] = (liberty.numbers(" ".join(group.complex(name)), name)
                                                  for name in ("index_1", "index_2"))
            sigma[group.kind] = [liberty.numbers(row, "values") for row in group.complex("values")]
    return sigma


@pytest.mark.parametrize("slew, load", [(0.3, 0.03), (1.5, 0.2)])
def test_committed_clock_to_q_sigma_equals_its_tables(committed, slew, load):
    netlist = committed.parent / "shift_register.v"
    run(["yosys", "-q", "-c", str(TCL / "map.tcl")], committed.parent, VEMTA_LIBERTY=committed,
        VEMTA_DESIGN=CASES / "shift_register.v", VEMTA_TOP="shift_register", VEMTA_NETLIST=netlist)
    sigma = committed_sigma(committed)
    assert sorted(key for key in sigma if key.startswith("ocv")) == [
        "ocv_sigma_cell_fall", "ocv_sigma_cell_rise", "ocv_sigma_fall_transition", "ocv_sigma_rise_transition"]
    check_pocv(pocv(committed, netlist, slew, load), slew, load, committed_arc(committed.read_text()), sigma)


def test_library_without_lvf_times_zero_sigma(library, netlist):
    text = pocv(library, netlist, 0.3, 0.03)
    check_pocv(text, 0.3, 0.03, case_arc(), None)
    with pytest.raises(AssertionError, match="cell_rise min sigma"):
        check_pocv(text, 0.3, 0.03, case_arc(), sigma_arc())


def test_late_only_sigma_fails_the_check(lvf_library, netlist):
    late = lvf_library.with_name("late.lib")
    text = lvf_library.read_text()
    assert "sigma_type : early_and_late;" in text
    late.write_text(text.replace("sigma_type : early_and_late;", "sigma_type : late;"))
    with pytest.raises(AssertionError, match="cell_rise min sigma"):
        check_pocv(pocv(late, netlist, 0.3, 0.03), 0.3, 0.03, case_arc(), sigma_arc())


def test_cut_sigma_row_is_reported(lvf_library, netlist):
    cut = lvf_library.with_name("cut.lib")
    text = lvf_library.read_text()
    table = re.search(r"ocv_sigma_cell_rise \(\w+\) \{.*?values \((.*?)\);", text, re.S)
    row = re.findall(r'"[^"]*"', table.group(1))[-1]
    cut.write_text(text[:table.start(1)] + table.group(1).replace(row, row.rsplit(",", 1)[0] + '"') + text[table.end(1):])
    with pytest.raises(AssertionError, match="Warning"):
        pocv(cut, netlist, 0.3, 0.03)


def test_missing_library_fails_pocv(library, netlist):
    with pytest.raises(AssertionError, match="sta failed"):
        pocv(library.with_name("absent.lib"), netlist, 0.3, 0.03)
