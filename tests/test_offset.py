# ---------------------------------------------------------------------------
# test_offset.py    device walk and alter lines of the offset split
# ---------------------------------------------------------------------------

import pytest

from fultap import offset

NETLIST = """\
.subckt fultap_tia VDDA VSSA
XMS5 s g VSSA VSSA sg13_lv_nmos w=132u l=1u ng=8
XMS7 s h VSSA VSSA sg13_lv_nmos w=100u l=1u ng=10
XMS3 h h VSSA VSSA sg13_lv_nmos w=10u l=0.5u
XM1  a b c VSSA sg13_lv_nmos w=10u
+ l=0.5u
XRF1 a b VSSA rppd w=0.5u l=20u b=0
XMO  o i VDDA VDDA sg13_lv_pmos w=20u l=0.2u
.ends fultap_tia
.subckt fultap_dac_unit A B
X0 A B VSSA rppd w=0.5u l=33u b=0
.ends fultap_dac_unit
.subckt fultap_dac A B
XU1 A B fultap_dac_unit
XMP A B A A sg13_lv_pmos w=4u l=300n
.ends fultap_dac
"""

DECK = """\
TITLE
* XNOT 1 2 fultap_tia
XTIA  vdda 0 fultap_tia
XDAC0 1 2 fultap_dac
"""


def test_walk_names_and_groups_every_kit_device():
    found = {device.path: device for device in offset.devices(NETLIST, DECK)}
    assert set(found) == {"n.xtia.xms5.nsg13_lv_nmos", "n.xtia.xms7.nsg13_lv_nmos", "n.xtia.xms3.nsg13_lv_nmos",
                          "n.xtia.xm1.nsg13_lv_nmos", "n.xtia.xrf1.nr1",
                          "n.xtia.xmo.nsg13_lv_pmos", "n.xdac0.xu1.x0.nr1", "n.xdac0.xmp.nsg13_lv_pmos"}
    assert found["n.xtia.xms5.nsg13_lv_nmos"].group == "sinks_fixed"
    assert found["n.xtia.xms7.nsg13_lv_nmos"].group == "sinks_controlled"
    assert found["n.xtia.xms3.nsg13_lv_nmos"].group == "sink_loop"
    assert found["n.xtia.xm1.nsg13_lv_nmos"].group == "tia_input"
    assert found["n.xtia.xmo.nsg13_lv_pmos"].group == "tia_other"
    assert found["n.xdac0.xu1.x0.nr1"].group == "dac"
    # nominal geometry from the netlist, continuation lines and units included
    assert found["n.xtia.xm1.nsg13_lv_nmos"].nominal == pytest.approx({"delvto": 0, "factuo": 1, "w": 10e-6, "l": 0.5e-6})
    assert found["n.xdac0.xmp.nsg13_lv_pmos"].nominal["l"] == pytest.approx(300e-9)
    assert found["n.xtia.xrf1.nr1"].nominal == {"nsmm_rsh": 1.0, "nsmm_w": 1.0, "nsmm_l": 1.0}


def test_alters_reset_everything_outside_the_kept_group():
    found = offset.devices(NETLIST, DECK)
    sinks = offset.alters(found, "sinks_fixed")
    assert not any("xms5" in line for line in sinks)
    assert "alter @n.xtia.xm1.nsg13_lv_nmos[delvto] = 0" in sinks
    assert "alter @n.xtia.xm1.nsg13_lv_nmos[w] = 1e-05" in sinks
    assert "alter @n.xdac0.xu1.x0.nr1[nsmm_rsh] = 1" in sinks
    assert offset.alters(found, "all") == []
    every = offset.alters(found, None)
    assert len(every) == 6 * 4 + 2 * 3


def test_device_without_length_fails():
    with pytest.raises(offset.OffsetError):
        offset.devices(".subckt fultap_tia A\nXM1 a b c d sg13_lv_nmos w=1u\n.ends\n", "XTIA 1 fultap_tia\n")


@pytest.mark.parametrize("text", ["1q", "abc", "1e"])
def test_garbled_value_fails(text):
    with pytest.raises(offset.OffsetError):
        offset._value(text)


def test_deck_without_kit_devices_fails():
    with pytest.raises(offset.OffsetError):
        offset.devices(".subckt fultap_tia A\n.ends\n", "R1 1 0 1k\n")


def test_log_without_offset_fails():
    with pytest.raises(offset.ngspice.SimulationError):
        offset.parse("no such line\n")
    assert offset.parse("x\noffset_mv = -1.25\n") == pytest.approx(-1.25)


def test_log_offset_takes_the_first_of_a_repeat():
    assert offset.parse("offset_mv = -1.25\noffset_mv = 2.5\n") == pytest.approx(-1.25)
    assert offset.parse("offset_mv = 2.5\noffset_mv = -1.25\n") == pytest.approx(2.5)
    with pytest.raises(offset.ngspice.SimulationError):
        offset.parse("offset_mv = n/a\n")
