import math

import numpy


class MeasurementError(Exception):
    pass


class NoCrossing(MeasurementError):
    pass


def crossing(time, wave, level, rising, start=None, stop=None):
    """First time after start at which wave passes level in the given direction."""
    time = numpy.asarray(time, dtype=float)
    wave = numpy.asarray(wave, dtype=float)
    if time.size < 2 or time.size != wave.size:
        raise MeasurementError(f"waveform of {wave.size} samples against {time.size} time points")
    start = time[0] if start is None else start
    stop = time[-1] if stop is None else stop
    # the deck prints times to ten digits, so a window may end a hair past the last time point
    if stop > time[-1] * (1 + 1e-9):
        raise MeasurementError(f"window ends at {stop:.4g} s, after the simulation ({time[-1]:.4g} s)")
    direction = "rising" if rising else "falling"
    above = wave >= level if rising else wave <= level
    before = ~above[:-1]
    after = above[1:]
    candidates = numpy.nonzero(before & after & (time[1:] > start))[0]
    for index in candidates:
        low, high = wave[index], wave[index + 1]
        fraction = (level - low) / (high - low)
        moment = time[index] + fraction * (time[index + 1] - time[index])
        if moment < start:
            continue
        if moment > stop:
            break
        return moment
    raise NoCrossing(f"no {direction} crossing of {level:.4g} V between {start:.4g} s and {stop:.4g} s")


def transition(time, wave, lower, upper, rising, start=None, stop=None):
    """Slew between the lower and upper levels of one edge, found after start."""
    if rising:
        first = crossing(time, wave, lower, True, start, stop)
        second = crossing(time, wave, upper, True, first, stop)
    else:
        first = crossing(time, wave, upper, False, start, stop)
        second = crossing(time, wave, lower, False, first, stop)
    return second - first


def integral(time, values, start, stop):
    """Trapezoidal integral of values over [start, stop], ends interpolated."""
    time = numpy.asarray(time, dtype=float)
    values = numpy.asarray(values, dtype=float)
    if start < time[0] or stop > time[-1] * (1 + 1e-9) or stop <= start:
        raise MeasurementError(f"integration window {start:.4g} to {stop:.4g} s lies outside "
                               f"the simulation ({time[0]:.4g} to {time[-1]:.4g} s)")
    inside = (time > start) & (time < stop)
    points = numpy.concatenate(([start], time[inside], [stop]))
    samples = numpy.interp(points, time, values)
    return float(numpy.sum(0.5 * (samples[1:] + samples[:-1]) * numpy.diff(points)))


class Bisection:
    """Search for the least passing value of a test that passes above a boundary and fails below it.

    low must fail and high must pass; each probe halves the interval until it is no wider than
    resolution, and the result is the passing end."""

    def __init__(self, low, high, resolution, label=""):
        if not high > low:
            raise MeasurementError(f"{label}: search interval {low:.4g} to {high:.4g} is empty")
        if resolution <= 0:
            raise MeasurementError(f"{label}: resolution {resolution} is not positive")
        self.low = low
        self.high = high
        self.resolution = resolution
        self.label = label
        self.checked_low = None
        self.checked_high = None

    def bracket(self, low_passed, high_passed):
        self.checked_low, self.checked_high = low_passed, high_passed
        if low_passed:
            raise MeasurementError(f"{self.label}: search not bracketed, the test already passes at the low "
                                   f"end {self.low:.6g}")
        if not high_passed:
            raise MeasurementError(f"{self.label}: search not bracketed, the test still fails at the high "
                                   f"end {self.high:.6g}")

    @property
    def done(self):
        return self.checked_high is not None and self.high - self.low <= self.resolution * (1 + 1e-9)

    def probe(self):
        if self.checked_high is None:
            raise MeasurementError(f"{self.label}: the interval ends were not checked")
        return 0.5 * (self.low + self.high)

    def update(self, value, passed):
        if not self.low < value < self.high:
            raise MeasurementError(f"{self.label}: probe {value:.6g} outside {self.low:.6g} to {self.high:.6g}")
        if passed:
            self.high = value
        else:
            self.low = value

    @property
    def result(self):
        if not self.done:
            raise MeasurementError(f"{self.label}: search not finished ({self.low:.6g} to {self.high:.6g})")
        return self.high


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
