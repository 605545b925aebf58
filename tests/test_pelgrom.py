import numpy
import pytest

from vemta import pelgrom
from vemta.pelgrom import FitError

TRUE = {"kpar": 5.0, "kparw": 0.05, "kparl": -0.02, "tcm": -0.004, "kpardl": 0.03}
WIDTHS = numpy.array([0.15, 0.3, 1.0, 3.0, 10.0, 10.0, 10.0, 10.0, 0.3, 1.0])
LENGTHS = numpy.array([0.13, 0.13, 0.13, 0.13, 0.13, 0.35, 1.0, 5.0, 1.0, 0.35])


def test_predict_matches_hand_value():
    # (5 - 0.004 * 73)^2 / (0.47 * 0.11) + (0.03 / 0.13^2)^2
    hand = numpy.sqrt(4.708 ** 2 / 0.0517 + (0.03 / 0.0169) ** 2)
    assert pelgrom.predict(TRUE, 0.42, 0.13, 100.0) == pytest.approx(hand, rel=1e-12)


def test_predict_rejects_negative_area():
    with pytest.raises(FitError, match="not positive"):
        pelgrom.predict({**TRUE, "kparl": -0.2}, 1.0, 0.13, 27.0)


def test_fit_recovers_coefficients():
    widths, lengths = numpy.tile(WIDTHS, 3), numpy.tile(LENGTHS, 3)
    temperatures = numpy.repeat([27.0, 75.0, 125.0], WIDTHS.size)
    sigma = pelgrom.predict(TRUE, widths, lengths, temperatures)
    result = pelgrom.fit(sigma, 0.016 * sigma, widths, lengths, temperatures, 27.0)
    for name, value in TRUE.items():
        assert result["coefficients"][name] == pytest.approx(value, rel=1e-5, abs=1e-8)
    assert result["chi2_per_dof"] < 1e-8


def test_fit_rejects_missing_values():
    sigma = numpy.ones(12)
    sigma[3] = numpy.nan
    with pytest.raises(FitError, match="missing"):
        pelgrom.fit(sigma, sigma, numpy.ones(12), numpy.ones(12), numpy.full(12, 27.0), 27.0)


def test_sigma_error_matches_gaussian_formula():
    values = numpy.random.default_rng(1).standard_normal(20000)
    sigma, error = pelgrom.sigma_and_error(values, 0)
    assert sigma == pytest.approx(1.0, rel=0.03)
    assert error == pytest.approx(1 / numpy.sqrt(2 * 20000), rel=0.1)


def test_sigma_needs_pairs():
    with pytest.raises(FitError, match="too few"):
        pelgrom.sigma_and_error(numpy.ones(3), 0)
