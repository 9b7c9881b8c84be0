# ------------------------------------------------------------------------------------------------------------
# bias_post.py   Start-up, settling and wake of the bias bench
# ------------------------------------------------------------------------------------------------------------
"""Reads bias.txt from the bias bench's run folder and prints when bias_ready rises after the cold supply ramp
and after standby, when vbn has settled within 0.5% of its final value, and the power in each state.
"""

import os
import pathlib
import sys

import numpy

from common import cpu, measure

COLUMNS = ["vbn", "ready", "tails_on", "tail", "vbg", "vcc", "vdd", "icc", "idd"]
STANDBY = 150e-9   # tails_on falls
WAKE = 250e-9      # tails_on rises
STOP = 400e-9
FINAL = 5e-9       # final values are read this long before each state ends
BAND = 0.005


def first_rise(time, value, level, start=0.0):
    """Time of the first rising crossing of level after start."""
    rising = measure.crossings(time, value, level)
    rising = rising[rising > start]
    if rising.size == 0:
        raise measure.MeasureError(f"no rise through {level:g} after {start * 1e9:g} ns")
    return float(rising[0])


def settle_time(time, value, start, stop, band=BAND):
    """First time after start from which value stays within band (a fraction) of its value at stop."""
    time, value = numpy.asarray(time, float), numpy.asarray(value, float)
    final = float(numpy.interp(stop, time, value))
    if not final > 0:
        raise measure.MeasureError(f"final value {final:g} is not positive")
    inside = numpy.nonzero((time > start) & (time <= stop))[0]
    if inside.size < 2:
        raise measure.MeasureError("fewer than two samples in the settling window")
    outside = inside[numpy.abs(value[inside] / final - 1) > band]
    if outside.size == 0:
        return float(start)
    return float(time[outside[-1] + 1])


def falls(time, value, level, start, stop):
    """Count of falling crossings of level between start and stop."""
    falling = measure.crossings(time, value, level, rising=False)
    return int(numpy.sum((falling > start) & (falling < stop)))


def figures(time, columns):
    at = STANDBY - FINAL
    vcc, vdd = (float(numpy.interp(at, time, columns[name])) for name in ("vcc", "vdd"))
    level = vdd / 2
    ready = first_rise(time, columns["ready"], level)
    if ready > STANDBY:
        raise measure.MeasureError(f"bias_ready first rose at {ready * 1e9:g} ns, after standby")
    settle = settle_time(time, columns["vbn"], 0.0, at)
    wake_ready = first_rise(time, columns["ready"], level, WAKE)
    wake_settle = settle_time(time, columns["vbn"], WAKE, STOP - FINAL)
    supplies = [columns["icc"], columns["idd"]]
    return {
        "bias_ready_ns": ready * 1e9,
        "vbn_settle_ns": settle * 1e9,
        "ready_margin_ns": (ready - settle) * 1e9,
        "ready_drops": falls(time, columns["ready"], level, ready, STANDBY),
        "wake_ns": (wake_ready - WAKE) * 1e9,
        "wake_settle_ns": (wake_settle - WAKE) * 1e9,
        "wake_margin_ns": (wake_ready - wake_settle) * 1e9,
        "tail_ua": float(numpy.interp(at, time, columns["tail"])) * 1e6,
        "vbg_v": float(numpy.interp(at, time, columns["vbg"])),
        "power_mw": measure.mean_power(time, supplies, [vcc, vdd], at - 20e-9, at) * 1e3,
        "standby_mw": measure.mean_power(time, supplies, [vcc, vdd], WAKE - FINAL - 20e-9, WAKE - FINAL) * 1e3,
    }


def main():
    folder = pathlib.Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        time, columns = measure.read_table(folder / "bias.txt", COLUMNS)
        # source currents flow into the positive node; the supplies deliver the negative of them
        columns["icc"], columns["idd"] = -columns["icc"], -columns["idd"]
        values = figures(time, columns)
        seconds = cpu.seconds((folder / "run.log").read_text(errors="replace"))
    except (measure.MeasureError, OSError, ValueError) as error:
        sys.exit(f"bias post: {error}")
    for name, value in values.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")
    print(f"cpu_seconds = {seconds:.1f}")


if __name__ == "__main__":
    main()
