import copy
import json
from pathlib import Path

import pytest

from vemta import cli, liberty, verify
from vemta.liberty import LibertyError
from vemta.verify import VerifyError

CASES = Path(__file__).parent / "cases" / "verify"
CELL = "sg13g2_dfrbp_1"
SLOW = {"name": "slow_1p08V_125C", "process": "ss", "section": "mos_ss", "vdd": 1.08, "temperature": 125}


def record():
    return json.loads((CASES / "record.json").read_text())


def check(tmp_path, text=None, data=None):
    library = tmp_path / "case.lib"
    library.write_text((CASES / "small.lib").read_text() if text is None else text)
    path = tmp_path / "record.json"
    path.write_text(json.dumps(record() if data is None else data))
    lines = []
    comparisons, failures = verify.check_corner(library, {CELL: path}, SLOW, lines.append)
    return comparisons, failures, lines


def changed(old, new):
    text = (CASES / "small.lib").read_text()
    assert text.count(old) == 1
    return text.replace(old, new)


def found(comparisons, table, point):
    return next(c for c in comparisons if c["table"] == table and c["point"] == list(point))


# interpolation of the written tables

def test_ocv_tables_are_interpolated_off_the_grid(tmp_path):
    comparisons, failures, _ = check(tmp_path)
    assert failures == [] and len(comparisons) == 4 and all(c["passed"] for c in comparisons)
    # own index lines (0.02, 0.2, 1 ns; 0.001, 0.01, 0.1 pF), last interval of both axes:
    # slew 0.4 is a quarter of 0.2..1, load 0.07 two thirds of 0.01..0.1
    # row 0.2: 7.5 + 3.5 * 2/3 = 9.8333, row 1: 12 + 6 * 2/3 = 16, then 9.8333 + 6.1667 / 4 = 11.375 ps
    assert found(comparisons, "ocv_sigma_cell_rise", (0.4, 0.07))["lib_ps"] == pytest.approx(11.375, rel=1e-9)
    # first interval: slew 0.05 is a sixth of 0.02..0.2, load 0.005 four ninths of 0.001..0.01
    # row 0.02: 4 + 1 * 4/9 = 4.4444, row 0.2: 6 + 1.5 * 4/9 = 6.6667, then 4.4444 + 2.2222 / 6 = 4.8148 ps
    assert found(comparisons, "ocv_sigma_cell_rise", (0.05, 0.005))["lib_ps"] == pytest.approx(4.814815, rel=1e-6)
    # the template's indices (0.01, 0.1, 0.5 ns; 0.002, 0.02, 0.2 pF): slew 0.4 is three quarters of 0.1..0.5,
    # load 0.07 is 5/18 of 0.02..0.2; row 0.1: 6.6 + 3.6 * 5/18 = 7.6, row 0.5: 10.8 + 5.7 * 5/18 = 12.3833,
    # then 7.6 + 4.7833 * 0.75 = 11.1875 ps
    assert found(comparisons, "ocv_sigma_cell_fall", (0.4, 0.07))["lib_ps"] == pytest.approx(11.1875, rel=1e-9)


def test_time_unit_scales_the_values(tmp_path):
    text = changed('time_unit : "1ns";', 'time_unit : "1000ps";')
    comparisons, _, _ = check(tmp_path, text)
    assert found(comparisons, "ocv_sigma_cell_rise", (0.4, 0.07))["lib_ps"] == pytest.approx(11.375, rel=1e-9)


