# ------------------------------------------------------------------------------------------------------------
# plots.py   Tuning curve and lock transient plots for the docs
# ------------------------------------------------------------------------------------------------------------
"""Draws doc/tuning_curve.png from a line run's delay file and doc/lock_transient.png from a loop run's
updates file. Both inputs are what the benches leave in their run folders under build/signoff.
"""

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy  # noqa: E402

DOCS = pathlib.Path(__file__).resolve().parent.parent / "doc"


def tuning_curve(delay_files, source):
    figure, axis = plot.subplots(figsize=(6, 3.4), dpi=100)
    for path, label in delay_files:
        place, delay = numpy.loadtxt(path, unpack=True)
        axis.plot(place, delay - delay[0], marker=".", markersize=2, linestyle="none", label=label)
    finish(figure, axis, "position P", "delay from the first position (ps)", f"Line tuning curve, schematic, {source}", "tuning_curve.png")


def lock_transient(settling_file, transistor_file, source):
    figure, axis = plot.subplots(figsize=(6, 3.4), dpi=100)
    error, lock, _ = numpy.loadtxt(settling_file, unpack=True)
    number = numpy.arange(error.size)
    axis.plot(number, error * 1e12, marker=".", label="settling run: the model with the RTL, fitted at the corner")
    axis.step(number, lock * 20, where="post", color="gray", label="lock (20 = asserted)")
    if transistor_file:
        _, error, _, _ = numpy.loadtxt(transistor_file, unpack=True)
        axis.plot(number[-1] + 1 + numpy.arange(error.size), error * 1e12, marker="o", label="transistor run from the probe's preset")
    axis.axhspan(-10, 10, color="green", alpha=0.1, label="static phase error limit")
    finish(figure, axis, "update", "t_ret - t_ref at the pins (ps)", f"Closed loop, {source}", "lock_transient.png")


def finish(figure, axis, xlabel, ylabel, title, name):
    axis.set_xlabel(xlabel)
    axis.set_ylabel(ylabel)
    axis.set_title(title, fontsize=9)
    axis.grid(alpha=0.3)
    axis.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(DOCS / name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--line", type=pathlib.Path, help="run folder of a line bench")
    parser.add_argument("--loop", type=pathlib.Path, help="run folder of a loop bench")
    parser.add_argument("--source", default="", help="the run that made the data, for the titles")
    arguments = parser.parse_args()
    if arguments.line:
        tuning_curve([(arguments.line / "delay.txt", "2.0 GHz")], arguments.source)
    if arguments.loop:
        transistor = arguments.loop / "updates.txt"
        lock_transient(arguments.loop / "settling_updates.txt", transistor if transistor.exists() else None, arguments.source)


if __name__ == "__main__":
    main()
