# ------------------------------------------------------------------------------------------------------------
# test_line_post.py   Known-answer tests of the line sweep reduction
# ------------------------------------------------------------------------------------------------------------
import numpy
import pytest

from cuydel import line_post, measure, position


def sweep(frequency, curve):
    """Input and output sines, the output delayed by curve[P] during position P's hold."""
    period = 1 / frequency
    ends = (line_post.WARM_CYCLES + numpy.asarray(line_post.ENDS)) * period
    time = numpy.arange(0, ends[-1], 1e-12)
    step = numpy.minimum(numpy.searchsorted(ends, time, side="right"), position.POSITIONS - 1)
    reference = numpy.sin(2 * numpy.pi * frequency * time)
    output = numpy.sin(2 * numpy.pi * frequency * (time - curve[step]))
    return time, reference, output


@pytest.mark.parametrize("frequency", [2.0e9, 1.6e9])
def test_a_known_curve_with_one_large_step(frequency):
    curve = 300e-12 + 2e-12 * numpy.arange(position.POSITIONS)
    curve[200:] += 4e-12
    time, reference, output = sweep(frequency, curve)
    found = line_post.delays(time, reference, output, frequency)
    largest, mean, ratio = measure.steps(found)
    assert numpy.isclose(found[-1] - found[0], curve[-1] - curve[0], atol=0.05e-12)
    assert numpy.isclose(largest, 6e-12, atol=0.05e-12)
    assert ratio > 2.5


def test_a_dead_output_fails():
    frequency = 2.0e9
    time, reference, _ = sweep(frequency, numpy.zeros(position.POSITIONS))
    with pytest.raises(measure.MeasureError):
        line_post.delays(time, reference, numpy.zeros_like(time) - 1, frequency)
