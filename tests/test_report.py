import json

import numpy
import pytest

from vemta import report
from vemta.devices import FIGURES, POLARITIES


def test_temperature_relations_by_hand(tmp_path):
    temperatures = [27.0, 75.0, 125.0, 100.0, -40.0]
    kelvin = numpy.array(temperatures) + 273.15
    # Vth falls 0.8 mV/K from 0.45 V at 27 C; mobility falls as T^-1.5
    vth = 0.45 - 0.8e-3 * (numpy.array(temperatures) - 27.0)
    mobility = (kelvin / 300.15) ** -1.5
    ilinear = 1e-4 * mobility * (1.2 - vth)
    shape = (5, 2, 1, 1)
    (tmp_path / "devices").mkdir()
    numpy.savez(tmp_path / "devices" / "nominal.npz", vth=numpy.broadcast_to(vth[:, None, None, None], shape),
                ilinear=numpy.broadcast_to(ilinear[:, None, None, None], shape))
    rows = report.temperature_relations(tmp_path, {"temperatures": temperatures, "widths": [1.0], "lengths": [1.0]}, 27.0, 1.2)
    assert rows[0]["kappa"] == pytest.approx(0.8e-3, rel=1e-9)
    assert rows[0]["m"] == pytest.approx(1.5, rel=1e-9)
    assert rows[0]["dIdsat"] == pytest.approx(-0.8e-3 / 0.75, rel=1e-9)


def test_missing_result_fails(tmp_path):
    with pytest.raises(report.ReportError, match="run 'vemta fit' first"):
        report.devices({}, tmp_path, "ci", tmp_path / "out.md")


def test_garbled_result_fails(tmp_path):
    (tmp_path / "fit").mkdir()
    (tmp_path / "fit" / "result.json").write_text("{not json")
    with pytest.raises(report.ReportError, match="not JSON"):
        report.devices({}, tmp_path, "ci", tmp_path / "out.md")


