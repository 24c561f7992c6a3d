import pathlib

import pytest

import crossings


def test_plan_targets_are_judged_at_their_bounds():
    assert crossings.judge_plan(70.0, (70, None)) == "met (plan)"
    assert crossings.judge_plan(69.9, (70, None)) == "missed (plan)"
    assert crossings.judge_plan(50.1, (None, 50)) == "missed (plan)"
    assert crossings.judge_plan(1.21, (1.0, 1.2)) == "missed (plan)"
    assert crossings.judge_plan(0.99, (1.0, 1.2)) == "missed (plan)"
    assert crossings.judge_plan(-5.0, (None, None)) == "no target"
    assert crossings.bound_text((1.0, 1.2)) == "1 to 1.2"
    assert crossings.bound_text((60, None)) == "at least 60"


TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| charge gain at the shaper's peak | at least 8.5, at most 11.5 | 8.2546 | mV/fC | x | 8.25 | 8.27 | missed on the schematic |
| peaking time | at least 0.75, at most 1.3 | 1.08 | us | x | 1.07 | 1.08 | met on the schematic |
"""


def test_rows_take_signoffs_status_and_missing_runs_read_as_not_measured(tmp_path, monkeypatch):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    folder = tmp_path / crossings.WORK / "pulse.x" / "spec"
    folder.mkdir(parents=True)
    (folder / "table.md").write_text(TABLE)
    run = folder / "pulse" / "x"
    run.mkdir(parents=True)
    (run / "post.log").write_text("peak_factor = 0.19\ngarbled line\n")
    rows = [{"name": "gain", "figure": "pulse.gain_mv_fc", "min": 8.5, "max": 11.5,
             "about": "charge gain at the shaper's peak"},
            {"name": "peaking", "figure": "pulse.peaking_us", "min": 0.75, "max": 1.3,
             "about": "peaking time"},
            {"name": "gain_mismatch", "figure": "pulse.gain_mv_fc", "samples": 16,
             "about": "charge gain over mismatch samples"}]
    lines = crossings.collect(pathlib.Path("c.toml"), rows, "pulse",
                              {"peak_factor": (None, None), "absent": (0, None)}, "x")
    verdicts = {line[0]: (line[1], line[4]) for line in lines}
    assert verdicts["gain"] == ("8.2546", "missed on the schematic")
    assert verdicts["peaking"] == ("1.08", "met on the schematic")
    assert "gain_mismatch" not in verdicts
    assert verdicts["peak_factor"] == ("0.19", "no target")
    assert verdicts["absent"] == ("", "not measured")
    # a bench whose run left no table reads as not measured
    lines = crossings.collect(pathlib.Path("c.toml"), rows, "pulse", {}, "y")
    assert {line[4] for line in lines} == {"not measured"}
