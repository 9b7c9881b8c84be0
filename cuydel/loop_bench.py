# ------------------------------------------------------------------------------------------------------------
# loop_bench.py   Closed loop on transistors with the RTL in d_cosim
# ------------------------------------------------------------------------------------------------------------
"""Runs the Cuydel loop at one corner and prints its figures as `name = value`.

signoff runs this as a command bench: $SIGNOFF_HEADER holds the corner's models, $SIGNOFF_NETLIST the leaf cells
and $SIGNOFF_DIR is the run folder. A probe on transistors ramps the supplies with the codes held at
PROBE_POSITION and estimates the lock point from the phase error there and the fine step (one coarse delay
between the mux outputs, over 32). A second probe starts from the first one's node voltages with the codes
held at that estimate, so the lock point is found from a step or two away and not extrapolated along the line.

The whole loop on transistors takes over 30 minutes a corner, so two runs serve in its place, as the
specification allows. The settling run is the phase-domain model with the RTL as its controller, its
parameters from the model bench's block decks at this corner and only its drift placed by the second probe,
because decks cannot place a 3.4 ns round trip within a step. It starts START_ERROR late and gives the start
error and the held updates. The transistor run starts from the second probe's node voltages, with every
analog block as transistors and the logic preset PHASE_STEPS fine steps late of the lock point, and runs
through LOCK and one whole limit cycle after it, where the co-simulation wrapper's monitor stops the deck. It
gives the static phase error (the mean over that cycle), the active power over the same cycle, the input
cycles per update and whether the first correction opposes the error. The same model then runs from the
transistor run's first error: model_error_pct compares the phase error's slew over the approach, from the last
update before the first move to the last one before the first reversal, and model_lock_error_ps the mean over
the model's own first limit cycle after LOCK against the transistors'. The number of updates in the approach
is not compared, because over a few steps it changes by a whole move when the lock point falls on the other
side of a step. With --full the whole loop runs on transistors from START_ERROR and a supply ramp instead.
"""

import argparse
import concurrent.futures
import os
import pathlib
import resource
import subprocess
import sys

import numpy

from common import measure, position
from cuydel import loop_deck
from model import loop as model_loop
from model import parameters as model_parameters
from model.plant import POSITIONS, Plant

PROBE_POSITION = 224
START_ERROR = 30e-12     # target; the row needs 25 ps at least
RESET_NS = 4.0           # the logic leaves reset once the supplies are up; its clock gate waits for the bias
READY_NS = 30.0          # bias_ready is high by then at every corner (24.4 ns at worst, bias bench)
PROBE_PERIODS = 96       # the returned edges still spread by 3 ps at 32 ns at ss, 2.0 GHz
PROBE_STEP_PS = 10       # the first probe only settles the bias and places the second, which runs at 5 ps
HOLD_PERIODS = 20        # second probe at the estimate, from the first one's state
WINDOW_PERIODS = 8       # each probe averages the edges of its last periods
RUN_RESET_NS = 1.0
HELD_BAND = 25e-12       # an update further out than the start-error row is not held
PHASE_STEPS = 2          # the transistor run's start, in fine steps late of the lock point
RUN_UPDATES = 48         # most updates after the start; a two-code cycle closes in about 30, a three-code in 40
SETTLING_UPDATES = 96
MODEL_UPDATES = 96       # the model's run from the transistor run's first error, through its own cycle


class BenchError(RuntimeError):
    """A run or a figure that failed, with the reason."""


def fail(message):
    sys.exit(f"loop bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}: {message}")


def circular_mean(errors, period):
    """Mean of wrapped errors taken about the last one, so values either side of T/2 do not cancel."""
    last = float(errors[-1])
    return float(measure.wrap(last + numpy.mean(measure.wrap(numpy.asarray(errors) - last, period)), period))