def device_build(tmp_path, forward_error=0.04):
    """A made-up fit of two fit geometries and the held-out one at three temperatures, with its inject run."""
    widths, lengths, temperatures = [0.15, 10.0, 0.42], [0.13, 0.13, 0.13], [27.0, 125.0, 100.0]
    shape = (len(temperatures), 2, len(widths))
    coefficients = {"kpar": 3.0, "kparw": 0.01, "kparl": 0.02, "tcm": 0.001, "kpardl": 0.05}
    errors = {name: 0.001 for name in coefficients}
    pelgrom = {"kpar": 2.0, "kparw": -0.01, "kparl": 0.03, "tcm": 0.0001, "kpardl": 0.0}
    parameters = {"coefficients": {"vth0": pelgrom, "beta": pelgrom, "length": {"sigma": 2.0, "tcm": -0.0001}},
                  "errors": {"vth0": errors, "beta": errors, "length": {"sigma": 0.02, "tcm": 0.0003}},
                  "chi2_per_dof": 1.5, "at_bound": ["length tcm"], "points": 2}
    # a +1 % width change moves Idlin by -1.09 % (nmos) and -0.79 % (pmos) at 0.15 um and +0.95 % at 10 um
    idlin_beta = numpy.broadcast_to(numpy.array([[-1.09, 0.95, 0.9], [-0.79, 0.95, 0.9]]), shape)
    idlin_length = numpy.full(shape, -0.994)
    # pmos Idlin of one device 2.1 % at 10/0.13 and 27 C
    idlin = numpy.full(shape, 2.0)
    idlin[0, 1, 1] = 2.1 * numpy.sqrt(2)

    def held_rows(temperature, error, figures):
        return [{"polarity": polarity, "figure": figure, "temperature": temperature, "predicted": 1.0 + error,
                 "measured": 1.0, "error": error, "error_se": 0.015} for polarity in POLARITIES for figure in figures]

    def judged(rows, bound=0.15):
        return {"rows": rows, "bound": bound, "worst": abs(rows[0]["error"]), "worst_se": 0.015,
                "worst_row": "nmos dVth", "passed": abs(rows[0]["error"]) <= bound}

    two_point = {"kparw": {"value": 0.02, "error": 0.01, "sizes": [0.15, 10.0]},
                 "kparl": {"value": None, "error": None, "reason": "1/sigma^2 does not rise from size 0.13 to 5.0",
                           "sizes": [0.13, 5.0]}}
    known = [{"where": "nmos dVth", "coefficient": "kparw", "stated": 0.2, "recovered": 0.2, "ratio": 1.0,
              "passed": True},
             {"where": "pmos length", "coefficient": "sigma", "stated": 1.9, "recovered": 1.9 * 1.004, "ratio": 1.004,
              "passed": True},
             {"where": "pmos dVth", "coefficient": "kparl", "stated": -0.05, "recovered": -0.0515, "ratio": 1.03,
              "passed": False}]
    result = {
        "meta": {"profile": "ci", "samples": 20, "pairs": 10, "seeds": [1000, 1019], "ngspice": "ngspice-45",
                 "section": "mos_tt_mismatch", "nominal_section": "mos_tt", "sections_loaded": ["a", "b"],
                 "widths": widths, "lengths": lengths, "fit_geometries": 2, "temperatures": temperatures,
                 "core_seconds": 300.0, "core_seconds_per_run": 14.0, "budget_core_seconds": 2400},
        "entries": {f"{polarity} {figure}": {"coefficients": coefficients, "errors": errors, "chi2_per_dof": 1.2,
                                             "at_bound": []} for polarity in POLARITIES for figure in FIGURES},
        "parameters": {"entries": {polarity: parameters for polarity in POLARITIES}, "geometries": [[10.0, 0.13]],
                       "slopes": {"dIdlin beta": idlin_beta.tolist(), "dIdlin length": idlin_length.tolist()}},
        "model": {"tref": 27.0},
        "tcm": {"nmos dIoff": {"geometry": [0.15, 0.13], "slope": -0.13, "slope_error": 0.0015, "judged": True,
                               "fitted": -0.18, "ratio": 1.4, "passed": True}},
        "length_check": {"polarity": "pmos", "width": 10.0, "length": 0.13, "temperature": 27.0, "fitted": 2.0,
                         "hand": 2.03, "ratio": 2.0 / 2.03, "passed": True},
        "sigmas": {"dIdlin": [idlin.tolist(), (0.02 * idlin).tolist()]},
        "known_answer": {"case": "tests/cases/fit/known_answer.json", "generator": "tests/cases/fit/known_answer.py",
                         "tolerance": 0.01, "rows": known, "passed": False,
                         "separations": {f"{polarity} {figure}": 20.0 for polarity in POLARITIES for figure in FIGURES}},
        "score": {"nmos dVth": {"fitted": {"kparw": [-0.0136, 0.0033], "kparl": [0.0084, 0.0028]}, "separation": 4.06,
                                "two_point": two_point}},
        "proof": judged(held_rows(100.0, 0.05, FIGURES)), "cold": held_rows(-40.0, 0.2, FIGURES),
        "forward": judged(held_rows(100.0, forward_error, ("dVth", "dIdlin", "dIdsat"))),
        "forward_cold": held_rows(-40.0, 0.02, ("dVth", "dIdlin", "dIdsat")),
        "fit_core_seconds": 4.0}
    (tmp_path / "fit").mkdir()
    (tmp_path / "fit" / "result.json").write_text(json.dumps(result))
    (tmp_path / "inject").mkdir()
    (tmp_path / "inject" / "result.json").write_text(json.dumps({
        "pairs": 10, "samples": 20, "seed_range": [501000, 501019], "truncated_sigma": 0.9866, "core_seconds": 20.0,
        "rows": [{"polarity": "nmos", "figure": "dIdlin", "temperature": 100.0, "model": 4.1, "kit": 4.0,
                  "error": 0.039, "error_se": 0.02}]}))
    (tmp_path / "devices").mkdir()
    nominal = numpy.full((len(temperatures), 2, len(widths), 1), 0.4) - 1e-3 * (numpy.array(temperatures) - 27)[:, None, None, None]
    numpy.savez(tmp_path / "devices" / "nominal.npz", vth=nominal, ilinear=numpy.full(nominal.shape, 1e-4))
    numpy.savez(tmp_path / "devices" / "sensitivity.npz", offset_step=numpy.array(0.01), width_step=numpy.array(0.02),
                length_step=numpy.array(0.002))
    config = {"devices": {"vdd": 1.2, "vds_linear": 0.05, "fit_temperatures": [27, 125]},
              "profile": {"ci": {"stages": ["devices", "fit", "inject", "report"]}}}
    return config


def section(text, title):
    return text.split(f"## {title}\n", 1)[1].split("\n## ", 1)[0]


