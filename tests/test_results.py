# ------------------------------------------------------------------------------------------------------------
# test_results.py   README results table
# ------------------------------------------------------------------------------------------------------------
import json

import pytest

from cuydel import results


def run_folder(tmp_path):
    (tmp_path / "spec").mkdir()
    (tmp_path / "spec" / "values.csv").write_text(
        "row,where,value,unit,netlist\n"
        "duty_cycle,ss_sample_1,44.0,%,schematic\nduty_cycle,ss_sample_2,51.5,%,schematic\n"
        "duty_cycle,ss sample 3,45.0,%,schematic\nduty_cycle,tt_sample_1,49.9,%,schematic\nrelock,ff,116.9,updates,schematic\n")
    (tmp_path / "report.json").write_text(json.dumps({"checks": {"spec": {"items": [
        {"name": "duty_cycle", "status": "fail", "pending": "open"}, {"name": "relock", "status": "pass"}]}}}))
    return tmp_path


def test_table_gives_each_corner_and_its_spread(tmp_path):
    config = tmp_path / "c.toml"
    config.write_text('[[spec]]\nname = "duty_cycle"\nfigure = "driver.duty_pct"\nmin = 46\nmax = 54\nunit = "%"\n'
                      '[[spec]]\nname = "relock"\nfigure = "model.relock_updates"\nmax = 128\nunit = "updates"\n')
    text = results.table(config, run_folder(tmp_path))
    assert "| duty_cycle | 46 to 54 % | 49.9 tt; 44 to 51.5 ss | open | schematic, bench driver |" in text
    assert "| relock | at most 128 updates | 116.9 ff | pass | model, parameters from block decks (schematic, the detector extracted), bench model |" in text


def test_a_missing_run_folder_fails(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["results", str(tmp_path / "none")])
    with pytest.raises(SystemExit):
        results.main()
