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
specification allows. The settling run is the phase-domain model with the RTL as its controller, its line fitted
to the second probe at this corner; it starts START_ERROR late and gives the start error and the held updates.
The transistor run starts from the second probe's node voltages, with every analog block as transistors and the
logic preset PHASE_STEPS fine steps late of the lock point, and runs TRANSISTOR_UPDATES updates, of which at
least AFTER_REVERSAL follow the first reversal. It gives the static phase error (mean after the first
reversal), the active power, the input cycles per update and whether the first correction opposes the error.
The model then runs from the transistor run's first error, and model_error_pct compares the two on the
approach, from the last update before the first move to the last one before the first reversal: the relative
difference of the phase error's slew in ps a update. The number of updates is not compared, because over a
few steps it changes by a whole move when the lock point falls on the other side of a step.
With --full the whole loop runs on transistors from START_ERROR and a supply ramp instead.
"""

import argparse
import os
import pathlib
import resource
import sys

import numpy

from cuydel import loop_deck, measure, position
from model import loop as model_loop
from model import plant
from model.parameters import SIGMA_ESTIMATE

FREQUENCY = loop_deck.FREQUENCY
PROBE_POSITION = 224
START_ERROR = 30e-12     # target; the row needs 25 ps at least
RESET_NS = 4.0           # the logic leaves reset once the supplies are up; its clock gate waits for the bias
READY_NS = 30.0          # bias_ready is high by then at every corner (24.4 ns at worst, bias bench)
PROBE_NS = 48.0          # the returned edges still spread by 3 ps at 32 ns at ss; whole periods for the next deck
PROBE_STEP_PS = 10       # the first probe only settles the bias and places the second, which runs at 5 ps
HOLD_NS = 10.0           # second probe at the estimate; whole periods, because the run starts from here
RUN_RESET_NS = 1.0
HELD_BAND = 25e-12       # an update further out than the start-error row is not held
PHASE_STEPS = 2          # the transistor run's start, in fine steps late of the lock point
TRANSISTOR_UPDATES = 16  # the model reverses 9 to 11 updates after the load from 2 steps late
AFTER_REVERSAL = 4       # updates after the first reversal that the static phase error needs at least
SETTLING_UPDATES = 96


def fail(message):
    sys.exit(f"loop bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}: {message}")


def circular_mean(errors):
    """Mean of wrapped errors taken about the last one, so values either side of T/2 do not cancel."""
    last = float(errors[-1])
    return float(measure.wrap(last + numpy.mean(measure.wrap(numpy.asarray(errors) - last, 1 / FREQUENCY)), 1 / FREQUENCY))


def probe(folder, name, supplies, place, stop_ns, state=None, step_ps=5):
    """Phase error at place and one fine step, averaged over the last 4 ns of a run with fixed codes.

    At P = 32k + f the mux outputs carry adjacent taps k and k+1, so the time between their edges is one coarse
    cell delay, and 32 fine steps span it. The node voltages at the end are saved in NAME.ic.
    """
    header, netlist, vdd, vcc = supplies
    text = loop_deck.deck(folder, header, netlist, vdd, vcc, stop_ns, stop_ns, codes=position.outputs(place),
                          state=state, save=folder / f"{name}.ic", step_ps=step_ps)
    time, columns = loop_deck.simulate(folder, name, text)
    if columns["ready"][-1] < float(vdd) / 2:
        fail(f"{name}: bias_ready is still low after {stop_ns} ns")
    window = time > (stop_ns - 4.0) * 1e-9
    time, columns = time[window], {name: value[window] for name, value in columns.items()}
    reference, returned, errors = loop_deck.edges(time, columns)
    even = measure.crossings(time, columns["even"])
    odd = measure.crossings(time, columns["odd"])
    expected = reference.size
    if expected < 7 or not returned.size == even.size == odd.size == expected:
        fail(f"{name}: {reference.size} reference, {returned.size} returned, {even.size} even and {odd.size} odd "
             f"edges in its last 4 ns")
    coarse = abs(circular_mean(measure.phase_errors(even, odd, 1 / FREQUENCY)))
    return circular_mean(errors), coarse / 32


def saved_state(folder, name):
    """The IP's node voltages at the end of deck NAME, ready for the next deck."""
    target = folder / f"{name}_state.ic"
    try:
        loop_deck.keep_state(folder / f"{name}.ic", target)
    except (OSError, measure.MeasureError) as error:
        fail(f"{name}: no saved state ({error})")
    return target


