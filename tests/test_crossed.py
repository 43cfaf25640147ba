# ===========================================================================
# test_crossed.py    Crossed-corner verdicts, figures and report
# ===========================================================================

import pytest

from fultap import crossed
from fultap.crossed import CrossedError, Row, RunResult

ROWS = [
    Row("tia_pm_dm",    "stability.pm_dm_deg",  "min", 45.0, "deg"),
    Row("tia_pm_cm",    "stability.pm_cm_deg",  "min", 45.0, "deg"),
    Row("startup_time", "startup.time_us",      "max", 5.0,  "us"),
]

STABILITY_OUT = """\
stability ss_hv_cold: f_dm=7.1229e+07, pm_dm_deg=74.187, pm_cm_deg=38.5 and 3 more
row tia_pm_dm, met on the schematic: 74.1868 deg (at least 45) at ss_hv_cold
row tia_pm_cm, missed on the schematic: 38.5 deg (at least 45) at ss_hv_cold
Not a sign-off. Schematic of fultap_bias, fultap_tia, fultap_dac; runs in build/crossed/stability/ss_hv_cold/spec
"""

STARTUP_FAILED = """\
startup ff_lv_hot: the measure ib_forced found nothing, and other figures rest on it; see run.log
row startup_time, not measured: 1 of 1 runs gave no value: at ff_lv_hot, the measure ib_forced found nothing
"""


# ---------------------------------------------------------------------------
# Parsing
# ---------------------------------------------------------------------------

def test_figures_known_answer():
    text = "pm_dm_deg = 74.1868\nib_forced           =  1.019800e-05\nnot a figure = 3 V\n x = -2.5e-3 \n"
    assert crossed.parse_figures(text) == {"pm_dm_deg": 74.1868, "ib_forced": 1.0198e-05, "x": -2.5e-3}


def test_figures_take_the_last_of_a_repeat_in_any_case():
    assert crossed.parse_figures("GAIN = 1\ngain = -2\n") == {"gain": -2.0}
    assert crossed.parse_figures("gain = -2\nGAIN = 1\n") == {"gain": 1.0}


def test_verdicts_known_answer():
    verdicts = crossed.parse_verdicts(STABILITY_OUT)
    assert verdicts["tia_pm_dm"]["status"] == "met"
    assert verdicts["tia_pm_dm"]["value"] == pytest.approx(74.1868)
    assert verdicts["tia_pm_cm"]["status"] == "missed"
    assert verdicts["tia_pm_cm"]["limit"] == 45
    failed = crossed.parse_verdicts(STARTUP_FAILED)["startup_time"]
    assert failed["status"] == "failed" and "ib_forced" in failed["reason"]


def test_garbled_verdict_fails():
    with pytest.raises(CrossedError, match="unparsed"):
        crossed.parse_verdicts("row tia_pm_dm, met: about 70 deg\n")


# ---------------------------------------------------------------------------
# Judgement
# ---------------------------------------------------------------------------

def test_judge_known_answer():
    figures = {"pm_dm_deg": 74.1868, "pm_cm_deg": 38.5}
    rows = crossed.judge("stability", "ss_hv_cold", ROWS, STABILITY_OUT, figures)
    assert [(row.row, row.status) for row in rows] == [("tia_pm_dm", "met"), ("tia_pm_cm", "missed")]
    assert rows[0].limit == "≥ 45 deg"
    assert crossed.run_status(rows) == "missed"


def test_missing_verdict_is_a_failure():
    rows = crossed.judge("stability", "ss_hv_cold", ROWS, STABILITY_OUT.replace("row tia_pm_cm", "x"), {})
    assert rows[1].status == "failed"
    assert crossed.run_status(rows) == "failed"


def test_failed_run_keeps_its_reason():
    rows = crossed.judge("startup", "ff_lv_hot", ROWS, STARTUP_FAILED, {})
    assert rows[0].status == "failed" and rows[0].value is None
    assert "ib_forced" in crossed.first_fault(STARTUP_FAILED, "startup", "ff_lv_hot")


def test_figure_disagreeing_with_verdict_fails():
    with pytest.raises(CrossedError, match="printed"):
        crossed.judge("stability", "ss_hv_cold", ROWS, STABILITY_OUT, {"pm_dm_deg": 60.0})


