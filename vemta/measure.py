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