def positions(time, columns, at, vdd):
    """The logic's position P at the given times, from its observation bits."""
    bits = [numpy.interp(at, time, columns[f"p{i}"]) > vdd / 2 for i in range(9)]
    return sum(bit.astype(int) << i for i, bit in enumerate(bits))


def updates_after(time, columns, vdd, start):
    """Update-clock rising edges after start, each a window boundary for the edge count."""
    updates = measure.crossings(time, columns["clk_upd"], vdd / 2)
    return updates[updates > start]


def per_update(time, columns, vdd):
    """Per-update errors, update times and lock flags after the logic leaves reset, every window counted."""
    reference, returned, errors = loop_deck.edges(time, columns)
    # windows start after the divider clear, whose one re-phased period is the div16 bench's to judge
    cleared = measure.crossings(time, columns["div_rst"], vdd / 2, rising=False)
    if cleared.size != 1:
        fail(f"{cleared.size} divider clears in the run, not one")
    updates = updates_after(time, columns, vdd, cleared[0])
    try:
        cycles = measure.edges_per_window(updates, reference, returned)
    except measure.MeasureError as error:
        fail(f"returned clock: {error}")
    if cycles.size < 3:
        fail(f"only {cycles.size} update periods after the divider clear")
    errors, at = measure.per_update(updates, returned, errors)
    locked = numpy.interp(at, time, columns["lock"]) > vdd / 2
    return errors, at, locked, cycles


def fitted_model(error, slope, place):
    """The model's parameters at this corner: a line of the probe's fine step through its error at place."""
    fixed = error - slope * place
    return plant.linear(FREQUENCY, slope, fixed, sigma=SIGMA_ESTIMATE,
                        source="line fitted to the transistor probe; sigma an estimate")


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