def probe(folder, name, supplies, place, periods, frequency, state=None, step_ps=5):
    """Phase error at place and one fine step, averaged over the last WINDOW_PERIODS of a run with fixed codes.

    At P = 32k + f the mux outputs carry adjacent taps k and k+1, so the time between their edges is one coarse
    cell delay, and 32 fine steps span it. The node voltages at the end are saved in NAME.ic.
    """
    header, netlist, vdd, vcc = supplies
    period = 1 / frequency
    stop_ns = periods * period * 1e9
    text = loop_deck.deck(folder, header, netlist, vdd, vcc, stop_ns, stop_ns, codes=position.outputs(place),
                          frequency=frequency, state=state, save=folder / f"{name}.ic", step_ps=step_ps)
    time, columns = loop_deck.simulate(folder, name, text, urgent=True)
    if columns["ready"][-1] < float(vdd) / 2:
        raise BenchError(f"{name}: bias_ready is still low after {stop_ns:.4g} ns")
    window = time > stop_ns * 1e-9 - WINDOW_PERIODS * period
    time, columns = time[window], {key: value[window] for key, value in columns.items()}
    reference, returned, errors = loop_deck.edges(time, columns, frequency)
    even = measure.crossings(time, columns["even"])
    odd = measure.crossings(time, columns["odd"])
    expected = WINDOW_PERIODS
    if not reference.size == returned.size == even.size == odd.size == expected:
        raise BenchError(f"{name}: {reference.size} reference, {returned.size} returned, {even.size} even and "
                         f"{odd.size} odd edges in its last {WINDOW_PERIODS} periods")
    coarse = abs(circular_mean(measure.phase_errors(even, odd, period), period))
    return circular_mean(errors, period), coarse / 32


def saved_state(folder, name):
    """The IP's node voltages at the end of deck NAME, ready for the next deck."""
    target = folder / f"{name}_state.ic"
    try:
        loop_deck.keep_state(folder / f"{name}.ic", target)
    except (OSError, measure.MeasureError) as error:
        raise BenchError(f"{name}: no saved state ({error})") from None
    return target


def positions(time, columns, at, vdd):
    """The logic's position P at the given times, from its observation bits."""
    bits = [numpy.interp(at, time, columns[f"p{i}"]) > vdd / 2 for i in range(9)]
    return sum(bit.astype(int) << i for i, bit in enumerate(bits))


def updates_after(time, columns, vdd, start):
    """Update-clock rising edges after start, each a window boundary for the edge count."""
    updates = measure.crossings(time, columns["clk_upd"], vdd / 2)
    return updates[updates > start]


def per_update(time, columns, vdd, frequency):
    """Per-update errors, update times and lock flags after the logic leaves reset, every window counted."""
    reference, returned, errors = loop_deck.edges(time, columns, frequency)
    # windows start after the divider clear, whose one re-phased period is the div16 bench's to judge
    cleared = measure.crossings(time, columns["div_rst"], vdd / 2, rising=False)
    if cleared.size != 1:
        raise BenchError(f"{cleared.size} divider clears in the run, not one")
    updates = updates_after(time, columns, vdd, cleared[0])
    try:
        cycles = measure.edges_per_window(updates, reference, returned)
    except measure.MeasureError as error:
        raise BenchError(f"returned clock: {error}") from None
    if cycles.size < 3:
        raise BenchError(f"only {cycles.size} update periods after the divider clear")
    errors, at = measure.per_update(updates, returned, errors)
    locked = numpy.interp(at, time, columns["lock"]) > vdd / 2
    return errors, at, locked, cycles


def pins_errors(parameters, drift):
    """The model's phase error at the pins for every position under a constant drift."""
    plant = Plant(parameters)
    return numpy.array([plant.error(place, drift) for place in range(POSITIONS)]) - parameters.skew


def settling_preset(parameters, drift, place, target=START_ERROR):
    """The position within half a period of delay of place whose error at the pins lies nearest target."""
    errors = pins_errors(parameters, drift)
    reach = numpy.nonzero(numpy.abs(parameters.delay - parameters.delay[place]) < parameters.period / 2)[0]
    return int(reach[numpy.argmin(numpy.abs(errors[reach] - target))])