def test_device_report_of_a_made_up_fit(tmp_path):
    config = device_build(tmp_path)
    report.devices(config, tmp_path, "ci", tmp_path / "devices.md")
    text = (tmp_path / "devices.md").read_text()
    titles = [line[3:] for line in text.splitlines() if line.startswith("## ")]
    assert titles == ["Sections used", "Fitted coefficients", "Model parameters",
                      "Temperature relations of the nominal devices", "Hand calculations", "Known-answer case",
                      "Two-point score of kparw and kparl", "Proof at the held-out geometry",
                      "Forward prediction of the applied model", "The model's own Monte Carlo", "Cost"]
    parameters = section(text, "Model parameters")
    assert "| nmos | VTH0 | mV | 2 +/- 0.001 | -0.01 +/- 0.001 |" in parameters
    assert "| pmos | 2 +/- 0.02 | -0.0001 +/- 0.0003 | 1.50 | tcm |" in parameters
    assert ("0.15/0.13 um stays out (vemta.toml [devices] propagation_exclude). There a +1 % width change moves Idlin "
            "by -1.09 % (nmos) and -0.79 % (pmos) at 27 C, against +0.95 % at the geometries used") in parameters
    assert "a length change of +/-2 nm" in parameters and "l' = l + dL" in parameters
    # 2.1 % of one device over the length slope of 0.994 %/nm
    assert "| pmos | 10/0.13 | 27 | 2.1 | -0.994 | 2.03 | 2 | 0.99 | pass |" in section(text, "Hand calculations")
    known = section(text, "Known-answer case")
    assert "2 of 3 coefficients were recovered within 1%" in known and "1.030000 (kparl of pmos dVth)" in known
    assert "Missed: kparl of pmos dVth." in known and "| dIdlin | 20.0 | 20.0 |" in known
    score = section(text, "Two-point score of kparw and kparl")
    assert "gates nothing" in score
    assert "| nmos dVth | -0.0136 +/- 0.0033 | 0.0084 +/- 0.0028 | 4.1 | 0.02 +/- 0.01 | none (1/sigma^2" in score
    proof = section(text, "Proof at the held-out geometry")
    assert proof.count("| nmos |") == 8 and "worst of the 8 errors at 100 C" in proof
    forward = section(text, "Forward prediction of the applied model")
    assert forward.count("| pmos |") == 6 and "the forward prediction passes" in forward
    assert "a gate-lead source, a width factor and a length change per transistor" in text


def test_device_report_states_a_missed_forward_prediction(tmp_path):
    config = device_build(tmp_path, forward_error=0.16)
    report.devices(config, tmp_path, "ci", tmp_path / "devices.md")
    forward = section((tmp_path / "devices.md").read_text(), "Forward prediction of the applied model")
    assert "Worst error at 100 C: 16.0% +/- 1.5% (nmos dVth); the forward prediction FAILS." in forward


def test_left_out_geometry_whose_width_hook_runs_forward():
    result = {"meta": {"fit_geometries": 2, "widths": [1.0, 10.0, 0.42], "lengths": [0.13, 0.13, 0.13],
                       "temperatures": [27.0]},
              "parameters": {"geometries": [[10.0, 0.13]],
                             "slopes": {"dIdlin beta": [[[0.9, 1.0, 1.0], [0.8, 1.0, 1.0]]]}}}
    assert report.propagation_geometries(result, 27.0) == (
        "The propagation uses 1 of the 2 fit geometries (W/L 10/0.13 um). 1/0.13 um stays out (vemta.toml "
        "[devices] propagation_exclude), with its reason in the comment there.")


@pytest.mark.parametrize("rows, text", [
    ([("nmos dVth", "kparw"), ("nmos dVth", "kparl"), ("pmos dVth", "kparw"), ("pmos dVth", "kparl"),
      ("nmos beta", "kparw"), ("nmos beta", "kparl")], "kparw and kparl of nmos dVth, beta and pmos dVth"),
    ([("nmos dVth", "kparw"), ("pmos length", "sigma")], "kparw of nmos dVth; sigma of pmos length"),
])
def test_failed_coefficients_grouped(rows, text):
    missed = [{"where": where, "coefficient": name, "passed": False} for where, name in rows]
    assert report.failed_coefficients(missed + [{"where": "nmos dIoff", "coefficient": "kpar", "passed": True}]) == text


def known_rows(missed=()):
    # two coefficients of one figure and one parameter, with the named ones missed by 5 %
    rows = []
    for where, coefficient in (("nmos dVth", "kparw"), ("nmos dVth", "kparl"), ("pmos beta", "kparl")):
        ratio = 1.05 if (where, coefficient) in missed else 1.0
        rows.append({"where": where, "coefficient": coefficient, "stated": 0.2, "recovered": 0.2 * ratio,
                     "ratio": ratio, "passed": ratio == 1.0})
    return {"rows": rows, "passed": not missed}


def fit_result(seed, known, separations, samples=200, profile="ci", widths=(1.0, 10.0)):
    held = {"bound": 0.15, "passed": True, "worst_se": 0.01}
    return {"meta": {"profile": profile, "samples": samples, "seeds": [seed, seed + samples - 1],
                     "widths": list(widths), "lengths": [0.13, 0.13], "fit_geometries": 1,
                     "temperatures": [27.0, 125.0], "pairs": 10},
            "known_answer": known, "score": {key: {"separation": value} for key, value in separations.items()},
            "proof": {**held, "worst": 0.031, "worst_row": "pmos dIdsat"},
            "forward": {**held, "worst": 0.042, "worst_row": "nmos dIdlin"},
            "tcm": {"nmos dIoff": {"judged": True, "passed": True}}, "length_check": {"passed": True}}


