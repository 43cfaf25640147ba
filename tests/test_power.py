# ===========================================================================
# test_power.py    Power figures from the deck and from OpenSTA
# ===========================================================================

from pathlib import Path

import pytest

from fultap import power

CASES = Path(__file__).parent / "cases"


def test_total_from_report():
    text = (CASES / "sta_power_report.txt").read_text()
    assert power.total_from_report(text) == pytest.approx(1.099799e-3)


def test_report_without_total_fails():
    with pytest.raises(power.PowerError):
        power.total_from_report("Group Internal\nSequential 1 2 3 4\n")


def test_deck_figures(tmp_path):
    path = tmp_path / "power.txt"
    path.write_text("analog_mw = 2.5\ndigital_mw = 1.25\n")
    assert power.read_figures(path, ("analog_mw", "digital_mw")) == {"analog_mw": 2.5, "digital_mw": 1.25}


def test_missing_or_garbled_figures_fail(tmp_path):
    path = tmp_path / "power.txt"
    path.write_text("analog_mw = 2.5\ndigital_mw = nan\n")
    with pytest.raises(power.PowerError):
        power.read_figures(path, ("analog_mw", "digital_mw"))
    with pytest.raises(power.PowerError):
        power.read_figures(tmp_path / "none.txt", ("analog_mw",))
