# ------------------------------------------------------------------------------------------------------------
# noise_bench.py   Line random jitter, dither-spur DJ and total jitter
# ------------------------------------------------------------------------------------------------------------
"""Jitter estimates of the forward path at one corner, run by signoff as a command bench.

ngspice devices are silent in transient, so every random-jitter figure is an estimate. Each cell of the path is
measured in a deck of its own (common/jitter.py): its impulse sensitivity from charge kicks, its noise sources
from .noise at bias points across each crossing. The cells' device noise adds in power along the path at a
position. The shared sources (vbn, vcc, vdd) move every cell's delay the same way, so their sensitivities add
linearly along the path and multiply bias_gen's own noise at vbn and a stated supply noise.

Deterministic jitter comes from the model's limit cycle at 2.0 GHz, with the model's parameters from its own
decks at the corner.
"""

import argparse
import math
import os
import pathlib
import resource
import sys

import numpy

from common import jitter, measure, position
from common.path_noise import (CELLS, SIDE_CELLS, SUPPLY_NOISE, cell_figures, cells_in_path, device_variance,
                               measure_path, path_sensitivity, path_sigma, sensitivities, share, shared_variance)

FREQUENCY = jitter.FREQUENCY
PLACE = jitter.PLACE
BER_FACTOR = 14.069
# ---------------------------------------------------------------- limit cycle of the model

UPDATES = 640
UPDATE_CYCLES = 16
SEED = 1


def dither_spur(folder, environment, sigma):
    """Largest spur (dBc) of the model's limit cycle at 2.0 GHz, its tone, the cycle's codes and length.

    The loop starts two fine steps off the middle lock point and runs UPDATES updates; the spectrum is taken
    over the whole limit cycles after LOCK, the output delay held at each update's code in force.
    """
    from model import bench as model_bench
    from model import loop, parameters

    measured = parameters.measure_corner(folder, environment, frequencies=(FREQUENCY,), bias=False)
    at = parameters.parameters(measured, FREQUENCY, sigma=sigma)
    place = model_bench.places(at)[1]
    errors, positions, locked = loop.step_trace(at, place + 2, UPDATES, folder / "loop", loop.lock_drift(at, place), SEED)
    start, stop = measure.limit_cycle(positions, locked)
    length = stop - start
    cycles = (positions.size - start) // length
    if cycles < 2:
        raise measure.MeasureError("fewer than two whole limit cycles in the run")
    # the model's trace is already the codes in force
    held = numpy.asarray(positions, int)[start:start + cycles * length]
    delay = at.delay[held] - numpy.mean(at.delay[held])
    spectrum = numpy.fft.rfft(delay) * 2 / delay.size
    update = UPDATE_CYCLES / FREQUENCY
    tones = numpy.fft.rfftfreq(delay.size, update)
    # the delay is held over each update, which weights each line by sinc(f T_update)
    amplitude = numpy.abs(spectrum[1:]) * numpy.abs(numpy.sinc(tones[1:] * update))
    strongest = int(numpy.argmax(amplitude))
    beta = 2 * math.pi * FREQUENCY * amplitude[strongest]
    codes = sorted(set(int(code) for code in held))
    return 20 * math.log10(beta / 2), tones[strongest + 1], codes, length, measured.cpu_seconds


# ---------------------------------------------------------------- phase noise by source

def spectra(results, place, vbn, sensitivity):
    """{group: (frequency, S_t in s^2/Hz)} of the output's jitter at place, one-sided, over BAND.

    White device noise is flat to half the clock rate, flicker falls as 1/f with the lobe's area, vbn follows
    bias_gen's density through the path's sensitivity, and each supply is white over the band.
    """
    frequency = numpy.logspace(math.log10(jitter.BAND[0]), math.log10(jitter.BAND[1]), 121)
    shared, alone = cells_in_path(place)
    weights = share(place)
    mux_weight = share(PLACE)["even"]
    counts = {"ibuf": 1, "cell": shared + sum(weights[side] ** 2 * alone[side] for side in weights),
              "interp": 1, "driver": 1}
    counts.update({cell: sum(weight ** 2 for weight in weights.values()) for cell in SIDE_CELLS})
    groups = {"line": ("cell",), "IBUF": ("ibuf",), "taps and muxes": SIDE_CELLS, "interpolator": ("interp",),
              "driver": ("driver",)}
    found = {}
    for group, cells in groups.items():
        density = numpy.zeros_like(frequency)
        for result in results:
            for name, node in result.nodes.items():
                cell, _ = CELLS[name]
                if cell not in cells:
                    continue
                scale = counts[cell] / (mux_weight ** 2 if cell == "mux3" else 1.0)
                density += scale * (node.white / (FREQUENCY / 2) + node.area / frequency)
        found[group] = density
    bias_frequency, bias_density = vbn
    found["vbn (bias_gen)"] = path_sensitivity(sensitivity, place, "vbn") ** 2 * numpy.interp(
        frequency, bias_frequency, bias_density ** 2)
    width = jitter.BAND[1] - jitter.BAND[0]
    for source in ("vcc", "vdd"):
        found[f"{source}, {SUPPLY_NOISE * 1e6:g} uV rms"] = numpy.full_like(
            frequency, path_sensitivity(sensitivity, place, source) ** 2 * SUPPLY_NOISE ** 2 / width)
    return frequency, found


def write_spectra(folder, frequency, found):
    with open(folder / "spectra.txt", "w") as table:
        table.write("# frequency_Hz | " + " | ".join(found) + "\n")
        for row, value in enumerate(frequency):
            table.write(f"{value:.6e} " + " ".join(f"{found[group][row]:.6e}" for group in found) + "\n")