def study_build(folder, seed, known=None, swapped=None, separations=None, swap_seed=None, **meta):
    separations = separations or {"nmos dVth": 4.1, "pmos dVth": 3.1}
    for place, result in (("fit", fit_result(seed, known or known_rows(), separations, **meta)),
                          ("swap/fit", swapped and fit_result(swap_seed or seed, swapped, separations, **meta))):
        if result:
            (folder / place).mkdir(parents=True)
            (folder / place / "result.json").write_text(json.dumps(result))
    return folder


def study_row(path, seed):
    return next(line for line in path.read_text().splitlines() if line.startswith(f"| {seed} | 200 | "))


@pytest.mark.parametrize("order", [1, -1])
def test_seed_study_rows_keep_their_own_results_in_both_orders(tmp_path, order):
    # the first seed passes the known-answer case and catches the swap; the second misses one coefficient
    # of the correct fit and lets the swap through
    builds = [study_build(tmp_path / "one", 31000, swapped=known_rows({("nmos dVth", "kparw"), ("nmos dVth", "kparl")}),
                          separations={"nmos dVth": 4.6, "pmos dVth": 1.2}),
              study_build(tmp_path / "two", 41000, known=known_rows({("pmos beta", "kparl")}), swapped=known_rows(),
                          separations={"nmos dVth": 0.4, "pmos dVth": 3.7})][::order]
    runs = report.seed_study(builds, tmp_path / "study.md")
    first, second = study_row(tmp_path / "study.md", 31000), study_row(tmp_path / "study.md", 41000)
    assert "| pass | caught: kparw and kparl of nmos dVth | 4.6 (nmos dVth) |" in first
    assert first.endswith("| 3.1% (pmos dIdsat) | 4.2% (nmos dIdlin) | none |")
    assert "| FAIL: kparl of pmos beta | not caught | 3.7 (pmos dVth) |" in second
    assert "known-answer kparl of pmos beta: recovered 0.21 against stated 0.2 (ratio 1.0500)" in second
    assert {run["seed"]: (run["known_answer"], run["caught"], len(run["failures"])) for run in runs} == \
        {31000: (True, True, 0), 41000: (False, False, 1)}
    # every figure's separation in the second table
    assert "| 41000 | 0.4 | 3.7 |" in (tmp_path / "study.md").read_text()


def test_seed_study_needs_the_planted_swap(tmp_path):
    build = study_build(tmp_path / "one", 31000)
    with pytest.raises(report.ReportError, match=r"swap/fit/result.json is missing: the study needs the fit of the "
                                                 r"planted kparw and kparl swap"):
        report.seed_study([build], tmp_path / "study.md")


def test_seed_study_refuses_a_swap_of_other_devices(tmp_path):
    build = study_build(tmp_path / "one", 31000, swapped=known_rows({("nmos dVth", "kparw")}), swap_seed=41000)
    with pytest.raises(report.ReportError, match="its device run is not that of"):
        report.seed_study([build], tmp_path / "study.md")


@pytest.mark.parametrize("change", [{"profile": "full"}, {"widths": (1.0, 3.0)}, {"samples": 150}])
def test_seed_study_refuses_runs_of_another_profile_or_grid(tmp_path, change):
    swapped = known_rows({("nmos dVth", "kparw")})
    builds = [study_build(tmp_path / "one", 31000, swapped=swapped),
              study_build(tmp_path / "two", 41000, swapped=swapped, **change)]
    with pytest.raises(report.ReportError, match="differ from"):
        report.seed_study(builds, tmp_path / "study.md")


def test_seed_study_missing_run_fails(tmp_path):
    with pytest.raises(report.ReportError, match="run 'vemta fit' first"):
        report.seed_study([tmp_path / "none"], tmp_path / "study.md")


def cost_config(stages):
    return {"profile": {"ci": {"stages": stages}}}


def write_manifest(build, stage):
    (build / "runs" / "ci").mkdir(parents=True)
    (build / "runs" / "ci" / "manifest.json").write_text(json.dumps({"profile": "ci", "stages": stage}))


@pytest.mark.parametrize("seconds, verdict", [(999.0, "within"), (1001.0, "over")])
def test_characterize_cost_against_its_budget(tmp_path, seconds, verdict):
    write_manifest(tmp_path, {"characterize": {"core_seconds": seconds, "budget_core_seconds": 1000,
                                               "runs": {"slow/a": {"decks": 100}, "slow/b": {"decks": 100}}}})
    row = report.characterize_cost(cost_config(["devices", "characterize"]), tmp_path, "ci")[0]
    assert row[1:4] == ["200 decks (a at slow, b at slow)", f"{seconds:.0f}", f"{seconds / 200:.2f}"]
    assert row[-1] == verdict


