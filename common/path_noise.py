# ------------------------------------------------------------------------------------------------------------
# path_noise.py   Random jitter of the path from its cells' figures
# ------------------------------------------------------------------------------------------------------------
"""The path's random jitter at a position from the cell decks of common/jitter.py: device noise adds in power,
the shared bias and supplies add in sign along the path. The noise bench and the model bench both use it."""

import concurrent.futures
import math
import pathlib

from common import jitter, position

PLACE = jitter.PLACE

# Noise on each supply, vcc and vdd, independent of each other: an assumption of the datasheet, not a
# simulation, white over the band.
SUPPLY_NOISE = 100e-6

# the cell that owns each node, and whether it sits on one side of the interpolator
CELLS = {"ibuf": ("ibuf", False), "m1": ("cell", False), "m2": ("cell", False), "m3": ("cell", False),
         "b4": ("cell", False), "out": ("cell", False), "tap": ("tap", True), "mux1": ("mux1", True),
         "mux2": ("mux2", True), "mux3": ("mux3", True), "interp": ("interp", False), "front": ("driver", False),
         "couple": ("driver", False), "mid": ("driver", False), "driver": ("driver", False),
         "buffer": ("buffer", False)}
SIDE_CELLS = ("tap", "mux1", "mux2", "mux3")


# ---------------------------------------------------------------- the path at a position

def share(place):
    """Odd and even sides' shares of the units at place."""
    _, _, odd_units = position.decode(place)
    odd = odd_units / position.UNITS
    return {"odd": odd, "even": 1.0 - odd}


def cells_in_path(place):
    """(coarse cells both sides share, {side: coarse cells on that side alone})."""
    even, odd, _ = position.decode(place)
    even_tap, odd_tap = 2 * even, 2 * odd + 1
    shared = min(even_tap, odd_tap) + 1
    return shared, {"even": even_tap + 1 - shared, "odd": odd_tap + 1 - shared}


def cell_figures(results):
    """{cell: (variance s^2, variance at twice the spacing)}, side cells unweighted.

    The last mux level is kicked through the interpolator at PLACE, where its side holds a share of the
    units, so its figure is divided by that share squared.
    """
    figures = {}
    weight = share(PLACE)["even"]
    for result in results:
        for name, node in result.nodes.items():
            cell, _ = CELLS[name]
            scale = 1 / weight ** 2 if cell == "mux3" else 1.0
            value, coarse = figures.get(cell, (0.0, 0.0))
            figures[cell] = (value + scale * (node.white + node.flicker), coarse + scale * node.coarse)
    return figures


def sensitivities(results):
    """{deck: {source: s/V}}; the output deck's covers both last mux levels, the interpolator and the driver."""
    return {result.name: result.sensitivity for result in results}


def device_variance(figures, place):
    shared, alone = cells_in_path(place)
    weights = share(place)
    total = figures["ibuf"][0] + shared * figures["cell"][0] + figures["interp"][0] + figures["driver"][0]
    for side, weight in weights.items():
        total += weight ** 2 * (alone[side] * figures["cell"][0] + sum(figures[cell][0] for cell in SIDE_CELLS))
    return total


def path_sensitivity(sensitivity, place, source):
    """Delay change of the path per volt of one shared source, each cell's sensitivity added in sign."""
    shared, alone = cells_in_path(place)
    weights = share(place)
    total = sensitivity["ibuf"][source] + shared * sensitivity["cell"][source] + sensitivity["output"][source]
    for side, weight in weights.items():
        total += weight * (alone[side] * sensitivity["cell"][source]
                           + sum(sensitivity[deck][source] for deck in ("tap", "mux1", "mux2")))
    return total


def shared_variance(sensitivity, place, vbn_rms):
    noise = {"vbn": vbn_rms, "vcc": SUPPLY_NOISE, "vdd": SUPPLY_NOISE}
    return {source: (path_sensitivity(sensitivity, place, source) * rms) ** 2 for source, rms in noise.items()}


def path_sigma(figures, sensitivity, place, vbn_rms):
    return math.sqrt(device_variance(figures, place) + sum(shared_variance(sensitivity, place, vbn_rms).values()))


# the decks that run longest, in the order they are started; the others follow in path order
LONGEST_FIRST = {"output": 0, "detector": 1}


def measure_path(folder, environment, spacing=jitter.SPACING, jobs=2):
    """Every cell deck and the detector's in its own folder, jobs at a time, and bias_gen's noise.

    Returns (path decks' results, the detector's, (vbn rms, frequency, density)).
    """
    decks = jitter.path_decks() + [jitter.detector_deck()]
    # the longest decks start first, so that the last one to end is not begun late: at ss the output deck took
    # 17.5 of the 20.8 minutes that the seven took two at a time in path order (CI run of commit 733b6a5)
    order = sorted(range(len(decks)), key=lambda index: LONGEST_FIRST.get(decks[index].name, len(LONGEST_FIRST)))
    with concurrent.futures.ThreadPoolExecutor(jobs) as pool:
        started = {index: pool.submit(jitter.measure_cell, decks[index], folder / decks[index].name, environment,
                                      spacing) for index in order}
        futures = [started[index] for index in range(len(decks))]
        vbn_rms, frequency, density, _ = jitter.bias_noise(folder / "bias_gen", environment)
        concurrent.futures.wait(futures)
        results = [future.result() for future in futures]
    return results[:-1], results[-1], (vbn_rms, frequency, density)


def detector_sigma(folder, environment, spacing=jitter.SPACING):
    """(sigma at the detector, the line's at PLACE, one detector buffer's), s: the returned clock's random jitter
    and both buffers' own, in power. The reference clock's own jitter and the spine's are not counted."""
    path, detector, vbn = measure_path(pathlib.Path(folder), environment, spacing)
    figures = cell_figures(path)
    line = path_sigma(figures, sensitivities(path), PLACE, vbn[0])
    buffer = detector.nodes["buffer"].sigma
    return math.sqrt(line ** 2 + 2 * buffer ** 2), line, buffer
