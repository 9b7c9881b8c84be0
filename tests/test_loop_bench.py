# ------------------------------------------------------------------------------------------------------------
# test_loop_bench.py   Model comparison of the loop bench
# ------------------------------------------------------------------------------------------------------------
import pytest

from cuydel import loop_bench, measure


def test_approach_counts_from_the_first_move_to_the_extreme():
    assert loop_bench.approach([10, 10, 9, 9, 8, 8, 7, 7, 8]) == (6, 0.5)
    assert loop_bench.approach([3, 4, 4, 5, 6, 6, 5]) == (5, 0.6)


def test_model_error_takes_the_larger_difference_either_way():
    transistor = [10, 10, 9, 9, 8, 8, 7, 7, 8]
    slower = [10, 10, 9, 9, 9, 8, 8, 8, 7, 7, 8]
    assert loop_bench.model_error(transistor, slower) == pytest.approx(100 * 2 / 6)
    assert loop_bench.model_error(slower, transistor) == pytest.approx(100 * 0.125 / 0.375)
    assert loop_bench.model_error(transistor, transistor) == 0


def test_a_trace_that_never_turns_fails():
    with pytest.raises(measure.MeasureError):
        loop_bench.approach([10, 9, 8, 7])
    with pytest.raises(measure.MeasureError):
        loop_bench.approach([10, 10, 10])


def test_fitted_model_places_the_probe_error():
    model = loop_bench.fitted_model(-20e-12, 3e-12)
    assert model.delay[loop_bench.PROBE_POSITION] + model.fixed == pytest.approx(-20e-12)
    assert model.delay[1] - model.delay[0] == pytest.approx(3e-12)
