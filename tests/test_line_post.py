# ------------------------------------------------------------------------------------------------------------
# test_line_post.py   Known-answer tests of the line deck reduction
# ------------------------------------------------------------------------------------------------------------
import numpy
import pytest

from common import measure
from cuydel import line_post

FREQUENCY = 2.0e9
PERIOD = 1 / FREQUENCY
TAPS = 200e-12 + 150e-12 * numpy.arange(16)     # 2.45 ns along the line, about five periods


def edges_of(holds, delay, wobble=None):
    """Output rising edges and their residues for input and output sines, the output delayed by delay[P] in P's hold."""
    ends = numpy.cumsum([periods for _, periods in holds]) * PERIOD
    time = numpy.arange(0, ends[-1], 1e-12)
    index = numpy.minimum(numpy.searchsorted(ends, time, side="right"), len(holds) - 1)
    shift = numpy.asarray([delay[place] for place, _ in holds])[index]
    if wobble is not None:
        shift = shift + wobble(time)
    reference = numpy.sin(2 * numpy.pi * FREQUENCY * time)
    output = numpy.sin(2 * numpy.pi * FREQUENCY * (time - shift))
    return line_post.output_residues(time, reference, output, FREQUENCY, 2 * PERIOD)


def run(holds, delay, late=1, wobble=None):
    """One deck's positions as found, and its tap delays."""
    after = (holds[0][1] - 3) * PERIOD
    clock = after + (-after) % PERIOD
    taps = [after + (clock + tap - after) % PERIOD for tap in TAPS]
    found = line_post.position_residues(*edges_of(holds, delay, wobble), holds, FREQUENCY)
    return found, line_post.tap_delays(clock, taps, FREQUENCY)


def linear(places, step=4.5e-12, extra=None):
    """Delays of an even line through the taps above, 32 positions an interval, extra added at the places given."""
    delay = {place: TAPS[0] + 300e-12 + step * place for place in places}
    for place, value in (extra or {}).items():
        if place in delay:
            delay[place] += value
    return delay


def holds(places, warm=16, hold=3):
    return [(places[0], warm)] + [(place, hold) for place in places[1:]]


def test_taps_unwrap_along_the_line():
    clock = 1e-9
    taps = [clock + tap - 4 * PERIOD * (tap > 1.3e-9) for tap in TAPS]
    assert numpy.allclose(line_post.tap_delays(clock, taps, FREQUENCY), TAPS, atol=1e-15)


@pytest.mark.parametrize("phase", [0.0, 0.2 * PERIOD, 0.85 * PERIOD])
def test_two_decks_give_the_range_and_the_step(phase):
    low, high = list(range(0, 6)), list(range(474, 480))
    delay = linear(low + high, step=150e-12 / 32)
    delay = {place: value + phase for place, value in delay.items()}
    decks, taps = zip(run(holds(low), delay), run(holds(high), delay))
    span, largest, mean, unsettled, _ = line_post.figures(line_post.absolute(decks, taps, FREQUENCY))
    assert numpy.isclose(span, 479 * 150e-12 / 32, atol=0.05e-12)
    assert numpy.isclose(largest, 150e-12 / 32, atol=0.05e-12)
    assert numpy.isclose(mean, 150e-12 / 32, atol=0.01e-12)
    assert unsettled == []


@pytest.mark.parametrize("where", [2, 476])
def test_the_largest_step_is_found_at_either_end(where):
    low, high = list(range(0, 6)), list(range(474, 480))
    delay = linear(low + high, step=150e-12 / 32, extra={place: 6e-12 for place in range(where, 480)})
    decks, taps = zip(run(holds(low), delay), run(holds(high), delay))
    _, largest, _, _, _ = line_post.figures(line_post.absolute(decks, taps, FREQUENCY))
    assert numpy.isclose(largest, 150e-12 / 32 + 6e-12, atol=0.05e-12)