def approach(errors, positions):
    """Updates from the last one before the first move to the last one before the first reversal, and the
    phase error slewed a update over them."""
    errors, positions = numpy.asarray(errors, float), numpy.asarray(positions, int)
    if errors.shape != positions.shape:
        raise measure.MeasureError(f"{errors.size} errors for {positions.size} positions")
    moves = numpy.nonzero(numpy.diff(positions))[0]
    turns = measure.reversals(positions)
    if moves.size == 0 or turns.size == 0:
        raise measure.MeasureError("no move, or no reversal")
    first, turn = int(moves[0]), int(turns[0])
    span = turn - 1 - first
    if span < 1:
        raise measure.MeasureError("the first move reverses at once")
    return span, abs(errors[turn - 1] - errors[first]) / span


def model_error(transistor, model):
    """Relative difference, in percent, of the model's slew over the approach from the transistor run's.

    Each argument is (errors, positions) a update. The number of updates is not compared: over an approach of
    a few steps it changes by a whole move when the lock point falls on the other side of a step.
    """
    (_, slew_t), (_, slew_m) = approach(*transistor), approach(*model)
    if not slew_t > 0:
        raise measure.MeasureError("the transistor run's error did not move over its approach")
    return 100 * abs(slew_m - slew_t) / slew_t


def cycle(errors, moved, locked, codes):
    """First whole limit cycle after LOCK in P: its update span, its mean error and the dwell and error of each
    position whose codes were in force over it (codes, a update)."""
    start, stop = measure.limit_cycle(moved, locked)
    return (start, stop), float(numpy.mean(errors[start:stop])), measure.cycle_codes(errors, codes, start, stop)


def print_cycle(name, span, codes):
    print(f"# {name} limit cycle: updates {span[0]} to {span[1] - 1}, "
          + ", ".join(f"P = {code} for {dwell} at {error * 1e12:+.2f} ps" for code, dwell, error in codes))


def kit_missing():
    """The reason the corner's model files can't be read, or None: a kit that is not under PDK_ROOT."""
    header = pathlib.Path(os.environ["SIGNOFF_HEADER"])
    if not header.exists():
        return f"no model header at {header}"
    for line in header.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".lib", ".include", ".inc"):
            path = pathlib.Path(words[1].strip("'\""))
            if path.is_absolute() and not path.exists():
                return (f"the IHP SG13G2 kit is not under PDK_ROOT ({os.environ.get('PDK_ROOT', 'unset')}): "
                        f"{path} does not exist")
    return None


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def run(arguments):
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vcc = os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_VCC"]
    frequency = arguments.frequency
    print(f"frequency_ghz = {frequency / 1e9:g}")

    # the model at this corner, from the model bench's own block decks, beside the probes and the transistor run,
    # which need none of it: the bench then takes about as long as its transistor runs alone. The decks run one
    # at a time, since their figures are wanted only after the transistor run, so that the bench holds two cores
    # and not four while the probes run.
    # at 1.6 GHz the model bench stitches D(P) on the 2.0 GHz curve, so the same decks run here
    frequencies = (frequency,) if frequency == loop_deck.FREQUENCY else (loop_deck.FREQUENCY, frequency)
    pool = concurrent.futures.ThreadPoolExecutor(max_workers=1)
    modelled_corner = pool.submit(model_parameters.measure_corner, folder / "model",
                                  model_parameters.environment_from_signoff(), frequencies=frequencies, bias=False,
                                  workers=1)
    try:
        return transistor_part(arguments, folder, header, netlist, vdd, vcc, frequency, modelled_corner)
    finally:
        # a failed probe or run still waits for the decks, so no ngspice process outlives the bench
        pool.shutdown(wait=True)


def model_at_corner(modelled_corner, frequency):
    """The model's parameters once the block decks are done, and their lines of output."""
    measured = modelled_corner.result()
    parameters = model_parameters.parameters(measured, frequency)
    print(f"# model: block decks at this corner (schematic), sigma an estimate; deck CPU {measured.cpu_seconds:.1f} s")
    print(f"model_skew_ps = {parameters.skew * 1e12:.3f}")
    print(f"model_offset_ps = {parameters.offset * 1e12:.3f}")
    print(f"model_band_ps = {parameters.band * 1e12:.3f}")
    return parameters


