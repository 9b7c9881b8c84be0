# ------------------------------------------------------------------------------------------------------------
# test_model_figures.py   Relock, cold-lock and bandwidth measurements
# ------------------------------------------------------------------------------------------------------------
import math

import numpy
import pytest

from model import bench, figures, linear, loop
from model.plant import Plant
from model.plant import linear as ideal_line


# ---------------------------------------------------------------- lock

def test_confirmed_lock_skips_a_lock_outside_the_band():
    lock = numpy.zeros(100)
    error = numpy.full(100, 20e-12)
    lock[10:20] = 1            # LOCK while the error is still 20 ps
    lock[40:] = 1
    error[40:] = 3e-12
    assert figures.confirmed_lock(lock, error) == 40


def test_confirmed_lock_sign_of_the_mean_counts():
    lock = numpy.ones(80)
    error = numpy.concatenate([numpy.full(40, -11e-12), numpy.full(40, 1e-12)])
    # window of 29 updates at -11 ps and 3 at +1 ps: mean -9.9 ps
    assert figures.confirmed_lock(lock, error) == 10


def test_confirmed_lock_needs_the_whole_window():
    lock = numpy.zeros(40)
    lock[20:] = 1
    with pytest.raises(figures.FigureError):
        figures.confirmed_lock(lock, numpy.zeros(40))


@pytest.mark.parametrize("lock, error", [
    (numpy.ones(50), numpy.zeros(49)),
    (numpy.ones(50), numpy.full(50, numpy.nan)),
    ([], []),
])
def test_confirmed_lock_refuses_garbled_traces(lock, error):
    with pytest.raises(figures.FigureError):
        figures.confirmed_lock(lock, error)


def test_updates_and_time_to_lock():
    period = 8e-9
    time = numpy.arange(200) * period
    lock = (numpy.arange(200) >= 130).astype(float)
    error = numpy.zeros(200)
    assert figures.updates_to_lock(time, lock, error, 30 * period, period) == pytest.approx(100)
    assert figures.time_to_lock(time, lock, error, 30 * period) == pytest.approx(100 * period)


# ---------------------------------------------------------------- bandwidth

def first_order(ratio, corner):
    return 1 / math.sqrt(1 + (ratio / corner) ** 2)


def test_tracking_gain_known_answer():
    index = numpy.arange(600)
    drift = 3e-12 * numpy.sin(2 * numpy.pi * 0.02 * index)
    assert figures.tracking_gain(drift, -0.5 * drift, 0.02, 50) == pytest.approx(0.5, rel=1e-3)
    assert figures.tracking_gain(drift, -drift + 1e-12, 0.02, 50) == pytest.approx(1.0, rel=1e-3)


def test_bandwidth_interpolates_the_half_power_point_in_either_order():
    ratios = numpy.array([0.01, 0.02, 0.04, 0.08, 0.16])
    gains = numpy.array([first_order(r, 0.05) for r in ratios])
    forward = figures.bandwidth(ratios, gains)
    assert forward == pytest.approx(0.05, rel=0.1)
    assert figures.bandwidth(ratios[::-1], gains[::-1]) == forward


def test_bandwidth_takes_the_last_fall_through_half_power():
    ratios = [0.01, 0.02, 0.04, 0.08]
    gains = [1.2, 0.6, 1 / math.sqrt(2), 0.3]
    assert figures.bandwidth(ratios, gains) == pytest.approx(0.04)
    gains[2] = 0.9
    assert 0.04 < figures.bandwidth(ratios, gains) < 0.08


def test_bandwidth_below_the_lowest_ratio_reads_the_lowest():
    assert figures.bandwidth([0.02, 0.04], [0.5, 0.3]) == pytest.approx(0.02)


def test_bandwidth_refuses_a_response_that_never_falls():
    with pytest.raises(figures.FigureError):
        figures.bandwidth([0.01, 0.02], [1.0, 0.9])
    with pytest.raises(figures.FigureError):
        figures.bandwidth([0.01, 0.01], [1.0, 0.2])


# ---------------------------------------------------------------- worst

