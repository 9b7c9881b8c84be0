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
    h = numpy.full(10, 2e3)
    white, flicker, area = jitter.node_jitter(h, numpy.full(10, 4e-23), numpy.full(10, 1e-18), 3e-12)
    assert white == pytest.approx(0.5 * 4e-23 * 4e6 * 30e-12)
    assert area == pytest.approx((2e3 * 1e-9 * 30e-12) ** 2)
    assert flicker == pytest.approx(area * math.log(1e5))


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


# ---------------------------------------------------------------- deck order

def test_measure_path_starts_the_longest_decks_first_and_keeps_path_order(monkeypatch, tmp_path):
    from common import path_noise
    started = []

    def measure_cell(deck, folder, environment, spacing):
        started.append(deck.name)
        return deck.name

    monkeypatch.setattr(jitter, "measure_cell", measure_cell)
    monkeypatch.setattr(jitter, "bias_noise", lambda folder, environment: (1.0, 2.0, 3.0, None))
    path, detector, vbn = path_noise.measure_path(tmp_path, {}, jobs=1)
    assert started == ["output", "detector", "ibuf", "cell", "tap", "mux1", "mux2"]
    assert path == ["ibuf", "cell", "tap", "mux1", "mux2", "output"]
    assert detector == "detector"
    assert vbn == (1.0, 2.0, 3.0)
