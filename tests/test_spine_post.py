# ------------------------------------------------------------------------------------------------------------
# test_spine_post.py   Known-answer tests of the spine bench's edge, duty, swing and delay figures
# ------------------------------------------------------------------------------------------------------------
import numpy
import pytest

from common import measure
from cuydel import spine_post

PERIOD = spine_post.PERIOD
TIME = numpy.arange(0, 75e-9, 1e-12)


def clock(delay=0.0, duty=0.5, high=0.3, low=0.3, lost=(), ring=()):
    """The bench's clock from START with its marker and its 5 ps step, delayed, with 20 ps ramps. The periods
    listed in lost stay at zero, so their rising edge never arrives, and ring adds to the edges after the step,
    one value an edge."""
    ramp = 20e-12
    count = int((TIME[-1] - spine_post.START) / PERIOD) + 1
    first = int(numpy.ceil((spine_post.STEP - spine_post.START) / PERIOD))
    mark = int(round((spine_post.MARK - spine_post.START) / PERIOD))
    points = [(0.0, 0.0)]
    for index in range(count):
        rise = spine_post.START + index * PERIOD + delay
        if index >= first:
            rise += 5e-12 + (ring[index - first] if index - first < len(ring) else 0.0)
        fall = rise + duty * PERIOD + (PERIOD if index == mark else 0.0)
        if index == mark + 1:
            continue
        if index in lost:
            points += [(rise - ramp, points[-1][1]), (rise, 0.0), (rise + PERIOD - ramp, 0.0)]
            continue
        points += [(rise - ramp / 2, -low if index else 0.0), (rise + ramp / 2, high),
                   (fall - ramp / 2, high), (fall + ramp / 2, -low)]
    times, values = zip(*points)
    return numpy.interp(TIME, times, values)


def test_a_clean_delayed_clock():
    values = spine_post.figures(TIME, clock(), clock(delay=1.2e-9))
    assert values["edges_in"] == values["edges_out"] == spine_post.PERIODS
    assert values["lost_edges"] == 0
    assert values["delay_ps"] == pytest.approx(1200, abs=2)
    assert values["duty_pct"] == pytest.approx(50, abs=0.5)
    assert values["swing_mv"] == pytest.approx(300, abs=1)


def test_a_lost_edge_in_the_window_is_counted():
    lost = (int(spine_post.WINDOW / PERIOD) + 29,)   # in the window, after the step has been judged
    values = spine_post.figures(TIME, clock(), clock(delay=0.7e-9, lost=lost))
    assert values["lost_edges"] == 1


def test_duty_at_the_far_end():
    values = spine_post.figures(TIME, clock(), clock(delay=0.9e-9, duty=0.44))
    assert values["duty_pct"] == pytest.approx(44, abs=0.5)


@pytest.mark.parametrize("high, low", [(0.3, 0.12), (0.12, 0.3)])
def test_swing_is_the_smaller_peak_either_way(high, low):
    values = spine_post.figures(TIME, clock(), clock(delay=0.9e-9, high=high, low=low))
    assert values["swing_mv"] == pytest.approx(120, abs=1)


def test_a_runt_is_no_edge():
    rising, falling = spine_post.edges(TIME, 0.01 * numpy.sin(2 * numpy.pi * TIME / PERIOD))
    assert rising.size == 0 and falling.size == 0


def test_a_clock_without_its_marker_fails():
    value = numpy.where(numpy.sin(2 * numpy.pi * (TIME - spine_post.START) / PERIOD) > 0, 0.3, -0.3)
    with pytest.raises(measure.MeasureError):
        spine_post.figures(TIME, value, value)


def test_a_dead_far_end_fails():
    with pytest.raises(measure.MeasureError):
        spine_post.figures(TIME, clock(), numpy.zeros_like(TIME))


def test_a_missing_or_garbled_table_stops_the_post(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        spine_post.main()
    (tmp_path / "spine.txt").write_text("0 1 0 2 0 nan\n1 1 1 2 1 3\n")
    with pytest.raises(SystemExit):
        spine_post.main()


def test_a_clean_step_settles_at_once():
    values = spine_post.figures(TIME, clock(), clock(delay=1.0e-9))
    assert values["step_settle_periods"] == 0
    assert values["step_departure_ps"] == pytest.approx(0, abs=0.1)


def test_a_ring_after_the_step_is_counted_to_its_last_departure():
    ring = [3e-12, -2e-12, 1e-12, 0.3e-12, -0.8e-12]
    values = spine_post.figures(TIME, clock(), clock(delay=1.0e-9, ring=ring))
    assert values["step_settle_periods"] == 5
    assert values["step_departure_ps"] == pytest.approx(3, abs=0.1)


def test_a_ring_that_lasts_the_whole_window_fails():
    ring = [2e-12 * (-1) ** index for index in range(spine_post.STEP_PERIODS)]
    with pytest.raises(measure.MeasureError):
        spine_post.figures(TIME, clock(), clock(delay=1.0e-9, ring=ring))
