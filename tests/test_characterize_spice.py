import re
import shutil
from pathlib import Path

import pytest

from vemta import characterize, proof, resetflop, spice
from vemta import config as configuration
from vemta.measure import Bisection
from vemta.search import SecantSearch

# gate oxide of sg13_lv_nmos and sg13_lv_pmos (toxo, m) and their overlap lengths with pre_layout=0 (lov, m)
OXIDE = {"sg13_lv_nmos": (2.2404e-9, 2.9423e-8 - 9e-9), "sg13_lv_pmos": (1.9704e-9, 2.5254e-8 - 8.85e-9)}
PERMITTIVITY = 3.9 * 8.854e-12


@pytest.fixture(scope="module")
def flop_stage(kit, tmp_path_factory, slow_cell):
    cell, corner, header = slow_cell("sg13g2_dfrbp_1")
    stage = characterize.Stage(kit, cell, corner, header, tmp_path_factory.mktemp("build"))
    return stage, resetflop.ResetFlop(cell, header)


def hand_capacitance(subcircuit, pin, opposite):
    """Wiring to quiet nets, twice the coupling to the net that swings the other way, and for each gate
    two thirds of its oxide capacitance plus both overlaps."""
    total = 0.0
    for line in subcircuit.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].upper().startswith("C") and pin in words[1:3]:
            other = words[2] if words[1] == pin else words[1]
            total += float(words[3]) * (2 if other == opposite else 1)
        elif words[0].upper().startswith("X") and len(words) > 5 and words[2] == pin:
            model = words[5]
            width = float(re.search(r"\bw=([\d.]+)u", line)[1]) * 1e-6
            length = float(re.search(r"\bl=([\d.]+)u", line)[1]) * 1e-6
            oxide, overlap = OXIDE[model]
            area_capacitance = PERMITTIVITY / oxide
            total += area_capacitance * width * (2 / 3 * length + 2 * overlap)
    return total * 1e12


def test_d_capacitance_against_hand_calculation(flop_stage, kit, tmp_path):
    stage, flop = flop_stage
    slew = stage.header["passive"][1][0][0]
    task = stage.task("hand check", "input", [flop.input("d", slew)])
    raw_path, _ = spice.simulate(task["deck"], tmp_path / "run", kit)
    rise, _, fall, _ = characterize.measure_task(raw_path, task)["values"][0]
    expected = hand_capacitance(stage.cell.subcircuit, "D", "db")
    # a factor of 2 either way falls outside
    assert 0.67 < rise / expected < 1.5, (rise, expected)
    assert 0.67 < fall / expected < 1.5, (fall, expected)


def test_hand_calculation_sums_wiring_and_gates():
    subcircuit = "\n".join([
        "Cw1 A VSS 1e-15", "Cw2 A n1 0.5e-15", "Cw3 B VSS 9e-15",
        "X1 n1 A VDD VDD sg13_lv_pmos w=1u l=0.13u", "X2 n1 B VSS VSS sg13_lv_nmos w=1u l=0.13u"])
    oxide, overlap = OXIDE["sg13_lv_pmos"]
    gate = PERMITTIVITY / oxide * 1e-6 * (2 / 3 * 0.13e-6 + 2 * overlap)
    assert hand_capacitance(subcircuit, "A", "n1") == pytest.approx((1e-15 + 1e-15 + gate) * 1e12)


FLAT = """* vemta flat output
vclk clk 0 pwl(0 0 1n 0 1.1n 1.2)
vq q 0 0
.control
set num_threads=1
set filetype=binary
tran 10p 3n
write out.raw
.endc
.end
"""


def test_missing_crossing_fails_the_point_with_deck_and_log(kit, tmp_path):
    edge = {"input": "clk", "input_rising": True, "output": "q", "output_rising": True, "start": 0.5, "stop": 3.0}
    task = {"key": "flat", "deck": FLAT, "label": "flat output", "cache": str(tmp_path / "cache" / "flat.npz"),
            "kind": "edges", "points": [{"info": {"edges": [edge], "label": "CLK to Q"}}],
            "thresholds": {"input_rise": 50, "input_fall": 50, "output_rise": 50, "output_fall": 50,
                           "slew_lower_rise": 20, "slew_upper_rise": 80, "slew_lower_fall": 20, "slew_upper_fall": 80},
            "derate": 1.0, "vdd": 1.2}

    def process():
        yield [task]

    with pytest.raises(spice.SimulationError, match="no rising crossing") as caught:
        characterize.drive({"flat": process()}, kit, tmp_path / "work", 1)
    assert "failed/flat/deck.sp" in str(caught.value) and (tmp_path / "work" / "failed" / "flat" / "run.log").is_file()
    assert not (tmp_path / "cache" / "flat.npz").exists()


