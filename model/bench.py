# ------------------------------------------------------------------------------------------------------------
# bench.py   Model bench: relock, cold lock and bandwidth
# ------------------------------------------------------------------------------------------------------------
"""The model bench at one corner: parameters from the corner's decks, then the RTL around the plant.

Each figure is the worst over 1.6 and 2.0 GHz, both step directions and the lock point's place in the range.
Seeds are fixed: case n of a job draws its detector noise from seed SEED + n.
"""

import argparse
import concurrent.futures
import os
import pathlib
import resource
import sys

import numpy

from common import measure
from common import path_noise
from model import figures, linear, loop, parameters
from model.plant import POSITIONS

FREQUENCIES = (2.0e9, 1.6e9)
SEED = 1
HEADROOM = 120e-12
COLD_PLACES = 8
# Every tracking threshold the register allows runs at one of the two frequencies, and 4, where the loop is
# widest, at both. In update periods and fine steps the frequencies differ only in the shape of D(P), and
# no threshold above 4 came within 0.015 of threshold 4's figure at tt or ss when each ran at both.
THRESHOLDS = {2.0e9: (4, 5, 7, 9, 11, 13, 15), 1.6e9: (4, 6, 8, 10, 12, 14)}
AMPLITUDES = (0.5, 1.0, 2.0, 4.0)
RATIOS = (0.01, 0.02, 0.04, 0.056, 0.07, 0.085, 0.1, 0.12, 0.16)
# every threshold at the middle place; the lowest, where the loop is widest, also at the ends of the range and
# with the lock point half a step off a code
EDGE_THRESHOLDS = (4,)
# Below two fine steps of amplitude the code's limit cycle leaks into the lock-in, so at the two widest
# thresholds those amplitudes run three times as many updates a ratio.
LONG_THRESHOLDS = (4, 5)
SHORT, LONG = (160, 4), (480, 6)
R13_THRESHOLD = 2
# Slow drift while tracking at the default threshold, at 2.0 GHz and the middle place: the mean error over 32
# updates must stay within 10 ps over ramps of DRIFT_UPDATES up and as many back, the rate bisected
# DRIFT_TRIES times below one fine step an update.
DRIFT_FREQUENCY = 2.0e9
DRIFT_UPDATES = 160
DRIFT_TRIES = 6


def fine_step(parameters_at):
    return (parameters_at.delay[-1] - parameters_at.delay[0]) / (POSITIONS - 1)


# ---------------------------------------------------------------- cases

