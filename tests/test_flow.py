# ===========================================================================
# test_flow.py    Readers of the flow's metrics and the routed timing
# ===========================================================================

from pathlib import Path

import pytest

from fultap import flow

CASES = Path(__file__).parent / "cases"


def corner_report():
    return (CASES / "flow_sta_corner.txt").read_text()


# ---------------------------------------------------------------------------
# Route metrics
# ---------------------------------------------------------------------------

def test_route_violations():
    counts = flow.route_violations((CASES / "flow_route_metrics.json").read_text())
    assert counts == {"detailedroute__route__drc_errors": 2, "detailedroute__antenna__violating__nets": 1}


@pytest.mark.parametrize("text", [
    "",
    "{\"detailedroute__route__drc_errors\": 0",
    "{\"detailedroute__route__drc_errors\": 0}",
    "{\"detailedroute__route__drc_errors\": \"0\", \"detailedroute__antenna__violating__nets\": 0}",
    "{\"detailedroute__route__drc_errors\": -1, \"detailedroute__antenna__violating__nets\": 0}",
    "[0, 0]",
])
def test_missing_or_garbled_route_metrics_fail(text):
    with pytest.raises(flow.FlowError):
        flow.route_violations(text)


# ---------------------------------------------------------------------------
# Corner report
# ---------------------------------------------------------------------------

def test_slacks():
    assert flow.slacks(corner_report()) == {"setup_slack": pytest.approx(0.0948), "hold_slack": pytest.approx(0.2737)}


@pytest.mark.parametrize("text", [
    "setup_slack 0.1\n",
    "setup_slack 0.1\nhold_slack INF\n",
    "setup_slack 0.1\nsetup_slack 0.2\nhold_slack 0.1\n",
])
def test_missing_or_garbled_slack_fails(text):
    with pytest.raises(flow.FlowError):
        flow.slacks(text)


def test_electrical_violations():
    assert flow.electrical_violations(corner_report()) == 3
    assert flow.electrical_violations("electrical violators begin\nelectrical violators end\n") == 0


@pytest.mark.parametrize("text", [
    "setup_slack 0.1\n",
    "electrical violators begin\nmax fanout\n",
    "electrical violators begin\nmax fanout\nplace1/X  8  9  -1 (VIOL\nelectrical violators end\n",
])
def test_missing_or_garbled_violators_fail(text):
    with pytest.raises(flow.FlowError):
        flow.electrical_violations(text)


def test_clock_to_output_counts_from_the_launching_edge():
    paths = flow.clock_to_output(corner_report())
    assert [(endpoint, kind) for endpoint, kind, _ in paths] == [
        ("trk[0]", "min"), ("rel[3]", "min"), ("trk[0]", "max"), ("rel[3]", "max")]
    # rel is launched by the falling edge at 1.5625 ns, not by the capture edge
    assert [delay for _, _, delay in paths] == pytest.approx([0.3611, 0.7556, 1.0888, 0.9462])


def test_output_range_picks_the_extremes_in_either_order():
    paths = flow.clock_to_output(corner_report())
    ports = ["trk[0]", "rel[3]"]
    assert flow.output_range(paths, ports) == pytest.approx((0.3611, 1.0888))
    assert flow.output_range(paths[::-1], ports) == pytest.approx((0.3611, 1.0888))


def test_output_without_both_paths_fails():
    paths = flow.clock_to_output(corner_report())
    with pytest.raises(flow.FlowError):
        flow.output_range(paths, ["trk[0]", "trk[1]"])
    with pytest.raises(flow.FlowError):
        flow.output_range([path for path in paths if path[1] == "min"], ["trk[0]"])


def test_garbled_or_missing_paths_fail():
    with pytest.raises(flow.FlowError):
        flow.clock_to_output("setup_slack 0.1\n")
    broken = corner_report().replace("             0.3611   data arrival time\n", "", 1)
    with pytest.raises(flow.FlowError):
        flow.clock_to_output(broken)


# ---------------------------------------------------------------------------
# Bracket and parasitics
# ---------------------------------------------------------------------------

def test_bracket_is_the_co_simulation_bracket():
    assert flow.bracket_ns() == pytest.approx((0.13, 1.26))


@pytest.mark.parametrize("text, value", [("0.42n", 0.42), ("420p", 0.42), ("4.2e-10", 0.42), ("1.5ns", 1.5)])
def test_spice_time(text, value):
    assert flow.spice_time_ns(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "fast", "0.42x", "n"])
def test_garbled_spice_time_fails(text):
    with pytest.raises(flow.FlowError):
        flow.spice_time_ns(text)


def test_outside_bracket_counts_either_end():
    bracket = (0.13, 0.42)
    assert flow.outside_bracket({"slow": (0.20, 0.40), "fast": (0.14, 0.30)}, bracket) == 0
    assert flow.outside_bracket({"slow": (0.79, 1.26), "fast": (0.14, 0.30)}, bracket) == 1
    assert flow.outside_bracket({"slow": (0.20, 0.40), "fast": (0.12, 0.30)}, bracket) == 1
    assert flow.outside_bracket({"slow": (0.79, 1.26), "fast": (0.34, 0.54)}, bracket) == 2


def test_scaled_spef():
    text = "*T_UNIT 1 NS\n*C_UNIT 1 PF\n*R_UNIT 1 OHM\n"
    assert flow.scaled_spef(text, 1.12) == "*T_UNIT 1 NS\n*C_UNIT 1.12 PF\n*R_UNIT 1 OHM\n"
    assert "*C_UNIT 0.88 FF" in flow.scaled_spef("*C_UNIT 1 FF\n", 0.88)
    with pytest.raises(flow.FlowError):
        flow.scaled_spef("*T_UNIT 1 NS\n", 1.12)
