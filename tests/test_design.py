import json
import math
import os
import re
import subprocess
from pathlib import Path

import pytest

from vemta import liberty

ROOT = Path(__file__).parent.parent
CASES = Path(__file__).parent / "cases" / "design"
LIBRARIES = {"committed": ROOT / "lib" / "slow_1p08V_125C.lib", "committed_cold": ROOT / "lib" / "low_1p08V_m40C.lib",
             "committed_hot": ROOT / "lib" / "low_1p08V_125C.lib",
             "made_up": CASES / "made_up.lib"}
PARTS = ("shift_register", "scan_chain", "latch_stage", "gated_counter")
FLOP = r"sg13g2_dfrbpq?_\d+"
NEEDED = {"reset flop": FLOP, "scan flop": "sg13g2_sdfbbp_1", "latch": "sg13g2_dlhq_1",
          "clock gate": "sg13g2_slgcp_1", "inverter": "sg13g2_inv_1"}

# (launching pin, cell), (capturing pin, cell) and any pin between them, of a path each part must hold
PATHS = {
    "shift_register": [(("CLK", FLOP), ("D", FLOP), None)],
    "scan_chain": [(("CLK", "sg13g2_sdfbbp_1"), ("SCD", "sg13g2_sdfbbp_1"), None)],
    "latch_stage": [(("CLK", FLOP), ("D", "sg13g2_dlhq_1"), None),
                    (("GATE|D", "sg13g2_dlhq_1"), ("D", FLOP), ("Q", "sg13g2_dlhq_1"))],
    "gated_counter": [(("CLK", FLOP), ("D", FLOP), None)],
}
WARNING = re.compile(r"(?im)^\s*\[?(warning|error)")
# the capturing pins of the paths and the cells that the design maps them to
CAPTURING = {("sg13g2_dfrbp_1", "D"), ("sg13g2_dfrbp_2", "D"), ("sg13g2_dfrbpq_1", "D"), ("sg13g2_dfrbpq_2", "D"),
             ("sg13g2_sdfbbp_1", "SCD"), ("sg13g2_dlhq_1", "D")}


def run(command, folder, **variables):
    result = subprocess.run(command, cwd=folder, capture_output=True, text=True, timeout=120,
                            env={**os.environ, **{key: str(value) for key, value in variables.items()}})
    assert result.returncode == 0, f"{command[0]} failed:\n{result.stdout}\n{result.stderr}"
    return result.stdout + result.stderr


def require_cells(library):
    names = set(re.findall(r"^\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", library.read_text(), re.M))
    missing = [f"{kind} {pattern if kind != 'reset flop' else 'sg13g2_dfrbp_* or sg13g2_dfrbpq_*'}"
               for kind, pattern in NEEDED.items() if not any(re.fullmatch(pattern, name) for name in names)]
    if missing:
        pytest.fail(f"{library} holds no {', no '.join(missing)}, which the design needs", pytrace=False)


def read_library(library, folder):
    script = folder / f"read_{library.stem}.tcl"
    script.write_text(f"set sta_pocv_mode normal\nread_liberty {library}\nputs \"read {library.name}\"\n")
    text = run(["sta", "-no_init", "-no_splash", "-exit", str(script)], folder)
    assert not WARNING.search(text), text
    assert f"read {library.name}" in text
    return text


def map_design(library, folder):
    require_cells(library)
    netlist, stat = folder / f"{library.stem}.v", folder / f"{library.stem}.json"
    if not netlist.exists():
        run(["yosys", "-q", "-c", str(CASES / "map.tcl")], folder, VEMTA_LIBERTY=library,
            VEMTA_DESIGN=CASES / "cell_kinds.v", VEMTA_TOP="cell_kinds", VEMTA_NETLIST=netlist, VEMTA_STAT=stat)
    counts = {name.lstrip("\\"): module["num_cells_by_type"]
              for name, module in json.loads(stat.read_text())["modules"].items()}
    return netlist, counts


