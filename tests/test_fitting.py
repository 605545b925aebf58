import numpy
import pytest

from vemta import fitting, pelgrom
from vemta.pelgrom import FitError


def row(error, figure="dVth", polarity="nmos"):
    return {"polarity": polarity, "figure": figure, "error": error, "error_se": 0.01}


@pytest.mark.parametrize("error, passed", [(0.149, True), (0.151, False), (-0.149, True), (-0.151, False)])
def test_proof_bound(error, passed):
    assert fitting.judge_proof([row(0.01), row(error, "dIoff")], 0.15)["passed"] is passed


def test_proof_worst_in_both_orders():
    for rows in ([row(0.05, "dIdsat"), row(-0.12, "dIoff")], [row(-0.12, "dIoff"), row(0.05, "dIdsat")]):
        proof = fitting.judge_proof(rows, 0.15)
        assert proof["worst"] == pytest.approx(0.12)
        assert proof["worst_row"] == "nmos dIoff"


def test_proof_without_rows_fails():
    with pytest.raises(FitError):
        fitting.judge_proof([], 0.15)


def test_two_point_hand_solution():
    sigma = lambda width: 3.0 / numpy.sqrt((width + 0.1) * 0.13)
    assert fitting.two_point(sigma(0.2), sigma(1.0), 0.2, 1.0) == pytest.approx(0.1, rel=1e-12)


def test_two_point_rejects_falling_inverse_variance():
    with pytest.raises(FitError, match="does not rise"):
        fitting.two_point(1.0, 2.0, 0.2, 1.0)


@pytest.mark.parametrize("fitted, passed", [(0.49, False), (0.51, True), (1.99, True), (2.01, False), (-1.0, False)])
def test_compare_limits(fitted, passed):
    assert fitting.compare(fitted, 1.0)["passed"] is passed


def entry(kparw, kparl, error, kpardl=0.0):
    covariance = numpy.diag([1.0, error ** 2, error ** 2, 1.0, 1.0])
    coefficients = {"kpar": 1.0, "kparw": kparw, "kparl": kparl, "tcm": 0.0, "kpardl": kpardl}
    return {"coefficients": coefficients, "errors": {name: 0.01 for name in coefficients}, "covariance": covariance}


GRID_W = numpy.array([0.15, 1.0, 10.0, 10.0])
GRID_L = numpy.array([0.13, 0.13, 0.13, 1.0])


def test_two_point_score_recovers_the_form_with_its_error():
    coefficients = {"kpar": 1.0, "kparw": 0.3, "kparl": -0.05, "tcm": 0.0, "kpardl": 0.01}
    sigma = pelgrom.predict(coefficients, GRID_W, GRID_L, 27.0)
    error = 0.016 * sigma
    score = fitting.two_point_score(sigma, error, GRID_W, GRID_L, 0.01)
    assert score["kparw"]["value"] == pytest.approx(0.3, rel=1e-9)
    assert score["kparl"]["value"] == pytest.approx(-0.05, rel=1e-9)
    assert score["kparw"]["sizes"] == [0.15, 10.0] and score["kparl"]["sizes"] == [0.13, 1.0]
    # a larger error on the sigmas gives a proportionally larger error of the solution
    doubled = fitting.two_point_score(sigma, 2 * error, GRID_W, GRID_L, 0.01)
    assert doubled["kparw"]["error"] == pytest.approx(2 * score["kparw"]["error"], rel=1e-3)
    assert score["kparw"]["error"] > 0


def test_two_point_score_states_a_failed_solution():
    sigma = numpy.array([1.0, 2.0, 3.0, 1.0])
    score = fitting.two_point_score(sigma, 0.01 * sigma, GRID_W, GRID_L, 0.0)
    assert score["kparw"]["value"] is None and "does not rise" in score["kparw"]["reason"]


def test_score_gates_nothing():
    entries = {("nmos", "dVth"): entry(0.3, -0.05, 0.01)}
    sigma = {("nmos", "dVth"): numpy.array([1.0, 2.0, 3.0, 1.0])}
    score = fitting.width_length_score(entries, sigma, {key: 0.01 * value for key, value in sigma.items()},
                                       GRID_W, GRID_L)
    assert set(score["nmos dVth"]) == {"fitted", "separation", "two_point"}
    base = {"proof": {"passed": True}, "tcm": {"nmos dVth": {"judged": True, "passed": True}},
            "forward": {"passed": True}, "known_answer": {"rows": []}, "length_check": {"passed": True},
            "score": score}
    assert fitting.failures(base) == []


def paired(slope_per_geometry, samples=60, pairs=10, seed=3):
    generator = numpy.random.default_rng(seed)
    base = generator.standard_normal((samples, 1, len(slope_per_geometry), pairs))
    scale = numpy.array([[1.0 + 0.0 * s for s in slope_per_geometry],
                         [1.0 + 98 * s for s in slope_per_geometry]])
    return base * scale[None, :, :, None]


def tcm_entry(tcm, error):
    coefficients = {"kpar": 0.15, "kparw": 0.0, "kparl": 0.0, "tcm": tcm, "kpardl": 0.0}
    return {"coefficients": coefficients, "errors": {name: error for name in coefficients}}


