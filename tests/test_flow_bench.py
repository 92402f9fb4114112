from pathlib import Path

import pytest

from tac8t.flow_bench import (DATA_PINS, ENABLE_PINS, FlowError, bridge_delays, check_bridges, hand_check,
                              parse_path, sections, setup_margin, split_paths)

CASE = Path(__file__).resolve().parent / "cases" / "flow_hold_path_wen_slow.txt"


@pytest.fixture
def report():
    return CASE.read_text()


# PATH TERMS

def test_hold_path_terms(report):
    path = parse_path(report)
    assert path["start"] == "wen"
    assert path["input_delay"] == pytest.approx(0.3)
    assert path["latency"] == pytest.approx(0.104)
    assert path["pin_delay"] == pytest.approx(0.8771 - 0.3)
    assert path["tree"] == pytest.approx(0.5067 - 0.104)
    assert path["check"] == pytest.approx(-0.0523)
    assert path["slack"] == pytest.approx(0.4226)


def test_hand_figure_matches_the_slack(report):
    path = parse_path(report)
    pin, hand, slack = hand_check({"pins": {"wen": {"min": path}}})
    assert pin == "wen"
    assert hand == pytest.approx(0.3 + 0.5771 - 0.104 - 0.4027 + 0.0523, abs=1e-4)
    assert abs(hand - slack) < 1e-3


# BROKEN REPORTS

def test_missing_latency_fails(report):
    with pytest.raises(FlowError):
        parse_path(report.replace("clock source latency", "clock source"))


def test_no_path_fails():
    with pytest.raises(FlowError):
        split_paths("No paths found.\n")


def test_session_without_end_marker_fails():
    with pytest.raises(FlowError):
        sections("@@ pin wen min\nStartpoint: wen\n")


# BORROWING LATCH

def test_setup_margin_counts_the_borrow_left():
    assert setup_margin({"slack": 0.0, "max_borrow": 2.0, "actual_borrow": 0.5}) == pytest.approx(1.5)
    assert setup_margin({"slack": -0.2}) == pytest.approx(-0.2)


# BRIDGES AGAINST THE FLOW

BRIDGE_TEXT = """
.param ctrl_open_delay = {vdd > 1.26 ? 0.155n : (vdd > 1.1 ? 0.219n : 0.403n)}
.param ctrl_hold_path_delay = {vdd > 1.26 ? 0.241n : (vdd > 1.1 ? 0.354n : 0.569n)}
.param ctrl_setup_path_delay = {vdd > 1.26 ? 0.408n : (vdd > 1.1 ? 0.604n : 1.197n)}
"""


def corner_timing(tree, shortest, longest):
    pins = {name: {"min": {"pin_delay": shortest + 0.1}, "max": {"pin_delay": shortest + 0.2}}
            for name in DATA_PINS}
    pins["wen"]["min"]["pin_delay"] = shortest
    pins.update({name: {"min": {"pin_delay": 0.1}, "max": {"pin_delay": longest - 0.1}} for name in ENABLE_PINS})
    pins["men"]["max"]["pin_delay"] = longest
    return {"tree_max": tree, "pins": pins}


FLOW_FIGURES = {
    "slow": corner_timing(0.4031, 0.5689, 1.1969),
    "typical": corner_timing(0.2185, 0.3538, 0.6037),
    "fast": corner_timing(0.1549, 0.2410, 0.4078),
}


def test_bridges_carrying_the_flow_figures_pass():
    check_bridges(FLOW_FIGURES, BRIDGE_TEXT)


def test_stale_bridge_fails():
    with pytest.raises(FlowError, match="ctrl_hold_path_delay"):
        check_bridges(FLOW_FIGURES, BRIDGE_TEXT.replace("0.569n", "0.350n"))


def test_missing_bridge_parameter_fails():
    with pytest.raises(FlowError):
        bridge_delays(BRIDGE_TEXT.replace(".param ctrl_open_delay", "* ctrl_open_delay"))
