# ------------------------------------------------------------------------------------------------------------
# test_loop_bench.py   Model comparison and saved state of the loop bench
# ------------------------------------------------------------------------------------------------------------
import pytest

from cuydel import loop_bench, loop_deck, measure


STEP = 3e-12
TRANSISTOR = [10, 10, 9, 9, 8, 8, 7, 7, 8]
SLOWER = [10, 10, 9, 9, 9, 8, 8, 8, 7, 7, 8]


def errors(positions, step=STEP, lock=7.5):
    return [(position - lock) * step for position in positions]


def test_approach_slews_from_the_first_move_to_the_extreme():
    span, slew = loop_bench.approach(errors(TRANSISTOR), TRANSISTOR)
    assert span == 6 and slew == pytest.approx(0.5 * STEP)
    span, slew = loop_bench.approach(errors([3, 4, 4, 5, 6, 6, 5], lock=5.5), [3, 4, 4, 5, 6, 6, 5])
    assert span == 5 and slew == pytest.approx(0.6 * STEP)


def test_model_error_compares_slew_either_way():
    slower = (errors(SLOWER), SLOWER)
    transistor = (errors(TRANSISTOR), TRANSISTOR)
    assert loop_bench.model_error(transistor, slower) == pytest.approx(100 * (0.5 - 0.375) / 0.5)
    assert loop_bench.model_error(slower, transistor) == pytest.approx(100 * (0.5 - 0.375) / 0.375)
    assert loop_bench.model_error(transistor, transistor) == 0


def test_model_error_ignores_one_move_more_at_the_same_slew():
    longer = [10, 10, 9, 9, 8, 8, 7, 7, 6, 6, 7]
    assert loop_bench.model_error((errors(TRANSISTOR), TRANSISTOR), (errors(longer), longer)) == pytest.approx(0)


def test_model_error_follows_the_step_size():
    transistor = (errors(TRANSISTOR), TRANSISTOR)
    doubled = (errors(TRANSISTOR, step=2 * STEP), TRANSISTOR)
    assert loop_bench.model_error(transistor, doubled) == pytest.approx(100)


def test_a_trace_that_never_turns_or_is_garbled_fails():
    with pytest.raises(measure.MeasureError):
        loop_bench.approach(errors([10, 9, 8, 7]), [10, 9, 8, 7])
    with pytest.raises(measure.MeasureError):
        loop_bench.approach(errors([10, 10, 10]), [10, 10, 10])
    with pytest.raises(measure.MeasureError):
        loop_bench.approach(errors(TRANSISTOR)[:-1], TRANSISTOR)
    with pytest.raises(measure.MeasureError):
        loop_bench.model_error(([0.0] * 9, TRANSISTOR), (errors(TRANSISTOR), TRANSISTOR))


def test_fitted_model_places_the_probe_error():
    model = loop_bench.fitted_model(-20e-12, 3e-12, 100)
    assert model.delay[100] + model.fixed == pytest.approx(-20e-12)
    assert model.delay[1] - model.delay[0] == pytest.approx(3e-12)


def test_keep_state_takes_the_ip_and_its_pins(tmp_path):
    saved = tmp_path / "saved.ic"
    lines = ["* Intermediate Transient Solution", ".ic v(vcc) = 1.8", ".ic v(rst_n) = 1.2", ".ic v(lock) = 0"]
    lines += [f".ic v(xdut.xline.n{i}) = 1.{i}" for i in range(120)]
    lines += [".ic v(xspine.x1.a) = 1.5", ".ic v(ckretp) = 1.6", ".ic v(wo3_pin) = 1.2"]
    saved.write_text("\n".join(lines) + "\n")
    loop_deck.keep_state(saved, tmp_path / "kept.ic")
    kept = (tmp_path / "kept.ic").read_text().splitlines()
    assert len(kept) == 123
    assert ".ic v(xdut.xline.n7) = 1.7" in kept and ".ic v(wo3_pin) = 1.2" in kept
    assert not any("vcc" in line or "rst_n" in line or "(lock)" in line for line in kept)


def test_keep_state_refuses_an_empty_or_missing_state(tmp_path):
    (tmp_path / "empty.ic").write_text("* Intermediate Transient Solution\n.ic v(vcc) = 1.8\n")
    with pytest.raises(measure.MeasureError):
        loop_deck.keep_state(tmp_path / "empty.ic", tmp_path / "kept.ic")
    with pytest.raises(OSError):
        loop_deck.keep_state(tmp_path / "missing.ic", tmp_path / "kept.ic")
