# ------------------------------------------------------------------------------------------------------------
# test_measure.py   Known-answer tests of the waveform measurements
# ------------------------------------------------------------------------------------------------------------
import numpy
import pytest

from common import measure

PERIOD = 500e-12


def square(time, period, delay, high=0.3):
    return numpy.where(((time - delay) % period) < period / 2, high, -high)


def test_crossings_find_rising_and_falling_edges():
    time = numpy.linspace(0, 2e-9, 20001)
    value = numpy.sin(2 * numpy.pi * 1e9 * (time - 100e-12))
    rising = measure.crossings(time, value)
    falling = measure.crossings(time, value, rising=False)
    assert numpy.allclose(rising, [100e-12, 1100e-12], atol=1e-14)
    assert numpy.allclose(falling, [600e-12, 1600e-12], atol=1e-14)


def test_crossings_refuse_garbled_input():
    with pytest.raises(measure.MeasureError):
        measure.crossings([0.0, 1.0], [0.0])


@pytest.mark.parametrize("pair", [(-2e-12, 1e-12), (1e-12, -2e-12)])
def test_wrapped_mean_of_a_dither_about_zero(pair):
    reference = numpy.arange(10) * PERIOD
    returned = reference + numpy.resize(pair, 10)
    errors = measure.phase_errors(reference, returned, PERIOD)
    assert numpy.isclose(errors.mean(), -0.5e-12, atol=1e-16)


@pytest.mark.parametrize("start", [30e-12, -30e-12])
def test_start_error_keeps_its_size_and_sign(start):
    reference = numpy.arange(4) * PERIOD
    errors = measure.phase_errors(reference, reference + start, PERIOD)
    assert numpy.allclose(errors, start)
    assert numpy.isclose(abs(errors[0]), 30e-12)


def test_wrap_reaches_half_a_period_from_above_only():
    assert numpy.isclose(measure.wrap(PERIOD / 2, PERIOD), PERIOD / 2)
    assert numpy.isclose(measure.wrap(-PERIOD / 2, PERIOD), PERIOD / 2)
    assert numpy.isclose(measure.wrap(0.75 * PERIOD, PERIOD), -0.25 * PERIOD)
    with pytest.raises(measure.MeasureError):
        measure.wrap(1.0, 0.0)


def test_late_edge_about_the_next_reference_edge():
    reference = numpy.arange(5) * PERIOD
    errors = measure.phase_errors(reference, reference[1:] - 20e-12, PERIOD)
    assert numpy.allclose(errors, -20e-12)


def test_no_edges_fail():
    with pytest.raises(measure.MeasureError):
        measure.phase_errors([], [1e-9], PERIOD)


def test_held_updates_count_back_from_the_end():
    locked = [0, 1, 1, 0, 1, 1, 1]
    errors = [40e-12, 1e-12, 2e-12, 1e-12, 3e-12, -2e-12, 1e-12]
    assert measure.held_updates(locked, errors, 25e-12) == 3
    assert measure.held_updates(locked[::-1], errors[::-1], 25e-12) == 0
    assert measure.held_updates([1, 1, 1], [1e-12, 30e-12, 1e-12], 25e-12) == 1
    with pytest.raises(measure.MeasureError):
        measure.held_updates([1], [0.0, 0.0], 1.0)


def test_per_update_takes_the_last_edge_before_each_update():
    returned = numpy.array([1.0, 2.0, 3.0, 4.0])
    errors = numpy.array([10.0, 20.0, 30.0, 40.0])
    values, kept = measure.per_update([0.5, 2.5, 4.5], returned, errors)
    assert list(values) == [20.0, 40.0]
    assert list(kept) == [2.5, 4.5]


def test_mean_power_of_two_supplies():
    time = numpy.linspace(0, 1e-9, 101)
    power = measure.mean_power(time, [numpy.full(101, 10e-3), numpy.full(101, 2e-3)], [1.8, 1.2], 0.2e-9, 0.8e-9)
    assert numpy.isclose(power, 20.4e-3)
    with pytest.raises(measure.MeasureError):
        measure.mean_power(time, [numpy.ones(101)], [1.8], 0.5e-9, 2e-9)


@pytest.mark.parametrize("order", [1, -1])
def test_steps_find_the_largest_in_either_direction(order):
    delays = numpy.array([0.0, 2.0, 4.0, 10.0, 12.0])[::order]
    largest, mean, ratio = measure.steps(delays)
    assert largest == 6.0 and mean == 3.0 and ratio == 2.0
    with pytest.raises(measure.MeasureError):
        measure.steps([1.0, 1.0])