def test_secant_search_of_a_real_setup_point_takes_fewer_transients_than_halving(flop_stage, kit, tmp_path):
    stage, flop = flop_stage
    flop.search_step = characterize.SEARCH_STEP
    (constrained, related), load = stage.header["constraint"][1], stage.header["delay"][1][1][0]
    slew_data, slew_clock = constrained[0], related[0]
    low, high = characterize.search_interval(flop, "rise", slew_data, slew_clock)
    resolution, pushout = 0.002, 0.10

    def row(offset):
        task = stage.task("secant check", "search", [flop.constraint("setup", "rise", slew_data, slew_clock, offset, load)])
        raw_path, _ = spice.simulate(task["deck"], tmp_path / f"run{offset:.6f}", kit)
        return list(characterize.measure_task(raw_path, task)["values"][0])

    far = row(high)
    reference = far[1]
    found = {}
    for search in (SecantSearch(low, high, resolution, pushout), Bisection(low, high, resolution)):
        near = row(low)
        if isinstance(search, SecantSearch):
            search.bracket(characterize.passes(near, reference, pushout, False), True,
                           characterize.pushout_of(near, reference, False), 0.0)
        else:
            search.bracket(characterize.passes(near, reference, pushout, False), True)
        transients = 2
        while not search.done:
            probe = search.probe()
            probed = row(probe)
            transients += 1
            passed = characterize.passes(probed, reference, pushout, False)
            if isinstance(search, SecantSearch):
                search.update(probe, passed, characterize.pushout_of(probed, reference, False))
            else:
                search.update(probe, passed)
        found[type(search).__name__] = (search.result, transients)
    secant, halving = found["SecantSearch"], found["Bisection"]
    assert abs(secant[0] - halving[0]) <= resolution
    assert secant[1] < halving[1]


def test_leakage_keeps_the_stored_one_at_the_hot_low_corner(kit, slow_cell, tmp_path):
    # the operating point of this state, started with every net of the setting transient held, settled in the slave
    # latch's metastable point at 0.54 V and failed its level check
    cell, _, _ = slow_cell("sg13g2_dfrbp_1")
    config = configuration.load("vemta.toml")
    corner = configuration.corners(config)["low_1p08V_125C"]
    settings = configuration.characterize_settings(config)
    header = characterize.read_header(kit.root / settings["liberty"].format(header=corner.header))
    stage = characterize.Stage(kit, cell, corner, header, tmp_path / "build")
    flop = resetflop.ResetFlop(cell, header)
    state = (0, 1, 1, 1)
    assert flop.leakage(state)["info"]["when"] == "!CLK&D&RESET_B&Q&!Q_N"
    finished, _ = characterize.drive({"leakage": characterize.leakage_process(stage, flop, [state])}, kit,
                                     tmp_path / "work", 1)
    # 17.3 nA from the supply at 1.08 V in the run that found this, against 37 uA in the metastable point
    assert 1e3 < finished["leakage"][0][0] < 1e5


def test_clock_power_of_the_committed_slow_library_against_a_quiet_run(kit, slow_cell, tmp_path):
    # the proof case of sg13g2_dfrbpq_1 at slow_1p08V_125C: with Q still rising at the end of the old window and
    # the cell still settling from its reset at the first edge, the table read 12.9 fJ here
    cell, corner, header = slow_cell("sg13g2_dfrbpq_1", "signoff/lib.toml")
    stage = characterize.Stage(kit, cell, corner, header, tmp_path / "build")
    plan = characterize.plan_class(cell)(cell, header)
    table = ("Q", "CLK", "rise_power")
    finished, _ = characterize.drive({"power": proof.power_process(stage, plan, 0.45, 0.15, 0.1, [table], [])}, kit,
                                     tmp_path / "work", 1)
    library = proof.open_library(Path(__file__).parent.parent / "lib" / "slow_1p08V_125C.lib")
    (row,) = proof.judge_power(library, cell.name, plan, finished["power"], 0.45, 0.15, 0.1, {"bound": 0.05},
                               [table])
    # 18.0 fJ in the reckoning of the case: the supply energy from the clock ramp until Q has settled, less the
    # static power before the edge and 0.15 pF * 1.08 V^2
    assert row["reference"] == pytest.approx(0.0180, rel=0.01)
    assert row["passed"], proof.describe(row)