def cpu_seconds():
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return children.ru_utime + children.ru_stime


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--full", action="store_true", help="the whole loop on transistors from the start error")
    parser.add_argument("--updates", type=int, default=40, help="updates after reset with --full")
    arguments = parser.parse_args()
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vcc = os.environ["SIGNOFF_VDD"], os.environ["SIGNOFF_VCC"]
    period = 1 / FREQUENCY

    # lock point: an estimate from the line's middle, then a probe at the estimate
    supplies = (header, netlist, vdd, vcc)
    first_error, first_slope = probe(folder, "probe", supplies, PROBE_POSITION, PROBE_NS, step_ps=PROBE_STEP_PS)
    if not first_slope > 0:
        fail("the probe found no coarse step between the mux outputs")
    place = int(numpy.clip(round(PROBE_POSITION - first_error / first_slope), 0, 479))
    probe_error, slope = probe(folder, "hold", supplies, place, HOLD_NS, saved_state(folder, "probe"))
    if not slope > 0:
        fail(f"the probe at P = {place} found no coarse step between the mux outputs")
    lock_position = place - probe_error / slope
    late = int(round(lock_position + START_ERROR / slope))
    if not 0 <= late <= 479:
        fail(f"no preset in range {START_ERROR * 1e12:g} ps late of a lock point at P = {lock_position:.1f}")
    print(f"estimate_position = {place}")
    print(f"probe_error_ps = {probe_error * 1e12:.3f}")
    print(f"fine_slope_ps = {slope * 1e12:.4f}")
    print(f"lock_position = {lock_position:.2f}")

    parameters = fitted_model(probe_error, slope, place)
    if arguments.full:
        transistor_updates, preset = arguments.updates, late
    else:
        errors, moved, locked = model_loop.step_trace(parameters, late, SETTLING_UPDATES, folder / "settling")
        numpy.savetxt(folder / "settling_updates.txt", numpy.column_stack([errors, locked, moved]), header="error lock position")
        print("# settling run: the model with the RTL, its line fitted to the probe at this corner")
        print(f"start_error_ps = {abs(errors[0]) * 1e12:.3f}")
        print(f"held_updates = {measure.held_updates(locked.astype(bool), errors, HELD_BAND)}")
        transistor_updates, preset = TRANSISTOR_UPDATES, int(round(lock_position + PHASE_STEPS))

    # transistor run
    if arguments.full:
        loop_deck.compile_logic(folder, preset=preset)
        stop_ns = READY_NS + (loop_deck.START_UPDATES + transistor_updates) * 16 * period * 1e9 + 1
        text = loop_deck.deck(folder, header, netlist, vdd, vcc, stop_ns, RESET_NS)
    else:
        # from the held probe's state: gate, bias wait, divider clear and one update for the divider's phase
        loop_deck.compile_logic(folder, preset=preset)
        start_updates = loop_deck.START_UPDATES + 1
        stop_ns = RUN_RESET_NS + (start_updates + transistor_updates) * 16 * period * 1e9 + 1
        text = loop_deck.deck(folder, header, netlist, vdd, vcc, stop_ns, RUN_RESET_NS,
                              state=saved_state(folder, "hold"))
    time, columns = loop_deck.simulate(folder, "loop", text)
    # source currents flow into the positive node; the supplies deliver the negative of them
    columns["icc"], columns["idd"] = -columns["icc"], -columns["idd"]
    errors, at, locked, cycles = per_update(time, columns, float(vdd))
    if errors.size < transistor_updates - 2:
        fail(f"only {errors.size} updates reached the logic")
    moved = positions(time, columns, at, float(vdd))
    if not arguments.full and numpy.max(numpy.abs(moved - preset)) > 16:
        fail(f"the logic left the preset {preset} for P = {int(moved[numpy.argmax(numpy.abs(moved - preset))])}, "
             "so it searched instead of tracking")
    numpy.savetxt(folder / "updates.txt", numpy.column_stack([at, errors, locked, moved]), header="time error lock position")
    print("# transistor run: every analog block as transistors, the RTL in d_cosim")
    print(f"preset_position = {preset}")

    if arguments.full:
        held = measure.held_updates(locked, errors, HELD_BAND)
        window = slice(-held if held else -10, None)
        print(f"start_error_ps = {abs(errors[0]) * 1e12:.3f}")
        print(f"held_updates = {held}")
    else:
        turns = measure.reversals(moved)
        print(f"reversals = {turns.size}")
        if turns.size == 0 or moved.size - turns[0] < AFTER_REVERSAL:
            fail(f"the position reversed {turns.size} times in {moved.size} updates, leaving under {AFTER_REVERSAL} "
                 "updates after the first reversal")
        window = slice(int(turns[0]), None)
        moves = numpy.diff(moved)
        first = moves[numpy.nonzero(moves)[0][0]]
        print(f"transistor_start_error_ps = {errors[0] * 1e12:.3f}")
        print(f"update_cycles_min = {int(cycles.min())}")
        print(f"update_cycles_max = {int(cycles.max())}")
        print(f"correction_right = {int(numpy.sign(first) == -numpy.sign(errors[0]))}")
        drift = model_loop.matching_drift(parameters, preset, errors[0])
        modelled_errors, modelled, _ = model_loop.step_trace(parameters, preset, moved.size, folder / "comparison",
                                                             drift=drift)
        try:
            print(f"model_error_pct = {model_error((errors, moved), (modelled_errors, modelled)):.2f}")
        except measure.MeasureError as error:
            fail(f"model comparison: {error}")
    power = measure.mean_power(time, [columns["icc"], columns["idd"]], [float(vcc), float(vdd)], at[window][0], at[-1])
    print(f"static_phase_error_ps = {numpy.mean(errors[window]) * 1e12:.3f}")
    print(f"active_power_mw = {power * 1e3:.3f}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
