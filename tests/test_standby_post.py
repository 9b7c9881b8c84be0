# ------------------------------------------------------------------------------------------------------------
# test_standby_post.py   Known-answer tests of the standby bench's measurements
# ------------------------------------------------------------------------------------------------------------
import numpy
import pytest

from common import measure
from cuydel import standby_post

PERIOD = standby_post.PERIOD
TIME = numpy.arange(0, 60e-9, 2e-12)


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


@pytest.mark.parametrize("low_from, low_to, fails", [(13e-9, 45e-9, False), (5e-9, 5.2e-9, True), (0.0, 45e-9, True),
                                                     (13e-9, 40e-9, True)])
def test_bias_ready_is_high_before_standby_and_low_in_it(low_from, low_to, fails):
    ready = numpy.where((TIME > low_from) & (TIME < low_to), 0.0, 1.2)
    if fails:
        with pytest.raises(measure.MeasureError):
            standby_post.check_ready(TIME, ready, 0.6)
    else:
        standby_post.check_ready(TIME, ready, 0.6)
