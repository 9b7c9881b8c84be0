# ------------------------------------------------------------------------------------------------------------
# test_handover_post.py   Known-answer tests of the pulse check
# ------------------------------------------------------------------------------------------------------------
import numpy
import pytest

from common import measure
from cuydel import handover_post

PERIOD = handover_post.PERIOD


def clock(delay):
    time = numpy.arange(0, 40e-9, 1e-12)
    return time, numpy.sin(2 * numpy.pi * (time - delay(time)) / PERIOD)


def test_a_clean_clock_has_half_period_pulses():
    time, value = clock(lambda t: 0 * t)
    shortest, bad = handover_post.pulses(time, value)
    assert numpy.isclose(shortest, 0.5, atol=0.01) and bad == 0


@pytest.mark.parametrize("jump, expected", [(-75e-12, 0.35), (75e-12, 0.5)])
def test_a_delay_jump_shortens_a_pulse_only_downward(jump, expected):
    time, value = clock(lambda t: numpy.where(t > 20.1e-9, jump, 0.0))
    shortest, bad = handover_post.pulses(time, value)
    assert numpy.isclose(shortest, expected, atol=0.01) and bad == 0


def test_a_lost_period_is_counted():
    time, value = clock(lambda t: 0 * t)
    value = numpy.where((time > 20e-9) & (time < 20.9e-9), 1.0, value)
    shortest, bad = handover_post.pulses(time, value)
    assert bad == 1


def test_a_dead_output_fails():
    time = numpy.arange(0, 40e-9, 1e-12)
    with pytest.raises(measure.MeasureError):
        handover_post.pulses(time, numpy.ones_like(time))