def test_worst_in_both_orders():
    assert figures.worst({"a": 1.0, "b": 2.0}) == (2.0, "b")
    assert figures.worst({"b": 2.0, "a": 1.0}) == (2.0, "b")
    assert figures.worst({"b": 2.0, "a": 1.0}, largest=False) == (1.0, "a")


def test_worst_refuses_a_missing_figure():
    with pytest.raises(figures.FigureError):
        figures.worst({"a": 1.0, "b": float("nan")})
    with pytest.raises(figures.FigureError):
        figures.worst({})


# ---------------------------------------------------------------- model pieces

def test_detector_gain_known_answer():
    assert linear.detector_gain(1e-12) * 1e-12 == pytest.approx(0.79788, rel=1e-4)
    assert linear.loop_gain(1e-12, 2.5e-12, 4) == pytest.approx(0.79788 * 2.5 / 4, rel=1e-4)
    with pytest.raises(ValueError):
        linear.detector_gain(0.0)


def test_linear_bandwidth_of_a_first_order_loop():
    # one update of latency and a small gain: -3 dB near G / (2 pi)
    assert linear.bandwidth(0.05, latency=1) == pytest.approx(0.05 / (2 * math.pi), rel=0.03)
    # latency makes a gain of 0.5 peak above -3 dB to half the update rate
    assert linear.bandwidth(0.5, latency=3) is None or linear.bandwidth(0.5, latency=3) > linear.bandwidth(0.05)


def test_sign_regime():
    assert linear.sign_regime(0.5e-12, 2.5e-12)
    assert not linear.sign_regime(3e-12, 2.5e-12)


def test_lock_drift_places_the_lock_point():
    parameters = ideal_line(2.0e9, 2.5e-12, fixed=1.234e-9, offset=0.8e-12)
    for place in (100, 240, 400):
        drift = loop.lock_drift(parameters, place)
        plant = Plant(parameters)
        assert plant.error(place, drift) + parameters.offset == pytest.approx(0.0, abs=1e-15)
        assert plant.decide(place + 1, drift) == 1
        assert plant.decide(place - 1, drift) == 0


def test_matching_drift_gives_the_error_asked_for():
    parameters = ideal_line(2.0e9, 2.5e-12, fixed=1.234e-9)
    for error in (-30e-12, 0.0, 30e-12):
        drift = loop.matching_drift(parameters, 240, error)
        assert Plant(parameters).error(240, drift) == pytest.approx(error, abs=1e-15)
        assert abs(drift) <= parameters.period / 2


def test_relock_result_counts_from_standby_exit():
    parameters = ideal_line(2.0e9, 2.5e-12, fixed=0.0, skew=1e-12)
    update_ns = 8.0
    count = 300
    lock = [0] * count
    error = [40e-12] * count
    for index in range(150, count):
        lock[index] = 1
        error[index] = 2e-12 if index % 2 else 4e-12
    trace = {"time_ns": [index * update_ns for index in range(count)], "lock": lock, "error_s": error,
             "marks": {"exit_ns": 50 * update_ns}}
    updates, mean, dither = bench.relock_result(trace, parameters)
    assert updates == pytest.approx(100)
    assert mean == pytest.approx(2e-12, abs=1e-15)
    assert dither == pytest.approx(2e-12)


def test_plant_holds_its_decision_inside_the_band():
    parameters = ideal_line(2.0e9, 1e-12, fixed=0.0, band=4e-12)
    plant = Plant(parameters)
    drift = loop.lock_drift(parameters, 240)
    # position 240 + k is k ps late of lock
    assert [plant.decide(240 + k, drift) for k in (1, 3, 1, -1, -3, -1)] == [0, 1, 1, 1, 0, 0]
    sign = Plant(ideal_line(2.0e9, 1e-12, fixed=0.0))
    assert [sign.decide(240 + k, drift) for k in (1, -1)] == [1, 0]


def test_every_tracking_threshold_runs_and_the_widest_at_both_frequencies():
    assert set(bench.THRESHOLDS) == set(bench.FREQUENCIES)
    assert sorted(set().union(*bench.THRESHOLDS.values())) == list(range(4, 16))
    assert all(4 in thresholds for thresholds in bench.THRESHOLDS.values())
