# ------------------------------------------------------------------------------------------------------------
# test_standby_post.py   Known-answer tests of the standby bench's measurements
# ------------------------------------------------------------------------------------------------------------
import numpy
import pytest

from common import measure
from cuydel import standby_post

PERIOD = standby_post.PERIOD
TIME = numpy.arange(0, 110e-9, 2e-12)


def square(delay):
    return numpy.where(numpy.mod(TIME - delay, PERIOD) < PERIOD / 2, 1.0, -1.0)


def test_a_path_longer_than_a_period_reads_its_delay_modulo_the_period():
    columns = {"ckin": square(0.0), "ckout": square(810e-12)}
    phase, spread = standby_post.path_phase(TIME, columns, 50e-9)
    assert phase == pytest.approx(310e-12, abs=3e-12)
    assert spread < 0.5e-12


def test_a_dead_output_fails():
    columns = {"ckin": square(0.0), "ckout": numpy.ones_like(TIME)}
    with pytest.raises(measure.MeasureError):
        standby_post.path_phase(TIME, columns, 50e-9)


def test_ripple_at_the_clock_period_is_averaged_away():
    value = 100e-6 * (1 + 0.02 * numpy.sin(2 * numpy.pi * TIME / PERIOD))
    uniform, smooth = standby_post.smoothed(TIME, value)
    assert numpy.max(numpy.abs(smooth / 100e-6 - 1)) < 0.001
    assert uniform[0] > TIME[0] and uniform[-1] < TIME[-1]


@pytest.mark.parametrize("low_from, low_to, fails", [(13e-9, 75e-9, False), (5e-9, 5.2e-9, True), (0.0, 75e-9, True),
                                                     (13e-9, 70e-9, True)])
def test_bias_ready_is_high_before_standby_and_low_in_it(low_from, low_to, fails):
    ready = numpy.where((TIME > low_from) & (TIME < low_to), 0.0, 1.2)
    if fails:
        with pytest.raises(measure.MeasureError):
            standby_post.check_ready(TIME, ready, 0.6)
    else:
        standby_post.check_ready(TIME, ready, 0.6)


def supply(decay):
    """1 mA at 1 V, its step at 13 ns decaying with the given time constant."""
    current = 1e-3 + 0.5e-3 * numpy.exp(-numpy.clip(TIME - 13e-9, 0, None) / decay) * (TIME > 13e-9)
    return [current], [1.0]


def test_a_settled_supply_reads_its_power():
    currents, volts = supply(1e-9)
    power, drift = standby_post.settled_power(TIME, currents, volts, 32e-9, 42e-9)
    assert power == pytest.approx(1e-3, rel=1e-4)
    assert abs(drift) < 1e-4


def test_a_settling_tail_in_the_window_fails():
    currents, volts = supply(12e-9)
    with pytest.raises(measure.MeasureError, match="not settled"):
        standby_post.settled_power(TIME, currents, volts, 32e-9, 42e-9)


def test_a_ring_in_the_window_fails_and_its_sign_is_kept():
    current = 1e-3 * (1 + 0.05 * numpy.sin(2 * numpy.pi * (TIME - 32e-9) / 10e-9))
    with pytest.raises(measure.MeasureError, match=r"-\d"):
        standby_post.settled_power(TIME, [current], [1.0], 32e-9, 42e-9)
    power, drift = standby_post.settled_power(TIME, [current], [1.0], 32e-9, 42e-9, limit=0.1)
    assert drift == pytest.approx(-0.0637, abs=0.003)


def test_no_supply_current_fails():
    with pytest.raises(measure.MeasureError):
        standby_post.settled_power(TIME, [numpy.zeros_like(TIME)], [1.0], 32e-9, 42e-9)
