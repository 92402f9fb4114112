import pytest

from tac8t.logic_bench import BenchError, read_summary

GOOD_LOG = """\
cycles = 20000
read_cycles = 4763
checks = 500059
failures = 3
tb/tac8t_ctrl_tb.sv:238: $finish called at 500058000 (1ps)
"""


def test_good_log_gives_its_counts():
    assert read_summary(GOOD_LOG, "failures") == {"checks": 500059, "failures": 3}


def test_reset_log_gives_its_counts():
    assert read_summary("checks = 87\nunknown_outputs = 0\n", "unknown_outputs")["unknown_outputs"] == 0


def test_missing_summary_line_fails():
    with pytest.raises(BenchError, match="no 'failures"):
        read_summary("cycles = 20000\nchecks = 500059\n", "failures")


def test_missing_checks_line_fails():
    with pytest.raises(BenchError, match="no 'checks"):
        read_summary("failures = 0\n", "failures")


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.5", "failures=0", "failures = 0 of 9"])
def test_garbled_summary_line_fails(line):
    with pytest.raises(BenchError, match="unparsed"):
        read_summary(f"checks = 10\n{line}\n", "failures")


def test_summary_printed_twice_fails():
    with pytest.raises(BenchError, match="printed 2 times"):
        read_summary("checks = 10\nfailures = 0\nfailures = 0\n", "failures")


def test_zero_checks_fails():
    with pytest.raises(BenchError, match="checked nothing"):
        read_summary("checks = 0\nfailures = 0\n", "failures")
