import numpy
import pytest

from vemta import parameters
from vemta.models import write_include
from vemta.pelgrom import COEFFICIENTS, FitError

STATED = {"vth0": {"kpar": 3.9, "kparw": 0.15, "kparl": -0.03, "tcm": 0.004, "kpardl": 0.0},
          "beta": {"kpar": 0.7, "kparw": 0.25, "kparl": 0.06, "tcm": 0.0015, "kpardl": 0.0},
          "length": {"sigma": 2.0, "tcm": 0.002}}
WIDTHS = numpy.array([0.3, 1.0, 3.0, 10.0, 10.0, 10.0, 10.0, 0.3, 1.0] * 3)
LENGTHS = numpy.array([0.13, 0.13, 0.13, 0.13, 0.35, 1.0, 5.0, 1.0, 0.35] * 3)
TEMPERATURES = numpy.repeat([27.0, 75.0, 125.0], 9)


def known_slopes(widths=WIDTHS, lengths=LENGTHS):
    short = 0.13 / lengths
    return {("dVth", "vth0"): numpy.ones_like(widths), ("dVth", "beta"): -0.02 - 0.01 / widths,
            ("dVth", "length"): -1.3 * short ** 2, ("dIdlin", "vth0"): -0.16 * numpy.ones_like(widths),
            ("dIdlin", "beta"): numpy.ones_like(widths), ("dIdlin", "length"): -0.55 * short,
            ("dIdsat", "vth0"): -0.26 * numpy.ones_like(widths), ("dIdsat", "beta"): 0.95 - 0.02 / widths,
            ("dIdsat", "length"): -0.18 * short}


def made_up(stated=STATED, slopes=None):
    slopes = slopes or known_slopes()
    sigmas = parameters.parameter_sigmas(stated, WIDTHS, LENGTHS, TEMPERATURES, 27.0)
    figures = parameters.device_sigma(slopes, sigmas)
    return figures, {figure: 0.016 * values for figure, values in figures.items()}, slopes


def test_sigma_tables_by_hand():
    # one point written out: W 1 um, L 0.13 um, 27 C
    figures, _, _ = made_up()
    vth0 = 3.9 / numpy.sqrt(1.15 * 0.10)
    beta = 0.7 / numpy.sqrt(1.25 * 0.19)
    hand = numpy.sqrt(vth0 ** 2 + (0.03 * beta) ** 2 + (1.3 * 2.0) ** 2)
    assert figures["dVth"][1] == pytest.approx(hand, rel=1e-12)


def test_propagation_recovers_stated_sigmas():
    sigma, error, slopes = made_up()
    result = parameters.propagate(sigma, error, slopes, WIDTHS, LENGTHS, TEMPERATURES, 27.0)
    for name, stated in STATED.items():
        for key, value in stated.items():
            if key != "kpardl":
                assert result["coefficients"][name][key] == pytest.approx(value, rel=1e-4), (name, key)
    assert result["at_bound"] == []
    assert result["chi2_per_dof"] < 1e-6


def test_length_driven_to_its_bound_is_reported_there():
    stated = {**STATED, "length": {"sigma": 0.0, "tcm": 0.0}}
    sigma, error, slopes = made_up(stated)
    # data that ask for less than no length spread: take a little off every length-dominated sigma
    sigma = {figure: values * 0.995 for figure, values in sigma.items()}
    result = parameters.propagate(sigma, error, slopes, WIDTHS, LENGTHS, TEMPERATURES, 27.0)
    assert "length sigma" in result["at_bound"]
    assert result["coefficients"]["length"]["sigma"] == pytest.approx(0.0, abs=1e-6)


def test_singular_system_fails():
    sigma, error, slopes = made_up()
    slopes = {key: (numpy.zeros_like(value) if key[1] == "length" else value) for key, value in slopes.items()}
    with pytest.raises(FitError, match="singular"):
        parameters.propagate(sigma, error, slopes, WIDTHS, LENGTHS, TEMPERATURES, 27.0)


def test_missing_sigma_fails():
    sigma, error, slopes = made_up()
    sigma["dIdlin"] = sigma["dIdlin"].copy()
    sigma["dIdlin"][3] = numpy.nan
    with pytest.raises(FitError, match="dIdlin: a sigma or its error is missing"):
        parameters.propagate(sigma, error, slopes, WIDTHS, LENGTHS, TEMPERATURES, 27.0)