def time_design(library, folder):
    netlist, _ = map_design(library, folder)
    return run(["sta", "-no_init", "-no_splash", "-exit", str(CASES / "time.tcl")], folder, VEMTA_LIBERTY=library,
               VEMTA_NETLIST=netlist, VEMTA_TOP="cell_kinds", VEMTA_CLOCK="clock", VEMTA_CLOCK_SLEW=0.1,
               VEMTA_LOAD=0.01, VEMTA_PARTS=" ".join(PARTS))


def instances(netlist, module):
    body = re.search(rf"^module {module}\(.*?^endmodule", netlist.read_text(), re.M | re.S)
    assert body, f"{netlist} has no module {module}"
    return [(cell, name, dict(re.findall(r"\.(\w+)\(([^()]*)\)", pins)))
            for cell, name, pins in re.findall(r"^  (\w+) (\S+) \((.*?)\);", body.group(0), re.M | re.S)]


def kinds(counts):
    merged = {}
    for cell, count in counts.items():
        kind = "reset flop" if re.fullmatch(FLOP, cell) else cell
        merged[kind] = merged.get(kind, 0) + count
    return merged


def parse_path(text):
    start = re.match(r"\s*(\S+)\s+\(([^)]*)\)", text)
    end = re.search(r"^Endpoint: (\S+)\s+\(([^)]*)\)", text, re.M)
    slack = re.search(r"^\s+(-?[\d.]+)\s+slack \((?:MET|VIOLATED)\)$", text, re.M)
    assert start and end and slack and "data arrival time" in text, text
    data = text.split("data arrival time", 1)[0]
    pins = re.findall(r"^\s+-?[\d.]+\s+-?[\d.]+ [\^v] (\S+) \((\w+)\)$", data, re.M)
    assert pins, text
    return {"start": start.group(1), "start_kind": start.group(2), "end": end.group(1), "end_kind": end.group(2),
            "pins": pins, "slack": float(slack.group(1))}


def parse_parts(text):
    mode = re.search(r"^pocv mode normal quantile ([\d.]+)$", text, re.M)
    assert mode and float(mode.group(1)) == 3, text
    parts = {}
    for block in re.split(r"^part ", text, flags=re.M)[1:]:
        name, _, body = block.partition("\n")
        assert name not in parts, name
        parts[name] = [parse_path(chunk) for chunk in body.split("Startpoint:")[1:]]
    return parts


def matches(row, pin, cell):
    return re.fullmatch(pin, row[0].rsplit("/", 1)[-1]) and re.fullmatch(cell, row[1])


def setup_pins(library):
    """(cell, pin) of every setup check that the library holds, and its cells."""
    found, cells = set(), set()
    for cell in liberty.parse(library.read_text(), str(library), whole=True).groups("cell"):
        cells.add(cell.names[0])
        for pin in cell.groups("pin"):
            if any((timing.simple("timing_type") or "").startswith("setup_") for timing in pin.groups("timing")):
                found.add((cell.names[0], pin.names[0]))
    return found, cells


def left_out_setups(library):
    """(cell, pin) of every setup table that the proof left out of a committed library, from its figures."""
    found = set()
    for path in (library.parent / library.stem).glob("*.proof.json"):
        figures = json.loads(path.read_text())
        for entry in figures["left_out"]:
            address = entry["address"]
            if address.get("timing_type", "").startswith("setup_"):
                found.add((figures["cell"], address["pin"]))
    return found


def check_parts(text, unchecked=(), used=None):
    """Every part's paths must be timed, except a path whose capturing pin has no setup check in the cells of
    its pattern that the part holds (used, by part; unchecked lists those the library lacks), which must have
    none."""
    parts = parse_parts(text)
    assert set(parts) == set(PARTS), text
    for part, wanted in PATHS.items():
        for launch, capture, through in wanted:
            found = [path for path in parts[part]
                     if matches(path["pins"][0], *launch) and matches(path["pins"][-1], *capture)
                     and (through is None or any(matches(row, *through) for row in path["pins"][1:-1]))
                     and all(row[0].startswith(f"{part}/") for row in path["pins"])]
            named = {(cell, pin) for cell, pin in CAPTURING if re.fullmatch(capture[1], cell) and pin == capture[0]
                     and (used is None or cell in used[part])}
            lacking = named & set(unchecked)
            # which of the cells the mapping picks is its own choice, so only all or none may lack the check
            assert not lacking or lacking == named, f"{part}: only {sorted(lacking)} of {sorted(named)} lack a setup"
            if lacking:
                assert not found, f"{part}: a timed path to {capture}, whose setup the library lacks:\n{text}"
                continue
            assert found, f"{part}: no timed path from {launch} to {capture}:\n{text}"
            for path in found:
                assert math.isfinite(path["slack"]), path
                assert "clocked by clock" in path["start_kind"] and "clocked by clock" in path["end_kind"], path


