# ------------------------------------------------------------------------------------------------------------
# line_post.py   Delay against position from the line bench's sweep
# ------------------------------------------------------------------------------------------------------------
"""Reads line.txt from a line bench's run folder and prints range, largest step and ratio at one frequency.

Each position is held as cuydel/line_codes.py schedules it after WARM_CYCLES; its delay is that of the last
output edge in its hold (kept a quarter period clear of the next change) against the input edge before it,
taken modulo the period and unwrapped along P.
"""

import argparse
import os
import pathlib
import sys

import numpy

from cuydel import cpu, line_codes, measure, position

WARM_CYCLES = 6
ENDS = line_codes.ends(line_codes.line_schedule(), **line_codes.LINE)


def delays(time, reference, output, frequency):
    """Unwrapped delay of each position, in seconds."""
    period = 1 / frequency
    inputs = measure.crossings(time, reference)
    outputs = measure.crossings(time, output)
    found = []
    for step in range(position.POSITIONS):
        end = (WARM_CYCLES + ENDS[step]) * period
        # an edge within a quarter period of the next code change may be caught in it
        last = outputs[(outputs < end - 0.25 * period) & (outputs >= end - 1.25 * period)]
        if last.size == 0:
            raise measure.MeasureError(f"no output edge in the last period of position {step}")
        before = inputs[inputs <= last[-1]]
        if before.size == 0:
            raise measure.MeasureError(f"no input edge before the output edge of position {step}")
        found.append((last[-1] - before[-1]) % period)
    return numpy.unwrap(numpy.asarray(found), period=period)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frequency", type=float, required=True, help="clock frequency of the run, Hz")
    arguments = parser.parse_args()
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    time, columns = measure.read_table(folder / "line.txt", ["in", "out"])
    curve = delays(time, columns["in"], columns["out"], arguments.frequency)
    step, mean, ratio = measure.steps(curve)
    numpy.savetxt(folder / "delay.txt", curve * 1e12, fmt="%.4f", header="delay ps, P = 0..479")
    print(f"range_ps = {abs(curve[-1] - curve[0]) * 1e12:.3f}")
    print(f"fine_step_max_ps = {step * 1e12:.4f}")
    print(f"fine_step_mean_ps = {mean * 1e12:.4f}")
    print(f"step_ratio = {ratio:.4f}")
    print(f"cpu_seconds = {cpu.seconds((folder / 'run.log').read_text(errors='replace')):.1f}")


if __name__ == "__main__":
    try:
        main()
    except (measure.MeasureError, OSError, ValueError) as error:
        sys.exit(f"line post: {error}")
