import math

import numpy

from vemta.measure import Bisection, MeasurementError


class SecantSearch(Bisection):
    """The same search, probing where the logarithm of the push-out, interpolated, meets the limit.

    Near the limit the push-out of the clock-to-output delay over its reference falls off exponentially with
    the offset, so its logarithm is close to a straight line, and it bends slowly. With three probes of a
    positive push-out, the offset is a parabola in the log push-out through the three nearest the limit (as in
    Brent's method). With two, it is the secant through them, one on either side where both exist. With one,
    a slope given from searches nearby stands in for the second. With none, a search given a step moves that
    far from its last probe, doubling the step each time, as long as that stays nearer than the middle.

    An interpolated probe lies at least a resolution inside the interval, or within a resolution of both ends
    once the interval is narrower than two, so a probe beside the limit closes it. The probe halves the
    interval where no line can be drawn, where the line meets the limit more than a resolution outside the
    interval, and after two interpolated probes that together did not halve it, so the search takes at most
    about three times the probes of halving. A test that only asks that the output hold has no push-out and is
    halved throughout."""

    def __init__(self, low, high, resolution, limit, label="", slope=None, step=None):
        super().__init__(low, high, resolution, label)
        if step is not None and not step > 0:
            raise MeasurementError(f"{label}: step {step} is not positive")
        if not limit > 0:
            raise MeasurementError(f"{label}: push-out limit {limit} is not positive")
        if slope is not None and not (numpy.isfinite(slope) and slope < 0):
            raise MeasurementError(f"{label}: slope {slope} of the log push-out is not negative")
        self.limit = limit
        self.slope = slope
        self.step = step
        self.last = None
        self.known = {}
        self.widths = []
        self.mode = None
        self.probes = 0
        self.secants = 0

    def bracket(self, low_passed, high_passed, low_pushout=None, high_pushout=None):
        super().bracket(low_passed, high_passed)
        self.record(self.low, low_passed, low_pushout)
        self.record(self.high, high_passed, high_pushout)

    def record(self, value, passed, pushout):
        if pushout is None:
            return
        if not numpy.isfinite(pushout):
            raise MeasurementError(f"{self.label}: push-out {pushout} at {value:.6g} is not a number")
        # a pass decided on the delay itself may sit a rounding error past the limit
        if (passed and pushout > self.limit * (1 + 1e-9)) or (not passed and pushout < self.limit * (1 - 1e-9)):
            raise MeasurementError(f"{self.label}: push-out {pushout:.4g} at {value:.6g} contradicts a test that "
                                   f"{'passed' if passed else 'failed'}")
        if pushout > 0:
            self.known[value] = math.log(pushout)

    def pair(self):
        """The two probes that the secant runs through, or None."""
        failing = sorted(value for value in self.known if value <= self.low)
        passing = sorted(value for value in self.known if value >= self.high)
        if failing and passing:
            return failing[-1], passing[0]
        if len(passing) >= 2:
            return passing[0], passing[1]
        if len(failing) >= 2:
            return failing[-2], failing[-1]
        return None

    def gradient(self):
        """Slope of the log push-out between the secant's two probes, or None."""
        pair = self.pair()
        if pair is None:
            return None
        left, right = pair
        return (self.known[right] - self.known[left]) / (right - left)

    def estimate(self):
        """Where the log push-out meets the limit: on a parabola in it through the three probes nearest the
        limit, else on the secant, else along the given slope; None where none can be drawn."""
        target = math.log(self.limit)
        nearest = sorted(self.known, key=lambda value: (abs(self.known[value] - target), value))[:3]
        logs = [self.known[value] for value in nearest]
        if len(nearest) == 3 and len(set(logs)) == 3:
            estimate = 0.0
            for k, (value, level) in enumerate(zip(nearest, logs)):
                weight = 1.0
                for j, other in enumerate(logs):
                    if j != k:
                        weight *= (target - other) / (level - other)
                estimate += weight * value
            return estimate
        slope = self.gradient()
        if slope is not None and slope != 0:
            left = self.pair()[0]
            return left + (target - self.known[left]) / slope
        if self.slope is None or not nearest:
            return None
        return nearest[0] + (target - logs[0]) / self.slope

    def probe(self):
        middle = super().probe()
        estimate = self.estimate()
        reach = self.resolution
        usable = estimate is not None and self.low - reach < estimate < self.high + reach
        stalled = len(self.widths) >= 2 and self.high - self.low > 0.5 * self.widths[-2]
        if not usable or stalled:
            self.mode = "halving"
            if estimate is None and self.step is not None and self.last is not None:
                # no push-out to go on yet: step away from the last probe, twice as far each time, while that
                # lies nearer to it than the middle
                towards = self.last + self.step if self.last == self.low else self.last - self.step
                if abs(towards - self.last) < abs(middle - self.last):
                    self.mode = "step"
                    self.step *= 2
                    return towards
            return middle
        self.mode = "secant"
        if self.high - self.low <= 2 * reach:
            return min(max(estimate, self.high - reach), self.low + reach)
        return min(max(estimate, self.low + reach), self.high - reach)

    def update(self, value, passed, pushout=None):
        width = self.high - self.low
        super().update(value, passed)
        self.record(value, passed, pushout)
        self.last = value
        self.probes += 1
        if self.mode == "secant":
            self.secants += 1
            self.widths.append(width)
        else:
            self.widths = []


class AtLowEnd:
    """A search whose test already passes at the low end of its interval, which is its result: a pulse whose
    width is its own ramp, the least that the stimulus can draw."""

    done = True
    probes = 0
    secants = 0

    def __init__(self, low):
        self.low = self.high = self.result = low

    def gradient(self):
        return None