@pytest.fixture(scope="module")
def folder(tmp_path_factory):
    return tmp_path_factory.mktemp("design")


@pytest.mark.parametrize("source", LIBRARIES)
def test_library_is_read_without_warning(folder, source):
    read_library(LIBRARIES[source], folder)


@pytest.mark.parametrize("source", LIBRARIES)
def test_library_holds_every_cell_kind(source):
    require_cells(LIBRARIES[source])


@pytest.mark.parametrize("source", LIBRARIES)
def test_parts_map_to_their_cells(folder, source):
    netlist, counts = map_design(LIBRARIES[source], folder)
    assert counts["cell_kinds"] == {part: 1 for part in PARTS}

    assert kinds(counts["shift_register"]) == {"reset flop": 4}
    assert kinds(counts["scan_chain"]) == {"sg13g2_sdfbbp_1": 3}
    assert kinds(counts["latch_stage"]) == {"sg13g2_dlhq_1": 1, "sg13g2_inv_1": 1, "reset flop": 2}
    assert kinds(counts["gated_counter"]) == {"sg13g2_slgcp_1": 1, "sg13g2_inv_1": 1, "reset flop": 4}

    # the counter's flops take the gated clock and its inverted last bit, and the latch's gate the inverted clock
    counter = instances(netlist, "gated_counter")
    (gate,) = [pins for cell, _, pins in counter if cell == "sg13g2_slgcp_1"]
    assert (gate["CLK"], gate["GATE"], gate["SCE"]) == ("clock", "enable", "1'h0")
    flops = [pins for cell, _, pins in counter if re.fullmatch(FLOP, cell)]
    assert [pins["CLK"] for pins in flops] == [gate["GCLK"]] * 4
    (inverter,) = [pins for cell, _, pins in counter if cell == "sg13g2_inv_1"]
    assert inverter["A"] == "count[3]" and [pins["D"] for pins in flops].count(inverter["Y"]) == 1
    stage = instances(netlist, "latch_stage")
    (inverter,) = [pins for cell, _, pins in stage if cell == "sg13g2_inv_1"]
    (latch,) = [pins for cell, _, pins in stage if cell == "sg13g2_dlhq_1"]
    assert inverter["A"] == "clock" and latch["GATE"] == inverter["Y"]


@pytest.mark.parametrize("source", LIBRARIES)
def test_every_part_has_a_timed_path(folder, source):
    library = LIBRARIES[source]
    text = time_design(library, folder)
    assert not WARNING.search(text), text
    # a setup that the proof left out of a committed library takes its paths with it, and nothing else may
    held, cells = setup_pins(library)
    unchecked = {(cell, pin) for cell, pin in CAPTURING if cell in cells and (cell, pin) not in held}
    assert unchecked == (left_out_setups(library) & CAPTURING) - held, (unchecked, left_out_setups(library))
    netlist, _ = map_design(library, folder)
    check_parts(text, unchecked, {part: {cell for cell, _, _ in instances(netlist, part)} for part in PARTS})


