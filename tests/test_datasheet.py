# ------------------------------------------------------------------------------------------------------------
# test_datasheet.py   Datasheet tables from bench logs
# ------------------------------------------------------------------------------------------------------------
import pytest

from cuydel import datasheet


def bench(root, name, runs):
    for run, text in runs.items():
        folder = root / "spec" / name / run
        folder.mkdir(parents=True)
        (folder / "command.log").write_text(text)


def test_power_takes_each_corner_from_its_own_run(tmp_path):
    bench(tmp_path, "loop", {"tt": "active_power_mw = 83.7\ncpu_seconds = 10\n", "ff": "active_power_mw = 129.6\n"})
    bench(tmp_path, "standby", {"tt": "power_mw = 1.185\n", "ss": "power_mw = 0.839\n"})
    lines = datasheet.by_corner(tmp_path, datasheet.POWER, "run X")
    assert "| tt | 83.7 | 1.185 |" in lines
    assert "| ff | 129.6 | not printed |" in lines
    assert "| ss | not printed | 0.839 |" in lines
    assert lines[-1] == "Every figure in this table comes from run X."


def test_last_printed_value_wins_and_comments_are_not_figures(tmp_path):
    bench(tmp_path, "flow", {"tt": "# power_mw = 9\npower_mw = 2.0\npower_mw = 2.39\ncell_area_um2 = 37881\n"})
    bench(tmp_path, "detector", {"tt_sample_1": "offset_ps = 1.0\n"})
    (tmp_path / "spec" / "values.csv").write_text("row,where,value,unit,netlist\ndetector_area,tt,56447,um2,extracted\n")
    lines = datasheet.blocks(tmp_path, datasheet.BLOCKS, "run X")
    assert any(line.endswith("| 2.39 |") for line in lines)
    assert any(line.endswith("| 3.788e+04 |") for line in lines)
    assert any(line.endswith("| 5.645e+04 |") for line in lines)


def test_a_bench_the_run_lacks_fails(tmp_path):
    bench(tmp_path, "loop", {"tt": "active_power_mw = 83.7\n"})
    with pytest.raises(datasheet.DatasheetError):
        datasheet.by_corner(tmp_path, datasheet.POWER, "run X")


def test_missing_markers_fail():
    with pytest.raises(datasheet.DatasheetError):
        datasheet.replace("no markers here", "power", ["| a |"])