def test_verdict_at_another_corner_fails():
    with pytest.raises(CrossedError, match="judged at"):
        crossed.judge("stability", "ff_lv_hot", ROWS, STABILITY_OUT, {})


def test_verdict_names_its_netlist():
    line = "row sfdr, met on the extracted layout: 56.1 dB (at least 50) at ss_hv_cold\n"
    assert crossed.parse_verdicts(line)["sfdr"]["netlist"] == "extracted layout"


# ---------------------------------------------------------------------------
# Configuration and plan
# ---------------------------------------------------------------------------

def test_configuration_plan():
    corners, rows = crossed.load_config(crossed.CONFIG)
    pairs = crossed.plan(corners, rows)
    assert len(corners) == 7
    assert len(pairs) == 24
    assert ("stability", "sf_lv_cold") not in pairs
    assert ("delay", "fs_lv_cold") in pairs


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(CrossedError, match="cannot read"):
        crossed.load_config(tmp_path / "none.toml")


def test_garbled_configuration_fails(tmp_path):
    path = tmp_path / "bad.toml"
    path.write_text("[[corner]\nname = ss")
    with pytest.raises(CrossedError, match="not TOML"):
        crossed.load_config(path)


def test_plan_lacking_a_run_fails():
    corners, rows = crossed.load_config(crossed.CONFIG)
    with pytest.raises(CrossedError, match="lacks"):
        crossed.plan(corners, rows, crossed.ORDER[1:])


def test_garbled_results_fail(tmp_path):
    path = tmp_path / "results.json"
    path.write_text('{"runs": [')
    with pytest.raises(CrossedError):
        crossed.load_results(path)


# ---------------------------------------------------------------------------
# Report
# ---------------------------------------------------------------------------

def test_report_never_leaves_a_failure_blank():
    corners, _ = crossed.load_config(crossed.CONFIG)
    results = [
        RunResult("startup", "ff_lv_hot", "failed", "the measure ib_forced found nothing", cpu_s=90.0),
        RunResult("delay", "ff_wcs_hot", "not run", "not started: the deadline"),
    ]
    text = crossed.render(corners, results, "started 2026-01-01 09:20 UTC", {})
    assert "failed: the measure ib_forced found nothing" in text
    assert "not run: not started: the deadline" in text
    assert "not analysed yet" in text
    assert "1 of 2 planned runs ran" in text


def test_only_selects_and_rejects_unknown_names():
    pairs = [("startup", "ss_hv_cold"), ("delay", "ss_hv_cold"), ("delay", "ff_lv_hot")]
    assert crossed.select(pairs, "delay/ff_lv_hot,startup") == [("startup", "ss_hv_cold"), ("delay", "ff_lv_hot")]
    with pytest.raises(CrossedError, match="no planned run"):
        crossed.select(pairs, "dely")


def test_drift_names_the_entries_that_differ():
    locked = {"cell": [{"name": "fultap_dac", "layout": "build/gds/fultap_dac.gds"}],
              "bench": [{"name": "delay", "deck": "benches/delay.sp"}, {"name": "offset", "command": "x"}]}
    mine = {"cell": [{"name": "fultap_dac"}],
            "bench": [{"name": "delay", "deck": "benches/delay.sp", "minutes": 50}]}
    assert crossed.drift(mine, locked) == ["cell fultap_dac", "bench offset"]
    assert crossed.drift(locked, locked) == []


def test_merge_prefers_a_run_and_needs_every_planned_one():
    pairs = [("startup", "ss_hv_cold"), ("delay", "sf_lv_cold")]
    first = ("2026-01-01 09:20 UTC", [RunResult("startup", "ss_hv_cold", "met"),
                                      RunResult("delay", "sf_lv_cold", "not run", "left out")])
    second = ("2026-01-01 09:25 UTC", [RunResult("startup", "ss_hv_cold", "not run", "left out"),
                                       RunResult("delay", "sf_lv_cold", "missed")])
    started, results = crossed.merge_results([first, second], pairs)
    assert started == "2026-01-01 09:20 UTC"
    assert [result.status for result in results] == ["met", "missed"]
    with pytest.raises(CrossedError, match="lack"):
        crossed.merge_results([first], pairs + [("sfdr", "fs_lv_cold")])