def test_sensitivities_by_central_difference():
    # variants: base, offset up and down (10 mV), width up and down (2 %), length up and down (2 nm)
    vth = numpy.array([0.40, 0.41, 0.39, 0.399, 0.401, 0.4026, 0.3974])
    ilinear = 1e-5 * numpy.exp(numpy.array([0.0, -0.016, 0.016, 0.02, -0.02, -0.011, 0.011]))
    idsat = 1e-4 * numpy.exp(numpy.array([0.0, -0.026, 0.026, 0.019, -0.019, -0.0036, 0.0036]))
    slopes = parameters.sensitivities({"vth": vth, "ilinear": ilinear, "idsat": idsat, "offset_step": 0.01,
                                       "width_step": 0.02, "length_step": 0.002})
    assert slopes[("dVth", "vth0")] == pytest.approx(1.0)
    assert slopes[("dVth", "beta")] == pytest.approx(-0.5)
    assert slopes[("dVth", "length")] == pytest.approx(1.3)
    assert slopes[("dIdlin", "vth0")] == pytest.approx(-0.16)
    assert slopes[("dIdlin", "beta")] == pytest.approx(1.0)
    assert slopes[("dIdlin", "length")] == pytest.approx(-0.55)
    assert slopes[("dIdsat", "length")] == pytest.approx(-0.18)


def test_forward_prediction_is_twice_the_device_variance():
    slopes = {key: numpy.array([[value[1]]]) for key, value in known_slopes().items()}
    predicted = parameters.forward(STATED, slopes, 1.0, 0.13, 27.0, 27.0, (0, 0))
    vth0 = 3.9 / numpy.sqrt(1.15 * 0.10)
    beta = 0.7 / numpy.sqrt(1.25 * 0.19)
    hand = numpy.sqrt(2 * ((0.16 * vth0) ** 2 + beta ** 2 + (0.55 * 2.0) ** 2))
    assert predicted["dIdlin"] == pytest.approx(hand, rel=1e-12)


def test_length_hand_calculation_catches_a_factor_of_two():
    # pmos-like point where the length carries most of Idlin's spread
    point = {"vth0": -0.16, "beta": 1.0, "length": -0.55}
    sigmas = parameters.parameter_sigmas(STATED, 10.0, 0.13, 27.0, 27.0)
    idlin = float(numpy.sqrt(sum((point[name] * sigmas[name]) ** 2 for name in point)))
    assert parameters.length_hand(idlin, point, STATED, 10.0, 0.13, 27.0, 27.0) == pytest.approx(2.0, rel=1e-12)
    # the length alone doubled moves the measured spread, and the hand value follows it by a factor of 2
    doubled = float(numpy.sqrt(idlin ** 2 + 3 * (0.55 * 2.0) ** 2))
    assert parameters.length_hand(doubled, point, STATED, 10.0, 0.13, 27.0, 27.0) == pytest.approx(4.0, rel=1e-12)


def test_length_hand_fails_when_the_rest_exceeds_the_measurement():
    point = {"vth0": -0.16, "beta": 1.0, "length": -0.55}
    with pytest.raises(FitError, match="exceed sigma"):
        parameters.length_hand(0.01, point, STATED, 10.0, 0.13, 27.0, 27.0)


def test_include_names_run_and_coefficients(tmp_path):
    coefficients = dict(zip(COEFFICIENTS, (3.9, -0.01, 0.008, 0.0002, 0.0)))
    model = {"tref": 27.0, "profile": "ci", "samples": 200, "seeds": [1000, 1199],
             "parameters": {polarity: {"vth0": coefficients, "beta": coefficients,
                                       "length": {"sigma": 2.1, "tcm": -0.001}} for polarity in ("nmos", "pmos")}}
    path = tmp_path / "mismatch.lib"
    write_include(model, path)
    text = path.read_text()
    assert "ci profile run, 200 samples, seeds 1000 to 1199" in text
    assert ".func vemta_vth0_nmos(w, l, t) {0.001 * vemta_sigma(3.9, -0.01, 0.008, 0.0002, 0, w, l, t)}" in text
    assert ".func vemta_length_pmos(t) {1e-09 * abs(2.1 + -0.001 * (t - vemta_tref))}" in text
    assert text.count(".func") == 7
    assert "* nmos drawn length" not in text
    model["parameter_errors"] = {polarity: {"length": {"sigma": 0.03, "tcm": 0.0004}} for polarity in ("nmos", "pmos")}
    write_include(model, path)
    assert "* pmos drawn length: sigma_L 2.1 +/- 0.03 nm at 27 C, TCM -0.001 +/- 0.0004 nm/K" in path.read_text()
