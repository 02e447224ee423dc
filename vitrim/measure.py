"""Figures taken from simulated responses: band edges, phase margin and Tian's loop gain."""

import numpy as np


class MeasureError(ValueError):
    """A response from which the asked figure can't be read."""


def _checked(freq, values):
    freq = np.asarray(freq, dtype=float)
    values = np.asarray(values)
    if freq.ndim != 1 or freq.size < 3 or values.shape != freq.shape:
        raise MeasureError("a response needs at least three points, one value per frequency")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(values)):
        raise MeasureError("the response holds a value that is not a number")
    if np.any(np.diff(freq) <= 0) or freq[0] <= 0:
        raise MeasureError("frequencies must be positive and rising")
    return freq, values


def _crossing(freq, level, lo, hi):
    """Frequency where level (a log-magnitude difference) crosses zero between points lo and hi."""
    fraction = level[lo] / (level[lo] - level[hi])
    return float(np.exp(np.log(freq[lo]) + fraction * (np.log(freq[hi]) - np.log(freq[lo]))))


def upper_edge(freq, magnitude):
    """First frequency above the peak where the magnitude is 3 dB below the peak."""
    freq, magnitude = _checked(freq, np.abs(magnitude))
    peak = int(np.argmax(magnitude))
    level = np.log(magnitude / (magnitude[peak] / np.sqrt(2)))
    below = np.nonzero(level[peak:] < 0)[0]
    if below.size == 0:
        raise MeasureError("the magnitude never falls 3 dB below its peak")
    hi = peak + int(below[0])
    return _crossing(freq, level, hi - 1, hi)


def lower_edge(freq, magnitude):
    """Last frequency below the peak where the magnitude is 3 dB below the peak."""
    freq, magnitude = _checked(freq, np.abs(magnitude))
    peak = int(np.argmax(magnitude))
    level = np.log(magnitude / (magnitude[peak] / np.sqrt(2)))
    below = np.nonzero(level[: peak + 1] < 0)[0]
    if below.size == 0:
        raise MeasureError("the magnitude is never 3 dB below its peak under the peak")
    lo = int(below[-1])
    return _crossing(freq, level, lo, lo + 1)


def tian_loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Loop gain from Tian's two injections at one break.

    The probe is a series source from the driving node x to the driven node y, plus a current
    source into x. Each argument is an array over frequency: v(x) and the probe source's current
    with the voltage injected, then the same with the current injected. The result is positive
    at low frequency for negative feedback.
    """
    v1, i1, v2, i2 = (np.asarray(value, dtype=complex) for value in (v_voltage, i_voltage, v_current, i_current))
    return -1.0 / (1.0 - 1.0 / (2.0 * (i1 * v2 - v1 * i2) + v1 + i2))


def phase_margin(freq, loop_gain):
    """(phase margin in degrees, crossover frequency) at the last fall of |T| through 1.

    The last fall is the loop's unity-gain crossover; a loop whose gain rises through 1 at low
    frequency (a local loop around an integrator) crosses once more on the way up. The phase there
    is taken as a lag within +/-180 degrees, so the margin is 180 less its magnitude.
    """
    freq, loop_gain = _checked(freq, np.asarray(loop_gain, dtype=complex))
    level = np.log(np.abs(loop_gain))
    falls = np.nonzero((level[:-1] >= 0) & (level[1:] < 0))[0]
    if falls.size == 0:
        raise MeasureError("the loop gain never falls through 1")
    lo = int(falls[-1])
    crossover = _crossing(freq, level, lo, lo + 1)
    fraction = (np.log(crossover) - np.log(freq[lo])) / (np.log(freq[lo + 1]) - np.log(freq[lo]))
    step = np.angle(loop_gain[lo + 1] / loop_gain[lo])
    phase = np.angle(loop_gain[lo]) + fraction * step
    lag = np.degrees(np.angle(np.exp(1j * phase)))
    return float(180.0 - abs(lag)), crossover
