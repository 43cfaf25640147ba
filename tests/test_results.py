# ===========================================================================
# test_results.py    The results table from a sign-off run's reports
# ===========================================================================

import json
import os

import pytest

from fultap import results

CONFIG = """
[[spec]]
name   = "delay_error"
figure = "tap.delay_error_ns"
max    = 0.3
unit   = "ns"

[[spec]]
name    = "trim_yield"
figure  = "trim.within_2pct"
min     = 0.95
corners = ["ss_cold"]

[[spec]]
name    = "model_cancel_20mhz"
figure  = "model.cancel_20mhz_db"
min     = 30
unit    = "dB"
stretch = true
"""


def run_folder(tmp_path, values, report=None):
    """A sign-off folder of configuration x: report, values and one timed run."""
    folder = tmp_path / "signoff" / "x"
    (folder / "spec").mkdir(parents=True)
    (folder / "spec" / "values.csv").write_text(values)
    (folder / "report.json").write_text(json.dumps(report if report is not None else {
        "verdict": "OPEN", "checks": {"spec": {"notes": ["stretch row model_cancel_20mhz, met on the schematic: 31.5 dB"], "items": [
            {"name": "delay_error", "status": "pass", "text": "0.18 ns"},
            {"name": "trim_yield", "status": "fail", "text": "0.9"}]}}}))
    run = folder / "spec" / "tap" / "tt"
    run.mkdir(parents=True)
    for name, stamp in (("a", 1000.0), ("b", 1000.0 + 90.0)):
        (run / name).write_text(name)
        os.utime(run / name, (stamp, stamp))
    config = tmp_path / "x.toml"
    config.write_text(CONFIG)
    return folder.parent, config


VALUES = ("row,where,value,unit,netlist\n"
          "delay_error,ss_cold,0.105,ns,extracted\n"
          "delay_error,tt,0.125,ns,extracted\n"
          "delay_error,ff_hot,0.185,ns,extracted\n"
          "trim_yield,ss_cold_sample_2,0,,extracted\n"
          "trim_yield,ss_cold_sample_1,1,,extracted\n"
          "model_cancel_20mhz,ff_hot,31.5,dB,extracted\n")


def test_values_go_to_their_corners_and_samples(tmp_path):
    folder, config = run_folder(tmp_path, VALUES)
    verdict, rows, benches = results.collect(folder, "x", config)
    assert verdict == "OPEN"
    delay, trim, stretch = rows
    assert results.corner_cells(delay) == ["0.125", "0.105", "0.185"]
    assert results.corner_cells(trim) == ["–", "2 samples, 0 to 1", "–"]
    assert delay.limit == "≤ 0.3 ns" and trim.limit == "≥ 0.95"
    assert (delay.status, trim.status, stretch.status) == ("pass", "fail", "met")
    assert results.corner_cells(stretch) == ["–", "–", "31.5"]
    assert benches[0][0] == "x" and benches[0][1].name == "tap" and benches[0][1].minutes == pytest.approx(1.5)


def test_both_styles_carry_every_row(tmp_path):
    folder, config = run_folder(tmp_path, VALUES)
    found = {"x": results.collect(folder, "x", config)}
    markdown = results.table("clean-clone run of abc1234", found)
    assert "clean-clone run of abc1234" in markdown and "- x: SIGNOFF OPEN" in markdown
    assert "| x | delay_error | ≤ 0.3 ns | 0.125 | 0.105 | 0.185 | pass |" in markdown
    assert "| x | model_cancel_20mhz | ≥ 30 dB | – | – | 31.5 | met, stretch |" in markdown
    assert "| all |  |  | 1.5 |  |" in markdown
    rst = results.table("clean-clone run of abc1234", found, "rst")
    assert ".. list-table::" in rst and "   * - x\n     - delay_error\n     - ≤ 0.3 ns\n     - 0.125" in rst
    with pytest.raises(results.ResultsError):
        results.table("run", found, "html")


def test_the_block_goes_between_its_markers():
    text = f"intro\n<!-- {results.BEGIN} -->\nold table\n<!-- {results.END} -->\nafter\n"
    placed = results.place(text, "new table\n")
    assert placed == f"intro\n<!-- {results.BEGIN} -->\n\nnew table\n\n<!-- {results.END} -->\nafter\n"
    assert results.place(placed, "new table\n") == placed
    with pytest.raises(results.ResultsError):
        results.place("no markers here\n", "table")


def test_missing_or_garbled_inputs_fail(tmp_path):
    folder, config = run_folder(tmp_path, "row,where,value,unit,netlist\ndelay_error,tt,abc,ns,extracted\n")
    with pytest.raises(results.ResultsError):
        results.collect(folder, "x", config)
    other, config = run_folder(tmp_path / "other", "name,value\n")
    with pytest.raises(results.ResultsError):
        results.collect(other, "x", config)
    third, config = run_folder(tmp_path / "third", VALUES, report={"verdict": "PASS"})
    with pytest.raises(results.ResultsError):
        results.collect(third, "x", config)
    with pytest.raises(results.ResultsError):
        results.collect(tmp_path / "nowhere", "x", config)
    bad = tmp_path / "bad.toml"
    bad.write_text("[[spec]]\nname = 'r'\nfigure = 'b.f'\n")
    with pytest.raises(results.ResultsError):
        results.collect(folder, "x", bad)


def test_a_statistic_over_samples_names_itself():
    row = results.Row("x", "trim_yield", "trim.within_2pct", "≥ 0.95", "", False,
                      {"ss_cold, mean of 20 samples": 0.9})
    assert results.corner_cells(row) == ["–", "0.9 (mean of 20 samples)", "–"]


def test_the_planted_faults_reruns_count_in_the_minutes(tmp_path):
    folder, config = run_folder(tmp_path, VALUES)
    run = folder / "x" / "faults" / "slip" / "run" / "spec" / "model" / "tt"
    run.mkdir(parents=True)
    for name, stamp in (("a", 0.0), ("b", 600.0)):
        (run / name).write_text(name)
        os.utime(run / name, (stamp, stamp))
    markdown = results.table("run", {"x": results.collect(folder, "x", config)})
    assert "| x, fault slip | model | 1 | 10.0 | 10.0 (tt) |" in markdown
    assert "| all |  |  | 11.5 |  |" in markdown
