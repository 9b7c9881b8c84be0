# ------------------------------------------------------------------------------------------------------------
# figures.py   Relock, cold lock and bandwidth from per-update traces
# ------------------------------------------------------------------------------------------------------------
"""Measurements on the model's per-update traces. Each takes arrays and refuses what it cannot read.

Lock, for relock and cold lock, is the first update with LOCK asserted whose next WINDOW updates have a mean
error within BAND; a LOCK that the mean error does not confirm is passed over.
"""

import math

import numpy

WINDOW = 32
BAND = 10e-12
HALF_POWER = 1 / math.sqrt(2)


class FigureError(ValueError):
    """A trace that cannot give the figure."""


def _arrays(*values):
    arrays = [numpy.asarray(value, float) for value in values]
    if any(array.ndim != 1 for array in arrays) or len({array.size for array in arrays}) != 1:
        raise FigureError("trace columns differ in length or are not one-dimensional")
    if arrays[0].size == 0:
        raise FigureError("empty trace")
    if not all(numpy.all(numpy.isfinite(array)) for array in arrays):
        raise FigureError("a trace value is not finite")
    return arrays


def confirmed_lock(lock, error, start=0, window=WINDOW, band=BAND):
    """Index of the first update at or after start with LOCK asserted and the next window's mean error in band."""
    lock, error = _arrays(lock, error)
    for index in numpy.nonzero(lock[start:] > 0.5)[0] + start:
        following = error[index + 1:index + 1 + window]
        if following.size < window:
            break
        if abs(following.mean()) <= band:
            return int(index)
    raise FigureError(f"no confirmed lock after update {start}: LOCK never held with {window} updates in band after it")


def updates_to_lock(time, lock, error, start_time, update_period):
    """Update periods from start_time to the confirmed lock."""
    time, lock, error = _arrays(time, lock, error)
    if not update_period > 0:
        raise FigureError("update period is not positive")
    start = int(numpy.searchsorted(time, start_time))
    index = confirmed_lock(lock, error, start)
    return (time[index] - start_time) / update_period


def time_to_lock(time, lock, error, start_time):
    """Seconds from start_time to the confirmed lock."""
    time, lock, error = _arrays(time, lock, error)
    start = int(numpy.searchsorted(time, start_time))
    return float(time[confirmed_lock(lock, error, start)] - start_time)


def tracking_gain(drift, follow, ratio, settle):
    """|H| of the loop's delay following a sinusoidal drift of ratio cycles an update, by lock-in.

    follow is the delay that the loop put in, D(P[n]) less its mean; perfect tracking cancels the drift, H = 1.
    The lock-in runs over the whole number of modulation cycles after settle updates.
    """
    drift, follow = _arrays(drift, follow)
    if not 0 < ratio < 0.5:
        raise FigureError(f"modulation ratio {ratio} outside (0, 0.5)")
    cycles = int((drift.size - settle) * ratio)
    if cycles < 1:
        raise FigureError("not one modulation cycle after settling")
    index = numpy.arange(settle, settle + int(round(cycles / ratio)))
    index = index[index < drift.size]
    phasor = numpy.exp(-2j * numpy.pi * ratio * index)
    applied = numpy.sum(drift[index] * phasor)
    if abs(applied) == 0:
        raise FigureError("the drift has no component at the modulation frequency")
    taken = numpy.sum((follow[index] - follow[index].mean()) * phasor)
    return float(abs(-taken / applied))


def bandwidth(ratios, gains):
    """-3 dB point of |H| over modulation ratios: the last fall through 1/sqrt(2), interpolated in log ratio.

    Near one fine step of amplitude the code's quantisation makes |H| rise and fall more than once, so the
    highest ratio still tracked at -3 dB is taken, which bounds the bandwidth from above. A response below -3 dB
    at every ratio reads the lowest ratio, also an upper bound; one that never falls has no bound and is refused.
    """
    ratios, gains = _arrays(ratios, gains)
    order = numpy.argsort(ratios)
    ratios, gains = ratios[order], gains[order]
    if ratios.size < 2 or numpy.any(numpy.diff(ratios) <= 0):
        raise FigureError("fewer than two distinct modulation ratios")
    above = numpy.nonzero(gains >= HALF_POWER)[0]
    if above.size == 0:
        return float(ratios[0])
    low = above[-1]
    if low == ratios.size - 1:
        raise FigureError(f"|H| stays above -3 dB up to a ratio of {ratios[-1]:g}")
    high = low + 1
    share = (gains[low] - HALF_POWER) / (gains[low] - gains[high])
    return float(math.exp(math.log(ratios[low]) + share * (math.log(ratios[high]) - math.log(ratios[low]))))


def worst(values, largest=True):
    """Worst of named figures: the largest (or smallest) value and its name."""
    if not values:
        raise FigureError("no figures to pick a worst from")
    items = list(values.items())
    for name, value in items:
        if value is None or not math.isfinite(value):
            raise FigureError(f"figure {name} is missing or not finite")
    name, value = (max if largest else min)(items, key=lambda item: item[1])
    return value, name
