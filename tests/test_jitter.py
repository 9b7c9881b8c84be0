# ------------------------------------------------------------------------------------------------------------
# test_jitter.py   Jitter reductions of the noise bench
# ------------------------------------------------------------------------------------------------------------
import math

import numpy
import pytest

from common import jitter
from cuydel import noise_bench


# ---------------------------------------------------------------- crossings

def test_edges_refine_a_coarsely_sampled_sine():
    time = numpy.arange(0, 2e-9, 5e-12)
    delay = 37.3e-15
    value = numpy.sin(2 * math.pi * 2e9 * (time - delay))
    found = jitter.edges(time, value, rising=True)
    assert found.size == 4
    assert numpy.allclose(found[1:] - numpy.arange(1, 4) * 500e-12, delay, atol=1e-15)


# ---------------------------------------------------------------- sources and sensitivity

def raw_vectors(white, flicker, impedance=1e3):
    frequency = numpy.logspace(4, 8, 5)
    current = white + flicker / frequency
    device = numpy.sqrt(current) * impedance
    return {"frequency": frequency, "onoise_spectrum": device * 2, "inoise_spectrum": device * 2 / impedance,
            "onoise_n.xdut.xm1.nsg13_lv_nmos": device, "onoise_n.xdut.xm1.nsg13_lv_nmos_flicker": device,
            "onoise_n.xload.xm1.nsg13_lv_nmos": device}


def test_current_noise_fits_white_and_flicker_of_own_devices():
    white, flicker = jitter.current_noise(raw_vectors(2e-23, 3e-18), ["xdut"])
    assert white == pytest.approx(2e-23, rel=1e-6)
    assert flicker == pytest.approx(3e-18, rel=1e-6)


def test_current_noise_refuses_a_node_without_its_devices():
    with pytest.raises(jitter.JitterError):
        jitter.current_noise(raw_vectors(2e-23, 0.0), ["xother"])


def test_device_totals_skip_the_parts():
    totals = jitter.device_totals(raw_vectors(1e-23, 0.0))
    assert sorted(totals) == ["xdut.xm1", "xload.xm1"]


def test_node_jitter_white_and_flicker():
    offsets = numpy.arange(11) * 3e-12
    h = numpy.full(11, 2e3)
    white, flicker, area = jitter.node_jitter(offsets, h, numpy.full(11, 4e-23), numpy.full(11, 1e-18))
    assert white == pytest.approx(0.5 * 4e-23 * 4e6 * 30e-12)
    assert area == pytest.approx((2e3 * 1e-9 * 30e-12) ** 2)
    assert flicker == pytest.approx(area * math.log(1e5))


def test_node_jitter_adds_later_edges_in_power_and_their_areas_in_sign():
    offsets = numpy.arange(11) * 3e-12
    h = numpy.stack([numpy.full(11, 2e3), numpy.full(11, -1e3)], axis=1)
    white, _, area = jitter.node_jitter(offsets, h, numpy.full(11, 4e-23), numpy.full(11, 1e-18))
    assert white == pytest.approx(0.5 * 4e-23 * 5e6 * 30e-12)
    assert area == pytest.approx((1e3 * 1e-9 * 30e-12) ** 2)


def test_node_jitter_on_an_uneven_grid_integrates_a_triangle():
    offsets = numpy.array([-40e-12, -10e-12, -5e-12, 0.0, 5e-12, 10e-12, 40e-12])
    h = numpy.interp(offsets, [-40e-12, 0.0, 40e-12], [0.0, 1e3, 0.0])
    _, _, area = jitter.node_jitter(offsets, h, numpy.ones(7), numpy.full(7, 1e-18))
    assert math.sqrt(area) == pytest.approx(1e3 * 40e-12 * 1e-9, rel=1e-9)


def test_offsets_cover_one_period_with_both_crossings_fine():
    found = jitter.offsets([(-30e-12, 25e-12), (220e-12, 280e-12)], 16)
    assert found[0] == pytest.approx(jitter.FIRST)
    assert found[-1] == pytest.approx(jitter.LAST)
    assert numpy.all(numpy.diff(found) > 0)
    for low, high in [(-30e-12, 25e-12), (220e-12, 280e-12)]:
        assert len([offset for offset in found if low - 1e-15 <= offset <= high + 1e-15]) == 17
    steps = numpy.diff(found)
    assert steps.max() < 0.3 * jitter.PERIOD


