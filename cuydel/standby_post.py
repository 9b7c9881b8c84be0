# ------------------------------------------------------------------------------------------------------------
# standby_post.py   Standby power, wake and held codes
# ------------------------------------------------------------------------------------------------------------
"""Reads standby.txt from the standby bench's run folder and prints the power in standby and before it, the
wake to bias_ready and to the tails within 0.5% of their final current, and the path's delay at the held code,
modulo the period, before standby and after the wake. The run starts from a settled active state, so the
first rise of bias_ready is the bias bench's figure, not this one's.
"""

import os
import pathlib
import sys

import numpy

from common import cpu, measure
from cuydel import bias_post

COLUMNS = ["ckin", "ibuf", "tap", "interp", "ckout", "vbn", "tail", "ready", "tails_on", "vcc", "vdd", "icc", "idd"]
PERIOD = 500e-12
STANDBY = 13e-9    # tails_on falls
WAKE = 43e-9       # tails_on rises
STOP = 78e-9
WINDOW = 10e-9     # power is averaged over the last 10 ns before each state ends
MARGIN = 1e-9
GRID = 5e-12
# The smallest mean fine step over the corners, at ff and 2.0 GHz (839.6 ps of range over 479 steps in the
# line bench): a shift under it holds the code's delay at every corner.
FINE_STEP = 1.75e-12
EDGES = 4


def smoothed(time, value, period=PERIOD, grid=GRID):
    """Value on a uniform grid, averaged over one clock period, so that the clock's ripple on vbn is left out."""
    uniform = numpy.arange(time[0], time[-1], grid)
    samples = numpy.interp(uniform, time, value)
    width = max(int(round(period / grid)), 1)
    average = numpy.convolve(samples, numpy.ones(width) / width, mode="same")
    inside = slice(width, uniform.size - width)
    return uniform[inside], average[inside]


def path_phase(time, columns, end, period=PERIOD, count=EDGES):
    """Mean time from each of the last count ckout edges before end to the ckin edge before it, and the spread
    of the last two.

    This is the path's delay modulo the period: at ss the line holds more than two periods at P = 240, and a
    shift of the held code's delay shows in it just the same.
    """
    inputs = measure.crossings(time, columns["ckin"])
    outputs = measure.crossings(time, columns["ckout"])
    outputs = outputs[(outputs < end - period) & (outputs > inputs[0])][-count:]
    if outputs.size < count:
        raise measure.MeasureError(f"{outputs.size} output edges before {end * 1e9:g} ns, {count} needed")
    before = inputs[numpy.searchsorted(inputs, outputs) - 1]
    phases = outputs - before
    return float(numpy.mean(phases)), float(abs(phases[-1] - phases[-2]))


def check_ready(time, ready, level):
    """bias_ready must be high from the settled start to standby, and low late in standby."""
    if numpy.any(ready[time < STANDBY - MARGIN] < level):
        raise measure.MeasureError("bias_ready is low before standby: the run did not start settled")
    if float(numpy.interp(WAKE - MARGIN, time, ready)) > level:
        raise measure.MeasureError("bias_ready is still high in standby")


def figures(time, columns):
    vcc, vdd = (float(numpy.interp(STANDBY - MARGIN, time, columns[name])) for name in ("vcc", "vdd"))
    level = vdd / 2
    supplies = [columns["icc"], columns["idd"]]

    check_ready(time, columns["ready"], level)

    # wake: tails_on to bias_ready, and to the probe tail within 0.5%
    woken = bias_post.first_rise(time, columns["tails_on"], level, WAKE - MARGIN)
    wake_ready = bias_post.first_rise(time, columns["ready"], level, woken)
    uniform, tail = smoothed(time, columns["tail"])
    settle = bias_post.settle_time(uniform, tail, woken, STOP - MARGIN - PERIOD)

    before, before_spread = path_phase(time, columns, STANDBY)
    after, after_spread = path_phase(time, columns, STOP)
    shift = float(measure.wrap(after - before, PERIOD))
    quiet = (time > WAKE - MARGIN - WINDOW) & (time < WAKE - MARGIN)
    return {
        "power_mw": measure.mean_power(time, supplies, [vcc, vdd], WAKE - MARGIN - WINDOW, WAKE - MARGIN) * 1e3,
        "active_mw": measure.mean_power(time, supplies, [vcc, vdd], STANDBY - MARGIN - WINDOW, STANDBY - MARGIN) * 1e3,
        "standby_icc_ua": 1e6 * float(numpy.mean(columns["icc"][quiet])),
        "standby_idd_ua": 1e6 * float(numpy.mean(columns["idd"][quiet])),
        "wake_ns": (wake_ready - woken) * 1e9,
        "wake_tails_ns": (settle - woken) * 1e9,
        "tails_after_ready_ns": (settle - wake_ready) * 1e9,
        "tail_ua": float(numpy.interp(STOP - MARGIN - PERIOD, uniform, tail)) * 1e6,
        "phase_before_ps": before * 1e12,
        "phase_after_ps": after * 1e12,
        "delay_shift_ps": shift * 1e12,
        "settle_before_ps": before_spread * 1e12,
        "settle_after_ps": after_spread * 1e12,
        "codes_held": int(abs(shift) < FINE_STEP),
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, columns = measure.read_table(folder / "standby.txt", COLUMNS)
        # source currents flow into the positive node; the supplies deliver the negative of them
        columns["icc"], columns["idd"] = -columns["icc"], -columns["idd"]
        values = figures(time, columns)
        seconds = cpu.seconds((folder / "run.log").read_text(errors="replace"))
    except (measure.MeasureError, OSError, ValueError) as error:
        sys.exit(f"standby post: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_seconds = {seconds:.1f}")


if __name__ == "__main__":
    main()