def test_error_and_miss_chance_by_hand(tmp_path):
    comparisons, _, lines = check(tmp_path)
    comparison = found(comparisons, "ocv_sigma_cell_rise", (0.4, 0.07))
    # lib 11.375 ps, mc 11.8 ps, N = 200: error 11.375 / 11.8 - 1 = -3.602 %, its standard error
    # 0.96398 / sqrt(398) = 4.832 %, bound 0.15 * 11.8 = 1.77 ps
    assert comparison["error"] == pytest.approx(-0.036017, abs=1e-5)
    assert comparison["error_se"] == pytest.approx(0.048320, abs=1e-5)
    assert comparison["bound_ps"] == pytest.approx(1.77)
    # sample sigma spread 11.375 / sqrt(398) = 0.57018 ps, pass range 9.8913 to 13.3824 ps, so the range ends
    # lie 2.6022 and 3.5206 spreads away: 0.004632 + 0.000215 = 0.004847
    assert comparison["miss_chance"] == pytest.approx(0.004847, rel=2e-3)
    assert ("sigma gate: sg13g2_dfrbp_1 CLK->Q ocv_sigma_cell_rise at 0.4 ns, 0.07 pF: lib 11.375 ps, mc 11.800 ps, "
            "error -3.6% +/- 4.8%, bound 1.770 ps, miss chance 0.48%") in lines


# the bound

@pytest.mark.parametrize("mc, lib, passed", [
    (4.0, 4.9, True), (4.0, 5.001, False), (4.0, 3.1, True), (4.0, 2.999, False),
    (20.0, 22.9, True), (20.0, 23.001, False), (20.0, 17.1, True), (20.0, 16.999, False)])
def test_bound_is_the_larger_of_one_ps_and_fifteen_percent(mc, lib, passed):
    # at 4 ps the 1 ps floor rules (15 % would be 0.6 ps), at 20 ps the 15 % rules (3 ps, the floor 1 ps)
    assert verify.judge(lib, mc, 200)["passed"] is passed
    assert verify.judge(lib, mc, 200)["bound_ps"] == pytest.approx(max(0.15 * mc, 1.0))


def test_small_sigma_miss_chance_takes_the_floor():
    # lib 4 ps: spread 4 / sqrt(398) = 0.20050 ps, and the pass range 3 to 5 ps is the floor's (15 % would give
    # 3.478 to 4.706 ps), so each end lies 4.9875 spreads away: 2 * 3.0585e-7 from a normal table
    assert verify.miss_chance(4.0, 200) == pytest.approx(6.117e-7, rel=1e-3)


@pytest.mark.parametrize("rise, fall, table", [(0.012875, 0.011, "ocv_sigma_cell_rise"),
                                               (0.0115, 0.0125, "ocv_sigma_cell_fall")])
def test_worst_is_the_largest_share_of_the_bound(tmp_path, rise, fall, table):
    # at 0.4 ns: rise 11.375 against 12.875 ps misses by 1.5 of 1.931 ps (0.78), fall 11.1875 against 11 by 0.19
    # of 1.65 (0.11); swapped, rise 0.125 of 1.725 (0.07) and fall 1.3125 of 1.875 (0.70)
    data = record()
    arc = data["montecarlo"]["arcs"][0]
    arc["cell_rise"]["sigma"][1], arc["cell_fall"]["sigma"][1] = rise, fall
    comparisons, failures, _ = check(tmp_path, data=data)
    assert failures == [] and all(c["passed"] for c in comparisons)
    worst = verify.worst(comparisons)
    assert (worst["table"], worst["point"]) == (table, [0.4, 0.07])
    result = {"comparisons": comparisons, "failures": failures, "worst": worst, "corners": [{"corner": SLOW["name"]}]}
    assert f"worst sg13g2_dfrbp_1 CLK->Q {table} at 0.4 ns, 0.07 pF" in verify.summary(result)


# failures and unreadable inputs

def test_library_without_time_unit_fails(tmp_path):
    with pytest.raises(LibertyError, match="time_unit"):
        check(tmp_path, changed('  time_unit : "1ns";\n', ""))


def test_table_that_does_not_match_its_template_fails(tmp_path):
    text = changed('"0.0089, 0.0108, 0.0165"', '"0.0089, 0.0108"')
    with pytest.raises(VerifyError, match="ocv_sigma_cell_fall: 3 rows of 3, 3, 2 values, and its indices give 3 x 3"):
        check(tmp_path, text)


