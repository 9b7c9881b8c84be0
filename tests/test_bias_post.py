# ------------------------------------------------------------------------------------------------------------
# test_bias_post.py   Known-answer tests of the bias bench's measurements
# ------------------------------------------------------------------------------------------------------------
import numpy
import pytest

from common import measure
from cuydel import bias_post

TIME = numpy.arange(0, 100e-9, 10e-12)


def test_a_rising_exponential_settles_at_its_known_time():
    value = 0.9 * (1 - numpy.exp(-TIME / 2e-9))
    settle = bias_post.settle_time(TIME, value, 0.0, 90e-9)
    assert settle == pytest.approx(2e-9 * numpy.log(200), rel=0.01)


def test_an_overshoot_settles_from_above():
    value = 0.9 * (1 + 0.1 * numpy.exp(-TIME / 2e-9))
    settle = bias_post.settle_time(TIME, value, 0.0, 90e-9)
    assert settle == pytest.approx(2e-9 * numpy.log(20), rel=0.01)


def test_a_late_excursion_sets_the_settling_time():
    value = numpy.where((TIME > 40e-9) & (TIME < 41e-9), 0.95, 0.9)
    assert bias_post.settle_time(TIME, value, 0.0, 90e-9) == pytest.approx(41e-9, abs=20e-12)


def test_a_value_that_never_leaves_the_band_settles_at_the_start():
    assert bias_post.settle_time(TIME, numpy.full_like(TIME, 0.9), 5e-9, 90e-9) == 5e-9


def test_a_dead_node_fails():
    with pytest.raises(measure.MeasureError):
        bias_post.settle_time(TIME, numpy.zeros_like(TIME), 0.0, 90e-9)


def test_first_rise_after_a_start():
    value = numpy.where((TIME > 10e-9) & (TIME < 20e-9) | (TIME > 30e-9), 1.2, 0.0)
    assert bias_post.first_rise(TIME, value, 0.6) == pytest.approx(10e-9, abs=20e-12)
    assert bias_post.first_rise(TIME, value, 0.6, 25e-9) == pytest.approx(30e-9, abs=20e-12)
    assert bias_post.falls(TIME, value, 0.6, 10e-9, 90e-9) == 1


def test_a_ready_that_never_rises_fails():
    with pytest.raises(measure.MeasureError):
        bias_post.first_rise(TIME, numpy.zeros_like(TIME), 0.6)


RUN = numpy.arange(0, bias_post.STOP, 20e-12)


def state(ready_at, settle_tau):
    """A whole run: supplies up at 2 ns, standby from 150 to 250 ns, vbn settling with settle_tau each time."""
    on = (RUN < bias_post.STANDBY) | (RUN > bias_post.WAKE)
    since = numpy.where(RUN > bias_post.WAKE, RUN - bias_post.WAKE, RUN)
    vbn = numpy.where(on, 0.86 * (1 - numpy.exp(-since / settle_tau)), 0.0)
    ready = numpy.where(on & (since > ready_at), 1.2, 0.0)
    supply = numpy.minimum(RUN / 2e-9, 1)
    return {"vbn": vbn, "ready": ready, "tails_on": 1.2 * on, "tail": 1e-4 * vbn / 0.86, "vbg": 1.1 * supply,
            "vcc": 1.8 * supply, "vdd": 1.2 * supply, "icc": numpy.where(on, 1e-3, 3e-4), "idd": numpy.zeros_like(RUN)}


@pytest.mark.parametrize("ready_at, tau, sign", [(20e-9, 2e-9, 1), (8e-9, 2e-9, -1)])
def test_the_margin_is_ready_less_settling(ready_at, tau, sign):
    values = bias_post.figures(RUN, state(ready_at, tau))
    assert values["bias_ready_ns"] == pytest.approx(ready_at * 1e9, abs=0.05)
    assert values["vbn_settle_ns"] == pytest.approx(2 * numpy.log(200), rel=0.02)
    assert numpy.sign(values["ready_margin_ns"]) == sign
    assert values["wake_ns"] == pytest.approx(ready_at * 1e9, abs=0.05)
    assert values["power_mw"] == pytest.approx(1.8, rel=0.01)
    assert values["standby_mw"] == pytest.approx(0.54, rel=0.01)


def test_a_missing_or_garbled_table_stops_the_post(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit):
        bias_post.main()
    (tmp_path / "bias.txt").write_text("0 1 0 2\n1 1 1 2\n")
    with pytest.raises(SystemExit):
        bias_post.main()
