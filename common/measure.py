# ------------------------------------------------------------------------------------------------------------
# measure.py   Edge, phase-error and lock measurements on waveforms
# ------------------------------------------------------------------------------------------------------------
"""Waveform measurements shared by the loop and line benches.

Phase error is t_ret - t_ref at the pins, wrapped into (-T/2, T/2] about the nearest reference edge, so a loop
dithering about zero never reads as nearly one period.
"""

import math

import numpy


class MeasureError(ValueError):
    """A waveform that cannot give the figure asked for."""


def read_table(path, columns):
    """Read an ngspice wrdata file: pairs of (time, value) columns, one pair a vector, in the order asked."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasureError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != 2 * len(columns):
        raise MeasureError(f"{path}: {data.shape[1]} columns for {len(columns)} vectors, or fewer than 2 rows")
    if not numpy.all(numpy.isfinite(data)):
        raise MeasureError(f"{path}: a value is not finite")
    time = data[:, 0]
    if numpy.any(numpy.diff(time) < 0):
        raise MeasureError(f"{path}: time runs backwards")
    return time, {name: data[:, 2 * index + 1] for index, name in enumerate(columns)}


def crossings(time, value, level=0.0, rising=True):
    """Times at which value crosses level in the given direction, by linear interpolation."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float) - level
    if time.shape != value.shape or time.size < 2:
        raise MeasureError("time and value differ in length, or hold fewer than two points")
    before, after = value[:-1], value[1:]
    found = (before < 0) & (after >= 0) if rising else (before > 0) & (after <= 0)
    index = numpy.nonzero(found)[0]
    share = before[index] / (before[index] - after[index])
    return time[index] + share * (time[index + 1] - time[index])


def wrap(error, period):
    """Error wrapped into (-period/2, period/2]."""
    if not period > 0:
        raise MeasureError(f"period {period} is not positive")
    error = numpy.asarray(error, float)
    return error - period * numpy.ceil((error - period / 2) / period)


def phase_errors(reference, returned, period):
    """For each returned edge, its time less the nearest reference edge's, wrapped into (-T/2, T/2]."""
    reference, returned = numpy.asarray(reference, float), numpy.asarray(returned, float)
    if reference.size == 0 or returned.size == 0:
        raise MeasureError("no reference or no returned edge")
    nearest = numpy.clip(numpy.searchsorted(reference, returned), 1, reference.size) - 1
    return wrap(returned - reference[nearest], period)


def per_update(update_edges, returned, errors):
    """The error of the last returned edge before each update edge; updates with no edge before them are dropped."""
    returned = numpy.asarray(returned, float)
    index = numpy.searchsorted(returned, numpy.asarray(update_edges, float)) - 1
    return numpy.asarray(errors, float)[index[index >= 0]], numpy.asarray(update_edges, float)[index >= 0]


def held_updates(locked, errors, band):
    """Updates at the end of the run with lock asserted and |error| within band, counted back from the last."""
    locked, errors = numpy.asarray(locked, bool), numpy.asarray(errors, float)
    if locked.shape != errors.shape:
        raise MeasureError("lock and error differ in length")
    count = 0
    for flag, error in zip(locked[::-1], errors[::-1]):
        if not flag or abs(error) > band:
            break
        count += 1
    return count


def mean_power(time, currents, volts, start, stop):
    """Mean power in W drawn from supplies, each current flowing out of its source's positive node."""
    time = numpy.asarray(time, float)
    if not start < stop or start < time[0] or stop > time[-1]:
        raise MeasureError(f"window {start} to {stop} lies outside the run {time[0]} to {time[-1]}")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("fewer than two samples in the power window")
    total = 0.0
    for current, supply in zip(currents, volts):
        current = numpy.asarray(current, float)[inside]
        total += supply * numpy.trapezoid(current, time[inside]) / (time[inside][-1] - time[inside][0])
    return total


def steps(delays):
    """Largest step, mean step and their ratio over a monotonic delay curve."""
    delays = numpy.asarray(delays, float)
    if delays.size < 2 or not numpy.all(numpy.isfinite(delays)):
        raise MeasureError("fewer than two finite delays")
    difference = numpy.diff(delays)
    mean = (delays[-1] - delays[0]) / (delays.size - 1)
    if mean == 0 or not math.isfinite(mean):
        raise MeasureError("the delay curve is flat")
    largest = float(numpy.max(numpy.abs(difference)))
    return largest, abs(mean), largest / abs(mean)


def edges_per_window(boundaries, reference, returned):
    """Reference and returned rising edges in each window between consecutive boundaries.

    Raises when any window holds a different number of each: a clock that lost or gained an edge gives no
    phase error worth reading.
    """
    boundaries = numpy.asarray(boundaries, float)
    if boundaries.size < 2:
        raise MeasureError(f"{boundaries.size} window boundaries, fewer than two")
    counts = []
    for clock in (reference, returned):
        index = numpy.searchsorted(numpy.asarray(clock, float), boundaries)
        counts.append(numpy.diff(index))
    bad = numpy.nonzero(counts[0] != counts[1])[0]
    if bad.size:
        first = bad[0]
        raise MeasureError(f"{bad.size} of {boundaries.size - 1} windows differ in edge count, the first at "
                           f"{boundaries[first] * 1e9:.2f} ns: {counts[0][first]} reference, {counts[1][first]} returned")
    return counts[0]


def reversals(positions):
    """Indices of the positions reached by a move that runs opposite to the move before it."""
    positions = numpy.asarray(positions, int)
    moves = numpy.diff(positions)
    index = numpy.nonzero(moves)[0]
    signs = numpy.sign(moves[index])
    return index[1:][signs[1:] != signs[:-1]] + 1


def limit_cycle(positions, locked):
    """The first whole limit cycle after LOCK, as (start, stop) update indices, stop excluded.

    positions[i] is P as read at update i. A cycle runs from a code change to the next change into the same
    code in the same direction, however many codes it holds, with LOCK held throughout. Raises when the run ends
    first.
    """
    positions, locked = numpy.asarray(positions, int), numpy.asarray(locked, bool)
    if positions.shape != locked.shape:
        raise MeasureError(f"{positions.size} positions for {locked.size} lock flags")
    if not locked.any():
        raise MeasureError("LOCK never rose")
    entered = {}
    for index in range(1, positions.size):
        # a loss of lock opens the count again
        if not locked[index]:
            entered.clear()
            continue
        move = int(positions[index]) - int(positions[index - 1])
        if move == 0:
            continue
        key = (int(positions[index]), 1 if move > 0 else -1)
        if key in entered:
            return entered[key], index
        entered[key] = index
    raise MeasureError(f"the run ended before a limit cycle closed: {len(entered)} code changes after LOCK, "
                       "none into a code in the same direction twice")


def cycle_codes(errors, positions, start, stop):
    """Each code of a cycle in the order first held: (code, dwell in updates, mean error)."""
    errors, positions = numpy.asarray(errors, float)[start:stop], numpy.asarray(positions, int)[start:stop]
    if errors.size == 0 or errors.size != positions.size:
        raise MeasureError("an empty cycle, or errors and positions of different lengths")
    codes = list(dict.fromkeys(int(code) for code in positions))
    return [(code, int(numpy.sum(positions == code)), float(numpy.mean(errors[positions == code]))) for code in codes]