def test_table_that_does_not_match_its_own_index_fails(tmp_path):
    text = changed('index_2 ("0.001, 0.01, 0.1");\n          values', 'index_2 ("0.001, 0.01, 0.1, 0.3");\n          values')
    with pytest.raises(VerifyError, match="ocv_sigma_cell_rise: 3 rows of 3, 3, 3 values, and its indices give 3 x 4"):
        check(tmp_path, text)


def test_table_of_an_unknown_template_fails(tmp_path):
    with pytest.raises(VerifyError, match="template lvf_template_4x4 is not in the library"):
        check(tmp_path, changed("ocv_sigma_cell_fall (lvf_template_3x3)", "ocv_sigma_cell_fall (lvf_template_4x4)"))


def test_negative_sigma_in_the_file_fails(tmp_path):
    with pytest.raises(VerifyError, match="below zero"):
        check(tmp_path, changed('"0.0052, 0.0066, 0.0102"', '"0.0052, -0.0066, 0.0102"'))


def test_garbled_line_fails(tmp_path):
    with pytest.raises(LibertyError, match="line"):
        check(tmp_path, changed("sigma_type : early_and_late;\n          values", "sigma_type : early_and_late\n          values"))


def test_point_outside_the_table_fails(tmp_path):
    data = record()
    data["montecarlo"]["points"][1] = [0.6, 0.07]
    with pytest.raises(VerifyError, match="0.6 ns lies outside the table's 0.01 to 0.5 ns"):
        check(tmp_path, data=data)


def test_missing_arc_fails(tmp_path):
    data = record()
    other = copy.deepcopy(data["montecarlo"]["arcs"][0])
    other["pin"] = "Q_N"
    data["montecarlo"]["arcs"].append(other)
    comparisons, failures, lines = check(tmp_path, data=data)
    assert len(comparisons) == 4
    assert len(failures) == 1 and "CLK->Q_N: missing arc" in failures[0]
    assert any(line.startswith("FAIL sigma gate: sg13g2_dfrbp_1 CLK->Q_N: missing arc") for line in lines)


def test_omitted_arc_is_not_judged(tmp_path):
    data = record()
    other = copy.deepcopy(data["montecarlo"]["arcs"][0])
    other["pin"] = "Q_N"
    data["montecarlo"]["arcs"].append(other)
    data["omitted"] = [{"related_pin": "CLK", "pin": "Q_N", "reason": "model missed the gate"}]
    comparisons, failures, lines = check(tmp_path, data=data)
    assert failures == [] and len(comparisons) == 4
    assert any("CLK->Q_N omitted" in line and "model missed the gate" in line for line in lines)


def test_omitted_arc_with_ocv_tables_fails(tmp_path):
    data = record()
    data["omitted"] = [{"related_pin": "CLK", "pin": "Q", "reason": "model missed the gate"}]
    _, failures, _ = check(tmp_path, data=data)
    assert len(failures) == 1 and "carries ocv tables" in failures[0]


def test_omitted_table_is_not_judged(tmp_path):
    data = record()
    data["montecarlo"]["arcs"][0]["rise_transition"] = {"mean": [0.1, 0.3], "sigma": [0.002, 0.004]}
    data["omitted"] = [{"related_pin": "CLK", "pin": "Q", "table": "rise_transition", "reason": "model missed"}]
    comparisons, failures, lines = check(tmp_path, data=data)
    assert failures == [] and len(comparisons) == 4
    assert any("ocv_sigma_rise_transition omitted" in line and "not judged" in line for line in lines)


def test_omitted_table_in_the_file_fails(tmp_path):
    data = record()
    data["omitted"] = [{"related_pin": "CLK", "pin": "Q", "table": "cell_fall", "reason": "model missed"}]
    comparisons, failures, _ = check(tmp_path, data=data)
    assert len(comparisons) == 2
    assert len(failures) == 1 and "ocv_sigma_cell_fall: omitted" in failures[0] and "carries it" in failures[0]