def test_made_up_clock_to_q_is_timed_with_its_sigma(folder):
    # the made-up tables of sg13g2_dfrbpq_1, CLK to Q, as (mean, sigma) by output edge
    tables = {"^": (0.41, 0.021), "v": (0.39, 0.018)}
    text = time_design(LIBRARIES["made_up"], folder)
    block = text.split("part shift_register\n", 1)[1].split("\npart ", 1)[0]
    rows = re.findall(r"^\s+([\d.]+)\s+sigma\n\s+([\d.]+)\s+[\d.]+ ([\^v]) shift_register/\S+/Q \(sg13g2_dfrbpq_1\)$",
                      block, re.M)
    assert len(rows) == 3, block
    for sigma, delay, edge in rows:
        mean, deviation = tables[edge]
        assert float(sigma) == pytest.approx(deviation, abs=1e-6)
        assert float(delay) == pytest.approx(mean + 3 * deviation, abs=1e-6)


# libraries that lack a cell, an arc or a library file, garble a table or mark the clock gate dont_use

def cut(text, start, end):
    first = text.index(start)
    return text[:first] + text[text.index(end, first):]


def test_missing_cell_is_named(tmp_path):
    library = tmp_path / "no_latch.lib"
    library.write_text(cut(LIBRARIES["made_up"].read_text(), "  cell (sg13g2_dlhq_1) {", "  cell (sg13g2_slgcp_1) {"))
    with pytest.raises(pytest.fail.Exception, match=r"holds no latch sg13g2_dlhq_1, which") as failure:
        require_cells(library)
    assert "sg13g2_sdfbbp_1" not in str(failure.value) and "reset flop" not in str(failure.value)


def test_missing_reset_flop_is_named(tmp_path):
    library = tmp_path / "no_flop.lib"
    library.write_text(cut(LIBRARIES["made_up"].read_text(), "  cell (sg13g2_dfrbp_1) {", "  cell (sg13g2_sdfbbp_1) {"))
    with pytest.raises(pytest.fail.Exception, match=r"holds no reset flop sg13g2_dfrbp_\* or sg13g2_dfrbpq_\*, which"):
        require_cells(library)


def test_cut_statetable_row_is_reported(tmp_path):
    library = tmp_path / "cut_statetable.lib"
    text = LIBRARIES["made_up"].read_text()
    assert "L H - : - : H" in text
    library.write_text(text.replace("L H - : - : H", "L H - : H"))
    with pytest.raises(AssertionError, match=r"Warning \d+: .* table row must have 3 groups"):
        read_library(library, tmp_path)


def test_scan_chain_without_scan_data_checks_has_no_path(tmp_path):
    text = LIBRARIES["made_up"].read_text()
    cell = text.index("  cell (sg13g2_sdfbbp_1) {")
    pin = text.index("    pin (SCD) {", cell)
    library = tmp_path / "no_scan_data_checks.lib"
    library.write_text(text[:pin] + "    pin (SCD) {\n      direction : input;\n      capacitance : 0.002;\n    }\n"
                       + text[text.index("    pin (SCE) {", pin):])
    output = time_design(library, tmp_path)
    with pytest.raises(AssertionError, match="scan_chain: no timed path"):
        check_parts(output)


def test_clock_gate_without_clock_arc_leaves_the_counter_untimed(tmp_path):
    text = LIBRARIES["made_up"].read_text()
    timing = text.index("      timing () {", text.index("    pin (GCLK) {"))
    end = text.index("    }\n  }\n  cell (sg13g2_inv_1) {", timing)
    library = tmp_path / "no_gated_clock_arc.lib"
    library.write_text(text[:timing] + text[end:])
    output = time_design(library, tmp_path)
    with pytest.raises(AssertionError, match="gated_counter: no timed path"):
        check_parts(output)


def test_clock_gate_marked_dont_use_fails_the_mapping(tmp_path):
    text = LIBRARIES["made_up"].read_text()
    marker = 'clock_gating_integrated_cell : "latch_posedge_precontrol";\n'
    assert text.count(marker) == 1
    library = tmp_path / "dont_use.lib"
    library.write_text(text.replace(marker, marker + "    dont_use : true;\n"))
    with pytest.raises(AssertionError, match=r"yosys failed(.|\n)*selection is empty: t:sg13g2_slgcp_1"):
        map_design(library, tmp_path)


def test_missing_library_fails_the_read(tmp_path):
    with pytest.raises(AssertionError, match="sta failed"):
        read_library(tmp_path / "absent.lib", tmp_path)