def test_characterize_cost_needs_the_stage_when_the_profile_runs_it(tmp_path):
    write_manifest(tmp_path, {"devices": {}})
    with pytest.raises(report.ReportError, match="no characterize stage"):
        report.characterize_cost(cost_config(["devices", "characterize"]), tmp_path, "ci")
    with pytest.raises(report.ReportError, match="run 'vemta characterize' first"):
        report.characterize_cost(cost_config(["characterize"]), tmp_path / "none", "ci")
    assert report.characterize_cost(cost_config(["devices"]), tmp_path / "none", "ci") == []


def library_case(tmp_path, costs, comparisons):
    """A fragmented profile of two cells at two corners, with records of the cells built at one of them."""
    config = {"profile": {"full": {"fragments": str(tmp_path / "lib"), "cells": ["cell_a", "cell_b"],
                                   "corners": ["one", "two"], "budget_corner": 60}},
              "corners": {"one": {"shipped": "kit_one"}, "two": {}}}
    build = tmp_path / "build"
    for cell, (characterize, sensitivity, montecarlo) in costs.items():
        (tmp_path / "lib" / "one").mkdir(parents=True, exist_ok=True)
        (tmp_path / "lib" / "one" / f"{cell}.lib").write_text("library (x) { }\n")
        for stage, record in (("characterize", {"arcs": [{}, {}], "constraints": [{}], "min_pulse_width": [],
                                                "core_seconds": characterize}),
                              ("sigma", {"arcs": [{"related_pin": "CLK", "pin": "Q", "ocv_sigma_cell_rise": [[1]]}],
                                         "omitted": [{"related_pin": "CLK", "pin": "Q", "table": name,
                                                      "reason": f"misses by +{k + 20} %"}
                                                     for k, name in enumerate(("cell_fall", "rise_transition",
                                                                               "fall_transition"))],
                                         "core_seconds": {"sensitivity": sensitivity, "montecarlo": montecarlo}})):
            (build / stage / "one").mkdir(parents=True, exist_ok=True)
            (build / stage / "one" / f"{cell}.json").write_text(json.dumps(record))
    (build / "verify" / "full").mkdir(parents=True)
    (build / "verify" / "full" / "sigma.json").write_text(json.dumps({"comparisons": comparisons}))
    signoff_case(tmp_path / "signoff", list(costs))
    return config, build


def signoff_case(folder, cells, items=None, rows=None):
    """signoff's report and reference table of a run that judged the cells."""
    (folder / "models").mkdir(parents=True, exist_ok=True)
    items = items if items is not None else [
        {"name": f"{cell}/one/delay/CLK-Q/rise", "table_ps": 100.0, "ngspice_ps": [98.0, 99.0]} for cell in cells]
    (folder / "report.json").write_text(json.dumps({"verdict": "PASS", "figures": {"kit_median_error_one_extracted_pct": 2.5},
                                                    "checks": {"arcs": {"items": items}}}))
    rows = rows if rows is not None else [f"{cell},CLK-Q,rising_edge,{table},0 0,{own},100"
                                          for cell in cells for table, own in (("cell_rise", 101), ("cell_fall", 97),
                                                                               ("rise_transition", 110),
                                                                               ("rise_constraint", 150))]
    (folder / "models" / "reference.one.csv").write_text("cell,arc,timing_type,table,index,own_ps,kit_ps\n"
                                                         + "\n".join(rows) + "\n")


def comparison(cell, lib_ps, mc_ps, point=(0.1, 0.01)):
    return {"cell": cell, "corner": "one", "arc": "CLK->Q", "table": "ocv_sigma_cell_rise", "point": list(point),
            "lib_ps": lib_ps, "mc_ps": mc_ps, "error": lib_ps / mc_ps - 1,
            "error_se": 0.03, "bound_ps": max(0.15 * mc_ps, 1.0), "passed": abs(lib_ps - mc_ps) <= max(0.15 * mc_ps, 1.0)}


@pytest.mark.parametrize("order", [1, -1])
def test_library_report_costs_and_estimate_by_hand(tmp_path, order):
    items = [comparison("cell_a", 10.0, 9.0, (0.2, 0.02)), comparison("cell_a", 2.0, 1.5)][::order]
    config, build = library_case(tmp_path, {"cell_a": (40, 30, 50)}, items)
    result = report.library(config, build, "full", "one", tmp_path / "one.md", tmp_path / "signoff")
    text = (tmp_path / "one.md").read_text()
    # 120 core-s for the one cell built; two cells at two corners at that mean
    assert result["mean"] == 120 and result["whole"] == 480 and result["missing"] == ["cell_b"]
    assert "| cell_a | 40 | 30 | 50 | 0 | 120 | none |" in text
    # characterisation and sensitivity, 40 and 30 core-s, against 60
    assert result["characterize_sensitivity"] == 70 and "70 core-s, against the corner's budget of 60, 10 over" in text
    # the largest error is +33 % (2.0 against 1.5 ps); the nearest to its bound is 10.0 against 9.0 ps, 0.74 of 1.35 ps
    assert "+33.3%" in text and "| 0.74 |" in text and "2 of 2" in text and "1 of 4" in text
    assert "1 of the 4 LVF tables are written" in text

    # each table's row: the written one at its comparison nearest the bound, in either order, and the left out ones
    assert "| cell_a | CLK->Q | cell_rise | yes | 0.2, 0.02 | +11.1% +/- 3.0% | 0.74 |" in text
    assert "| cell_a | CLK->Q | rise_transition | left out: misses by +21 % |  |  |  |" in text


