import math

import pytest

from vemta import characterize
from vemta.measure import Bisection, MeasurementError
from vemta.search import SecantSearch

RESOLUTION = 0.002
LIMIT = 0.10


def exponential(unsettled, start, slope):
    """A made-up setup curve: no output at or below `unsettled`, and a push-out that falls by e every 1/slope ns."""
    def pushout(offset):
        if offset <= unsettled:
            return None
        return start * math.exp(-slope * (offset - unsettled))
    limit = unsettled + math.log(start / LIMIT) / slope
    return pushout, limit


def step(edge):
    """Far past the limit below `edge`, and just inside it above, so every secant lands beside the passing end."""
    return (lambda offset: 5.0 if offset < edge else 0.099), edge


def run(search, pushout):
    def test(offset):
        value = pushout(offset)
        return value is not None and value <= LIMIT, value

    (low_passed, low_value), (high_passed, high_value) = test(search.low), test(search.high)
    if isinstance(search, SecantSearch):
        search.bracket(low_passed, high_passed, low_value, high_value)
    else:
        search.bracket(low_passed, high_passed)
    probes = 0
    while not search.done:
        probe = search.probe()
        assert search.low < probe < search.high
        passed, value = test(probe)
        if isinstance(search, SecantSearch):
            search.update(probe, passed, value)
        else:
            search.update(probe, passed)
        probes += 1
    return search.result, probes


@pytest.mark.parametrize("unsettled, start, slope", [(0.25, 2.0, 25.0), (-0.4, 0.8, 60.0), (0.9, 5.0, 10.0)])
def test_secant_ends_within_resolution_of_a_known_limit_in_fewer_probes(unsettled, start, slope):
    pushout, limit = exponential(unsettled, start, slope)
    found, probes = run(SecantSearch(-1.5, 2.5, RESOLUTION, LIMIT), pushout)
    assert limit <= found <= limit + RESOLUTION
    halving, halving_probes = run(Bisection(-1.5, 2.5, RESOLUTION), pushout)
    assert limit <= halving <= limit + RESOLUTION
    assert probes < halving_probes


def test_secant_inside_a_narrow_interval_takes_few_probes():
    pushout, limit = exponential(0.25, 2.0, 25.0)
    found, probes = run(SecantSearch(limit - 0.05, limit + 0.08, RESOLUTION, LIMIT), pushout)
    assert limit <= found <= limit + RESOLUTION
    assert probes <= 3


def test_a_step_falls_back_to_halving():
    pushout, limit = step(0.3137)
    search = SecantSearch(-1.0, 1.0, RESOLUTION, LIMIT)
    found, probes = run(search, pushout)
    assert limit <= found <= limit + RESOLUTION
    assert search.secants < probes
    _, halving_probes = run(Bisection(-1.0, 1.0, RESOLUTION), pushout)
    assert probes <= 3 * halving_probes


def test_probes_keep_a_resolution_from_either_end():
    search = SecantSearch(0.0, 0.01, RESOLUTION, LIMIT)
    # the secant of these two ends meets the limit a hair inside the high end
    search.bracket(False, True, 1.0, 0.0999)
    assert search.probe() == pytest.approx(0.01 - RESOLUTION)
    search = SecantSearch(0.0, 0.01, RESOLUTION, LIMIT)
    search.bracket(False, True, 0.1001, 0.001)
    assert search.probe() == pytest.approx(RESOLUTION)
    # narrower than two resolutions, the probe closes the interval on either side
    search = SecantSearch(0.0, 0.003, RESOLUTION, LIMIT)
    search.bracket(False, True, 1.0, 0.0999)
    assert search.probe() == pytest.approx(0.002)


@pytest.mark.parametrize("width, done", [(RESOLUTION * 0.9999, True), (RESOLUTION * 1.0001, False)])
def test_stops_at_the_resolution_and_not_before(width, done):
    search = SecantSearch(0.0, width, RESOLUTION, LIMIT)
    search.bracket(False, True, 0.5, 0.05)
    assert search.done is done
    if not done:
        probe = search.probe()
        search.update(probe, True, 0.08)
        assert search.done and search.result == probe


