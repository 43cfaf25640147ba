# ===========================================================================
# test_parsing.py    Figure lines and SPICE numbers
# ===========================================================================

import pytest

from fultap import parsing

LOG = """\
stability tt: run 1 of 1
pm_dm_deg = 74.1868
  ibias_ua   =  -12.5e-1
Gain = 3 dB
not a figure = 7
offset_mv = .25
"""


# ---------------------------------------------------------------------------
# Figure lines
# ---------------------------------------------------------------------------

def test_figures_known_answer():
    assert parsing.figures(LOG) == {"pm_dm_deg": 74.1868, "ibias_ua": -1.25, "offset_mv": 0.25}


def test_figures_keep_sign_scale_and_case():
    found = parsing.figures("a = -2\nb = 2e-1\nB = 4\n")
    assert found == {"a": -2.0, "b": 0.2, "B": 4.0}


def test_figures_take_the_last_of_a_repeat_in_either_order():
    assert parsing.figures("x = 1\nx = 2\n") == {"x": 2.0}
    assert parsing.figures("x = 2\nx = 1\n") == {"x": 1.0}
    # a garbled repeat is passed over
    assert parsing.figures("x = 1\nx = two\n") == {"x": 1.0}


def test_figure_known_answer():
    assert parsing.figure(LOG, "ibias_ua") == pytest.approx(-1.25)
    assert parsing.figure("x = -3.5\n", "x") == -3.5


@pytest.mark.parametrize("text, first, last", [("x = 1\nx = 2\n", 1.0, 2.0), ("x = 2\nx = 1\n", 2.0, 1.0)])
def test_figure_repeats_in_either_order(text, first, last):
    assert parsing.figure(text, "x") == last
    assert parsing.figure(text, "x", repeat="last") == last
    assert parsing.figure(text, "x", repeat="first") == first
    with pytest.raises(parsing.ParseError):
        parsing.figure(text, "x", repeat="single")


@pytest.mark.parametrize("text", ["", "y = 1\n", "xx = 1\n", "x: 1\n", "x = nan\n", "x =\n", "x = 1 2\n",
                                  "x = 1 mV\n", "x = 1\nx = junk\n"])
def test_missing_or_garbled_figure_fails(text):
    with pytest.raises(parsing.ParseError):
        parsing.figure(text, "x")


def test_unknown_repeat_rule_fails():
    with pytest.raises(ValueError):
        parsing.figure("x = 1\n", "x", repeat="mean")


# ---------------------------------------------------------------------------
# SPICE numbers
# ---------------------------------------------------------------------------

@pytest.mark.parametrize("text, value", [
    ("3.125n", 3.125e-9), ("50p", 50e-12), ("1meg", 1e6), ("1MEG", 1e6), ("2m", 2e-3), ("-4u", -4e-6),
    ("7f", 7e-15), ("1.5k", 1.5e3), ("2g", 2e9), ("3t", 3e12), ("2.5e-3", 2.5e-3), (".5", 0.5), (" 12 ", 12.0),
])
def test_spice_number_known_answer(text, value):
    assert parsing.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_spice_number_units():
    assert parsing.spice_number("3mA") == pytest.approx(3e-3)
    assert parsing.spice_number("1.5ns", unit="s") == pytest.approx(1.5e-9)
    assert parsing.spice_number("2megohm") == pytest.approx(2e6)
    assert parsing.spice_number("10u", unit="") == pytest.approx(10e-6)


@pytest.mark.parametrize("text, unit", [
    ("", None), ("fast", None), ("{period}", None), ("n5", None), ("1.2.3", None),
    ("0.42x", "s"), ("1q", ""), ("1e", ""), ("1um", ""), ("3 n", None),
])
def test_garbled_spice_number_fails(text, unit):
    with pytest.raises(parsing.ParseError):
        parsing.spice_number(text, unit=unit)