def test_library_report_fails_on_a_table_neither_written_nor_left_out(tmp_path):
    config, build = library_case(tmp_path, {"cell_a": (40, 30, 50)}, [comparison("cell_a", 10.0, 9.0)])
    path = build / "sigma" / "one" / "cell_a.json"
    record = json.loads(path.read_text())
    record["omitted"].pop()
    path.write_text(json.dumps(record))
    with pytest.raises(report.ReportError, match="neither writes nor leaves out CLK->Q fall_transition"):
        report.library(config, build, "full", "one", tmp_path / "one.md", tmp_path / "signoff")


def test_library_report_needs_every_fragment_judged(tmp_path):
    config, build = library_case(tmp_path, {"cell_a": (40, 30, 50), "cell_b": (10, 10, 10)},
                                 [comparison("cell_a", 10.0, 9.0)])
    with pytest.raises(report.ReportError, match="no comparison of cell_b"):
        report.library(config, build, "full", "one", tmp_path / "one.md", tmp_path / "signoff")


def test_library_report_of_a_corner_without_fragments_fails(tmp_path):
    config, build = library_case(tmp_path, {"cell_a": (40, 30, 50)}, [comparison("cell_a", 10.0, 9.0)])
    with pytest.raises(report.ReportError, match="holds no fragment"):
        report.library(config, build, "full", "two", tmp_path / "two.md", tmp_path / "signoff")


def test_library_report_takes_signoff_figures_by_hand(tmp_path):
    config, build = library_case(tmp_path, {"cell_a": (40, 30, 50)}, [comparison("cell_a", 10.0, 9.0)])
    report.library(config, build, "full", "one", tmp_path / "one.md", tmp_path / "signoff")
    text = (tmp_path / "one.md").read_text()
    # delays and transitions 1 %, 3 % and 10 % from the kit (the constraint is not counted): median 3 %; the table
    # 100 ps against the nearer side state's 99 ps, +1.0 %
    assert "| cell_a | 3.00% | +1.0% | delay/CLK-Q/rise |" in text and "2.50 %" in text and "ended PASS" in text


def test_library_report_of_a_corner_the_kit_ships_no_library_for(tmp_path):
    config, build = library_case(tmp_path, {"cell_a": (40, 30, 50)}, [comparison("cell_a", 10.0, 9.0)])
    config["corners"]["one"] = {}
    (tmp_path / "signoff" / "models" / "reference.one.csv").unlink()
    report.library(config, build, "full", "one", tmp_path / "one.md", tmp_path / "signoff")
    text = (tmp_path / "one.md").read_text()
    assert "| cell_a | not compared | +1.0% | delay/CLK-Q/rise |" in text
    assert "the kit ships no library at this corner, so no kit median is compared" in text


@pytest.mark.parametrize("order", [1, -1])
def test_nominal_error_of_another_corner_is_not_taken(tmp_path, order):
    # -5 % at corner two is larger than -1 % at corner one, and corner one's report takes its own
    items = [{"name": "cell_a/one/delay/CLK-Q/rise", "table_ps": 100.0, "ngspice_ps": 101.0},
             {"name": "cell_a/two/delay/CLK-Q/rise", "table_ps": 95.0, "ngspice_ps": 100.0}][::order]
    signoff_case(tmp_path, ["cell_a"], items=items)
    figures = report.signoff_figures(tmp_path, "one", ["cell_a"])
    assert figures["cells"]["cell_a"]["ngspice"] == (pytest.approx(100.0 / 101.0 - 1), "cell_a/one/delay/CLK-Q/rise")
    with pytest.raises(report.ReportError, match="judged no table of cell_a at three"):
        report.signoff_figures(tmp_path, "three", ["cell_a"], shipped=False)


@pytest.mark.parametrize("order", [1, -1])
def test_largest_nominal_error_in_both_orders(tmp_path, order):
    # 100 against 101 ps is -1 %; 50 against the nearer of 52 and 51 ps is -2 %
    items = [{"name": "cell_a/one/delay/CLK-Q/rise", "table_ps": 100.0, "ngspice_ps": 101.0},
             {"name": "cell_a/one/slew/CLK-Q/fall", "table_ps": 50.0, "ngspice_ps": [52.0, 51.0]}][::order]
    signoff_case(tmp_path, ["cell_a"], items=items)
    figures = report.signoff_figures(tmp_path, "one", ["cell_a"])
    assert figures["cells"]["cell_a"]["ngspice"] == (pytest.approx(50.0 / 51.0 - 1), "cell_a/one/slew/CLK-Q/fall")


