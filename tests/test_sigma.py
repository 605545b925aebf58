import json
import math
import re
from pathlib import Path

import numpy
import pytest
from scipy import stats

from vemta import cells, mismatch, resetflop, sigma, spice
from vemta.config import Corner

CASES = Path(__file__).parent / "cases" / "sigma"
COEFFICIENTS = {"kpar": 3.0, "kparw": 0.0, "kparl": 0.0, "tcm": 0.0, "kpardl": 0.0}
MODEL = {"tref": 27.0, "profile": "tests", "samples": 0, "seeds": [0, 0],
         "parameters": {"nmos": {"vth0": COEFFICIENTS, "beta": {**COEFFICIENTS, "kpar": 1.0},
                                 "length": {"sigma": 2.0, "tcm": 0.001, "unit": "nm"}},
                        "pmos": {"vth0": {**COEFFICIENTS, "kpar": 2.0}, "beta": {**COEFFICIENTS, "kpar": 0.5},
                                 "length": {"sigma": 3.0, "tcm": -0.002, "unit": "nm"}}}}
HEADER = {"thresholds": {"input_rise": 50.0, "input_fall": 50.0, "output_rise": 50.0, "output_fall": 50.0,
                         "slew_lower_rise": 20.0, "slew_upper_rise": 80.0, "slew_lower_fall": 20.0,
                         "slew_upper_fall": 80.0},
          "derate": 1.0}


class FlopCell:
    def __init__(self, outputs):
        self.inputs = ["CLK", "D", "RESET_B"]
        self.outputs = outputs


def test_subgrid_takes_ends_and_two_inner_indices():
    assert sigma.subgrid([1, 2, 3, 4, 5, 6, 7], "slew") == [1, 3, 5, 7]
    assert sigma.subgrid(list(range(10)), "load") == [0, 3, 6, 9]
    assert sigma.subgrid([1, 2, 3, 4], "load") == [1, 2, 3, 4]
    with pytest.raises(sigma.SigmaError, match="3 indices"):
        sigma.subgrid([1, 2, 3], "slew")


def test_columns_follow_the_two_clock_edges():
    # the first edge stores a 1 (Q rises, Q_N falls), the second a 0
    found = resetflop.ResetFlop(FlopCell(["Q", "Q_N"]), HEADER).lvf_columns()
    assert found[("CLK", "Q", "cell_rise")] == 0 and found[("CLK", "Q", "rise_transition")] == 1
    assert found[("CLK", "Q_N", "cell_fall")] == 3 and found[("CLK", "Q_N", "fall_transition")] == 4
    assert found[("CLK", "Q", "cell_fall")] == 6 and found[("CLK", "Q_N", "cell_rise")] == 9
    assert resetflop.ResetFlop(FlopCell(["Q"]), HEADER).lvf_columns() == {
        ("CLK", "Q", "cell_rise"): 0, ("CLK", "Q", "cell_fall"): 3, ("CLK", "Q", "rise_transition"): 1,
        ("CLK", "Q", "fall_transition"): 4}


def test_lvf_grid_takes_every_load_of_a_listed_cell_only():
    arc = {"related_pin": "CLK", "index_1": [0.01, 0.02, 0.04, 0.08, 0.16], "index_2": [1, 2, 3, 4, 5, 6, 7]}
    four = {"lvf_slews": "four", "whole_loads": ["sg13g2_inv_1"]}
    whole = {"lvf_slews": "whole", "whole_loads": ["sg13g2_inv_1"]}
    assert sigma.lvf_grid(arc, four, "sg13g2_dfrbp_1") == ([0.01, 0.02, 0.08, 0.16], [1, 3, 5, 7])
    assert sigma.lvf_grid(arc, whole, "sg13g2_dfrbp_1") == (arc["index_1"], [1, 3, 5, 7])
    assert sigma.lvf_grid(arc, whole, "sg13g2_inv_1") == (arc["index_1"], arc["index_2"])


def test_judged_points_must_lie_inside_and_off_the_grid():
    sigma.check_points([[0.05, 0.02]], [0.01, 0.1, 1.0], [0.001, 0.01, 0.1], "arc")
    for point, message in (([0.1, 0.02], "slew 0.1 is an index"), ([0.05, 0.01], "load 0.01 is an index"),
                           ([1.5, 0.02], "outside"), ([0.05, 0.0005], "outside")):
        with pytest.raises(sigma.SigmaError, match=message):
            sigma.check_points([point], [0.01, 0.1, 1.0], [0.001, 0.01, 0.1], "arc")


def test_retained_keeps_the_share_in_either_order():
    # one point, 90, 9.6, 0.3 and 0.1 of a total of 100 over two judged columns; the third column is not judged
    values = {"a": (60.0, 30.0), "b": (9.0, 0.6), "c": (0.2, 0.1), "d": (0.05, 0.05)}
    for order in (list(values), list(reversed(values))):
        screening = {name: numpy.array([[*values[name], 1000.0 * (name == "d")]]) for name in order}
        assert set(sigma.retained(screening, 0.995, [0, 1])) == {"a", "b"}
        assert set(sigma.retained(screening, 0.997, [0, 1])) == {"a", "b", "c"}
        assert set(sigma.retained(screening, 0.9995, [0, 1])) == {"a", "b", "c", "d"}


