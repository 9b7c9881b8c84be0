# ------------------------------------------------------------------------------------------------------------
# test_loop_bench.py   Model comparison and saved state of the loop bench
# ------------------------------------------------------------------------------------------------------------
import os
import shutil
import subprocess
import sys

import pytest

from common import measure, position
from cuydel import loop_bench, loop_deck
from model import loop as model_loop
from model import plant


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


def model_line(step=3e-12, skew=2e-12):
    return plant.linear(2.0e9, step, fixed=1.0e-9, reference=0.1e-9, skew=skew)


def test_settling_preset_lies_at_the_start_error_on_either_side():
    model = model_line()
    drift = model_loop.matching_drift(model, 100, -20e-12 + model.skew)
    errors = loop_bench.pins_errors(model, drift)
    assert errors[100] == pytest.approx(-20e-12)
    late = loop_bench.settling_preset(model, drift, 100, 30e-12)
    assert late == 117 and errors[late] == pytest.approx(31e-12)
    early = loop_bench.settling_preset(model, drift, 100, -40e-12)
    assert early == 93 and errors[early] == pytest.approx(-41e-12)


def test_deck_names_its_files_relative_and_lower_case(tmp_path):
    folder = tmp_path / "Run_Folder"
    folder.mkdir()
    text = loop_deck.deck(folder, "h.spice", "n.spice", 1.2, 1.8, 10, 1, codes=position.outputs(224),
                          state=folder / "hold_state.ic", save=folder / "probe.ic")
    assert "wrnodev probe.ic\n" in text and ".include hold_state.ic\n" in text and "wrdata wave.txt " in text
    assert "Run_Folder" not in text
    with pytest.raises(ValueError):
        loop_deck.deck(folder, "h", "n", 1.2, 1.8, 10, 1, codes=position.outputs(224), save=folder / "Probe.ic")
    with pytest.raises(ValueError):
        loop_deck.deck(folder, "h", "n", 1.2, 1.8, 10, 1, codes=position.outputs(224), save=tmp_path / "probe.ic")


@pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
def test_ngspice_writes_a_saved_state_in_a_folder_with_capitals(tmp_path):
    folder = tmp_path / "Clone_Of_Cuydel"
    folder.mkdir()
    name = loop_deck.local_name(folder, folder / "probe.ic")
    (folder / "state.sp").write_text(f"""* saved state in a folder with capitals
V1 a 0 1
R1 a b 1k
R2 b 0 1k
.tran 1n 10n
.control
run
wrnodev {name}
.endc
.end
""")
    subprocess.run(["ngspice", "-b", "state.sp"], cwd=folder, check=True, capture_output=True)
    assert ".ic v(b)" in (folder / "probe.ic").read_text()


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


def test_keep_state_leaves_thermal_and_substrate_nodes_free(tmp_path):
    saved = tmp_path / "saved.ic"
    lines = [f".ic v(xdut.xline.n{i}) = 1.{i}" for i in range(120)]
    lines += [".ic v(xdut.xbias.xq1a.t) = 0", ".ic v(xdut.xbias.xq1a.s1) = 0.01", ".ic v(xdut.xr3.dt) = 0",
              ".ic v(xspine.xs3.xq2.s1) = 0", ".ic v(xdut.xdiv.s1a) = 0.9"]
    saved.write_text("\n".join(lines) + "\n")
    loop_deck.keep_state(saved, tmp_path / "kept.ic")
    kept = (tmp_path / "kept.ic").read_text().splitlines()
    assert len(kept) == 121 and ".ic v(xdut.xdiv.s1a) = 0.9" in kept
    assert not any(line.split(")")[0].endswith((".t", ".s1", ".dt")) for line in kept)


def test_only_a_deck_from_a_state_skips_plain_newton(tmp_path):
    folder = tmp_path
    (folder / "held.ic").write_text(".ic v(xdut.a) = 1\n")
    ramp = loop_deck.deck(folder, "h", "n", 1.2, 1.8, 10, 1, codes=position.outputs(224))
    held = loop_deck.deck(folder, "h", "n", 1.2, 1.8, 10, 1, codes=position.outputs(224), state=folder / "held.ic")
    assert "noopiter" not in ramp
    assert ".options noopiter method=trap" in held and ".include held.ic" in held


def test_keep_state_refuses_an_empty_or_missing_state(tmp_path):
    (tmp_path / "empty.ic").write_text("* Intermediate Transient Solution\n.ic v(vcc) = 1.8\n")
    with pytest.raises(measure.MeasureError):
        loop_deck.keep_state(tmp_path / "empty.ic", tmp_path / "kept.ic")
    with pytest.raises(OSError):
        loop_deck.keep_state(tmp_path / "missing.ic", tmp_path / "kept.ic")


def test_an_urgent_deck_leaves_the_lowered_priority_where_it_may():
    lowered = subprocess.run(["nice", "-n", "10", sys.executable, "-c",
                              "import os\nfrom cuydel import loop_deck\nloop_deck.first_priority()\n"
                              "print(os.getpriority(os.PRIO_PROCESS, 0))"],
                             capture_output=True, text=True, check=True, cwd=loop_deck.ROOT)
    expected = 0 if os.geteuid() == 0 else min(os.getpriority(os.PRIO_PROCESS, 0) + 10, 19)
    assert int(lowered.stdout) == expected