def test_read_table_refuses_a_short_or_garbled_file(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text("0 1 0 2\n1e-9 3 1e-9 4\n")
    time, columns = measure.read_table(good, ["a", "b"])
    assert list(columns["b"]) == [2.0, 4.0]
    bad = tmp_path / "bad.txt"
    bad.write_text("0 1 0\n1e-9 x\n")
    with pytest.raises(measure.MeasureError):
        measure.read_table(bad, ["a", "b"])
    with pytest.raises(measure.MeasureError):
        measure.read_table(tmp_path / "missing.txt", ["a"])


def test_position_map_moves_one_unit_and_only_an_idle_select():
    from common import position
    for step in range(position.POSITIONS - 1):
        before, after = position.decode(step), position.decode(step + 1)
        assert abs(before[2] - after[2]) == 1, step
        if before[0] != after[0]:
            assert position.UNITS - before[2] == 0 or position.UNITS - after[2] == 0, step
        if before[1] != after[1]:
            assert before[2] == 0 or after[2] == 0, step
    assert position.decode(31) == (0, 0, 31) and position.decode(32) == (1, 0, 32)
    assert position.decode(479)[0:2] == (7, 7)
    with pytest.raises(ValueError):
        position.decode(480)


def test_cpu_seconds_take_the_last_total():
    from common import cpu
    text = "x\nTotal analysis time (seconds) = 2.5\ny\n Total analysis time (seconds) = 12.5\n"
    assert cpu.seconds(text) == 12.5
    with pytest.raises(ValueError):
        cpu.seconds("Total elapsed time (seconds) = 3\n")


def test_probe_mean_of_errors_either_side_of_half_a_period():
    from cuydel import loop_bench
    assert numpy.isclose(loop_bench.circular_mean([249e-12, -249e-12, 249e-12], PERIOD), 249.6667e-12, atol=1e-15)
    straddle = loop_bench.circular_mean([248e-12, -248e-12], PERIOD)
    assert numpy.isclose(abs(straddle), 250e-12, atol=0.1e-12)
    assert numpy.isclose(loop_bench.circular_mean([-3e-12, 1e-12], PERIOD), -1e-12)
    slow = 1 / 1.6e9
    assert numpy.isclose(loop_bench.circular_mean([310e-12, -310e-12], slow), 312.5e-12, atol=0.1e-12)


def test_edges_per_window_count_both_clocks():
    reference = numpy.arange(32) * PERIOD
    returned = reference + 40e-12
    boundaries = numpy.array([-1e-12, 16 * PERIOD - 1e-12, 32 * PERIOD - 1e-12])
    assert list(measure.edges_per_window(boundaries, reference, returned)) == [16, 16]


@pytest.mark.parametrize("lost", [3, 20])
def test_edges_per_window_fail_on_a_lost_edge(lost):
    reference = numpy.arange(32) * PERIOD
    returned = numpy.delete(reference + 40e-12, lost)
    boundaries = numpy.array([-1e-12, 16 * PERIOD - 1e-12, 32 * PERIOD - 1e-12])
    with pytest.raises(measure.MeasureError, match="1 of 2 windows"):
        measure.edges_per_window(boundaries, reference, returned)
    with pytest.raises(measure.MeasureError):
        measure.edges_per_window([0.0], reference, returned)


def test_reversals_skip_held_updates():
    assert list(measure.reversals([100, 100, 99, 98, 98, 99, 99, 98])) == [5, 7]
    assert list(measure.reversals([98, 99, 99, 98, 98, 99])) == [3, 5]
    assert list(measure.reversals([5, 6, 7, 7])) == []


# ---------------------------------------------------------------- limit cycle after LOCK

STEP = 4.6e-12


def walk(codes, flip=196.5, step=STEP):
    """Per-update errors of a walk over codes, a line of step per code through zero at flip."""
    return [(code - flip) * step for code in codes]


def locked_from(codes, first):
    return [index >= first for index in range(len(codes))]


# the walk of the loop at ss: an overshoot down at the relock threshold, then a reversal with LOCK
APPROACH = [200, 200, 199, 199, 198, 197, 197, 196, 195, 195, 196]


def test_two_code_cycle_after_an_overshoot():
    # LOCK on the reversal into 196; the cycle is 196 and 197, eight updates each
    codes = APPROACH + [196] * 3 + [197] * 8 + [196] * 8 + [197] * 8
    locked = locked_from(codes, len(APPROACH) - 1)
    start, stop = measure.limit_cycle(codes, locked)
    assert codes[start] == 197 and codes[start - 1] == 196
    assert stop - start == 16 and codes[stop] == 197
    errors = walk(codes)
    assert numpy.mean(errors[start:stop]) == pytest.approx(0.0)
    assert measure.cycle_codes(errors, codes, start, stop) == [(197, 8, pytest.approx(0.5 * STEP)),
                                                               (196, 8, pytest.approx(-0.5 * STEP))]


def test_two_code_cycle_entered_from_below():
    codes = [190, 190, 191, 192, 193, 194, 194, 193] + [193] * 3 + [192] * 8 + [193] * 8 + [192] * 9
    locked = locked_from(codes, 7)
    start, stop = measure.limit_cycle(codes, locked)
    assert stop - start == 16 and codes[start] == 192
    errors = walk(codes, flip=192.5)
    assert numpy.mean(errors[start:stop]) == pytest.approx(0.0)


def test_three_code_cycle_reads_its_dwell_weighted_mean():
    # the middle code lies inside the detector's band: it is held from either side, eight updates each time
    # LOCK on the reversal into 196, which the cycle enters upward again after 195
    codes = APPROACH + [196] * 7 + [197] * 8 + [196] * 8 + [195] * 8 + [196] * 8 + [197] * 2
    locked = locked_from(codes, len(APPROACH) - 1)
    start, stop = measure.limit_cycle(codes, locked)
    assert start == len(APPROACH) - 1 and stop - start == 32
    errors = walk(codes, flip=196.25)
    assert numpy.mean(errors[start:stop]) == pytest.approx(-0.25 * STEP)
    found = measure.cycle_codes(errors, codes, start, stop)
    assert sorted((code, dwell) for code, dwell, _ in found) == [(195, 8), (196, 16), (197, 8)]


def test_three_code_cycle_from_the_other_side():
    # overshoot up to 304, LOCK on the reversal into 303, which lies inside the band
    codes = [298, 299, 299, 300, 301, 301, 302, 303, 304, 303] + [303] * 7 + [302] * 8 + [301] * 8 + [302] * 8
    codes += [303] * 8 + [302] * 3
    locked = locked_from(codes, 9)
    start, stop = measure.limit_cycle(codes, locked)
    assert codes[start] == 302 and codes[start - 1] == 303 and stop - start == 32
    assert numpy.mean(walk(codes, flip=302)[start:stop]) == pytest.approx(0.0)


def test_the_mean_is_not_that_of_the_updates_after_the_reversal():
    codes = APPROACH + [196] * 3 + [197] * 8 + [196] * 8 + [197] * 8
    errors = walk(codes, flip=196.8)
    reversal = len(APPROACH) - 1
    start, stop = measure.limit_cycle(codes, locked_from(codes, reversal))
    assert numpy.mean(errors[start:stop]) == pytest.approx(-0.3 * STEP)
    assert abs(numpy.mean(errors[reversal:reversal + 4]) - numpy.mean(errors[start:stop])) > 0.4 * STEP


def test_a_run_that_ends_before_its_cycle_closes_fails():
    codes = APPROACH + [196] * 3 + [197] * 8 + [196] * 8
    with pytest.raises(measure.MeasureError, match="before a limit cycle closed"):
        measure.limit_cycle(codes, locked_from(codes, len(APPROACH) - 1))
    with pytest.raises(measure.MeasureError, match="LOCK never rose"):
        measure.limit_cycle(codes, [False] * len(codes))
    with pytest.raises(measure.MeasureError):
        measure.limit_cycle(codes, [True] * (len(codes) - 1))
    with pytest.raises(measure.MeasureError):
        measure.cycle_codes([], [], 0, 0)


def test_changes_before_lock_open_no_cycle():
    # the walk passes 197 downward twice before LOCK; only the changes after it count
    codes = [198, 197, 198, 197, 196, 196, 197, 196, 196]
    with pytest.raises(measure.MeasureError):
        measure.limit_cycle(codes, locked_from(codes, 6))


def test_a_loss_of_lock_opens_the_count_again():
    # LOCK on 200, a walk down that loses lock, LOCK again on 191: without the loss the second entry into 192
    # downward would close on the first
    codes = [199, 200, 199, 198, 197, 196, 195, 194, 193, 192, 191, 190, 191, 192, 193, 193, 192, 192, 193, 193, 192]
    locked = [index >= 1 for index in range(len(codes))]
    locked[10:12] = [False, False]
    start, stop = measure.limit_cycle(codes, locked)
    assert (start, stop) == (14, 18) and codes[start] == 193 and all(locked[start:stop])


def test_codes_in_force_lag_p_by_one_update_or_two_where_a_side_fills():
    from common import position
    # 63 to 64 empties the odd side (weights first); 64 to 63 fills it (its select first)
    assert position.fills_a_side(64, 63) and not position.fills_a_side(63, 64)
    assert not position.fills_a_side(100, 101) and not position.fills_a_side(101, 100)
    assert position.in_force([63, 63, 64, 64, 64, 63, 63, 63]) == [63, 63, 63, 64, 64, 64, 64, 63]
    assert position.in_force([101, 100, 100, 101]) == [101, 101, 100, 100]
    # a cycle read against the codes in force gives each code its own error
    read = [196] * 3 + [197] * 8 + [196] * 8 + [197] * 8 + [196] * 2
    force = position.in_force(read)
    errors = [(code - 196.5) * STEP for code in force]
    start, stop = measure.limit_cycle(read, [True] * len(read))
    assert measure.cycle_codes(errors, force, start, stop) == [(196, 8, pytest.approx(-0.5 * STEP)),
                                                               (197, 8, pytest.approx(0.5 * STEP))]