def test_retained_is_the_union_over_the_screening_points():
    screening = {"a": numpy.array([[100.0], [0.0]]), "b": numpy.array([[0.0], [5.0]]),
                 "c": numpy.array([[0.1], [0.0]])}
    assert sigma.retained(screening, 0.995, [0]) == ["a", "b"]
    assert sigma.retained(screening, 0.9995, [0]) == ["a", "b", "c"]


def test_split_fingers_take_the_sigma_of_their_own_width():
    text = (".subckt pair A Y VDD VSS\nX13 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
            "X33 Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\nX1 Y A VSS VSS sg13_lv_nmos w=1.48u l=0.13u\n.ends\n")
    _, transistors = mismatch.rewrite(text)
    values = sigma.instance_sigmas(MODEL, transistors, 27.0)
    assert values[0, 0] == pytest.approx(3e-3 / math.sqrt(0.74 * 0.13))
    assert values[0, 0] == pytest.approx(values[2, 0] * math.sqrt(2))
    assert values[1, 1] == pytest.approx(values[2, 1] * math.sqrt(2))
    assert values[0, 1] == pytest.approx(1e-2 / math.sqrt(0.74 * 0.13))
    assert numpy.all(values[:, 2] == 2e-9)


@pytest.mark.parametrize("temperature, nmos, pmos", [(125.0, 2.098, 2.804), (-40.0, 1.933, 3.134), (27.0, 2.0, 3.0)])
def test_length_sigma_of_each_polarity_at_the_corner_temperature(temperature, nmos, pmos):
    # nmos 2.0 nm + 0.001 nm/K and pmos 3.0 nm - 0.002 nm/K away from 27 C, whatever W and L
    text = (".subckt inv A Y VDD VSS\nXN Y A VSS VSS sg13_lv_nmos w=0.74u l=0.13u\n"
            "XP Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u\nXL Y A VSS VSS sg13_lv_nmos w=10u l=5u\n.ends\n")
    _, transistors = mismatch.rewrite(text)
    values = sigma.instance_sigmas(MODEL, transistors, temperature)
    assert values.shape == (3, 3)
    assert values[0, 2] == pytest.approx(nmos * 1e-9, rel=1e-12)
    assert values[1, 2] == pytest.approx(pmos * 1e-9, rel=1e-12)
    assert values[2, 2] == values[0, 2]


