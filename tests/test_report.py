import json

import numpy
import pytest

from vemta import report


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


def study_run(folder, seed, separations, judged=True, samples=200):
    best = max(separations, key=separations.get)
    swap = {"separations": separations, "figure": best, "judged": judged, "passed": judged}
    if judged:
        swap.update(kparw={"ratio": 0.8}, kparl={"ratio": 1.3})
    entry = {"coefficients": {"kparw": -0.01, "kparl": 0.01}, "covariance": numpy.diag([1, 1e-6, 1e-6, 1, 1]).tolist()}
    result = {"meta": {"profile": "ci", "samples": samples, "seeds": [seed, seed + samples - 1], "widths": [1.0],
                       "lengths": [1.0], "pairs": 10},
              "swap": swap, "proof": {"worst": 0.03, "worst_row": "pmos dIdsat"},
              "parameters": {"entries": {"nmos beta": entry}}}
    (folder / "fit").mkdir(parents=True)
    (folder / "fit" / "result.json").write_text(json.dumps(result))
    return folder


def study_rows(path):
    return [line for line in path.read_text().splitlines() if line.startswith("| 3") or line.startswith("| 4")]


@pytest.mark.parametrize("order", [("a", "b"), ("b", "a")])
def test_seed_study_largest_separation_in_both_orders(tmp_path, order):
    values = {"a": 4.6, "b": 1.2}
    separations = {key: values[key] for key in order}
    run = study_run(tmp_path / "one", 31000, separations)
    report.seed_study([run], tmp_path / "study.md")
    row = study_rows(tmp_path / "study.md")[0]
    assert "| a | 4.6 |" in row and "pass" in row


def test_seed_study_names_an_unjudged_seed(tmp_path):
    runs = [study_run(tmp_path / "one", 31000, {"a": 4.1, "b": 1.0}),
            study_run(tmp_path / "two", 41000, {"a": 3.9, "b": 1.0}, judged=False)]
    report.seed_study(runs, tmp_path / "study.md")
    rows = study_rows(tmp_path / "study.md")
    assert "pass" in rows[0] and "| 3.9 |" in rows[1] and "not judged" in rows[1]
    # the model parameters' separation, 0.02 over sqrt(2e-6), is reported beside
    assert "| 14.1 |" in (tmp_path / "study.md").read_text()


def test_seed_study_refuses_runs_that_differ_in_more_than_the_seed(tmp_path):
    runs = [study_run(tmp_path / "one", 31000, {"a": 4.1}), study_run(tmp_path / "two", 41000, {"a": 4.1}, samples=150)]
    with pytest.raises(report.ReportError, match="differ"):
        report.seed_study(runs, tmp_path / "study.md")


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
                                   "corners": ["one", "two"], "budget_cell_corner": 100}}}
    build = tmp_path / "build"
    for cell, (characterize, sensitivity, montecarlo) in costs.items():
        (tmp_path / "lib" / "one").mkdir(parents=True, exist_ok=True)
        (tmp_path / "lib" / "one" / f"{cell}.lib").write_text("library (x) { }\n")
        for stage, record in (("characterize", {"arcs": [{}, {}], "constraints": [{}], "min_pulse_width": [],
                                                "core_seconds": characterize}),
                              ("sigma", {"arcs": [{"related_pin": "CLK", "pin": "Q", "ocv_sigma_cell_rise": [[1]]}],
                                         "omitted": [{"table": "rise_transition"}],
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


def comparison(cell, lib_ps, mc_ps):
    return {"cell": cell, "corner": "one", "lib_ps": lib_ps, "mc_ps": mc_ps, "error": lib_ps / mc_ps - 1,
            "error_se": 0.03, "bound_ps": max(0.15 * mc_ps, 1.0), "passed": abs(lib_ps - mc_ps) <= max(0.15 * mc_ps, 1.0)}


@pytest.mark.parametrize("order", [1, -1])
def test_library_report_costs_and_estimate_by_hand(tmp_path, order):
    items = [comparison("cell_a", 10.0, 9.0), comparison("cell_a", 2.0, 1.5)][::order]
    config, build = library_case(tmp_path, {"cell_a": (40, 30, 50)}, items)
    result = report.library(config, build, "full", "one", tmp_path / "one.md", tmp_path / "signoff")
    text = (tmp_path / "one.md").read_text()
    # 120 core-s for the one cell built; two cells at two corners at that mean
    assert result["mean"] == 120 and result["whole"] == 480 and result["missing"] == ["cell_b"]
    assert "1 of 1 cells over" in text and "| cell_a | 40 | 30 | 50 | 0 | 120 |" in text
    # the largest error is +33 % (2.0 against 1.5 ps); the nearest to its bound is 10.0 against 9.0 ps, 0.74 of 1.35 ps
    assert "+33.3%" in text and "| 0.74 |" in text and "2 of 2" in text and "1 of 2" in text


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
