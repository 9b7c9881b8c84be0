# ------------------------------------------------------------------------------------------------------------
# loop_bench.py   Closed loop on transistors with the RTL in d_cosim
# ------------------------------------------------------------------------------------------------------------
"""Runs the Cuydel loop at one corner and prints its figures as `name = value`.

signoff runs this as a command bench: $SIGNOFF_HEADER holds the corner's models, $SIGNOFF_NETLIST the leaf cells
and $SIGNOFF_DIR is the run folder. A probe on transistors, with the codes held at PROBE_POSITION, finds the
phase error there and the fine step (one coarse delay between the mux outputs, over 32).

The whole loop on transistors takes over 30 minutes a corner, so two runs serve in its place, as the
specification allows. The settling run is the phase-domain model with the RTL as its controller, its line fitted
to the probe at this corner; it starts START_ERROR late and gives the start error and the held updates. The
transistor run starts PHASE_STEPS fine steps late of the probe's lock point with every analog block as
transistors and runs TRANSISTOR_UPDATES updates, of which at least AFTER_REVERSAL follow the first reversal; it
gives the static phase error (mean after the first reversal), the active power, the input cycles per update and whether the first correction opposes the
error. The model then runs from the transistor run's first error, and model_error_pct compares the two: the
larger relative difference of the updates from the first move to the first reversal and of the slew over them.
With --full the whole loop runs on transistors from START_ERROR instead.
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
PROBE_NS = 44.0          # after bias_ready; the spine may still settle here (doc/failures.md 1.11)
HELD_BAND = 25e-12       # an update further out than the start-error row is not held
PHASE_STEPS = 3          # the transistor run's start, in fine steps late of the lock point
TRANSISTOR_UPDATES = 20  # the model reverses about 15 updates after the load from 3 steps late
AFTER_REVERSAL = 4       # updates after the first reversal that the static phase error needs at least
SETTLING_UPDATES = 96


def fail(message):
    sys.exit(f"loop bench at corner {os.environ.get('SIGNOFF_CORNER', '?')}: {message}")


def circular_mean(errors):
    """Mean of wrapped errors taken about the last one, so values either side of T/2 do not cancel."""
    last = float(errors[-1])
    return float(measure.wrap(last + numpy.mean(measure.wrap(numpy.asarray(errors) - last, 1 / FREQUENCY)), 1 / FREQUENCY))


def probe(folder, header, netlist, vdd, vcc):
    """Phase error at PROBE_POSITION and one fine step, from the last periods of a run with fixed codes.

    At P = 32k + f the mux outputs carry adjacent taps k and k+1, so the time between their edges is one coarse
    cell delay, and 32 fine steps span it.
    """
    codes = position.outputs(PROBE_POSITION)
    text = loop_deck.deck(folder, header, netlist, vdd, vcc, PROBE_NS, PROBE_NS, codes=codes)
    time, columns = loop_deck.simulate(folder, "probe", text)
    if columns["ready"][-1] < float(vdd) / 2:
        fail(f"bias_ready is still low after {PROBE_NS} ns")
    window = time > (PROBE_NS - 4.0) * 1e-9
    time, columns = time[window], {name: value[window] for name, value in columns.items()}
    reference, returned, errors = loop_deck.edges(time, columns)
    even = measure.crossings(time, columns["even"])
    odd = measure.crossings(time, columns["odd"])
    expected = reference.size
    if expected < 7 or not returned.size == even.size == odd.size == expected:
        fail(f"probe: {reference.size} reference, {returned.size} returned, {even.size} even and {odd.size} odd "
             f"edges in its last 4 ns")
    coarse = abs(circular_mean(measure.phase_errors(even, odd, 1 / FREQUENCY)[-3:]))
    return circular_mean(errors[-3:]), coarse / 32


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


def fitted_model(error, slope):
    """The model's parameters at this corner: a line of the probe's fine step through the probe's error."""
    fixed = error - slope * PROBE_POSITION
    return plant.linear(FREQUENCY, slope, fixed, sigma=SIGMA_ESTIMATE,
                        source="line fitted to the transistor probe; sigma an estimate")


def approach(positions):
    """Updates from the first move to the first reversal, and the positions moved a update over them."""
    positions = numpy.asarray(positions, int)
    moves = numpy.nonzero(numpy.diff(positions))[0]
    turns = measure.reversals(positions)
    if moves.size == 0 or turns.size == 0:
        raise measure.MeasureError("no move, or no reversal")
    first, turn = int(moves[0]), int(turns[0])
    span = turn - 1 - first
    if span < 1:
        raise measure.MeasureError("the first move reverses at once")
    return span, abs(int(positions[turn - 1]) - int(positions[first])) / span


def model_error(transistor, model):
    """Larger relative difference, in percent, of the approach's length and its slew."""
    (length_t, slew_t), (length_m, slew_m) = approach(transistor), approach(model)
    return 100 * max(abs(length_m - length_t) / length_t, abs(slew_m - slew_t) / slew_t)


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

    # lock point from one probe with fixed codes
    probe_error, slope = probe(folder, header, netlist, vdd, vcc)
    if not slope > 0:
        fail("the probe found no coarse step between the mux outputs")
    lock_position = PROBE_POSITION - probe_error / slope
    late = int(round(lock_position + START_ERROR / slope))
    if not 0 <= late <= 479:
        fail(f"no preset in range {START_ERROR * 1e12:g} ps late of a lock point at P = {lock_position:.1f}")
    print(f"probe_error_ps = {probe_error * 1e12:.3f}")
    print(f"fine_slope_ps = {slope * 1e12:.4f}")
    print(f"lock_position = {lock_position:.2f}")

    parameters = fitted_model(probe_error, slope)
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
    loop_deck.compile_logic(folder, preset=preset)
    stop_ns = READY_NS + (loop_deck.START_UPDATES + transistor_updates) * 16 * period * 1e9 + 1
    time, columns = loop_deck.simulate(folder, "loop", loop_deck.deck(folder, header, netlist, vdd, vcc, stop_ns,
                                                                      RESET_NS))
    # source currents flow into the positive node; the supplies deliver the negative of them
    columns["icc"], columns["idd"] = -columns["icc"], -columns["idd"]
    errors, at, locked, cycles = per_update(time, columns, float(vdd))
    if errors.size < transistor_updates - 2:
        fail(f"only {errors.size} updates reached the logic")
    moved = positions(time, columns, at, float(vdd))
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
        _, modelled, _ = model_loop.step_trace(parameters, preset, moved.size, folder / "comparison", drift=drift)
        try:
            print(f"model_error_pct = {model_error(moved, modelled):.2f}")
        except measure.MeasureError as error:
            fail(f"model comparison: {error}")
    power = measure.mean_power(time, [columns["icc"], columns["idd"]], [float(vcc), float(vdd)], at[window][0], at[-1])
    print(f"static_phase_error_ps = {numpy.mean(errors[window]) * 1e12:.3f}")
    print(f"active_power_mw = {power * 1e3:.3f}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")


if __name__ == "__main__":
    main()
