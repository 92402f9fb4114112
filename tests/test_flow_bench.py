from pathlib import Path

import pytest

from tac8t.flow_bench import (DATA_PINS, ENABLE_PINS, FlowError, bridge_delays, check_bridges, hand_check,
                              parse_path, port_delay, sections, setup_margin, split_paths, write_bridges)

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
.param ctrl_open_early_delay = {vdd > 1.26 ? 0.145n : (vdd > 1.1 ? 0.209n : 0.393n)}
.param ctrl_hold_path_delay = {vdd > 1.26 ? 0.241n : (vdd > 1.1 ? 0.354n : 0.569n)}
.param ctrl_setup_path_delay = {vdd > 1.26 ? 0.408n : (vdd > 1.1 ? 0.604n : 1.197n)}
.param ctrl_enable_hold_path_delay = {vdd > 1.26 ? 0.100n : (vdd > 1.1 ? 0.100n : 0.100n)}
.param ctrl_data_setup_path_delay = {vdd > 1.26 ? 0.541n : (vdd > 1.1 ? 0.654n : 0.869n)}
.param ctrl_enable_port_delay = {vdd > 1.26 ? 0.400n : (vdd > 1.1 ? 0.400n : 0.400n)}
.param ctrl_addr_port_delay = {vdd > 1.26 ? 0.100n : (vdd > 1.1 ? 0.100n : 0.100n)}
.param ctrl_din_port_delay = {vdd > 1.26 ? 0.120n : (vdd > 1.1 ? 0.120n : 0.120n)}
"""


def corner_timing(tree, shortest, longest):
    """Unequal paths inside each group, so that a swapped min and max shows."""
    pins = {name: {"min": {"pin_delay": shortest + 0.1}, "max": {"pin_delay": shortest + 0.2}}
            for name in DATA_PINS}
    pins["wen"]["min"]["pin_delay"] = shortest
    pins["addr[2]"]["max"]["pin_delay"] = shortest + 0.25
    pins["din[3]"]["max"]["pin_delay"] = shortest + 0.3
    pins.update({name: {"min": {"pin_delay": 0.2}, "max": {"pin_delay": longest - 0.1}} for name in ENABLE_PINS})
    pins["men"]["max"]["pin_delay"] = longest
    pins["rst_n"]["min"]["pin_delay"] = 0.1
    ports = {"men_q": 0.3, "read_q": 0.4, "write_q": 0.35}
    ports.update({f"addr_q[{bit}]": 0.1 - 0.01 * (bit != 1) for bit in range(4)})
    ports.update({f"din_q[{bit}]": 0.12 - 0.01 * (bit != 9) for bit in range(16)})
    return {"tree_max": tree, "tree_min": tree - 0.01, "pins": pins, "ports": ports}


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


def test_bridges_written_by_the_flow_read_back(tmp_path):
    write_bridges(FLOW_FIGURES, tmp_path / "bridges.txt")
    check_bridges(FLOW_FIGURES, (tmp_path / "bridges.txt").read_text())


def test_stale_setup_or_port_bridge_fails():
    with pytest.raises(FlowError, match="ctrl_data_setup_path_delay"):
        check_bridges(FLOW_FIGURES, BRIDGE_TEXT.replace("0.869n", "0.769n"))
    with pytest.raises(FlowError, match="ctrl_enable_port_delay"):
        check_bridges(FLOW_FIGURES, BRIDGE_TEXT.replace("0.400n : (vdd > 1.1 ? 0.400n : 0.400n)",
                                                        "0.400n : (vdd > 1.1 ? 0.400n : 0.300n)"))


def test_port_delay_is_taken_from_the_latch_q():
    report = """Startpoint: men_q$_DLATCH_P_ (positive level-sensitive latch clocked by open)
Endpoint: men_q (output port)
   0.1000    0.1000   clock open (rise edge)
   0.2000    0.3000 ^ men_q$_DLATCH_P_/Q (sg13g2_dlhq_1)
   0.1500    0.4500 ^ output44/X (sg13g2_buf_1)
   0.0100    0.4600 ^ men_q (out)
             0.4600   data arrival time
"""
    assert port_delay(report) == pytest.approx(0.16)
    with pytest.raises(FlowError):
        port_delay(report.replace("(sg13g2_dlhq_1)", "(sg13g2_buf_1)"))


def test_missing_bridge_parameter_fails():
    with pytest.raises(FlowError):
        bridge_delays(BRIDGE_TEXT.replace(".param ctrl_open_delay", "* ctrl_open_delay"))
