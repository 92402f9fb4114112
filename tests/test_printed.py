import pytest

from tac8t.printed import FigureError, read_figures, require

LOG = """Circuit: snm bench
hold_mv = 212.0
read_mv = 205.5
tflip               =  3.10000e-09 targ=  4.10000e-09 trig=  1.00000e-09
Note: no compatibility mode selected
"""


def test_figures_from_text():
    figures = read_figures(LOG)
    assert figures == {"hold_mv": 212.0, "read_mv": 205.5, "tflip": 3.1e-9}


def test_figures_from_path(tmp_path):
    path = tmp_path / "run.log"
    path.write_text(LOG)
    assert read_figures(path)["read_mv"] == 205.5
    assert read_figures(str(path))["hold_mv"] == 212.0


def test_missing_log(tmp_path):
    with pytest.raises(FigureError, match="cannot read"):
        read_figures(tmp_path / "absent.log")


@pytest.mark.parametrize("line, reason", [
    ("hold_mv = ", "no value"),
    ("hold_mv = nan", "not finite"),
    ("hold_mv = -inf", "not finite"),
    ("hold_mv = fail", "not a number"),
])
def test_bad_value_is_error(line, reason):
    with pytest.raises(FigureError, match=reason):
        read_figures(f"read_mv = 1.0\n{line}\n")


def test_conflicting_repeat():
    with pytest.raises(FigureError, match="twice"):
        read_figures("hold_mv = 212.0\nhold_mv = 0.0\n")


def test_require():
    figures = read_figures(LOG)
    assert require(figures, ["hold_mv"]) == {"hold_mv": 212.0}
    with pytest.raises(FigureError, match="wport_mv, hold_square_mv"):
        require(figures, ["hold_mv", "wport_mv", "hold_square_mv"])