@pytest.mark.parametrize("low_passed, high_passed, where", [(True, True, "low end"), (False, False, "high end")])
def test_unbracketed_search_fails(low_passed, high_passed, where):
    search = SecantSearch(-1.0, 1.0, RESOLUTION, LIMIT, "setup D rise")
    with pytest.raises(MeasurementError, match=f"not bracketed.*{where}"):
        search.bracket(low_passed, high_passed)


def test_the_estimate_does_not_hang_on_the_order_of_the_probes():
    pushout, _ = exponential(0.25, 2.0, 25.0)
    offsets = [0.3, 0.42, 0.36]
    estimates = []
    for order in (offsets, offsets[::-1]):
        search = SecantSearch(0.2, 0.6, RESOLUTION, LIMIT)
        search.bracket(False, True, None, pushout(0.6))
        for offset in order:
            value = pushout(offset)
            if search.low < offset < search.high:
                search.update(offset, value <= LIMIT, value)
            else:
                search.record(offset, value <= LIMIT, value)
        estimates.append(search.estimate())
    assert estimates[0] == pytest.approx(estimates[1])


@pytest.mark.parametrize("passed, pushout, message", [(True, float("nan"), "not a number"),
                                                      (True, 0.2, "contradicts a test that passed"),
                                                      (False, 0.05, "contradicts a test that failed")])
def test_a_garbled_pushout_fails(passed, pushout, message):
    search = SecantSearch(0.0, 1.0, RESOLUTION, LIMIT, "hold")
    search.bracket(False, True, None, 0.0)
    with pytest.raises(MeasurementError, match=message):
        search.update(0.5, passed, pushout)


def test_a_limit_that_is_not_positive_fails():
    with pytest.raises(MeasurementError, match="not positive"):
        SecantSearch(0.0, 1.0, RESOLUTION, 0.0)


def test_pushout_of_a_row():
    assert characterize.pushout_of([1.0, 0.33], 0.30, False) == pytest.approx(0.10)
    assert characterize.pushout_of([0.0, float("nan")], 0.30, False) is None
    assert characterize.pushout_of([1.0, float("nan")], None, True) is None
    # a pass decided on the delay stays a pass a rounding error past the limit
    row = [1.0, 1.1 * 0.3]
    search = SecantSearch(0.0, 1.0, RESOLUTION, LIMIT)
    search.bracket(False, characterize.passes(row, 0.3, LIMIT, False), 0.5, characterize.pushout_of(row, 0.3, False))


def test_a_step_moves_from_the_last_probe_and_doubles_until_the_middle_is_nearer():
    search = SecantSearch(0.0, 2.0, RESOLUTION, LIMIT, step=0.03)
    search.bracket(False, True, None, None)
    search.mode = "start"
    search.update(0.5, False, None)
    assert search.probe() == pytest.approx(0.53) and search.mode == "step"
    search.update(0.53, False, None)
    assert search.probe() == pytest.approx(0.59)
    search.update(0.59, False, None)
    assert search.probe() == pytest.approx(0.71)
    search.update(0.71, False, None)
    # a step of 0.24 reaches 0.95, nearer than the middle at 1.355
    assert search.probe() == pytest.approx(0.95)
    search.update(0.95, True, 0.0)
    # from a passing probe the step goes down, but 0.48 is farther than the middle, 0.83
    assert search.probe() == pytest.approx(0.83) and search.mode == "halving"


def test_one_probe_and_a_given_slope_make_an_estimate():
    search = SecantSearch(0.0, 1.0, RESOLUTION, LIMIT, slope=-25.0)
    search.bracket(False, True, None, 0.0)
    search.mode = "start"
    search.update(0.6, True, 0.05)
    # ln(0.1 / 0.05) / 25 before the probe
    assert search.estimate() == pytest.approx(0.6 - math.log(2.0) / 25.0)
    assert SecantSearch(0.0, 1.0, RESOLUTION, LIMIT).estimate() is None


@pytest.mark.parametrize("options, message", [({"slope": 2.0}, "not negative"), ({"slope": float("nan")}, "not negative"),
                                              ({"step": 0.0}, "step 0.0 is not positive")])
def test_a_bad_slope_or_step_fails(options, message):
    with pytest.raises(MeasurementError, match=message):
        SecantSearch(0.0, 1.0, RESOLUTION, LIMIT, **options)