def test_offsets_refuse_windows_outside_the_period():
    with pytest.raises(jitter.JitterError):
        jitter.offsets([(-400e-12, -300e-12)], 16)


def test_every_other_keeps_both_ends():
    assert jitter.every_other(5) == [0, 2, 4]
    assert jitter.every_other(6) == [0, 2, 4, 5]


def test_clock_starts_balanced():
    lines = [line for line in jitter.SOURCE.splitlines() if line.startswith("Vck")]
    assert len(lines) == 2
    assert all("pwl(0 {vcc-0.15}" in line and line.endswith("r=15p") for line in lines)


def test_read_raw_refuses_a_garbled_file(tmp_path):
    path = tmp_path / "point.raw"
    path.write_text("No. Variables: 2\nNo. Points: 1\nVariables:\n\t0\tfrequency\tfrequency\n\t1\tx\tv\nValues:\n0\t1\n")
    with pytest.raises(jitter.JitterError):
        jitter.read_raw(path)


# ---------------------------------------------------------------- the path at a position

def test_cells_in_path_at_the_middle_and_the_end():
    assert noise_bench.cells_in_path(240) == (8, {"even": 1, "odd": 0})
    assert noise_bench.share(240) == {"odd": 0.5, "even": 0.5}
    assert noise_bench.cells_in_path(479) == (15, {"even": 0, "odd": 1})
    assert noise_bench.share(479)["odd"] == pytest.approx(31 / 32)


def sensitivity(cell, others=0.0):
    decks = {name: {"vbn": others, "vcc": 0.0, "vdd": 0.0} for name in ("ibuf", "tap", "mux1", "mux2", "output")}
    decks["cell"] = {"vbn": cell, "vcc": 0.0, "vdd": 0.0}
    return decks


def test_shared_sources_add_in_sign_along_the_path():
    # 8 shared cells and half of one more: 8.5 cells
    assert noise_bench.path_sensitivity(sensitivity(-40e-12), 240, "vbn") == pytest.approx(-8.5 * 40e-12)
    # every other deck cancelling the cells: ibuf, output and half of each side's tap and two muxes
    cancelled = sensitivity(-40e-12, 8.5 * 40e-12 / 5)
    assert noise_bench.path_sensitivity(cancelled, 240, "vbn") == pytest.approx(0.0, abs=1e-18)


def test_device_noise_adds_in_power_with_side_weights():
    figures = {cell: (0.0, 0.0) for cell in ("ibuf", "cell", "interp", "driver", *noise_bench.SIDE_CELLS)}
    figures["tap"] = (1e-26, 1e-26)
    # each side's tap at a share of a half: 2 * 0.25
    assert noise_bench.device_variance(figures, 240) == pytest.approx(0.5e-26)
    figures["tap"] = (0.0, 0.0)
    figures["cell"] = (1e-26, 1e-26)
    assert noise_bench.device_variance(figures, 240) == pytest.approx(8.25e-26)


# ---------------------------------------------------------------- kick responses

def write_probe(path, shifts, periods, falls=None):
    """A probe whose rising edge in period n is late by shifts.get(n, 0) and its falling edge by falls.get(n, 0),
    written as wrdata writes it."""
    period = jitter.PERIOD
    corners = []
    for number in range(periods):
        rise = (number + 0.2) * period + shifts.get(number, 0.0)
        fall = (number + 0.7) * period + (falls or {}).get(number, 0.0)
        corners += [(rise - 20e-12, -1.0), (rise + 20e-12, 1.0), (fall - 20e-12, 1.0), (fall + 20e-12, -1.0)]
    times, values = zip(*corners)
    time = numpy.arange(0, periods * period, 2e-12)
    numpy.savetxt(path, numpy.stack([time, numpy.interp(time, times, values)], axis=1))


def schedule(followed=2):
    """Two offsets, 0.1 and 0.3 of a period after the crossing, each kicked with both signs."""
    warm, period = jitter.WARM, jitter.PERIOD
    crossing = (warm + 0.1) * period
    kicks = []
    for number, (offset, sign) in enumerate([(0.0, 1), (0.0, -1), (0.2, 1), (0.2, -1)]):
        start = warm + 2 + number * followed
        kicks.append(("a", crossing + (start - warm) * period + offset * period, start, followed, sign))
    return jitter.Plan({"a": crossing}, {"a": [0.0, 0.2 * period]}, kicks, warm + 12)


