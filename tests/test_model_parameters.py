# ------------------------------------------------------------------------------------------------------------
# test_model_parameters.py   Reductions of the model's parameter decks
# ------------------------------------------------------------------------------------------------------------
import numpy
import pytest

from common import measure, position
from model import parameters

PERIOD = 500e-12


def clocks(delays, stop=10e-9, step=1e-12):
    """Sine clocks, one a delay, on one time grid."""
    time = numpy.arange(0, stop, step)
    return time, {name: numpy.sin(2 * numpy.pi * (time - delay) / PERIOD) for name, delay in delays.items()}


# ---------------------------------------------------------------- edges followed stage by stage

def test_chain_follows_each_stage():
    time, columns = clocks({"a": 0.0, "b": 120e-12, "c": 900e-12})
    found = parameters.chain(time, columns, ["a", "b", "c"], 2e-9, PERIOD)
    assert found["b"] == pytest.approx(120e-12, abs=0.05e-12)
    # one period per stage at most: c follows b by 780 ps, seen as 280 ps
    assert found["c"] == pytest.approx(400e-12, abs=0.05e-12)


def test_chain_refuses_a_stage_with_no_edge():
    time, columns = clocks({"a": 0.0, "b": 100e-12})
    columns["b"] = numpy.full(time.size, 0.1)
    with pytest.raises(measure.MeasureError):
        parameters.chain(time, columns, ["a", "b"], 2e-9, PERIOD)


def test_settled_chain_refuses_a_path_still_moving():
    time, columns = clocks({"a": 0.0})
    moving = 100e-12 + 2e-12 * time / 1e-9
    columns["b"] = numpy.sin(2 * numpy.pi * (time - moving) / PERIOD)
    with pytest.raises(measure.MeasureError):
        parameters.settled_chain(time, columns, ["a", "b"], PERIOD)
    columns["b"] = numpy.sin(2 * numpy.pi * (time - 100e-12) / PERIOD)
    assert parameters.settled_chain(time, columns, ["a", "b"], PERIOD)["b"] == pytest.approx(100e-12, abs=0.05e-12)


# ---------------------------------------------------------------- D(P) stitched

def test_stitch_reproduces_an_even_line():
    tap = 100e-12 + 95e-12 * numpy.arange(16)
    mux = 140e-12
    measured = {place: tap[0] + mux + place * 95e-12 / 32 for place in parameters.SCHEDULE}
    delay, curve, departure = parameters.stitch(tap, measured)
    assert delay == pytest.approx(tap[0] + mux + numpy.arange(480) * 95e-12 / 32, abs=1e-16)
    assert curve[16] == pytest.approx(0.5)
    assert all(abs(value) < 1e-16 for side in departure.values() for value in side.values())


def test_stitch_carries_a_handover_departure_to_every_boundary_of_its_side():
    tap = 100e-12 + 95e-12 * numpy.arange(16)
    measured = {place: tap[0] + place * 95e-12 / 32 for place in parameters.SCHEDULE}
    measured[223] -= 2e-12          # the even select moves at 224
    delay, _, departure = parameters.stitch(tap, measured)
    assert departure["even"][-1] == pytest.approx(-2e-12)
    even_boundaries = [b for b in range(32, 480, 32) if position.decode(b - 1)[0] != position.decode(b)[0]]
    for boundary in even_boundaries:
        assert delay[boundary - 1] - (tap[0] + (boundary - 1) * 95e-12 / 32) == pytest.approx(-2e-12)
    assert numpy.all(numpy.diff(delay) > 0)


def test_stitch_moves_a_template_curve_to_the_measured_units():
    tap = 100e-12 + 95e-12 * numpy.arange(16)
    template = numpy.linspace(0, 1, 33) ** 1.1
    measured = {place: tap[0] + 140e-12 + place * 95e-12 / 32 for place in parameters.HANDOVERS}
    _, curve, _ = parameters.stitch(tap, measured, template)
    # the handovers are even steps, so the template's departure is undone at 0, 1, 31 and 32
    for unit in (0, 1, 31, 32):
        assert curve[unit] == pytest.approx(unit / 32, abs=1e-12)
    # and moved linearly in between: at unit 16 by the mean of its moves at 1 and 31
    shift = 0.5 * ((1 / 32 - template[1]) + (31 / 32 - template[31]))
    assert curve[16] == pytest.approx(template[16] + shift, abs=1e-12)