# ---------------------------------------------------------------- bench

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def environment_from_signoff():
    return {"header": os.environ["SIGNOFF_HEADER"], "netlist": os.environ["SIGNOFF_NETLIST"],
            "vdd": os.environ["SIGNOFF_VDD"], "vcc": os.environ["SIGNOFF_VCC"],
            "corner": os.environ.get("SIGNOFF_CORNER", "?")}


def report(results, vbn_rms, corner):
    print(f"# line random jitter at {corner}: an estimate from charge kicks and .noise at bias points, "
          f"each cell in a deck of its own, {jitter.BAND[0]:g} Hz to {jitter.BAND[1]:g} Hz, {FREQUENCY / 1e9:g} GHz")
    print(f"# {'deck':<9} {'node':<8} {'kicks':>5} {'peak ps/fC':>10} {'ends':>5} {'white fs':>9} {'flicker fs':>10}")
    for result in results:
        for name, node in result.nodes.items():
            print(f"# {result.name:<9} {name:<8} {node.kicks:5d} {node.peak * 1e-3:10.3f} {node.ends:5.2f} "
                  f"{math.sqrt(node.white) * 1e15:9.1f} {math.sqrt(node.flicker) * 1e15:10.1f}")
    figures = cell_figures(results)
    for cell, (value, coarse) in figures.items():
        change = abs(math.sqrt(coarse) - math.sqrt(value)) / math.sqrt(value) * 100
        print(f"cell_{cell}_fs = {math.sqrt(value) * 1e15:.1f}")
        print(f"spacing_change_{cell}_pct = {change:.2f}")
    for result in results:
        print(f"# {result.name:<9} delay per volt of its own " + ", ".join(
            f"{source} {value * 1e12:+.2f} ps/V" for source, value in result.sensitivity.items())
              + f"; {result.cpu_seconds:.1f} CPU s")
    print(f"vbn_noise_uv = {vbn_rms * 1e6:.1f}")
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--no-dither", action="store_true", help="leave the model's limit cycle out")
    parser.add_argument("--seeded", action="store_true",
                        help="only the second method: the coarse cell with seeded noise currents")
    arguments = parser.parse_args()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    environment = environment_from_signoff()
    corner = environment["corner"]
    period = 1 / FREQUENCY

    if arguments.seeded:
        seeded, white, _, _ = jitter.seeded_jitter(jitter.cell_deck(), folder / "cell", environment)
        print(f"# coarse cell at {corner}: {jitter.SEEDED_PERIODS} periods with seeded white noise currents at its "
              f"nodes, W(t) from .noise at the bias points, against the white part of the impulse-sensitivity figure")
        print(f"seeded_rj_fs = {seeded * 1e15:.1f}")
        print(f"isf_white_fs = {white * 1e15:.1f}")
        print(f"seeded_ratio = {seeded / white:.3f}")
        print(f"cpu_seconds = {cpu_seconds():.1f}")
        return

    path, detector, (vbn_rms, vbn_frequency, vbn_density) = measure_path(folder, environment)
    figures = report(path + [detector], vbn_rms, corner)
    sensitivity = sensitivities(path)

    sigmas = {place: path_sigma(figures, sensitivity, place, vbn_rms) for place in range(position.POSITIONS)}
    worst = max(sigmas, key=sigmas.get)
    for place in (PLACE, worst):
        device = math.sqrt(device_variance(figures, place))
        parts = shared_variance(sensitivity, place, vbn_rms)
        print(f"# P = {place}: devices {device * 1e15:.1f} fs, " + ", ".join(
            f"{source} {math.sqrt(value) * 1e15:.1f} fs (path {path_sensitivity(sensitivity, place, source) * 1e12:+.1f} ps/V)"
            for source, value in parts.items()))
    line_rj = sigmas[PLACE]
    buffer = detector.nodes["buffer"].sigma
    at_detector = math.sqrt(line_rj ** 2 + 2 * buffer ** 2)
    print(f"line_rj_ps = {line_rj * 1e12:.4f}")
    print(f"line_rj_worst_ps = {sigmas[worst] * 1e12:.4f}")
    print(f"line_rj_worst_place = {worst}")
    print(f"line_rj_devices_ps = {math.sqrt(device_variance(figures, PLACE)) * 1e12:.4f}")
    print(f"detector_buffer_rj_ps = {buffer * 1e12:.4f}")
    print(f"detector_sigma_ps = {at_detector * 1e12:.4f}")
    frequency, found = spectra(path, PLACE, (vbn_frequency, vbn_density), sensitivity)
    write_spectra(folder, frequency, found)

    if not arguments.no_dither:
        spur_dbc, tone, codes, length, deck_seconds = dither_spur(folder / "model", environment, at_detector)
        dj = (2 / math.pi) * 10 ** (spur_dbc / 20) * period
        print(f"# dither: model at {corner}, 2.0 GHz, limit cycle of {length} updates on codes {codes}, "
              f"largest spur {spur_dbc:.1f} dBc at {tone / 1e6:.3f} MHz")
        print(f"dither_spur_dbc = {spur_dbc:.2f}")
        print(f"dj_pp_ps = {dj * 1e12:.4f}")
        print(f"tj_ps = {(BER_FACTOR * line_rj + dj) * 1e12:.4f}")
        print(f"model_deck_cpu_seconds = {deck_seconds:.1f}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")


if __name__ == "__main__":
    try:
        main()
    except (jitter.JitterError, measure.MeasureError, OSError, ValueError, KeyError, RuntimeError) as error:
        print(f"cpu_seconds = {cpu_seconds():.1f}")
        sys.exit(f"noise bench: {error}")