@pytest.mark.parametrize("damage, message", [("csv", "is missing"), ("row", "cannot be read"), ("json", "not JSON"),
                                             ("cell", "judged no table of cell_b")])
def test_missing_or_garbled_signoff_run_fails(tmp_path, damage, message):
    signoff_case(tmp_path, ["cell_a"], rows=["cell_a,CLK-Q,rising_edge,cell_rise,0 0,abc,100"] if damage == "row" else None)
    if damage == "csv":
        (tmp_path / "models" / "reference.one.csv").unlink()
    if damage == "json":
        (tmp_path / "report.json").write_text("{ verdict")
    with pytest.raises(report.ReportError, match=message):
        report.signoff_figures(tmp_path, "one", ["cell_a", "cell_b"] if damage == "cell" else ["cell_a"])


def test_library_cost_names_the_load_and_the_decks_from_the_cache():
    stages = {"characterize": {"jobs": 8, "runs": {"one/cell_a": {"load": [0.5, 7.25], "decks": 10, "simulated": 10},
                                                   "one/cell_b": {"load": [7.5, 2.0]}}},
              "sigma": {"jobs": 8, "runs": {"one/cell_a": {"sensitivity": {"decks": 4, "simulated": 4},
                                                           "montecarlo": {"decks": 800, "simulated": 0}}}}}
    # the least and greatest over both cells, given in either order
    for cells in (["cell_a", "cell_b"], ["cell_b", "cell_a"]):
        sentence = report.run_load(stages, "one", cells)
        assert sentence.startswith("Characterisation ran on 8 jobs at a load average of 0.5 to 7.5;")
        assert "the load of sigma was not recorded" in sentence
    sentence = report.cached_decks(stages, "one", ["cell_a"])
    assert "800 of the 800 decks of the kit's Monte Carlo" in sentence and "sensitivity" not in sentence
    assert report.cached_decks(stages, "one", ["cell_a", "cell_b"]) == ""


def test_corner_misses_come_with_their_pending_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# rows\nvemta:devices:cold      at -40 C the fit misses dIoff by +123%\n"
                       "vemta:devices:other     not this corner\n")
    config = {"corners": {"cold": {"temperature": -40, "model_misses": ["vemta:devices:cold"]}, "warm": {}}}
    text = "\n".join(report.misses_text(config, "cold", pending))
    assert "At -40 C, the edge of the fitted model's range" in text
    assert "- vemta:devices:cold: at -40 C the fit misses dIoff by +123%" in text and "other" not in text
    assert report.misses_text(config, "warm", pending) == []

    config["corners"]["cold"]["model_misses"].append("vemta:devices:gone")
    with pytest.raises(report.ReportError, match="names vemta:devices:gone, which .* does not hold"):
        report.misses_text(config, "cold", pending)
    with pytest.raises(report.ReportError, match="is missing"):
        report.misses_text(config, "cold", tmp_path / "none")


def test_sample_decks_of_one_or_two_groups():
    assert report.sample_decks([3]) == "one deck a sample holding every judged point"
    text = report.sample_decks([3, 1])
    assert text.startswith("2 decks a sample, which hold 3 and 1 of the judged points and run with the sample's seed")


def test_library_report_gives_the_proof_with_its_cost(tmp_path):
    figures = {"cell": "sg13g2_dfrbp_1", "corner": "slow_1p08V_125C", "worst": {}, "kept": [], "spread": [],
               "counts": {"constraint": {"judged": 18, "passed": 13}, "capacitance state": {"judged": 20, "passed": 12}},
               "left_out": [{"address": {"group": "timing"}, "figures": []}] * 5,
               "cost": {"constraint": 196.6, "capacitance": 141.4}, "jobs": 8, "load": [4.1, 6.5]}
    (tmp_path / "sg13g2_dfrbp_1.proof.json").write_text(json.dumps(figures))
    text = "\n".join(report.proof_text(tmp_path, "slow_1p08V_125C"))
    # the spread of capacitance over states is no part of the gate's count
    assert "13 of the 18 figures" in text and "5 tables that missed" in text
    assert "338 core-s, of which 0 ran in its last run (8 jobs at a load average of 4.1 to 6.5" in text
    assert "has been proven off the grid yet" in "\n".join(report.proof_text(tmp_path / "none", "slow_1p08V_125C"))
    (tmp_path / "sg13g2_dfrbp_1.proof.json").write_text("{")
    with pytest.raises(report.ReportError, match="cannot be read"):
        report.proof_text(tmp_path, "slow_1p08V_125C")