def test_tcm_check_passes_true_sign_and_catches_flip():
    widths, lengths = numpy.array([0.15, 10.0]), numpy.array([0.13, 5.0])
    pairs = paired([-0.002, 0.0])
    # sigma is 1 at 27 C on the small geometry, so kpar = sqrt(0.15 * 0.13)
    unit = numpy.sqrt(0.15 * 0.13)
    good = tcm_entry(-0.002 * unit, 1e-6)
    good["coefficients"]["kpar"] = unit
    result = fitting.tcm_check(good, pairs, widths, lengths, 0, 1, [27.0, 125.0], 27.0)
    assert result["judged"] and result["passed"]
    assert result["geometry"] == [0.15, 0.13]
    assert result["fitted"] == pytest.approx(-0.002, rel=1e-9)
    good["coefficients"]["tcm"] *= -1
    flipped = fitting.tcm_check(good, pairs, widths, lengths, 0, 1, [27.0, 125.0], 27.0)
    assert flipped["judged"] and not flipped["passed"]


@pytest.mark.parametrize("error, judged", [(0.0026, False), (0.0024, True)])
def test_tcm_check_four_standard_errors(error, judged):
    # tcm 0.01 against an error just above and just below a quarter of it
    widths, lengths = numpy.array([0.15, 10.0]), numpy.array([0.13, 5.0])
    result = fitting.tcm_check(tcm_entry(0.01, error), paired([-0.002, 0.0]), widths, lengths, 0, 1,
                               [27.0, 125.0], 27.0)
    assert result["judged"] is judged


def test_tcm_check_geometry_in_both_orders():
    widths, lengths = numpy.array([0.15, 10.0]), numpy.array([0.13, 5.0])
    first = fitting.tcm_check(tcm_entry(0.01, 1e-6), paired([-0.002, 0.0]), widths, lengths, 0, 1, [27.0, 125.0], 27.0)
    second = fitting.tcm_check(tcm_entry(0.01, 1e-6), paired([0.0, -0.002]), widths, lengths, 0, 1, [27.0, 125.0], 27.0)
    assert first["geometry"] == [0.15, 0.13] and second["geometry"] == [10.0, 5.0]


def passing_result():
    return {"proof": {"passed": True}, "tcm": {"nmos dVth": {"judged": False}, "pmos dVth": {"judged": True, "passed": True}},
            "forward": {"passed": True, "worst": 0.05, "worst_row": "pmos dIdlin", "bound": 0.15},
            "known_answer": {"rows": [{"where": "nmos dVth", "coefficient": "kparw", "stated": 0.2, "recovered": 0.2,
                                       "ratio": 1.0, "passed": True}]},
            "length_check": {"passed": True, "width": 10.0, "length": 0.13, "fitted": 2.0, "hand": 2.0, "ratio": 1.0}}


def test_failures_when_no_figure_is_judged():
    result = passing_result()
    result["tcm"]["pmos dVth"] = {"judged": False}
    assert fitting.failures(result) == ["TCM hand calculation: no figure has a fitted TCM four standard errors from zero"]
    assert fitting.failures(passing_result()) == []


def test_failures_name_each_gate():
    result = passing_result()
    result["forward"].update(passed=False, worst=0.2)
    result["known_answer"]["rows"][0].update(recovered=-0.04, ratio=-0.2, passed=False)
    result["length_check"].update(passed=False, fitted=4.0, ratio=2.0)
    lines = fitting.failures(result)
    assert len(lines) == 3
    assert lines[0].startswith("forward prediction of the applied model: worst error 20.0% (pmos dIdlin)")
    assert lines[1].startswith("known-answer kparw of nmos dVth: recovered -0.04 against stated 0.2")
    assert lines[2].startswith("length hand calculation pmos W 10 um, L 0.13 um")


def test_run_without_devices_fails(tmp_path):
    with pytest.raises(FitError, match="run 'vemta devices' first"):
        fitting.run({"devices": {"tref": 27}}, tmp_path)


def test_jackknife_slope_against_formula():
    # the hot devices are the cold ones scaled by 1.098, so the slope is 0.001 sigma per kelvin and its
    # error is 0.001 times that of sigma, sigma / sqrt(2 N) for Gaussian pairs
    generator = numpy.random.default_rng(11)
    low = generator.standard_normal((400, 10))
    slope, error = fitting.jackknife_slope(low, 1.098 * low, 98.0)
    assert slope == pytest.approx(0.001 * low.std(ddof=1), rel=1e-9)
    assert error == pytest.approx(0.001 / numpy.sqrt(2 * 4000), rel=0.15)


@pytest.mark.parametrize("ratio, passed", [(1.149, True), (1.151, False), (0.851, True), (0.849, False)])
def test_forward_prediction_bound(ratio, passed):
    rows = [fitting.held_out_row("pmos", "dIdlin", 100.0, 3.0 * ratio, 3.0, 0.05),
            fitting.held_out_row("nmos", "dVth", 100.0, 24.0, 24.5, 0.4)]
    result = passing_result()
    result["forward"] = fitting.judge_proof(rows, 0.15)
    assert result["forward"]["passed"] is passed
    assert result["forward"]["worst_row"] == "pmos dIdlin"
    lines = fitting.failures(result)
    assert lines == ([] if passed else [f"forward prediction of the applied model: worst error "
                                        f"{abs(ratio - 1):.1%} (pmos dIdlin) exceeds 15%"])