def test_omitted_table_of_an_unknown_kind_fails(tmp_path):
    data = record()
    data["omitted"] = [{"related_pin": "CLK", "pin": "Q", "table": "cell_power", "reason": "model missed"}]
    with pytest.raises(VerifyError, match="omitted table cell_power"):
        check(tmp_path, data=data)


def test_missing_table_fails(tmp_path):
    data = record()
    data["montecarlo"]["arcs"][0]["rise_transition"] = {"mean": [0.1, 0.3], "sigma": [0.002, 0.004]}
    _, failures, _ = check(tmp_path, data=data)
    assert len(failures) == 1 and "ocv_sigma_rise_transition: missing table" in failures[0]


def test_table_without_monte_carlo_data_fails(tmp_path):
    data = record()
    del data["montecarlo"]["arcs"][0]["cell_fall"]
    comparisons, failures, _ = check(tmp_path, data=data)
    assert len(comparisons) == 2
    assert len(failures) == 1 and "ocv_sigma_cell_fall: no Monte Carlo data" in failures[0]


@pytest.mark.parametrize("change, message", [
    (lambda data: data.update(cell="sg13g2_dfrbp_2"), "holds cell sg13g2_dfrbp_2"),
    (lambda data: data["corner"].update(name="typ_1p20V_25C"), "holds corner typ_1p20V_25C"),
    (lambda data: data["montecarlo"].update(samples=1), "samples is 1"),
    (lambda data: data["montecarlo"]["arcs"][0]["cell_rise"]["sigma"].pop(), "cell_rise sigma: not a list of 2 numbers"),
    (lambda data: data["montecarlo"]["arcs"][0]["cell_rise"]["sigma"].__setitem__(0, 0.0), "not above zero"),
    (lambda data: data.pop("unit"), "unit 'None'")])
def test_unreadable_record_fails(tmp_path, change, message):
    data = record()
    change(data)
    with pytest.raises(VerifyError, match=message):
        check(tmp_path, data=data)


# the command

CONFIG = """
[kit]
name = "ihp-sg13g2"
[devices]
[profile.ci]
samples = 200
seed = 1000
cells = ["sg13g2_dfrbp_1"]
corners = ["slow_1p08V_125C"]
sigma_samples = 200
sigma_seed = 71000
sigma_points = [[0.05, 0.005], [0.4, 0.07]]
[sigma]
step = 0.5
retain = 0.995
[characterize]
cells = ["sg13g2_dfrbp_1"]
valid_temperatures = [-40, 125]
[corners.slow_1p08V_125C]
process = "ss"
section = "mos_ss"
vdd = 1.08
temperature = 125
header = "sg13g2_stdcell_slow_1p08V_125C"
"""


def command(tmp_path, library_text, config_text=CONFIG):
    config = tmp_path / "vemta.toml"
    config.write_text(config_text)
    build = tmp_path / "build"
    (build / "lib" / "ci").mkdir(parents=True, exist_ok=True)
    (build / "sigma" / SLOW["name"]).mkdir(parents=True, exist_ok=True)
    if library_text is not None:
        (build / "lib" / "ci" / f"{SLOW['name']}.lib").write_text(library_text)
    (build / "sigma" / SLOW["name"] / f"{CELL}.json").write_text((CASES / "record.json").read_text())
    status = cli.main(["--config", str(config), "--build", str(build), "verify", "--profile", "ci"])
    return status, json.loads((build / "verify" / "ci" / "sigma.json").read_text()), build


