import numpy
import pytest

from vemta.devices import MeasurementError, threshold


def test_log_interpolation_matches_hand_value():
    gate = numpy.array([0.30, 0.31, 0.32])
    current = numpy.array([1e-8, 1e-7, 1e-6])
    # halfway in log between 1e-7 and 1e-6 is 10^-6.5
    assert threshold(gate, current, 10 ** -6.5) == pytest.approx(0.315, abs=1e-12)


def test_interpolation_error_against_fine_sweep():
    # exponential subthreshold slope of 85 mV/decade bending into strong inversion
    fine = numpy.arange(0.0, 1.2 + 5e-4, 1e-3)
    current = 1e-12 * 10 ** (fine / 0.085) / (1 + 10 ** ((fine - 0.45) / 0.085)) ** 0.8
    coarse = fine[::10]
    target = 2.3e-7
    exact = threshold(fine, current, target)
    assert abs(threshold(coarse, current[::10], target) - exact) < 0.2e-3


def test_crossing_below_sweep_fails():
    gate = numpy.linspace(0, 1.2, 121)
    with pytest.raises(MeasurementError, match="already exceeds"):
        threshold(gate, numpy.full(gate.size, 1e-5), 1e-7)


def test_crossing_above_sweep_fails():
    gate = numpy.linspace(0, 1.2, 121)
    with pytest.raises(MeasurementError, match="never reaches"):
        threshold(gate, numpy.full(gate.size, 1e-9), 1e-7)


def test_first_upward_crossing_is_taken():
    gate = numpy.array([0.0, 0.1, 0.2, 0.3])
    current = numpy.array([1e-9, 1e-6, 1e-8, 1e-5])
    assert threshold(gate, current, 1e-7) < 0.1


def test_crossing_in_the_last_interval():
    gate = numpy.array([1.17, 1.18, 1.19, 1.20])
    current = numpy.array([1e-9, 2e-9, 4e-9, 4e-8])
    # a tenth of the way up in log from 4e-9 to 4e-8
    assert threshold(gate, current, 4e-9 * 10 ** 0.1) == pytest.approx(1.191, abs=1e-12)
