# ------------------------------------------------------------------------------------------------------------
# plots.py   Tuning curve, lock transient and phase noise plots
# ------------------------------------------------------------------------------------------------------------
"""Draws doc/tuning_curve.png, doc/lock_transient.png and doc/phase_noise.png from what the benches leave in their
run folders under build/signoff.

The tuning curve is D(P) over all 480 positions at each corner as the model stitches it from its path deck at
that corner (the tap delays and interval 7 with its handovers, on transistors), with the positions that the
line bench ran on the whole line at the same corner drawn over it. The lock transient is a loop run's settling
run on the model and its transistor run. The phase noise by source is a noise bench run's spectra.txt: the
output's jitter density at P = 240 by group of cells and shared source, as phase noise at 2.0 GHz.
"""

import argparse
import pathlib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plot  # noqa: E402
import numpy  # noqa: E402

DOCS = pathlib.Path(__file__).resolve().parent.parent / "doc"


def model_curve(folder, frequency=2.0e9):
    """D(P) in ps, stitched as the model does from the path deck that a model or loop bench left in folder."""
    from common import measure
    from model import parameters

    name = f"path_{frequency / 1e9:.1f}".replace(".", "g")
    time, columns = measure.read_table(folder / f"{name}.txt", parameters.PATH_COLUMNS)
    taps, positions, _ = parameters.path_delays(time, columns, frequency, parameters.SCHEDULE)
    return parameters.stitch(taps, positions)[0] * 1e12


def tuning_curves(model_folders, line_folders, source):
    """Model D(P) a corner, each from its own path deck, with the line bench's positions on the whole line."""
    figure, axis = plot.subplots(figsize=(6, 3.6), dpi=100)
    colours = {}
    for corner, folder in model_folders:
        delay = model_curve(folder)
        (line,) = axis.plot(numpy.arange(delay.size), delay - delay[0], linewidth=1,
                            label=f"{corner}: model D(P) from block decks")
        colours[corner] = line.get_color()
    for corner, folder in line_folders:
        place, delay = numpy.loadtxt(folder / "delay.txt", unpack=True, ndmin=2)
        axis.plot(place, delay - delay[place == 0][0] if (place == 0).any() else delay, marker="o", markersize=2.5,
                  linestyle="none", color=colours.get(corner), label=f"{corner}: line bench, whole line")
    finish(figure, axis, "position P", "delay from P = 0 (ps)", f"Line tuning curve at 2.0 GHz, {source}",
           "tuning_curve.png")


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


def phase_noise(folder, source, frequency=2.0e9):
    """L(f) = (2 pi f0)^2 S_t(f) / 2 of each group in a noise run's spectra.txt, with their sum."""
    with open(folder / "spectra.txt") as table:
        groups = [name.strip() for name in table.readline().split("|")[1:]]
    data = numpy.loadtxt(folder / "spectra.txt", ndmin=2)
    if data.shape[1] != len(groups) + 1 or not groups:
        raise SystemExit(f"{folder / 'spectra.txt'}: {data.shape[1] - 1} columns for {len(groups)} groups")
    offset = data[:, 0]
    scale = (2 * numpy.pi * frequency) ** 2 / 2
    figure, axis = plot.subplots(figsize=(6, 3.6), dpi=100)
    for column, group in enumerate(groups, start=1):
        axis.semilogx(offset, 10 * numpy.log10(scale * data[:, column]), linewidth=1, label=group)
    axis.semilogx(offset, 10 * numpy.log10(scale * data[:, 1:].sum(axis=1)), color="black", linewidth=1.5, label="sum")
    finish(figure, axis, "offset frequency (Hz)", "L(f) (dBc/Hz)",
           f"Line phase noise by source at 2.0 GHz, P = 240, an estimate\n{source}", "phase_noise.png")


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
    parser.add_argument("--model", nargs="*", default=[], metavar="CORNER=FOLDER",
                        help="run folders of model benches, a corner each, for the tuning curves")
    parser.add_argument("--lines", nargs="*", default=[], metavar="CORNER=FOLDER",
                        help="run folders of line benches drawn over the model's curves")
    parser.add_argument("--noise", type=pathlib.Path, help="run folder of a noise bench, for the phase noise")
    parser.add_argument("--source", default="", help="the run that made the data, for the titles")
    arguments = parser.parse_args()
    if arguments.model:
        pairs = lambda items: [(corner, pathlib.Path(folder)) for corner, folder in (item.split("=", 1) for item in items)]
        tuning_curves(pairs(arguments.model), pairs(arguments.lines), arguments.source)
    elif arguments.line:
        tuning_curve([(arguments.line / "delay.txt", "2.0 GHz")], arguments.source)
    if arguments.noise:
        phase_noise(arguments.noise, arguments.source)
    if arguments.loop:
        transistor = arguments.loop / "updates.txt"
        lock_transient(arguments.loop / "settling_updates.txt", transistor if transistor.exists() else None, arguments.source)


if __name__ == "__main__":
    main()
