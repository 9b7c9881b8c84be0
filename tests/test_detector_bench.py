# ------------------------------------------------------------------------------------------------------------
# test_detector_bench.py   Deck, figures and solver reruns of the detector bench
# ------------------------------------------------------------------------------------------------------------
import os
import re
import stat

import pytest

from cuydel import detector_bench

GOOD = """Circuit: Detector offset
offset_rise_ps = -1.235
offset_fall_ps = -2.57
offset_ps = -1.9025
supply_ma = 2.91021
Total analysis time (seconds) = 204.649
"""

# ngspice's own words when a transient's operating point is not found
NO_POINT = """Circuit: Detector offset
Warning: Transient op failed, timestep too small
doAnalyses: iteration limit reached
tran simulation(s) aborted
Total analysis time (seconds) = 3.5
"""

# A stand-in for ngspice: it fails every deck that holds its first argument and prints GOOD for the others.
FAKE = """#!/usr/bin/env python3
import pathlib, sys
text = pathlib.Path(sys.argv[-1]).read_text()
fail = {fail!r}
sys.stdout.write({bad!r} if fail and fail in text else {good!r})
"""


def test_the_deck_gets_corner_models_cells_supplies_and_solver():
    deck = detector_bench.compose("Title\n.param vcc=1.8 vdd=1.2\nV1 a 0 {vcc}\n.end\n", "/h.spice", "/n.spice",
                                  "1.14", "1.71", ".options klu rshunt=1e12")
    lines = deck.splitlines()
    assert lines[:3] == ["Title", ".include /h.spice", ".include /n.spice"]
    assert lines[-3:] == [".param vdd=1.14 vcc=1.71", ".options klu rshunt=1e12", ".end"]
    assert lines.index(".param vcc=1.8 vdd=1.2") < lines.index(".param vdd=1.14 vcc=1.71")


def test_the_own_solver_deck_has_no_solver_option():
    deck = detector_bench.compose("Title\nR1 a 0 1\n.end", "h", "n", "1.2", "1.8", "")
    assert "klu" not in deck
    assert deck.splitlines()[-2:] == [".param vdd=1.2 vcc=1.8", ".end"]


def test_a_deck_without_end_is_refused():
    with pytest.raises(ValueError):
        detector_bench.compose("Title\nR1 a 0 1\n", "h", "n", "1.2", "1.8", "")


def test_figures_of_a_good_log():
    values, cpu = detector_bench.figures(GOOD)
    assert values == {"offset_rise_ps": -1.235, "offset_fall_ps": -2.57, "offset_ps": -1.9025, "supply_ma": 2.91021}
    assert cpu == pytest.approx(204.649)


def test_a_singular_matrix_in_gmin_stepping_is_no_failure():
    log = GOOD.replace("offset_ps", "Warning: singular matrix:  check node n.xdet.x25.nr1#i1\noffset_ps", 1)
    values, _ = detector_bench.figures(log)
    assert values["offset_ps"] == -1.9025


@pytest.mark.parametrize("log", [
    NO_POINT,
    GOOD.replace("offset_ps = -1.9025\n", ""),
    GOOD.replace("offset_ps = -1.9025", "offset_ps = $&offset"),
    GOOD + "offset_ps = 3.1\n",
    GOOD.replace("Total analysis time (seconds) = 204.649\n", ""),
])
def test_a_failed_or_garbled_log_fails(log):
    with pytest.raises(detector_bench.RunFailed):
        detector_bench.figures(log)


def bench(tmp_path, monkeypatch, fail):
    tools = tmp_path / "tools"
    tools.mkdir()
    fake = tools / "ngspice"
    fake.write_text(FAKE.format(fail=fail, bad=NO_POINT, good=GOOD))
    fake.chmod(fake.stat().st_mode | stat.S_IXUSR)
    run = tmp_path / "run"
    run.mkdir()
    monkeypatch.setenv("PATH", f"{tools}{os.pathsep}{os.environ['PATH']}")
    for name, value in {"SIGNOFF_DIR": str(run), "SIGNOFF_HEADER": "h.spice", "SIGNOFF_NETLIST": "n.spice",
                        "SIGNOFF_VDD": "1.14", "SIGNOFF_VCC": "1.71", "SIGNOFF_CORNER": "ss"}.items():
        monkeypatch.setenv(name, value)
    return run


def test_no_rerun_when_klu_solves(tmp_path, monkeypatch, capsys):
    run = bench(tmp_path, monkeypatch, fail="")
    detector_bench.main()
    out = capsys.readouterr().out
    assert "offset_ps = -1.9025" in out
    assert "solver_reruns = 0" in out
    assert "cpu_seconds = 204.6" in out
    assert not (run / "detector_own.sp").exists()


def test_a_klu_failure_reruns_the_same_deck_on_the_own_solver(tmp_path, monkeypatch, capsys):
    run = bench(tmp_path, monkeypatch, fail="klu")
    detector_bench.main()
    out = capsys.readouterr().out
    assert "solver_reruns = 1" in out
    assert all(re.fullmatch(r"\w+ = \S+", line) for line in out.splitlines())
    assert "offset_ps = -1.9025" in out
    assert "cpu_seconds = 208.1" in out
    klu, own = (run / "detector_klu.sp").read_text(), (run / "detector_own.sp").read_text()
    assert klu.replace(".options klu rshunt=1e12\n", "") == own
    assert "failed" in (run / "solver.log").read_text()


def test_a_run_that_fails_on_both_solvers_fails(tmp_path, monkeypatch):
    bench(tmp_path, monkeypatch, fail="Detector")
    with pytest.raises(SystemExit) as stop:
        detector_bench.main()
    assert stop.value.code not in (0, None)