def test_a_position_still_moving_is_not_settled():
    places = list(range(0, 5))
    delay = linear(places)
    drift = lambda time: numpy.where(time > 17.5 * PERIOD, 1e-12 * (time - 17.5 * PERIOD) / PERIOD, 0.0)
    found, _ = run(holds(places), delay, wobble=drift)
    settled = {place: flag for place, _, flag in found}
    assert settled[0] and not settled[1]


def test_a_dead_output_fails():
    time = numpy.arange(0, 20e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        line_post.output_residues(time, numpy.sin(2 * numpy.pi * FREQUENCY * time), numpy.zeros_like(time) - 1, FREQUENCY, 1e-9)


def test_a_log_without_every_tap_fails():
    log = "clock_edge = 1.0e-09\n" + "".join(f"tap_edge{k} = 2.0e-09\n" for k in range(15))
    with pytest.raises(measure.MeasureError):
        line_post.read_taps(log)
    clock, taps = line_post.read_taps(log + "tap_edge15 = 2.5e-09\n")
    assert clock == 1e-9 and taps[15] == 2.5e-9


def test_a_plan_without_both_ends_fails():
    with pytest.raises(measure.MeasureError):
        line_post.figures([[(0, 1e-9, True), (1, 1.005e-9, True)]])


def test_a_jump_and_a_select_change_get_longer_holds():
    from cuydel import line_bench
    timing = line_bench.Timing(warm=20, hold=4, select_hold=16, lead=12)
    assert timing.holds([30, 31, 32, 33, 40]) == [(30, 24), (31, 4), (32, 16), (33, 4), (40, 12)]
    assert timing.measured([30, 31, 32, 33, 62, 63]) == [False, True, True, True, False, True]
    assert timing.measured([0, 1, 30]) == [True, True, False]


def test_a_long_jump_is_walked_and_no_step_of_the_walk_is_measured():
    from cuydel import line_bench
    timing = line_bench.Timing(warm=20, hold=4, select_hold=16, lead=12)
    plan = timing.holds([386, 413, 414])
    assert plan == [(386, 24), (395, line_bench.WALK), (404, line_bench.WALK), (413, 12), (414, 4)]
    assert all(abs(new - old) <= line_bench.STRIDE for (old, _), (new, _) in zip(plan, plan[1:]))
    assert timing.measured([place for place, _ in plan]) == [False, False, False, False, True]


def test_a_lead_in_is_held_but_not_measured():
    places = [0, 1, 2, 30, 31, 32]
    delay = linear(places)
    plan = holds(places)
    measured = [True, True, True, False, True, True]
    found, _ = run(plan, delay)
    kept = line_post.position_residues(*edges_of(plan, delay), plan, FREQUENCY, measured)
    assert [place for place, _, _ in kept] == [0, 1, 2, 31, 32]
    assert [residue for _, residue, _ in kept] == [residue for place, residue, _ in found if place != 30]


def test_a_deck_of_lead_ins_alone_fails():
    places = [0, 30]
    delay = linear(places)
    plan = holds(places)
    with pytest.raises(measure.MeasureError):
        line_post.position_residues(*edges_of(plan, delay), plan, FREQUENCY, [False, False])


def test_the_coverage_holds_every_select_step_and_jumps_only_forward():
    from common import line_codes, position
    from cuydel import line_bench
    decks = line_bench.coverage()
    steps = {(old, new) for deck in decks for old, new in zip(deck, deck[1:])}
    for boundary in range(32, position.POSITIONS, 32):
        assert (boundary - 1, boundary) in steps and line_codes.moves_select(boundary - 1, boundary)
        assert all((place, place + 1) in steps for place in range(boundary - 2, min(boundary + 2, position.POSITIONS - 1)))
    assert all((place, place + 1) in steps for place in list(range(0, 65)) + list(range(446, position.POSITIONS - 1)))
    assert all(0 < new - old <= 32 for old, new in steps)
    assert 0 in decks[0] and position.POSITIONS - 1 in decks[-1]