def test_command_passes_and_writes_the_results(tmp_path, capsys):
    status, result, build = command(tmp_path, (CASES / "small.lib").read_text())
    assert status == 0 and result["passed"]
    assert len(result["comparisons"]) == 4
    assert set(result["comparisons"][0]) >= {"cell", "arc", "table", "point", "lib_ps", "mc_ps", "error", "error_se",
                                             "bound_ps", "miss_chance", "passed"}
    assert result["corners"][0]["library"].endswith("lib/ci/slow_1p08V_125C.lib")
    assert result["corners"][0]["records"][CELL].endswith("sigma/slow_1p08V_125C/sg13g2_dfrbp_1.json")
    manifest = json.loads((build / "runs" / "ci" / "manifest.json").read_text())
    assert manifest["stages"]["verify"]["sigma"]["passed"] is True
    assert capsys.readouterr().out.splitlines()[-1].startswith("sigma gate: 4 comparisons")


def test_command_fails_on_picoseconds_in_a_nanosecond_library(tmp_path, capsys):
    text = (CASES / "small.lib").read_text()
    for old, new in (('"0.004, 0.005, 0.008"', '"4, 5, 8"'), ('"0.006, 0.0075, 0.011"', '"6, 7.5, 11"'),
                     ('"0.01, 0.012, 0.018"', '"10, 12, 18"')):
        text = text.replace(old, new)
    status, result, _ = command(tmp_path, text)
    assert status == 1 and not result["passed"]
    out = capsys.readouterr().out
    assert "FAIL sigma gate: sg13g2_dfrbp_1 CLK->Q ocv_sigma_cell_rise at 0.4 ns, 0.07 pF: lib 11375.000 ps" in out


def test_record_sampled_at_other_points_than_the_profiles_fails(tmp_path, capsys):
    config = CONFIG.replace("sigma_points = [[0.05, 0.005], [0.4, 0.07]]",
                            "sigma_points = [[0.05, 0.005], [0.4, 0.07]]\nsigma_peak_points = [[0.45, 0.004]]")
    status, result, _ = command(tmp_path, (CASES / "small.lib").read_text(), config)
    assert status == 1 and not result["passed"] and not result["comparisons"]
    assert "not at the profile's judged points [[0.05, 0.005], [0.4, 0.07], [0.45, 0.004]]" in result["failures"][0]


def test_command_without_library_is_an_error(tmp_path, capsys):
    status, result, _ = command(tmp_path, None)
    assert status == 2 and not result["passed"] and "no such Liberty file" in result["error"]
    assert capsys.readouterr().out.splitlines()[-1].startswith("ERROR sigma gate:")


def test_gate_reads_what_the_writer_wrote(tmp_path, kit):
    source = Path(__file__).parent / "cases" / "liberty"
    for folder, case in (("characterize", "sg13g2_dfrbp_1.json"), ("sigma", "sigma_sg13g2_dfrbp_1.json")):
        (tmp_path / folder / SLOW["name"]).mkdir(parents=True)
        (tmp_path / folder / SLOW["name"] / f"{CELL}.json").write_bytes((source / case).read_bytes())
    corner = {**SLOW, "shipped": "sg13g2_stdcell_slow_1p08V_125C"}
    library = liberty.write(corner, [CELL], tmp_path / "characterize", kit.root, tmp_path / "out.lib", "tests",
                            valid_temperatures=(-40, 125), sigma=tmp_path / "sigma")
    record_path = tmp_path / "sigma" / SLOW["name"] / f"{CELL}.json"
    comparisons, failures = verify.check_corner(library, {CELL: record_path}, SLOW, lambda text: None)
    assert failures == [] and len(comparisons) == 16 and all(c["passed"] for c in comparisons)
    record = json.loads(record_path.read_text())
    arc = record["arcs"][1]
    expected = liberty.interpolate(arc["index_1"], arc["index_2"], arc["ocv_sigma_fall_transition"], 1.3, 0.2) * 1000
    comparison = next(c for c in comparisons if c["arc"] == "CLK->Q_N" and c["table"] == "ocv_sigma_fall_transition"
                      and c["point"] == [1.3, 0.2])
    assert comparison["lib_ps"] == pytest.approx(expected, rel=1e-5)
