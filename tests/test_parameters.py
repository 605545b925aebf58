import numpy
import pytest

from vemta import parameters
from vemta.models import write_include
from vemta.pelgrom import COEFFICIENTS, FitError


def slopes(**values):
    base = {"vth_offset": 1.0, "vth_width": -0.05, "idsat_offset": -200.0, "idsat_width": 100.0}
    base.update(values)
    return {name: numpy.array([value]) for name, value in base.items()}


def test_solve_matches_hand_solution():
    # Var(Vth) = 1 * x + 0.0025 * y, Var(Idsat) = 40000 * x + 10000 * y with x = 4e-4 V^2, y = 1e-3
    threshold = numpy.array([4e-4 + 0.0025 * 1e-3])
    current = numpy.array([40000 * 4e-4 + 10000 * 1e-3])
    offset, width = parameters.solve(threshold, current, slopes())
    # Cramer's rule: det = 1 * 10000 - 0.0025 * 40000 = 9900
    hand_offset = (10000 * threshold[0] - 0.0025 * current[0]) / 9900
    hand_width = (1 * current[0] - 40000 * threshold[0]) / 9900
    assert offset[0] == pytest.approx(hand_offset, rel=1e-12) and offset[0] == pytest.approx(4e-4, rel=1e-9)
    assert width[0] == pytest.approx(hand_width, rel=1e-12) and width[0] == pytest.approx(1e-3, rel=1e-9)


def test_dependent_sensitivities_fail():
    with pytest.raises(FitError, match="not independent"):
        parameters.solve(numpy.array([1.0]), numpy.array([1.0]),
                         slopes(vth_width=1.0, idsat_offset=100.0, idsat_width=100.0))


def test_sensitivities_by_central_difference():
    vth = numpy.array([0.40, 0.41, 0.39, 0.399, 0.401])
    idsat = 1e-4 * numpy.exp(numpy.array([0.0, -0.02, 0.02, 0.02, -0.02]))
    result = parameters.sensitivities(vth, idsat, 0.01, 0.02)
    assert result["vth_offset"] == pytest.approx(1.0)
    assert result["vth_width"] == pytest.approx(-0.05)
    assert result["idsat_offset"] == pytest.approx(-200.0)
    assert result["idsat_width"] == pytest.approx(100.0)


def test_negative_solution_is_left_out():
    rng = numpy.random.default_rng(5)
    dvth = rng.standard_normal((20, 1, 1, 2, 10))
    didsat = rng.standard_normal((20, 1, 1, 2, 10))
    # the second geometry's Idsat spread is far below what its Vth spread alone demands
    didsat[..., 1, :] *= 1e-3
    sensitivity = {name: numpy.ones((1, 1, 2)) * value[0] for name, value in slopes().items()}
    sigma, error, valid = parameters.model_sigmas(dvth, didsat, sensitivity)
    assert valid[0, 0, 0] and not valid[0, 0, 1]
    assert numpy.isnan(sigma["vth0"][0, 0, 1]) and numpy.isfinite(sigma["vth0"][0, 0, 0])


def test_include_names_run_and_coefficients(tmp_path):
    coefficients = dict(zip(COEFFICIENTS, (3.9, -0.01, 0.008, 0.0002, 0.04)))
    model = {"tref": 27.0, "profile": "ci", "samples": 200, "seeds": [1000, 1199],
             "parameters": {polarity: {"vth0": coefficients, "beta": coefficients} for polarity in ("nmos", "pmos")}}
    path = tmp_path / "mismatch.lib"
    write_include(model, path)
    text = path.read_text()
    assert "ci profile run, 200 samples, seeds 1000 to 1199" in text
    assert ".func vemta_vth0_nmos(w, l, t) {0.001 * vemta_sigma(3.9, -0.01, 0.008, 0.0002, 0.04, w, l, t)}" in text
    assert text.count(".func") == 5
