# ------------------------------------------------------------------------------------------------------------
# test_cpu_table.py   CPU table from sign-off run logs
# ------------------------------------------------------------------------------------------------------------
import pytest

from cuydel import cpu_table


def write(folder, path, text):
    target = folder / "spec" / path
    target.parent.mkdir(parents=True, exist_ok=True)
    target.write_text(text)


def test_minutes_add_up_by_bench(tmp_path):
    write(tmp_path, "loop/tt/command.log", "x = 1\ncpu_seconds = 600\n")
    write(tmp_path, "loop/ss/command.log", "cpu_seconds = 1200\n")
    write(tmp_path, "driver/ss/3/run.log", "cpu_seconds = 30\ncpu_seconds = 60\n")
    found = cpu_table.runs(tmp_path)
    assert found[("driver", "ss/3")] == 60
    lines, missing = cpu_table.table(found)
    assert missing == []
    assert lines[2].split() == ["loop", "2", "30.0", "20.0"]
    assert lines[-2].split() == ["total", "3", "31.0"]
    assert lines[-1] == "budget: 31.0 of 300 CPU minutes in all, longest run 20.0 of 45"


def test_a_run_without_a_figure_is_missing(tmp_path):
    write(tmp_path, "line/ff/command.log", "ngspice failed\ncpu_seconds = nan-ish\n")
    lines, missing = cpu_table.table(cpu_table.runs(tmp_path))
    assert missing == ["line/ff"]


def test_a_plain_deck_gives_ngspice_analysis_time(tmp_path):
    write(tmp_path, "bias/tt/run.log", "No. of Data Rows : 8026\nTotal analysis time (seconds) = 90\n")
    write(tmp_path, "loop/tt/command.log", "Total analysis time (seconds) = 5\ncpu_seconds = 120\n")
    found = cpu_table.runs(tmp_path)
    assert found[("bias", "tt")] == 90
    assert found[("loop", "tt")] == 120


def test_a_run_without_a_figure_is_listed_not_failed(tmp_path, monkeypatch, capsys):
    write(tmp_path, "loop/ff/command.log", "killed\n")
    monkeypatch.setattr("sys.argv", ["cpu_table", str(tmp_path)])
    assert cpu_table.main() == 0
    assert "loop/ff" in capsys.readouterr().out


def test_a_missing_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["cpu_table", str(tmp_path / "none")])
    with pytest.raises(SystemExit):
        cpu_table.main()


def test_markdown_names_the_longest_run_and_the_runs_without_a_time(tmp_path):
    write(tmp_path, "loop/tt/command.log", "cpu_seconds = 600\n")
    write(tmp_path, "loop/ff/command.log", "cpu_seconds = 1800\n")
    write(tmp_path, "line/ss/command.log", "ngspice failed\n")
    text = cpu_table.markdown(cpu_table.runs(tmp_path))
    assert "| loop | 2 | 40.0 | 30.0 (ff) |" in text
    assert "| line | 1, 1 without a CPU time | 0.0 | none printed |" in text
    assert "| total | 3 | 40.0 | |" in text


def test_planted_faults_count_as_benches_of_their_own(tmp_path):
    write(tmp_path, "model/tt/command.log", "cpu_seconds = 120\n")
    fault = tmp_path / "faults" / "slow_ready_filter" / "run" / "spec" / "model" / "ff" / "command.log"
    fault.parent.mkdir(parents=True)
    fault.write_text("cpu_seconds = 240\n")
    found = cpu_table.runs(tmp_path)
    assert found[("fault slow_ready_filter", "model/ff")] == 240
    lines, _ = cpu_table.table(found)
    assert lines[-2].split() == ["total", "2", "6.0"]