def places(parameters_at):
    """Lowest, middle and highest lock points that keep HEADROOM of line either side."""
    delay = parameters_at.delay
    low = int(numpy.nonzero(delay - delay[0] >= HEADROOM)[0][0])
    high = int(numpy.nonzero(delay[-1] - delay >= HEADROOM)[0][-1])
    if not low < high:
        raise figures.FigureError("the line has no place with the headroom for a step either side")
    return [low, (low + high) // 2, high]


def cold_places(parameters_at, guard=2):
    """Lock points spread over the first period of delay above the search's start."""
    delay = parameters_at.delay
    start = 32 * guard
    spread = numpy.nonzero(delay - delay[start] < parameters_at.period)[0]
    last = int(spread[-1])
    return [start + round((k + 0.5) * (last - start) / COLD_PLACES) for k in range(COLD_PLACES)]


def relock_cases(parameters_at):
    return [{"kind": "relock", "place": place, "drift": loop.lock_drift(parameters_at, place), "step": sign * loop.STEP}
            for place in places(parameters_at) for sign in (1, -1)]


def cold_cases(parameters_at):
    return [{"kind": "cold", "place": place, "drift": loop.lock_drift(parameters_at, place)}
            for place in cold_places(parameters_at)]


def drift_cases(parameters_at):
    place = places(parameters_at)[1]
    return [{"kind": "drift", "place": place, "drift": loop.lock_drift(parameters_at, place),
             "high": fine_step(parameters_at), "updates": DRIFT_UPDATES, "tries": DRIFT_TRIES}]


def segment_length(ratio, long=False):
    updates, cycles = LONG if long else SHORT
    return max(updates, round(cycles / ratio))


def bandwidth_cases(parameters_at, thresholds, force=False, where=None):
    """One case a threshold and lock point; where lists (place, fraction of a step above it)."""
    step = fine_step(parameters_at)
    delay = parameters_at.delay
    where = where or [(places(parameters_at)[1], 0.0)]
    return [{"kind": "bandwidth", "place": place, "fraction": fraction, "threshold": threshold,
             "drift": loop.lock_drift(parameters_at, place) - fraction * (delay[place + 1] - delay[place]),
             "segments": [[amplitude * step, ratio,
                           segment_length(ratio, amplitude < 2 and threshold in LONG_THRESHOLDS and not force)]
                          for amplitude in AMPLITUDES for ratio in RATIOS],
             "force": force}
            for place, fraction in where for threshold in thresholds]


def edge_cases(parameters_at):
    low, middle, high = places(parameters_at)
    return bandwidth_cases(parameters_at, EDGE_THRESHOLDS, where=[(low, 0.0), (high, 0.0), (middle, 0.5)])


# ---------------------------------------------------------------- reductions

def pins_error(trace, parameters_at):
    return numpy.asarray(trace["error_s"], float) - parameters_at.skew


def relock_result(trace, parameters_at):
    """Updates from standby exit to the confirmed LOCK, and the error band over the 32 updates after it."""
    update = 16 / parameters_at.frequency
    time = numpy.asarray(trace["time_ns"], float) * 1e-9
    error = pins_error(trace, parameters_at)
    lock = numpy.asarray(trace["lock"], float)
    exit_time = trace["marks"]["exit_ns"] * 1e-9
    updates = figures.updates_to_lock(time, lock, error, exit_time, update)
    index = figures.confirmed_lock(lock, error, int(numpy.searchsorted(time, exit_time)))
    window = error[index + 1:index + 1 + figures.WINDOW]
    return updates, float(window.mean()), float(window.max() - window.min())


def held_codes(trace):
    """True when the codes in force stay the same through standby and the wake, until tracking resumes.

    The state reads standby two updates after the pin is asserted, and a step that the filter decided before
    that lands one update later, so the codes are taken from the update after the first that reads standby.
    """
    state, position = trace["state"], trace["position"]
    entry = trace["marks"]["entry"]
    if "standby" not in state[entry:]:
        raise figures.FigureError("the logic never entered standby")
    start = state.index("standby", entry) + 1
    wake = state.index("track", start) if "track" in state[start:] else len(position)
    found = set(position[start:wake])
    return len(found) == 1 and -1 not in found


def drift_result(trace):
    """Largest rate tried that held the mean error within the limit (s an update), and the tries."""
    from model import scenarios
    tried = trace["marks"]["tried"]
    held = [rate for rate, peak, _ in tried if peak <= scenarios.DRIFT_LIMIT]
    return (max(held) if held else 0.0), tried


def cold_result(trace):
    time = numpy.asarray(trace["time_ns"], float) * 1e-9
    return figures.time_to_lock(time, numpy.asarray(trace["lock"], float), numpy.asarray(trace["error_s"], float),
                                trace["marks"]["released_ns"] * 1e-9)


def bandwidth_result(trace, parameters_at):
    """-3 dB ratio for each amplitude of the case's segments."""
    delay = parameters_at.delay
    position = numpy.asarray(trace["position"])
    gains = {}
    for start, amplitude, ratio, length in trace["marks"]["segments"]:
        index = numpy.arange(start, start + scenarios_settle() + length)
        if index[-1] >= position.size:
            raise figures.FigureError("a bandwidth segment runs past the trace")
        drift = amplitude * numpy.sin(2 * numpy.pi * ratio * (index - start))
        follow = delay[position[index]]
        gain = figures.tracking_gain(drift, follow, ratio, scenarios_settle())
        gains.setdefault(amplitude, []).append((ratio, gain))
    return {amplitude: figures.bandwidth([r for r, _ in found], [g for _, g in found]) for amplitude, found in gains.items()}


def held_dither(trace, parameters_at):
    """Peak-to-peak error at the pins over the settled updates before the first modulation segment."""
    error = pins_error(trace, parameters_at)
    start = trace["marks"]["segments"][0][0]
    from model import scenarios
    window = error[start - scenarios.SETTLE // 2:start]
    if window.size == 0 or not numpy.all(numpy.isfinite(window)):
        raise figures.FigureError("no settled updates before the modulation")
    return float(window.max() - window.min())


def scenarios_settle():
    from model import scenarios
    return scenarios.BANDWIDTH_SETTLE


# ---------------------------------------------------------------- bench

def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def report_parameters(measured, at):
    print(f"# parameters: decks at {measured.corner} on the schematics, the detector extracted, sigma an estimate from the cell decks")
    for frequency, parameters_at in at.items():
        tag = f"{frequency / 1e9:.1f}".replace(".", "g")
        steps = numpy.diff(parameters_at.delay)
        print(f"tap_spacing_{tag}_ps = {numpy.mean(numpy.diff(measured.taps[frequency])) * 1e12:.3f}")
        print(f"fine_step_mean_{tag}_ps = {fine_step(parameters_at) * 1e12:.4f}")
        print(f"fine_step_max_{tag}_ps = {steps.max() * 1e12:.4f}")
        print(f"fine_step_min_{tag}_ps = {steps.min() * 1e12:.4f}")
        print(f"delay_range_{tag}_ps = {(parameters_at.delay[-1] - parameters_at.delay[0]) * 1e12:.2f}")
    for name, value in measured.delays.items():
        print(f"{name}_ps = {value * 1e12:.3f}")
    print(f"detector_flip_ps = {0.5 * (measured.flip_rise + measured.flip_fall) * 1e12:.3f}")
    print(f"detector_band_ps = {(measured.flip_rise - measured.flip_fall) * 1e12:.3f}")
    first = next(iter(at.values()))
    print(f"offset_ps = {first.offset * 1e12:.3f}")
    print(f"buffer_skew_ps = {first.skew * 1e12:.3f}")
    print(f"sigma_ps = {first.sigma * 1e12:.3f}")
    print(f"detector_gain_per_ps = {linear.detector_gain(first.sigma) * 1e-12:.4f}")
    smallest = min(fine_step(value) for value in at.values())
    print(f"linear_loop_gain_th4 = {linear.loop_gain(first.sigma, smallest, 4):.3f}")
    print(f"sign_regime = {int(linear.sign_regime(first.sigma, smallest))}")
    print(f"bias_time_ns = {measured.bias_time * 1e9:.2f}")
    print(f"wake_time_ns = {measured.wake_time * 1e9:.2f}")
    print(f"deck_cpu_seconds = {measured.cpu_seconds:.1f}")


def run(folder, measured, bandwidth_thresholds=THRESHOLDS, sigma=parameters.SIGMA_ESTIMATE):
    at = {frequency: parameters.parameters(measured, frequency, sigma=sigma) for frequency in FREQUENCIES}
    report_parameters(measured, at)

    relocks, means, dithers, colds, bandwidths, forced, held = {}, {}, {}, {}, {}, {}, {}
    codes_held, drift_rate, drift_tries = [], None, []
    for frequency, parameters_at in at.items():
        tag = f"{frequency / 1e9:.1f}".replace(".", "g")
        cases = relock_cases(parameters_at) + cold_cases(parameters_at)
        cases += bandwidth_cases(parameters_at, bandwidth_thresholds[frequency]) + edge_cases(parameters_at)
        cases += bandwidth_cases(parameters_at, [R13_THRESHOLD], force=True)
        if frequency == DRIFT_FREQUENCY:
            cases += drift_cases(parameters_at)
        traces = loop.simulate(folder / f"loop_{tag}", parameters_at, cases, SEED)
        for trace in traces:
            case = trace["case"]
            name = f"{tag} P={case['place']}"
            if case["kind"] == "relock":
                name += f" step {'+' if case['step'] > 0 else '-'}80ps"
                relocks[name], means[name], dithers[name] = relock_result(trace, parameters_at)
                codes_held.append(held_codes(trace))
            elif case["kind"] == "drift":
                drift_rate, drift_tries = drift_result(trace)
            elif case["kind"] == "cold":
                colds[name] = cold_result(trace)
            else:
                name += f"{case['fraction']:+g}" if case["fraction"] else ""
                found = forced if case["force"] else bandwidths
                held.setdefault(case["threshold"], []).append(held_dither(trace, parameters_at))
                for amplitude, value in bandwidth_result(trace, parameters_at).items():
                    found[f"{name} TH={case['threshold']} A={amplitude / fine_step(parameters_at):g}"] = value

    for name, value in relocks.items():
        print(f"# relock {name}: {value:.1f} updates, mean error {means[name] * 1e12:.2f} ps, dither {dithers[name] * 1e12:.2f} ps")
    for name, value in colds.items():
        print(f"# cold lock {name}: {value * 1e6:.3f} us")
    relock, where = figures.worst(relocks)
    print(f"# worst relock: {where}")
    print(f"relock_updates = {relock:.1f}")
    mean_error, where = figures.worst({name: abs(value) for name, value in means.items()})
    print(f"relock_mean_error_ps = {mean_error * 1e12:.3f}")
    print(f"relock_dither_pp_ps = {figures.worst(dithers)[0] * 1e12:.3f}")
    print(f"relock_codes_held = {int(all(codes_held))}")
    cold, where = figures.worst(colds)
    print(f"# worst cold lock: {where}")
    print(f"cold_lock_us = {cold * 1e6:.4f}")
    cold16 = figures.worst({name: value for name, value in colds.items() if name.startswith("1g6")})[0]
    print(f"cold_lock_1g6_us = {cold16 * 1e6:.4f}")
    for threshold in sorted({int(name.split("TH=")[1].split()[0]) for name in bandwidths}):
        value, where = figures.worst({name: v for name, v in bandwidths.items() if f"TH={threshold} " in name})
        print(f"# bandwidth at threshold {threshold}: {value:.4f} ({where})")
    ratio, where = figures.worst(bandwidths)
    print(f"# widest tracking: {where}")
    print(f"bandwidth_ratio = {ratio:.4f}")
    print(f"held_dither_pp_th4_ps = {max(held[4]) * 1e12:.3f}")
    print(f"held_dither_pp_th2_ps = {max(held[R13_THRESHOLD]) * 1e12:.3f}")
    ratio2, where = figures.worst(forced)
    print(f"# threshold 2, forced in the logic (its register refuses it): widest at {where}")
    print(f"bandwidth_ratio_th2 = {ratio2:.4f}")
    if drift_rate is not None:
        for rate, peak, dropped in drift_tries:
            print(f"# drift {rate * 1e12:.3f} ps an update: largest mean error {peak * 1e12:.2f} ps{', LOCK fell' if dropped else ''}")
        rate_us = drift_rate * DRIFT_FREQUENCY / 16 * 1e-6
        print(f"drift_rate_ps_per_update = {drift_rate * 1e12:.4f}")
        print(f"drift_rate_ps_per_us = {rate_us * 1e12:.2f}")


def detector_sigma(folder, environment):
    """sigma at the detector from the noise bench's cell decks, kicked at SIGMA_SPACING to stay cheap."""
    sigma, line, buffer = path_noise.detector_sigma(folder / "sigma", environment, SIGMA_SPACING)
    print(f"# sigma at the detector: line {line * 1e12:.3f} ps at P = {path_noise.PLACE} and each detector buffer "
          f"{buffer * 1e12:.3f} ps in power, an estimate from charge kicks {SIGMA_SPACING * 1e12:g} ps apart and .noise")
    print(f"model_sigma_ps = {sigma * 1e12:.4f}")
    return sigma


# The noise bench kicks every 3 ps; at 9 ps the cells' figures moved by under 5% at tt (doc/noise.md), for a
# third of the CPU.
SIGMA_SPACING = 9e-12


def main():
    argparse.ArgumentParser(description=__doc__).parse_args()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    try:
        environment = parameters.environment_from_signoff()
        # the cell decks for sigma share nothing with the block decks, so both sets run at once
        with concurrent.futures.ThreadPoolExecutor(max_workers=1) as pool:
            sigma = pool.submit(detector_sigma, folder, environment)
            try:
                measured = parameters.measure_corner(folder, environment)
            finally:
                concurrent.futures.wait([sigma])
        run(folder, measured, sigma=sigma.result())
    except (parameters.DeckError, loop.LoopError, measure.MeasureError, figures.FigureError, RuntimeError) as error:
        print(f"cpu_seconds = {cpu_seconds():.1f}")
        sys.exit(f"model bench at {os.environ.get('SIGNOFF_CORNER', '?')}: {error}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