def settling(parameters, drift, late, folder):
    """The settling run on the model with the RTL, from the preset START_ERROR late; prints its figures."""
    errors, moved, locked = model_loop.step_trace(parameters, late, SETTLING_UPDATES, folder / "settling",
                                                  drift=drift)
    errors = errors - parameters.skew
    numpy.savetxt(folder / "settling_updates.txt", numpy.column_stack([errors, locked, moved]),
                  header="error lock position")
    print("# settling run: the model with the RTL, from block decks at this corner, its drift from the probe")
    print(f"settling_preset = {late}")
    print(f"start_error_ps = {abs(errors[0]) * 1e12:.3f}")
    print(f"held_updates = {measure.held_updates(locked.astype(bool), errors, HELD_BAND)}")


def transistor_part(arguments, folder, header, netlist, vdd, vcc, frequency, modelled_corner):
    """The probes, the transistor run and, once the block decks are done, the model's runs."""
    period = 1 / frequency
    update_ns = 16 * period * 1e9

    # lock point: an estimate from the line's middle, then a probe at the estimate
    supplies = (header, netlist, vdd, vcc)
    first_error, first_slope = probe(folder, "probe", supplies, PROBE_POSITION, PROBE_PERIODS, frequency,
                                     step_ps=PROBE_STEP_PS)
    if not first_slope > 0:
        raise BenchError("the probe found no coarse step between the mux outputs")
    place = int(numpy.clip(round(PROBE_POSITION - first_error / first_slope), 0, POSITIONS - 1))
    probe_error, slope = probe(folder, "hold", supplies, place, HOLD_PERIODS, frequency, saved_state(folder, "probe"))
    if not slope > 0:
        raise BenchError(f"the probe at P = {place} found no coarse step between the mux outputs")
    lock_position = place - probe_error / slope
    print(f"estimate_position = {place}")
    print(f"probe_error_ps = {probe_error * 1e12:.3f}")
    print(f"fine_slope_ps = {slope * 1e12:.4f}")
    print(f"lock_position = {lock_position:.2f}")

    if arguments.full:
        # the whole loop starts where the settling run would, so it needs the model first
        parameters = model_at_corner(modelled_corner, frequency)
        drift = model_loop.matching_drift(parameters, place, probe_error + parameters.skew)
        transistor_updates = arguments.updates
        preset = settling_preset(parameters, drift, place, arguments.start_error)
    else:
        transistor_updates, preset = RUN_UPDATES, int(round(lock_position + PHASE_STEPS))
    if not 0 <= preset < POSITIONS:
        raise BenchError(f"no preset in range for a lock point at P = {lock_position:.1f}")

    # transistor run
    loop_deck.compile_logic(folder, preset=preset)
    if arguments.full:
        stop_ns = READY_NS + (loop_deck.START_UPDATES + transistor_updates) * update_ns + 1
        text = loop_deck.deck(folder, header, netlist, vdd, vcc, stop_ns, RESET_NS, frequency=frequency)
    else:
        # from the held probe's state: gate, bias wait, divider clear and one update for the divider's phase
        stop_ns = RUN_RESET_NS + (loop_deck.START_UPDATES + 1 + transistor_updates) * update_ns + 1
        text = loop_deck.deck(folder, header, netlist, vdd, vcc, stop_ns, RUN_RESET_NS, frequency=frequency,
                              state=saved_state(folder, "hold"), stop_on_cycle=True)
    time, columns = loop_deck.simulate(folder, "loop", text, urgent=True)
    # source currents flow into the positive node; the supplies deliver the negative of them
    columns["icc"], columns["idd"] = -columns["icc"], -columns["idd"]
    errors, at, locked, cycles = per_update(time, columns, float(vdd), frequency)
    moved = positions(time, columns, at, float(vdd))
    if not arguments.full and numpy.max(numpy.abs(moved - preset)) > 16:
        raise BenchError(f"the logic left the preset {preset} for P = "
                         f"{int(moved[numpy.argmax(numpy.abs(moved - preset))])}, so it searched instead of tracking")
    numpy.savetxt(folder / "updates.txt", numpy.column_stack([at, errors, locked, moved]),
                  header="time error lock position")
    print("# transistor run: every analog block as transistors, the RTL in d_cosim")
    print(f"preset_position = {preset}")
    print(f"run_updates = {errors.size}")

    if arguments.full:
        held = measure.held_updates(locked, errors, HELD_BAND)
        window = (at[max(0, at.size - max(held, 2) - 1)], at[-1])
        print(f"start_error_ps = {abs(errors[0]) * 1e12:.3f}")
        print(f"held_updates = {held}")
        static = float(numpy.mean(errors[-max(held, 1):]))
    else:
        # the model's drift puts its error at the probe's place where the transistors read it
        parameters = model_at_corner(modelled_corner, frequency)
        drift = model_loop.matching_drift(parameters, place, probe_error + parameters.skew)
        settling(parameters, drift, settling_preset(parameters, drift, place, arguments.start_error), folder)
        turns = measure.reversals(moved)
        print(f"reversals = {turns.size}")
        # P as read lags the codes in force by one update, two where a step fills a side
        span, static, codes = cycle(errors, moved, locked, position.in_force(moved))
        print_cycle("transistor", span, codes)
        print(f"cycle_updates = {span[1] - span[0]}")
        print(f"cycle_codes = {len(codes)}")
        window = (at[span[0] - 1], at[span[1] - 1])
        moves = numpy.diff(moved)
        first = moves[numpy.nonzero(moves)[0][0]]
        print(f"transistor_start_error_ps = {errors[0] * 1e12:.3f}")
        print(f"update_cycles_min = {int(cycles.min())}")
        print(f"update_cycles_max = {int(cycles.max())}")
        print(f"correction_right = {int(numpy.sign(first) == -numpy.sign(errors[0]))}")

        # the model from the transistor run's first error, referred to the sampler's inputs
        drift = model_loop.matching_drift(parameters, preset, errors[0] + parameters.skew)
        modelled, modelled_moved, modelled_lock = model_loop.step_trace(
            parameters, preset, max(MODEL_UPDATES, moved.size), folder / "comparison", drift=drift)
        modelled = modelled - parameters.skew
        print(f"model_error_pct = {model_error((errors, moved), (modelled, modelled_moved)):.2f}")
        # the model's trace gives the codes in force
        model_span, model_static, model_codes = cycle(modelled, modelled_moved, modelled_lock.astype(bool),
                                                      modelled_moved)
        print_cycle("model", model_span, model_codes)
        print(f"model_static_phase_error_ps = {model_static * 1e12:.3f}")
        print(f"model_lock_error_ps = {(model_static - static) * 1e12:.3f}")
    power = measure.mean_power(time, [columns["icc"], columns["idd"]], [float(vcc), float(vdd)], *window)
    print(f"static_phase_error_ps = {static * 1e12:.3f}")
    print(f"active_power_mw = {power * 1e3:.3f}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--frequency", type=float, default=loop_deck.FREQUENCY, help="input clock, Hz")
    parser.add_argument("--full", action="store_true", help="the whole loop on transistors from the start error")
    parser.add_argument("--updates", type=int, default=40, help="updates after reset with --full")
    parser.add_argument("--start-error", type=float, default=START_ERROR,
                        help="the settling run's start (and with --full the transistor run's), s late of lock")
    arguments = parser.parse_args()
    missing = kit_missing()
    if missing:
        fail(missing)
    try:
        run(arguments)
    except (BenchError, measure.MeasureError, model_parameters.DeckError, model_loop.LoopError, ValueError, OSError,
            subprocess.CalledProcessError) as error:
        print(f"cpu_seconds = {cpu_seconds():.1f}")
        fail(error)
    print(f"cpu_seconds = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