def test_stitch_refuses_missing_anchors():
    tap = 100e-12 + 95e-12 * numpy.arange(16)
    with pytest.raises(measure.MeasureError):
        parameters.stitch(tap, {225: 1e-9, 230: 1.1e-9})


# ---------------------------------------------------------------- detector flips

def detector_waveforms(rise_at, fall_at):
    """The detector deck's walk with a sampler that flips at rise_at going up and fall_at coming down."""
    frequency = 1 / PERIOD
    hold = parameters.DETECTOR_HOLD_NS * 1e-9
    cycles = round(2 * parameters.DETECTOR_SPAN_PS / parameters.DETECTOR_STEP_PS)
    walk = cycles * PERIOD
    time = numpy.arange(0, hold + 2 * walk + 2 * PERIOD, 1e-12)
    span = parameters.DETECTOR_SPAN_PS * 1e-12
    skew = numpy.interp(time, [0, hold, hold + walk, hold + 2 * walk], [-span, -span, span, -span])
    reference = numpy.sin(2 * numpy.pi * time * frequency)
    returned = numpy.sin(2 * numpy.pi * (time - skew) * frequency)
    edges = measure.crossings(time, returned)
    state, levels = -1.0, []
    for edge in edges:
        now = numpy.interp(edge, time, skew)
        if state < 0 and now > rise_at:
            state = 1.0
        elif state > 0 and now < fall_at:
            state = -1.0
        levels.append(state)
    dec = numpy.full(time.size, -1.0)
    for edge, level in zip(edges, levels):
        dec[time > edge + 30e-12] = level
    return time, {"ckin": reference, "ckret": returned, "dec": 0.25 * dec}, frequency, hold


def test_flips_known_answer():
    time, columns, frequency, hold = detector_waveforms(1.2e-12, 0.4e-12)
    rise, fall = parameters.flips(time, columns, frequency, hold)
    assert rise == pytest.approx(1.2e-12, abs=0.5e-12)
    assert fall == pytest.approx(0.4e-12, abs=0.5e-12)
    assert rise > fall


def test_flips_refuse_a_detector_that_never_flips():
    time, columns, frequency, hold = detector_waveforms(1.2e-12, 0.4e-12)
    columns["dec"] = numpy.full(time.size, -0.25)
    with pytest.raises(measure.MeasureError):
        parameters.flips(time, columns, frequency, hold)


# ---------------------------------------------------------------- bias

def bias_waveforms(cold_ns, wake_ns):
    time = numpy.arange(0, parameters.BIAS_STOP_NS * 1e-9, 0.1e-9)
    off, on = parameters.BIAS_STANDBY_NS * 1e-9, (parameters.BIAS_STANDBY_NS + parameters.BIAS_OFF_NS) * 1e-9
    tails = numpy.where((time > off) & (time < on), 0.0, 1.2)
    # ready falls a little after tails_on, as the cell's nor does
    ready = numpy.where(((time > cold_ns * 1e-9) & (time < off + 0.5e-9)) | (time > on + wake_ns * 1e-9), 1.2, 0.0)
    return time, {"tails_on": tails, "ready": ready}


def test_bias_times_known_answer():
    cold, wake = parameters.bias_times(*bias_waveforms(63.0, 25.0), 1.2)
    assert cold == pytest.approx(63e-9, abs=0.2e-9)
    assert wake == pytest.approx(25e-9, abs=0.2e-9)


def test_bias_times_read_a_wake_near_a_microsecond():
    cold, wake = parameters.bias_times(*bias_waveforms(40.0, 950.0), 1.2)
    assert cold == pytest.approx(40e-9, abs=0.2e-9)
    assert wake == pytest.approx(950e-9, abs=0.2e-9)


def test_bias_times_refuse_a_bias_that_never_wakes():
    time, columns = bias_waveforms(63.0, 25.0)
    columns["ready"][time > parameters.BIAS_STANDBY_NS * 1e-9] = 0.0
    with pytest.raises(measure.MeasureError):
        parameters.bias_times(time, columns, 1.2)
