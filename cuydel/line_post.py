# ------------------------------------------------------------------------------------------------------------
# line_post.py   Settled line delays from the line decks' edges
# ------------------------------------------------------------------------------------------------------------
"""Reduces the line decks of cuydel/line_bench.py to delay against position, range, largest step and ratio.

A position's delay is that of the last output rising edge in its hold, kept a quarter period clear of the next
code change. It counts as settled when the edge before it agrees within SETTLED. Each deck measures every tap
of the coarse line against the input, which places all decks on one time axis.
"""

import re

import numpy

from common import measure, position

SETTLED = 0.2e-12
MARGIN = 0.25      # periods kept clear of the next code change


def windows(holds):
    """(start, end) of each position's hold, in periods from time zero."""
    ends = numpy.cumsum([periods for _, periods in holds])
    return list(zip(numpy.concatenate([[0], ends[:-1]]), ends))


def output_residues(time, reference, output, frequency, after):
    """(output rising edges after `after`, each one's delay modulo the period), every period checked for one edge."""
    period = 1 / frequency
    inputs = measure.crossings(time, reference)
    outputs = measure.crossings(time, output)
    late = outputs[outputs > after]
    if late.size < 2 or inputs.size < 2 or inputs[0] > late[0]:
        raise measure.MeasureError(f"{inputs.size} input and {late.size} output rising edges after the warm-up")
    gaps = numpy.diff(late) / period
    if numpy.any((gaps < 0.5) | (gaps > 1.5)):
        raise measure.MeasureError("an output period after the warm-up lost or gained an edge")
    before = inputs[numpy.searchsorted(inputs, late, side="right") - 1]
    return late, (late - before) % period


def tap_delays(clock, taps, frequency):
    """Delay of every tap from the input: modulo the period, unwrapped along the line (each cell under a period)."""
    period = 1 / frequency
    residues = (numpy.asarray(taps, float) - clock) % period
    return residues[0] + numpy.concatenate([[0], numpy.cumsum(numpy.diff(residues) % period)])


def read_taps(log):
    found = dict(re.findall(r"^(clock_edge|tap_edge\d+)\s*=\s*([-+0-9.eE]+)", log, re.M))
    names = ["clock_edge"] + [f"tap_edge{k}" for k in range(16)]
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"no {', '.join(missing)} in the deck's log")
    return float(found["clock_edge"]), [float(found[f"tap_edge{k}"]) for k in range(16)]


def position_residues(edges, residues, holds, frequency, measured=None):
    """[(P, residue of the last edge, settled)] from the last two output edges of each measured hold, clear of
    the next code change."""
    period = 1 / frequency
    found = []
    for index, ((place, _), (start, end)) in enumerate(zip(holds, windows(holds))):
        if measured is not None and not measured[index]:
            continue
        inside = (edges >= start * period) & (edges < (end - MARGIN) * period)
        if inside.sum() < 2:
            raise measure.MeasureError(f"fewer than two output edges in the hold of position {place}")
        last, before = residues[inside][-2:][::-1]
        change = (last - before + period / 2) % period - period / 2
        found.append((place, float(last), bool(abs(change) <= SETTLED)))
    if not found:
        raise measure.MeasureError("no position of the deck is measured")
    return found


def absolute(decks, taps, frequency):
    """[(P, delay, settled)] a deck, on one time axis for every deck.

    A position is placed at its interval's taps, linearly by its fine code; the residue against that estimate
    is small against the period, so it is wrapped about its mean over every position.
    """
    period = 1 / frequency
    estimates, offsets = [], []
    for found, delays in zip(decks, taps):
        for place, residue, _ in found:
            interval, fine = divmod(place, position.UNITS)
            upper = min(interval + 1, 15)
            estimate = delays[interval] + fine / position.UNITS * (delays[upper] - delays[interval])
            estimates.append(estimate)
            offsets.append((residue - estimate) % period)
    angle = numpy.angle(numpy.mean(numpy.exp(2j * numpy.pi * numpy.asarray(offsets) / period)))
    centre = angle / (2 * numpy.pi) * period
    placed, index = [], 0
    for found in decks:
        deck = []
        for place, _, settled in found:
            offset = (offsets[index] - centre + period / 2) % period - period / 2
            deck.append((place, estimates[index] + centre + offset, settled))
            index += 1
        placed.append(deck)
    return placed


def figures(decks):
    """Range, largest step, mean step and the unsettled positions from each deck's [(P, delay, settled)]."""
    delay = {}
    largest, unsettled = None, []
    for found in decks:
        for (p0, d0, _), (p1, d1, _) in zip(found, found[1:]):
            if p1 == p0 + 1:
                step = abs(d1 - d0)
                largest = step if largest is None else max(largest, step)
        for place, value, settled in found:
            delay[place] = value
            if not settled:
                unsettled.append(place)
    low, high = 0, position.POSITIONS - 1
    if low not in delay or high not in delay:
        raise measure.MeasureError("the plan does not hold both ends")
    span = delay[high] - delay[low]
    return span, largest, span / (position.POSITIONS - 1), sorted(set(unsettled)), delay
