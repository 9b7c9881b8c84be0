# ------------------------------------------------------------------------------------------------------------
# spine_post.py   Edges, duty, swing and delay through the spine stand-in
# ------------------------------------------------------------------------------------------------------------
"""Reads spine.txt from the spine bench's run folder: the driver output (the spine's input) and the far end, both
differential. Counts rising edges in a fixed number of periods at each end, and prints the far end's duty cycle
and smallest swing, the delay through the stand-in, and how many periods its delay takes to settle after the
bench's phase step.
"""

import os
import pathlib
import sys

import numpy

from common import cpu, measure

PERIOD = 500e-12
START = 30e-9          # the clock's first edge
WINDOW = 20e-9         # from START: the AC couplings in cascade have settled
PERIODS = 32
MARK = START + 76 * PERIOD   # the bench's one long high pulse starts here
HYSTERESIS = 0.02      # V: an edge must pass from below -20 mV to above +20 mV, or back
STEP = START + 44.5 * PERIOD  # every edge from here comes 5 ps later, inside the window and before the marker
SETTLE_BAND = 0.5e-12  # the delay has settled once every later edge stays this close to its value before the step
STEP_PERIODS = 24      # edges judged after the step


def edges(time, value, hysteresis=HYSTERESIS):
    """Zero crossings of value that also pass the hysteresis band: (rising times, falling times)."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    if time.shape != value.shape or time.size < 2:
        raise measure.MeasureError("time and value differ in length, or hold fewer than two points")
    rising, falling, state = [], [], 0
    crossing = None
    for index in range(1, time.size):
        before, after = value[index - 1], value[index]
        if (before < 0) != (after < 0):
            crossing = time[index - 1] + before / (before - after) * (time[index] - time[index - 1])
        if after > hysteresis and state <= 0:
            if state < 0 and crossing is not None:
                rising.append(crossing)
            state = 1
        elif after < -hysteresis and state >= 0:
            if state > 0 and crossing is not None:
                falling.append(crossing)
            state = -1
    return numpy.array(rising), numpy.array(falling)


def marker(rising, after, period=PERIOD):
    """The first rising edge after `after` that opens a period over 1.5 times nominal: the bench's marker."""
    rising = rising[rising > after]
    long = numpy.nonzero(numpy.diff(rising) > 1.5 * period)[0]
    if long.size == 0:
        raise measure.MeasureError(f"no long high pulse after {after * 1e9:g} ns")
    return float(rising[long[0]])


def far_end(time, value, rising, falling, begin, end, period=PERIOD):
    """(duty in percent, smallest differential peak in volts) over rising edges in [begin, end)."""
    inside = rising[(rising >= begin) & (rising < end)]
    if inside.size < 2:
        raise measure.MeasureError("fewer than two far-end rising edges in the window")
    highs, peaks = [], []
    for first, second in zip(inside[:-1], inside[1:]):
        fall = falling[(falling > first) & (falling < second)]
        if fall.size != 1:
            raise measure.MeasureError(f"{fall.size} falling edges between rising edges at {first * 1e9:.3f} ns")
        highs.append((fall[0] - first) / (second - first))
        high = (time >= first) & (time < fall[0])
        low = (time >= fall[0]) & (time < second)
        peaks += [numpy.max(value[high]), -numpy.min(value[low])]
    return 100 * float(numpy.mean(highs)), float(numpy.min(peaks))


def step_settle(rising_in, rising_out, total, period=PERIOD):
    """(periods to settle, largest departure in s) of the delay through the stand-in after the phase step.

    Each input edge from 8 periods before the step to STEP_PERIODS after it is paired with the far-end edge
    nearest it plus the delay. The delay before the step is the median of the first eight; the count is the
    number of edges after the step before every later one stays within SETTLE_BAND of it.
    """
    before = rising_in[(rising_in >= STEP - 8 * period) & (rising_in < STEP)]
    after = rising_in[rising_in >= STEP][:STEP_PERIODS]
    if before.size < 8 or after.size < STEP_PERIODS:
        raise measure.MeasureError(f"{before.size} edges before the step and {after.size} after it, not 8 and "
                                   f"{STEP_PERIODS}")
    delays = []
    for edge in numpy.concatenate([before, after]):
        nearest = rising_out[numpy.argmin(numpy.abs(rising_out - edge - total))]
        if abs(nearest - edge - total) > period / 4:
            raise measure.MeasureError(f"no far-end edge within a quarter period of {(edge + total) * 1e9:.3f} ns")
        delays.append(nearest - edge)
    delays = numpy.array(delays)
    departure = numpy.abs(delays[before.size:] - numpy.median(delays[:before.size]))
    outside = numpy.nonzero(departure > SETTLE_BAND)[0]
    if outside.size and outside[-1] == departure.size - 1:
        raise measure.MeasureError(f"the delay has not settled {STEP_PERIODS} periods after the step")
    return (int(outside[-1]) + 1 if outside.size else 0), float(departure.max())


def figures(time, spine_in, spine_out, periods=PERIODS):
    rising_in, falling_in = edges(time, spine_in)
    rising_out, falling_out = edges(time, spine_out)
    begin = START + WINDOW - PERIOD / 4   # between edges, so no edge sits on the boundary
    end = begin + periods * PERIOD
    if end > MARK:
        raise measure.MeasureError(f"{periods} periods from {begin * 1e9:g} ns run into the marker")
    mark_in = marker(rising_in, MARK - PERIOD / 2)
    total = marker(rising_out, mark_in) - mark_in
    count_in = int(numpy.sum((rising_in >= begin) & (rising_in < end)))
    count_out = int(numpy.sum((rising_out >= begin + total) & (rising_out < end + total)))
    duty, swing = far_end(time, spine_out, rising_out, falling_out, begin + total, end + total)
    duty_in, _ = far_end(time, spine_in, rising_in, falling_in, begin, end)
    settle, departure = step_settle(rising_in, rising_out, total)
    return {
        "edges_in": count_in,
        "edges_out": count_out,
        "lost_edges": count_in - count_out,
        "duty_in_pct": duty_in,
        "duty_pct": duty,
        "swing_mv": swing * 1e3,
        "delay_ps": total * 1e12,
        "step_settle_periods": settle,
        "step_departure_ps": departure * 1e12,
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, columns = measure.read_table(folder / "spine.txt", ["in", "out", "supply"])
        values = figures(time, columns["in"], columns["out"])
        current = -float(numpy.mean(columns["supply"][time > START + WINDOW]))
        seconds = cpu.seconds((folder / "run.log").read_text(errors="replace"))
    except (measure.MeasureError, OSError, ValueError) as error:
        sys.exit(f"spine post: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"supply_ma = {current * 1e3:.3f}")
    print(f"cpu_seconds = {seconds:.1f}")


if __name__ == "__main__":
    main()