def test_power_report_by_hand():
    def entry(pin, table, change, related_pin="A"):
        return {"pin": pin, "related_pin": related_pin, "when": "", "table": table, "change": change}

    figures = {"sg13g2_buf_1": [entry("A", "capacitance", (0.0001, 0.0023), ""),
                                entry("X", "cell_rise", (-0.005, 0.212)), entry("X", "cell_fall", (0.002, 0.035)),
                                entry("X", "rise_transition", (0.0, 0.012)), entry("X", "fall_transition", None),
                                entry("X", "rise_power", (0.0003, 0.0026)), entry("X", "fall_power", (-0.0001, 0.0019))],
               "sg13g2_inv_1": [entry("Y", "cell_fall", (0.001, 0.009))]}
    run = {"jobs": 2, "load": [1.5, 2.25], "wall_seconds": 3620.4, "manifest": "build/full/manifest.json",
           "core_seconds": {"sg13g2_buf_1": 812.4, "sg13g2_inv_1": 403.3},
           "simulated": {"sg13g2_buf_1": 100.2, "sg13g2_inv_1": 0.0}}
    text = report.power("slow_1p08V_125C", figures, run)
    # -5 ps of 212 ps, +0.3 fJ of 2.6 fJ, +0.1 fF of 2.3 fF
    assert ("| sg13g2_buf_1 | -5.00 ps (-2.4%), A->X cell_rise | +0.00 ps (+0.0%), A->X rise_transition "
            "| +0.30 fJ (+11.5%), A->X rise_power | +0.10 fF (+4.3%), A capacitance | 1 | 812 |") in text
    assert "| sg13g2_inv_1 | +1.00 ps (+11.1%), A->Y cell_fall |  |  |  | 0 | 403 |" in text
    assert "| tables on a new index | core-s |" in text
    # 812.4 and 403.3 core-s
    assert "took 1216 core-s at this corner" in text and "100 of them ran in the last run, which took 3620 s on 2 jobs" in text
    assert "load average of 1.5 before and 2.25 after" in text


def test_constraints_report_by_hand():
    def entry(pin, related_pin, table, grids, change):
        return {"pin": pin, "related_pin": related_pin, "when": "", "table": table, "change": change, "grids": grids}

    figures = {"sg13g2_dfrbp_1": [entry("D", "CLK", "setup_rising rise_constraint", [[4, 4], [5, 4]], None),
                                  entry("D", "CLK", "hold_rising fall_constraint", [[4, 4], [4, 4]], (0.002, 0.031))],
               "sg13g2_dlhq_1": [entry("GATE", "GATE", "min_pulse_width rise_constraint", [[6], [8]], None),
                                 entry("D", "GATE", "setup_falling rise_constraint", [[4, 4], [4, 4]],
                                       (-0.0004, 0.118))]}
    run = {"jobs": 2, "load": [1.5, 2.25], "wall_seconds": 3620.4, "manifest": "build/full/manifest.json",
           "core_seconds": {"sg13g2_dfrbp_1": 812.4, "sg13g2_dlhq_1": 403.3},
           "simulated": {"sg13g2_dfrbp_1": 100.2, "sg13g2_dlhq_1": 0.0}}
    text = report.constraints("slow_1p08V_125C", figures, run)
    assert "| sg13g2_dfrbp_1 | CLK->D | setup_rising rise_constraint | 4x4 | 5x4 |  |" in text
    # 2 ps of 31 ps, -0.4 ps of 118 ps
    assert "| sg13g2_dfrbp_1 | CLK->D | hold_rising fall_constraint | 4x4 | 4x4 | +2.0 ps |" in text
    assert "| sg13g2_dlhq_1 | GATE->D | setup_falling rise_constraint | 4x4 | 4x4 | -0.4 ps |" in text
    assert "| sg13g2_dlhq_1 | GATE->GATE | min_pulse_width rise_constraint | 6 | 8 |  |" in text
    # 812.4 and 403.3 core-s
    assert "took 1216 core-s at this corner" in text and "100 of them ran in the last run, which took 3620 s on 2 jobs" in text
    assert "load average of 1.5 before and 2.25 after" in text and "build/full/manifest.json" in text


def test_constraints_report_names_a_cell_that_kept_its_tables():
    line = "sg13g2_dfrbpq_1 low_1p08V_125C: hold_rising rise_constraint of D: the stage found -0.1314 ns"
    run = {"jobs": 8, "load": [1.0, 2.0], "wall_seconds": 10.0, "manifest": "build/full/manifest.json",
           "core_seconds": {"sg13g2_dfrbpq_1": 500.0}, "simulated": {"sg13g2_dfrbpq_1": 0.0}}
    text = report.constraints("low_1p08V_125C", {"sg13g2_dfrbpq_1": [line]}, run)
    assert f"- {line}" in text and "keeps its old constraint and pulse-width tables" in text
    assert "| sg13g2_dfrbpq_1 |" not in text