def test_responses_follow_each_kick_over_both_directions(tmp_path):
    warm = jitter.WARM
    # rising edges at 0.2 and falling at 0.7 of each period; each kick's reads in fs from its own period, with an
    # even part of 6 fs: the first offset, kicked at 0.1, reaches the rising edges 0 and 1; the second, kicked at
    # 0.3, reaches the rising edges 1 and 2
    rises, falls = {}, {}
    for start, rise, fall in [(2, {0: 100, 1: 30}, {0: 40, 1: 10}), (6, {1: -10, 2: 2}, {0: 20, 1: 5})]:
        for pair, factor in ((0, 1), (2, -1)):
            for later, value in rise.items():
                rises[warm + start + pair + later] = (factor * value + 6) * 1e-15
            for later, value in fall.items():
                falls[warm + start + pair + later] = (factor * value + 6) * 1e-15
    write_probe(tmp_path / "kicks.txt", rises, warm + 12 + jitter.STEP_READ + 2, falls)
    deck = jitter.Deck("d", "", "", [jitter.Node("a", "p", "n", [], 1e-15, memory=1)], ("p", "n"))
    found, drift = jitter.responses(deck, tmp_path, schedule())
    labels, table, last, even = found["a"]
    assert labels == [(False, 0), (False, 1), (True, 0), (True, 1), (True, 2)]
    expected = [[40e-15, 10e-15, 100e-15, 30e-15, 0.0], [20e-15, 5e-15, 0.0, -10e-15, 2e-15]]
    assert numpy.allclose(table, expected, atol=0.5e-15)
    # only the second offset's last rising edge, 1.9 periods after its kick, lies in the last quarter
    assert last[0] == pytest.approx(0.0, abs=0.5e-15)
    assert last[1] == pytest.approx(2e-15, abs=0.5e-15)
    assert even == pytest.approx(6e-15, abs=0.5e-15)
    assert drift < 0.5e-15


def test_responses_refuse_a_probe_that_has_not_settled(tmp_path):
    warm = jitter.WARM
    shifts = {number: 60e-15 for number in range(warm + 10, warm + 20)}
    write_probe(tmp_path / "kicks.txt", shifts, warm + 10 + jitter.STEP_READ + 2)
    deck = jitter.Deck("d", "", "", [jitter.Node("a", "p", "n", [], 1e-15, memory=1)], ("p", "n"))
    with pytest.raises(jitter.JitterError):
        jitter.responses(deck, tmp_path, schedule())


def test_node_jitter_takes_the_mean_of_both_directions():
    offsets = numpy.arange(11) * 3e-12
    h = numpy.stack([numpy.full(11, 2e3), numpy.zeros(11)], axis=1)
    white, _, area = jitter.node_jitter(offsets, h, numpy.full(11, 4e-23), numpy.full(11, 1e-18), [True, False])
    assert white == pytest.approx(0.25 * 4e-23 * 4e6 * 30e-12)
    assert area == pytest.approx((2e3 * 1e-9 * 30e-12) ** 2 / 2)


def test_responses_of_single_kicks_have_no_even_part(tmp_path):
    warm, period = jitter.WARM, jitter.PERIOD
    crossing = (warm + 0.1) * period
    kicks = [("a", crossing + 2 * period, warm + 2, 1, 1), ("a", crossing + 3.2 * period, warm + 3, 1, 1)]
    plan = jitter.Plan({"a": crossing}, {"a": [0.0, 0.2 * period]}, kicks, warm + 6, warm, False)
    write_probe(tmp_path / "kicks.txt", {warm + 2: 80e-15}, warm + 6 + jitter.STEP_READ + 2, {warm + 3: -30e-15})
    deck = jitter.Deck("d", "", "", [jitter.Node("a", "p", "n", [], 1e-15)], ("p", "n"))
    found, _ = jitter.responses(deck, tmp_path, plan)
    labels, table, _, even = found["a"]
    assert labels == [(False, 0), (True, 0), (True, 1)]
    assert numpy.allclose(table, [[0.0, 80e-15, 0.0], [-30e-15, 0.0, 0.0]], atol=0.5e-15)
    assert even == 0.0
