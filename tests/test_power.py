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


def test_deck_figures_take_the_first_of_a_repeat(tmp_path):
    path = tmp_path / "power.txt"
    path.write_text("analog_mw = 2.5\nanalog_mw = 5\ndigital_mw = 1.25\n")
    assert power.read_figures(path, ("analog_mw",)) == {"analog_mw": 2.5}
    path.write_text("analog_mw = 5\nanalog_mw = 2.5\n")
    assert power.read_figures(path, ("analog_mw",)) == {"analog_mw": 5.0}


def test_missing_or_garbled_figures_fail(tmp_path):
    path = tmp_path / "power.txt"
    path.write_text("analog_mw = 2.5\ndigital_mw = nan\n")
    with pytest.raises(power.PowerError):
        power.read_figures(path, ("analog_mw", "digital_mw"))
    with pytest.raises(power.PowerError):
        power.read_figures(tmp_path / "none.txt", ("analog_mw",))


# ---------------------------------------------------------------------------
# Deck stimulus
# ---------------------------------------------------------------------------

def deck():
    return (CASES / "power_deck.sp").read_text()


def test_deck_stimulus_takes_the_last_definition():
    stimulus = power.deck_stimulus(deck())
    assert stimulus["dsel"] == [0, 1, 4, 3]
    assert stimulus["period_ns"] == pytest.approx(3.125)
    assert (stimulus["start_ns"], stimulus["stop_ns"]) == pytest.approx((61.875, 93.125))


@pytest.mark.parametrize("old, new", [
    ("dsel3=3\n", "dsel3={dsel0}\n"),
    ("dsel3=3\n", "dsel4=3\n"),
    ("Vdsel3_1  dsel3_1  0  {vddd*bitof(dsel3,1)}", "Vdsel3_1  dsel3_1  0  PWL(0 0 80n {vddd})"),
    ("meas tran digital_ma", "meas tran digital_mean"),
    ("to=93.125n\n.endc", "to=fast\n.endc"),
])
def test_unusable_deck_fails(old, new):
    text = deck()
    assert old in text
    with pytest.raises(power.PowerError):
        power.deck_stimulus(text.replace(old, new, 1))


@pytest.mark.parametrize("text, value", [("61.875n", 61.875e-9), ("5meg", 5e6), ("1", 1.0), ("20p", 20e-12),
                                         ("2.5e-3", 2.5e-3), ("3mA", 3e-3)])
def test_spice_number(text, value):
    assert power.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "fast", "{period}", "n5"])
def test_garbled_spice_number_fails(text):
    with pytest.raises(power.PowerError):
        power.spice_number(text)


def test_dsel_word_puts_tap_zero_lowest():
    assert power.dsel_word([0, 1, 2, 3]) == 0o3210
    assert power.dsel_word([4, 0, 0, 0]) == 4
    assert power.dsel_word([0, 0, 0, 1]) == 0o1000


# ---------------------------------------------------------------------------
# Activity
# ---------------------------------------------------------------------------

def vcd():
    return (CASES / "phase_activity_vcd.txt").read_text()


def test_vcd_activity():
    activity = power.vcd_activity(vcd(), ("tb", "dut"), 10.0, 30.0, 5.0)
    assert set(activity) == {"a", "q[2]", "q[1]", "q[0]", "rstn"}
    assert activity["a"] == pytest.approx((0.75, 0.65))
    assert activity["q[2]"] == pytest.approx((0.25, 0.75))
    assert activity["q[1]"] == pytest.approx((0.0, 0.0))
    assert activity["q[0]"] == pytest.approx((0.5, 0.5))
    assert activity["rstn"] == pytest.approx((0.0, 1.0))


def test_vcd_activity_of_another_window_and_period():
    activity = power.vcd_activity(vcd(), ("tb", "dut"), 15.0, 25.0, 2.5)
    assert activity["a"] == pytest.approx((0.5, 0.5))
    assert activity["q[0]"] == pytest.approx((0.25, 0.0))


@pytest.mark.parametrize("old, new, start, stop", [
    ("#220\n1\"", "#220\nx\"", 10.0, 30.0),
    ("", "", 10.0, 40.0),
    ("", "", 0.0, 30.0),
    ("#250\nb1 #", "#250\nb1 #\n?junk", 10.0, 30.0),
    ("#250\nb1 #", "#250\nb1z2 #", 10.0, 30.0),
    ("\t100ps\n", "\t100 parsecs\n", 10.0, 30.0),
    ("$scope module dut $end", "$scope module core $end", 10.0, 30.0),
])
def test_unknown_uncovered_or_garbled_vcd_fails(old, new, start, stop):
    with pytest.raises(power.PowerError):
        power.vcd_activity(vcd().replace(old, new, 1), ("tb", "dut"), start, stop, 5.0)


def test_activity_tcl():
    text = power.activity_tcl({"q[0]": (0.4, 0.2), "rstn": (0.0, 1.0)})
    assert text.splitlines() == ["set activity [dict create]",
                                 "dict set activity {q[0]} {0.400000 0.200000}",
                                 "dict set activity {rstn} {0.000000 1.000000}"]