def test_a_model_without_a_polarity_fails():
    _, transistors = mismatch.rewrite(".subckt p A Y VDD VSS\nX1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    with pytest.raises(sigma.SigmaError, match="no pmos"):
        sigma.instance_sigmas({**MODEL, "parameters": {"nmos": MODEL["parameters"]["nmos"]}}, transistors, 27.0)


def test_a_model_without_a_length_sigma_fails():
    _, transistors = mismatch.rewrite(".subckt p A Y VDD VSS\nX1 Y A VDD VDD sg13_lv_pmos w=1u l=0.13u\n.ends\n")
    pmos = {name: value for name, value in MODEL["parameters"]["pmos"].items() if name != "length"}
    with pytest.raises(sigma.SigmaError, match="no pmos length entry: run 'vemta fit' again"):
        sigma.instance_sigmas({**MODEL, "parameters": {**MODEL["parameters"], "pmos": pmos}}, transistors, 27.0)
    zero = {**MODEL["parameters"]["pmos"], "length": {"sigma": 0.0, "tcm": 0.0, "unit": "nm"}}
    with pytest.raises(sigma.SigmaError, match="sigma length 0.0"):
        sigma.instance_sigmas({**MODEL, "parameters": {**MODEL["parameters"], "pmos": zero}}, transistors, 27.0)


def test_spread_matches_scipy():
    values = numpy.random.default_rng(5).normal(0.3, 0.006, size=(200, 2, 3))
    mean, spread = sigma.spread(values)
    assert spread[1, 2] == pytest.approx(stats.tstd(values[:, 1, 2]), rel=1e-12)
    assert mean[0, 0] == pytest.approx(values[:, 0, 0].mean())
    with pytest.raises(sigma.SigmaError, match="too few"):
        sigma.spread(values[:3])


# the sensitivity sum on a linear stand-in for ngspice

def flop_decks(tmp_path):
    netlist = CASES / "flop.spice"
    ports, text = cells.subcircuit(netlist, "vemta_test_flop")
    cell = cells.Cell("vemta_test_flop", ports, ["CLK", "D", "RESET_B"], ["Q", "Q_N"], netlist, text)
    corner = Corner("test", "tt", "mos_tt", 1.2, 27.0, "none", None, (-40.0, 125.0), "mos_tt_mismatch")
    return sigma.Decks(cell, corner, HEADER, tmp_path, "test")


# delay of each clock-arc column per volt of offset, per unit of width factor and per metre of length, for X0 and
# X1; X2 does nothing
SLOPES = {"x0": (numpy.array([0.5, 0.0, -0.2, 0.0, 0.3, 0.0, -0.1, 0.0, 0.2, 0.0, 0.4, 0.0]),
                 numpy.array([-0.01, 0.0, 0.02, 0.0, -0.03, 0.0, 0.01, 0.0, 0.02, 0.0, -0.01, 0.0]),
                 numpy.array([2e6, 0.0, -1e6, 0.0, 0.5e6, 0.0, 1e6, 0.0, -2e6, 0.0, 1e6, 0.0])),
          "x1": (numpy.array([0.1, 0.0, 0.4, 0.0, -0.2, 0.0, 0.3, 0.0, -0.1, 0.0, 0.2, 0.0]),
                 numpy.array([0.02, 0.0, -0.01, 0.0, 0.01, 0.0, 0.03, 0.0, -0.02, 0.0, 0.01, 0.0]),
                 numpy.array([-1e6, 0.0, 0.5e6, 0.0, 2e6, 0.0, -0.5e6, 0.0, 1e6, 0.0, -1e6, 0.0]))}
VTH = {"x0": 3e-3 / math.sqrt(0.74 * 0.13), "x1": 2e-3 / math.sqrt(1.12 * 0.13)}
BETA = {"x0": 1e-2 / math.sqrt(0.74 * 0.13), "x1": 0.5e-2 / math.sqrt(1.12 * 0.13)}
LENGTH = {"x0": 2e-9, "x1": 3e-9}


def linear_run(stage, tasks, kit, measure, work, jobs):
    results = []
    for task in tasks:
        found = {name: (float(dvth), float(wfac), float(dlen)) for name, dvth, wfac, dlen in
                 re.findall(r"\.param dvth_vemta_test_flop_(\w+)=(\S+) wfac_\w+=(\S+) dlen_\w+=(\S+)", task["deck"])}
        rows = []
        for point in task["points"]:
            slew, load = map(float, re.match(r"CLK at (\S+) ns, (\S+) pF", point["info"]["label"]).groups())
            row = numpy.full(12, 0.3 + slew + 5 * load)
            for name, (offset, slope, lengthwise) in SLOPES.items():
                dvth, wfac, dlen = found[name]
                # the stand-in grows with slew, so every point has its own sensitivity
                row = row + (offset * dvth + slope * (wfac - 1) + lengthwise * dlen) * (1 + slew)
            rows.append(row)
        results.append({"values": numpy.array(rows), "core_seconds": numpy.array(0.0)})
    return results, {"simulated": len(tasks)}


def test_sensitivity_sum_equals_a_hand_calculation(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_all", linear_run)
    decks = flop_decks(tmp_path)
    grid = ([0.02, 0.1, 0.5, 2.0], [0.001, 0.01, 0.05, 0.2])
    result = sigma.sensitivity(decks, grid, [[[0.3, 0.03]]], MODEL, 0.5, 0.99999, None, tmp_path, 1)
    assert result["kept"] == ["X0 vth0", "X0 beta", "X0 length", "X1 vth0", "X1 beta", "X1 length"]
    assert result["dropped"] == ["X2 vth0", "X2 beta", "X2 length"]

    # by hand at the judged point, column 0 (Q cell_rise): the two transistors with slopes
    scale = 1 + 0.3
    variance = sum((slope[0] * value[name] * scale) ** 2
                   for name in SLOPES for slope, value in zip(SLOPES[name], (VTH, BETA, LENGTH)))
    at = result["points"].index((0.3, 0.03))
    assert result["sigma"][at, 0] == pytest.approx(math.sqrt(variance), rel=1e-6)
    assert result["nominal"][at, 0] == pytest.approx(0.3 + 0.3 + 5 * 0.03)


def test_a_group_of_its_own_gives_the_same_sigma_as_the_grid_decks(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_all", linear_run)
    decks = flop_decks(tmp_path)
    grid = ([0.02, 0.1, 0.5, 2.0], [0.001, 0.01, 0.05, 0.2])
    shared = sigma.sensitivity(decks, grid, [[[0.3, 0.03], [1.5, 0.002]]], MODEL, 0.5, 0.99999, None, tmp_path, 1)
    apart = sigma.sensitivity(decks, grid, [[[0.3, 0.03]], [[1.5, 0.002]]], MODEL, 0.5, 0.99999, None, tmp_path, 1)
    assert apart["points"] == shared["points"] and apart["points"][-1] == (1.5, 0.002)
    assert numpy.allclose(apart["sigma"], shared["sigma"], rtol=1e-12)
    assert numpy.allclose(apart["nominal"], shared["nominal"], rtol=1e-12)

    # the separate group is its own nominal deck and one deck a retained perturbation
    assert apart["cost"]["decks"] == shared["cost"]["decks"] + len(apart["kept"]) + 1

    # by hand at the peak point, column 6 (Q cell_fall)
    scale = 1 + 1.5
    variance = sum((slope[6] * value[name] * scale) ** 2
                   for name in SLOPES for slope, value in zip(SLOPES[name], (VTH, BETA, LENGTH)))
    assert apart["sigma"][-1, 6] == pytest.approx(math.sqrt(variance), rel=1e-6)


def seeded_run(stage, tasks, kit, measure, work, jobs):
    """Each point's value is its slew plus the sample's seed, so the order of samples and points shows."""
    results = []
    for task in tasks:
        seed = int(re.search(r"\.option seed=(\d+)", task["deck"]).group(1))
        rows = [numpy.full(12, float(re.match(r"CLK at (\S+) ns", point["info"]["label"]).group(1)) + seed)
                for point in task["points"]]
        results.append({"values": numpy.array(rows), "core_seconds": numpy.array(1.0)})
    return results, {"simulated": len(tasks)}


def test_samples_of_two_groups_keep_their_seeds_and_the_points_their_order(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_all", seeded_run)
    decks = flop_decks(tmp_path)
    groups = [[[0.06, 0.009], [0.13, 0.09]], [[2.0, 0.002]]]
    values, cost = sigma.montecarlo(decks, "mos_tt_mismatch", 5, 72000, groups, None, tmp_path, 1)
    assert values.shape == (5, 3, 12) and cost["decks"] == 10 and cost["core_seconds"] == 10.0
    for sample in range(5):
        assert values[sample, :, 0].tolist() == pytest.approx([72000 + sample + slew for slew in (0.06, 0.13, 2.0)])

    # the first group's decks are those of a profile without the second group
    alone = [decks.sample("mos_tt_mismatch", sample, 72000 + sample, groups[0])["key"] for sample in range(5)]
    assert len(set(alone)) == 5
    apart = decks.sample("mos_tt_mismatch", 0, 72000, groups[1])
    assert "alterparam" in apart["deck"] and apart["key"] not in alone


def test_left_out_perturbations_are_reported_not_written(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_all", linear_run)
    decks = flop_decks(tmp_path)
    grid = ([0.02, 0.1, 0.5, 2.0], [0.001, 0.01, 0.05, 0.2])
    result = sigma.sensitivity(decks, grid, [[[0.3, 0.03]]], MODEL, 0.5, 0.9, None, tmp_path, 1)
    assert result["dropped"] and result["kept"]
    assert numpy.allclose(result["left"], sum(result["screening"][name] for name in result["dropped"]))
    kept = sum(result["variance"][name] for name in result["kept"])
    assert numpy.allclose(result["sigma"] ** 2, kept)


# settings and the record

def test_settings_of_both_profiles():
    from vemta import config as configuration

    config = configuration.load("vemta.toml")
    ci = sigma.settings_for(config, "ci")
    assert ci["samples"] == 200 and len(ci["points"]) == 2 and ci["model_samples"] == 0
    assert ci["step"] == 0.5 and ci["retain"] == 0.995
    full = sigma.settings_for(config, "full")
    assert full["samples"] == 800 and len(full["points"]) == 4 and full["model_samples"] == 200
    assert [len(group) for group in full["groups"]] == [3, 1] and full["points"][3] == [2.0, 0.002]
    assert [len(group) for group in ci["groups"]] == [2]
    assert full["model_corners"] == ["slow_1p08V_125C"] and ci["model_corners"] == []
    assert ci["lvf_slews"] == "four" and full["lvf_slews"] == "whole"
    assert ci["whole_loads"] == [] and full["whole_loads"] == ["sg13g2_inv_1"]

    # each profile's omissions were measured in its own runs and hold there only
    config["sigma"]["omit"] = [omission("ci", "Q"), omission("full", "Q_N"), omission("ci", "Q_N")]
    ci, full = sigma.settings_for(config, "ci"), sigma.settings_for(config, "full")
    assert sorted(key[3] for key in ci["omit"]) == ["Q", "Q_N"] and list(full["omit"]) == [
        ("sg13g2_dfrbp_1", "slow_1p08V_125C", "CLK", "Q_N", "rise_transition")]
    assert ci["omit"][("sg13g2_dfrbp_1", "slow_1p08V_125C", "CLK", "Q", "rise_transition")] == "ci miss"


def omission(profile, pin):
    return {"profile": profile, "cell": "sg13g2_dfrbp_1", "corner": "slow_1p08V_125C", "related_pin": "CLK",
            "pin": pin, "table": "rise_transition", "reason": f"{profile} miss"}


@pytest.mark.parametrize("change, message", [
    (lambda config: config["sigma"].update(step=0), "step"),
    (lambda config: config["sigma"].update(retain=0.8), "retain"),
    (lambda config: config["profile"]["ci"].update(sigma_samples=3), "sigma_samples"),
    (lambda config: config["profile"]["ci"].update(sigma_points=[[0.06]]), "sigma_points"),
    (lambda config: config["profile"]["ci"].update(sigma_points=[[0.06, -0.009]]), "sigma_points"),
    (lambda config: config["profile"]["ci"].update(sigma_peak_points=[]), "sigma_peak_points"),
    (lambda config: config["profile"]["ci"].update(sigma_peak_points=[[2.0, True]]), "sigma_peak_points"),
    (lambda config: config["profile"]["ci"].update(sigma_peak_points=[[0.06, 0.009]]), "given twice"),
    (lambda config: config["profile"]["ci"].update(model_samples=2), "model_samples"),
    (lambda config: config["profile"]["ci"].update(model_samples=200), "needs model_corners"),
    (lambda config: config["profile"]["ci"].update(model_samples=200, model_corners=["nokit_1p00V_25C"]),
     "names no corner nokit_1p00V_25C"),
    (lambda config: config["profile"]["ci"].update(lvf_slews="all"), "lvf_slews"),
    (lambda config: config["profile"]["ci"].update(lvf_whole_loads="sg13g2_dfrbp_1"), "lvf_whole_loads"),
    (lambda config: config["profile"]["ci"].update(lvf_whole_loads=["sg13g2_inv_1"]), "does not build"),
    (lambda config: config["sigma"]["omit"][0].update(reason=" "), "gives no reason"),
    (lambda config: config["sigma"]["omit"][0].update(table="rise_power"), "needs cell"),
    (lambda config: config["sigma"]["omit"][0].update(profile="nightly"), "names no profile"),
    (lambda config: config.pop("sigma"), r"\[sigma\] is missing"),
])
def test_bad_settings_fail(change, message):
    from vemta import config as configuration

    config = configuration.load("vemta.toml")
    config["sigma"]["omit"] = [omission("ci", "Q")]
    change(config)
    with pytest.raises(configuration.ConfigError, match=message):
        sigma.settings_for(config, "ci")


GRID = ([0.02, 0.1, 0.5, 2.0], [0.001, 0.01, 0.05, 0.2])
ARCS = [{"related_pin": "CLK", "pin": pin, "timing_type": "rising_edge"} for pin in ("Q", "Q_N")]


def linear_record(folder, judged, seed, omit=(("Q_N", "rise_transition"),)):
    """A record of the made-up flop on the linear stand-in, with Q_N rise_transition omitted."""
    decks = flop_decks(folder)
    result = sigma.sensitivity(decks, GRID, [judged], MODEL, 0.5, 0.99999, None, folder, 1)
    samples = numpy.random.default_rng(seed).normal(0.3, 0.005, size=(50, len(judged), 12))
    settings = {"points": judged, "step": 0.5, "retain": 0.99999, "section": "mos_tt_mismatch", "seeds": [1, 50],
                "model_seeds": [0, 0],
                "omit": {("vemta_test_flop", "test", "CLK", pin, name): "model missed" for pin, name in omit}}
    entry = sigma.record(decks, ARCS, GRID, result, samples, None, settings, "tests", {"manifest": "m", "model": "tests"})
    entry["nominal_difference"] = {"worst_ps": 0.25, "where": "CLK to Q cell_rise at 2 ns, 0.2 pF"}
    return entry, result, samples


def test_record_leaves_out_omitted_tables(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_all", linear_run)
    entry, result, samples = linear_record(tmp_path, [[0.3, 0.03], [0.05, 0.005]], 3)
    q, q_n = entry["arcs"]
    assert "ocv_sigma_rise_transition" in q and "ocv_sigma_rise_transition" not in q_n
    (left,) = entry["omitted"]
    assert {key: left[key] for key in ("related_pin", "pin", "table", "reason")} == {
        "related_pin": "CLK", "pin": "Q_N", "table": "rise_transition", "reason": "model missed"}
    # Q_N rise is the second clock edge's column 9; its table row 2 (0.5 ns) and column 1 (0.01 pF)
    at = result["points"].index((0.5, 0.01))
    assert left["sensitivity_sigma"][2][1] == pytest.approx(result["sigma"][at, 10], abs=1e-7)
    assert q_n["ocv_sigma_cell_rise"][2][1] == pytest.approx(result["sigma"][at, 9], abs=1e-7)
    assert q["mean"]["cell_fall"][2][1] == pytest.approx(result["nominal"][at, 6], abs=1e-7)
    # the Monte Carlo sigma of Q cell_rise at the second judged point is the sample deviation of column 0
    carlo = entry["montecarlo"]["arcs"][0]
    assert carlo["cell_rise"]["sigma"][1] == pytest.approx(stats.tstd(samples[:, 1, 0]), abs=1e-7)
    assert entry["sensitivity_at_judged"][1]["rise_transition"][0] == pytest.approx(
        result["sigma"][result["points"].index((0.3, 0.03)), 10], abs=1e-7)


def test_transistor_shares_sum_each_transistors_perturbations(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_all", linear_run)
    entry, result, _ = linear_record(tmp_path, [[0.3, 0.03]], 3)
    q = entry["arcs"][0]

    # Q cell_rise (column 0) at 2 ns, 0.001 pF, by hand from the stand-in's slopes; X2 carries nothing
    by_hand = {name: sum((slope[0] * value[name] * 3.0) ** 2 for slope, value in zip(SLOPES[name], (VTH, BETA, LENGTH)))
               for name in SLOPES}
    whole = sum(by_hand.values())
    top = q["top"]["cell_rise"][3][0]
    assert [name for name, _ in top] == sorted(("X0", "X1"), key=lambda name: -by_hand[name.lower()])
    assert dict(top) == {"X0": pytest.approx(by_hand["x0"] / whole, abs=1e-4),
                         "X1": pytest.approx(by_hand["x1"] / whole, abs=1e-4)}
    assert len(q["top"]["cell_rise"]) == 4 and all(len(row) == 4 for row in q["top"]["cell_rise"])


def test_transistor_shares_rank_unequal_values_in_either_order():
    parameters = {"A vth0": {"transistor": "A"}, "A beta": {"transistor": "A"}, "B vth0": {"transistor": "B"}}
    larger_first = {"A vth0": numpy.array([[3.0]]), "A beta": numpy.array([[1.0]]), "B vth0": numpy.array([[2.0]])}
    larger_last = {"A vth0": numpy.array([[1.0]]), "A beta": numpy.array([[0.5]]), "B vth0": numpy.array([[2.0]])}
    assert sigma.transistor_shares(larger_first, parameters, 0, 0) == [["A", 0.6667], ["B", 0.3333]]
    assert sigma.transistor_shares(larger_last, parameters, 0, 0) == [["B", 0.5714], ["A", 0.4286]]
    assert sigma.transistor_shares({"A vth0": numpy.zeros((1, 1))}, parameters, 0, 0) == []


def test_summary_marks_written_and_left_out_tables(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_all", linear_run)
    entry, _, _ = linear_record(tmp_path, [[0.3, 0.03]], 3)
    entry["corner"] = {"name": "test", "vdd": 1.2, "temperature": 27.0}
    path = tmp_path / "record.json"
    path.write_text(json.dumps(entry))
    found = sigma.summary(path)
    assert found["cell"] == "vemta_test_flop" and found["corner"] == "test" and found["run"] == "tests"
    q, q_n = found["arcs"]
    assert q["tables"]["rise_transition"] == {"written": True, "top": entry["arcs"][0]["top"]["rise_transition"]}
    left = q_n["tables"]["rise_transition"]
    assert not left["written"] and left["reason"] == "model missed"
    assert left["sigma"] == entry["omitted"][0]["sensitivity_sigma"]
    assert found["montecarlo"]["points"] == [[0.3, 0.03]] and found["montecarlo"]["samples"] == 50


@pytest.mark.parametrize("damage, message", [
    (lambda entry: entry["arcs"][0].pop("top"), "holds no transistor shares"),
    (lambda entry: entry.pop("montecarlo"), "no montecarlo"),
    (lambda entry: entry["arcs"][0].pop("ocv_sigma_cell_fall"), "no cell_fall sigma"),
    (lambda entry: entry.update(montecarlo=None), "no kit Monte Carlo"),
])
def test_summary_of_an_incomplete_record_fails(tmp_path, monkeypatch, damage, message):
    monkeypatch.setattr(spice, "run_all", linear_run)
    entry, _, _ = linear_record(tmp_path, [[0.3, 0.03]], 3)
    damage(entry)
    path = tmp_path / "record.json"
    path.write_text(json.dumps(entry))
    with pytest.raises(sigma.SigmaError, match=message):
        sigma.summary(path)
    path.write_text("{\"cell\": ")
    with pytest.raises(sigma.SigmaError, match="cannot be read"):
        sigma.summary(path)


# the short report

def report_build(tmp_path, monkeypatch, seconds=650.0, omit=(("Q_N", "rise_transition"),)):
    from vemta import report

    monkeypatch.setattr(spice, "run_all", linear_run)
    entry, _, _ = linear_record(tmp_path / "decks", [[0.3, 0.03]], 4, omit)
    build = tmp_path / "build"
    spice.write_atomic(build / "sigma" / "test" / "vemta_test_flop.json", json.dumps(entry))
    stage = {"runs": {"test/vemta_test_flop": {"sensitivity": {"decks": 9}, "montecarlo": {"decks": 50}}},
             "core_seconds": {"sensitivity": seconds, "montecarlo": 300.0, "model_montecarlo": 0.0},
             "budget_core_seconds": {"sensitivity": 700, "montecarlo": 600}}
    spice.write_atomic(build / "runs" / "tests" / "manifest.json", json.dumps({"stages": {"sigma": stage}}))
    comparison = {"corner": "test", "cell": "vemta_test_flop", "arc": "CLK->Q", "table": "ocv_sigma_cell_rise",
                  "point": [0.3, 0.03], "lib_ps": 5.0, "mc_ps": 5.2, "error": -0.0385, "error_se": 0.05,
                  "bound_ps": 1.0, "miss_chance": 0.001, "passed": True}
    spice.write_atomic(build / "verify" / "tests" / "sigma.json", json.dumps({"comparisons": [comparison]}))
    return report, build, entry


def test_sigma_report_holds_both_methods_and_the_left_out_tables(tmp_path, monkeypatch):
    report, build, entry = report_build(tmp_path, monkeypatch)
    report.sigma({"profile": {"tests": {}}}, build, "tests", tmp_path / "sigma.md")
    text = (tmp_path / "sigma.md").read_text()
    direct = entry["sensitivity_at_judged"][0]["cell_rise"][0] * 1e3
    assert f"| CLK->Q | ocv_sigma_cell_rise | 0.3, 0.03 | {direct:.3f} | 5.000 | 5.200 | -3.9% +/- 5.0% |" in text
    kit = entry["montecarlo"]["arcs"][1]["rise_transition"]["sigma"][0]
    model = entry["sensitivity_at_judged"][1]["rise_transition"][0]
    assert f"| CLK->Q_N | ocv_sigma_rise_transition | 0.3, 0.03 | {model * 1e3:.3f} | {kit * 1e3:.3f} |" in text
    assert "| sensitivity | screening" in text and "| 650 | 700 | within |" in text
    assert f"{len(entry['method']['retained'])} of them carry 100.0% of the variance" in text
    assert "{" not in text and "}" not in text


def test_sigma_report_with_a_delay_table_left_out(tmp_path, monkeypatch):
    report, build, _ = report_build(tmp_path, monkeypatch, omit=(("Q", "cell_rise"),))
    report.sigma({"profile": {"tests": {}}}, build, "tests", tmp_path / "sigma.md")
    text = (tmp_path / "sigma.md").read_text()
    assert "CLK to Q cell_rise, mean at the LVF points (its sigma is left out of the library)" in text
    assert "| CLK->Q | ocv_sigma_cell_rise | 0.3, 0.03 |" in text


def test_sigma_report_over_budget(tmp_path, monkeypatch):
    report, build, _ = report_build(tmp_path, monkeypatch, seconds=701.0)
    report.sigma({"profile": {"tests": {}}}, build, "tests", tmp_path / "sigma.md")
    assert "| 701 | 700 | over |" in (tmp_path / "sigma.md").read_text()


@pytest.mark.parametrize("damage, message", [
    (lambda build: (build / "verify" / "tests" / "sigma.json").unlink(), "run 'vemta verify' first"),
    (lambda build: (build / "verify" / "tests" / "sigma.json").write_text('{"comparisons": []}'), "holds no comparison"),
    (lambda build: (build / "verify" / "tests" / "sigma.json").write_text("{"), "not JSON"),
    (lambda build: (build / "runs" / "tests" / "manifest.json").write_text('{"stages": {}}'), "no sigma stage"),
])
def test_sigma_report_fails_on_missing_or_garbled_input(tmp_path, monkeypatch, damage, message):
    report, build, _ = report_build(tmp_path, monkeypatch)
    damage(build)
    with pytest.raises(report.ReportError, match=message):
        report.sigma({"profile": {"tests": {}}}, build, "tests", tmp_path / "sigma.md")


def test_model_monte_carlo_draws_each_instance_from_its_own_sigma(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_all", linear_run)
    decks = flop_decks(tmp_path)
    values, cost = sigma.model_montecarlo(decks, MODEL, 800, 500, [[[0.3, 0.03]]], None, tmp_path, 1)
    assert values.shape == (800, 1, 12) and cost["decks"] == 800
    expected = 1.3 * math.sqrt(sum((slope[0] * value[name]) ** 2
                                   for name in SLOPES for slope, value in zip(SLOPES[name], (VTH, BETA, LENGTH))))
    # draws truncated at 3 sigma realise 0.9866 of the parent; 800 samples leave a standard error of 2.5 %
    _, spread = sigma.spread(values)
    assert spread[0, 0] / mismatch.TRUNCATED_SIGMA == pytest.approx(expected, rel=0.1)


def test_model_sample_deck_carries_one_length_change_a_transistor(tmp_path):
    decks = flop_decks(tmp_path)
    sigmas = sigma.instance_sigmas(MODEL, decks.transistors, decks.corner.temperature)
    deck = decks.model_sample(0, 500, [[0.3, 0.03]], sigmas)["deck"]

    # the draw's rows go to the gate offset, beta and length, in transistor order
    draws = mismatch.draw(9, 500).reshape(3, 3)
    for k, transistor in enumerate(decks.transistors):
        lines = [line for line in deck.splitlines() if line.startswith(f".param {transistor.dvth}=")]
        assert len(lines) == 1 and deck.count(f"{transistor.dlen}=") == 1
        values = dict(word.split("=") for word in lines[0].split()[1:])
        assert float(values[transistor.dvth]) == pytest.approx(sigmas[k, 0] * draws[0, k], rel=1e-8)
        assert float(values[transistor.wfac]) == pytest.approx(1 + sigmas[k, 1] * draws[1, k], rel=1e-8)
        assert float(values[transistor.dlen]) == pytest.approx(sigmas[k, 2] * draws[2, k], rel=1e-8)
        assert f"l={{{transistor.length!r} + {transistor.dlen}}}" in deck


def test_length_is_screened_and_recorded_like_the_others(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "run_all", linear_run)
    entry, result, _ = linear_record(tmp_path, [[0.3, 0.03]], 3)
    assert set(result["screening"]) == {f"X{k} {name}" for k in range(3) for name in ("vth0", "beta", "length")}
    assert entry["method"]["perturbations"] == 9 and "X1 length" in entry["method"]["retained"]
    assert entry["method"]["parameters"]["length"]["unit"] == "m"
    assert list(entry["method"]["parameters"]) == ["vth0", "beta", "length"]
    assert entry["parameters"]["X1 length"] == {"transistor": "X1", "polarity": "pmos", "parameter": "length",
                                                "w_um": 1.12, "l_um": 0.13, "sigma": pytest.approx(3e-9),
                                                "unit": "m"}
    assert entry["parameters"]["X0 vth0"]["unit"] == "V" and entry["parameters"]["X0 beta"]["parameter"] == "beta"

    # the length step alone, by hand at the slowest screening point (2 ns), column 4 (Q_N cell_fall)
    share = (SLOPES["x1"][2][4] * LENGTH["x1"] * 3.0) ** 2
    assert result["screening"]["X1 length"][1, 4] == pytest.approx(share, rel=1e-6)


def nominal_case(value):
    arcs = [{"related_pin": "CLK", "pin": "Q", "timing_type": "rising_edge", "index_1": [0.1, 0.5], "index_2": [0.01],
             "mean": {"cell_rise": [[0.300], [value]]}}]
    characterized = [{"related_pin": "CLK", "pin": "Q", "timing_type": "rising_edge", "index_1": [0.1, 0.3, 0.5],
                      "index_2": [0.001, 0.01], "cell_rise": [[0.2, 0.3001], [0.2, 0.25], [0.3, 0.100]]}]
    return arcs, characterized


@pytest.mark.parametrize("value, passed", [(0.0219, True), (0.0221, False), (0.0181, True), (0.0179, False)])
def test_rewritten_nominal_within_two_ps_of_a_small_delay(value, passed):
    # 5 % of 20 ps is 1 ps, so 2 ps is the bound
    arcs, characterized = nominal_case(value)
    characterized[0]["cell_rise"][2][1] = 0.02
    if passed:
        found = sigma.nominal_difference(arcs, characterized)
        assert found["worst_ps"] == pytest.approx((value - 0.02) * 1e3) and "0.5 ns" in found["where"]
    else:
        with pytest.raises(sigma.SigmaError, match="past 5 % and 2 ps"):
            sigma.nominal_difference(arcs, characterized)


@pytest.mark.parametrize("value, passed", [(1.049, True), (1.051, False), (0.951, True), (0.949, False)])
def test_rewritten_nominal_within_five_percent_of_a_large_delay(value, passed):
    # 5 % of 1 ns is 50 ps, past the 2 ps floor
    arcs, characterized = nominal_case(value)
    characterized[0]["cell_rise"][2][1] = 1.0
    if passed:
        assert sigma.nominal_difference(arcs, characterized)["worst_ps"] == pytest.approx((value - 1.0) * 1e3)
    else:
        with pytest.raises(sigma.SigmaError, match="past 5 % and 2 ps"):
            sigma.nominal_difference(arcs, characterized)


def test_rewritten_nominal_reports_the_worst_in_either_order():
    arcs, characterized = nominal_case(0.1015)
    characterized[0]["cell_rise"][2][1] = 0.1
    arcs[0]["mean"]["cell_rise"][0][0] = 0.3011
    assert sigma.nominal_difference(arcs, characterized)["worst_ps"] == pytest.approx(1.5)
    arcs[0]["mean"]["cell_rise"][0][0] = 0.2981
    assert sigma.nominal_difference(arcs, characterized)["worst_ps"] == pytest.approx(-2.0)


def test_rewritten_nominal_without_its_table_fails():
    arcs, characterized = nominal_case(0.1)
    characterized[0]["timing_type"] = "falling_edge"
    with pytest.raises(sigma.SigmaError, match="no nominal table"):
        sigma.nominal_difference(arcs, characterized)


def test_extracted_drive_2_fingers_take_the_sigma_of_their_own_width():
    # signoff extract (the fixture is its output) splits the kit's two-finger 1.48 um output nmos into X13 and
    # X33 at 0.74 um
    ports, text = cells.subcircuit(Path(__file__).parent / "fixtures" / "sg13g2_dfrbpq_2.spice", "sg13g2_dfrbpq_2")
    _, transistors = mismatch.rewrite(text)
    fingers = {transistor.name: transistor for transistor in transistors if transistor.name in ("X13", "X33")}
    assert {round(transistor.width * 1e6, 3) for transistor in fingers.values()} == {0.74}
    values = sigma.instance_sigmas(MODEL, list(fingers.values()), 125.0)
    whole = 3e-3 / math.sqrt(1.48 * 0.13)
    assert values[0, 0] == pytest.approx(whole * math.sqrt(2)) and values[1, 0] == pytest.approx(whole * math.sqrt(2))
    # the length sigma does not shrink with the width
    assert values[0, 2] == values[1, 2] == pytest.approx(2.098e-9)
