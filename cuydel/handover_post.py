# ------------------------------------------------------------------------------------------------------------
# handover_post.py   Output pulses of the handover bench
# ------------------------------------------------------------------------------------------------------------
"""Reads handover.txt from the handover bench's run folder and prints the shortest output pulse in percent of
the period and the number of periods that lost or gained an edge.
"""

import os
import pathlib
import sys

import numpy

from common import cpu, measure

PERIOD = 500e-12
SETTLE = 7.5e-9   # the path settles (7 ns at ss) before the first code change at 8 ns


def pulses(time, value, period=PERIOD, settle=SETTLE):
    """(shortest high or low pulse over the period, count of rise-to-rise intervals outside 0.5 to 1.5 periods)."""
    rising = measure.crossings(time, value)
    falling = measure.crossings(time, value, rising=False)
    rising, falling = rising[rising > settle], falling[falling > settle]
    if rising.size < 4 or falling.size < 4:
        raise measure.MeasureError(f"only {rising.size} rising and {falling.size} falling edges after {settle * 1e9:g} ns")
    edges = numpy.sort(numpy.concatenate([rising, falling]))
    kinds = numpy.isin(edges, rising)
    if numpy.any(kinds[1:] == kinds[:-1]):
        raise measure.MeasureError("two edges of the same direction in a row")
    shortest = float(numpy.min(numpy.diff(edges))) / period
    intervals = numpy.diff(rising) / period
    return shortest, int(numpy.sum((intervals < 0.5) | (intervals > 1.5)))


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, columns = measure.read_table(folder / "handover.txt", ["out"])
        shortest, bad = pulses(time, columns["out"])
        seconds = cpu.seconds((folder / "run.log").read_text(errors="replace"))
    except (measure.MeasureError, OSError, ValueError) as error:
        sys.exit(f"handover post: {error}")
    print(f"min_pulse_pct = {shortest * 100:.2f}")
    print(f"bad_periods = {bad}")
    print(f"cpu_seconds = {seconds:.1f}")


if __name__ == "__main__":
    main()
