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
    return {"coefficients": {"kpar": 1.0, "kparw": kparw, "kparl": kparl, "tcm": 0.0, "kpardl": kpardl},
            "covariance": covariance}


def width_length_inputs(first, second):
    widths = numpy.array([0.15, 1.0, 10.0, 10.0])
    lengths = numpy.array([0.13, 0.13, 0.13, 1.0])
    coefficients = {"kpar": 1.0, "kparw": 0.3, "kparl": -0.05, "tcm": 0.0, "kpardl": first["coefficients"]["kpardl"]}
    sigma = pelgrom.predict(coefficients, widths, lengths, 27.0)
    entries = {("nmos", "dVth"): first, ("pmos", "dIdsat"): second}
    return entries, {key: sigma for key in entries}, widths, lengths


def test_swap_check_takes_most_separated_figure_in_both_orders():
    strong, weak = entry(0.3, -0.05, 0.01), entry(0.01, 0.0, 0.01)
    for first, second, expected in ((strong, weak, "nmos dVth"), (weak, strong, "pmos dIdsat")):
        result = fitting.width_length_check(*width_length_inputs(first, second))
        assert result["figure"] == expected
        assert result["judged"] and result["passed"]
        assert result["kparw"]["hand"] == pytest.approx(0.3, rel=1e-9)
        assert result["kparl"]["hand"] == pytest.approx(-0.05, rel=1e-9)


def test_swap_check_takes_drawn_length_out():
    result = fitting.width_length_check(*width_length_inputs(entry(0.3, -0.05, 0.01, kpardl=0.01), entry(0.0, 0.0, 0.01)))
    assert result["kparw"]["hand"] == pytest.approx(0.3, rel=1e-9)
    assert result["kparl"]["hand"] == pytest.approx(-0.05, rel=1e-9)


def test_two_point_rejects_floor_above_sigma():
    with pytest.raises(FitError, match="exceeds"):
        fitting.two_point(1.0, 0.5, 0.2, 1.0, 0.1, 0.6)


def test_swap_is_caught():
    swapped = entry(-0.05, 0.3, 0.01)
    result = fitting.width_length_check(*width_length_inputs(swapped, entry(0.0, 0.0, 0.01)))
    assert result["judged"] and not result["passed"]


@pytest.mark.parametrize("difference, judged", [(0.039, False), (0.041, True)])
def test_swap_check_four_standard_errors(difference, judged):
    # difference / sqrt(2 * 0.007071^2) = difference / 0.01
    close = entry(0.3, 0.3 - difference, 0.007071)
    result = fitting.width_length_check(*width_length_inputs(close, entry(0.0, 0.0, 1.0)))
    assert result["judged"] is judged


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


def test_failures_when_no_figure_is_judged():
    result = {"proof": {"passed": True}, "tcm": {"nmos dVth": {"judged": False}, "pmos dVth": {"judged": False}},
              "swap": {"judged": False}}
    assert fitting.failures(result) == ["TCM hand calculation: no figure has a fitted TCM four standard errors from zero"]
    result["tcm"]["pmos dVth"] = {"judged": True, "passed": True}
    assert fitting.failures(result) == []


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
