import math

import pytest

from model import bench
from model.read_path import BlockFigures, ModelError, access_ns, rbl_ns

KNOWN = {
    "vdd_v": 1.2,
    "t_timing_ns": 0.3,
    "t_row_ns": 0.2,
    "c_rbl_ff": 20.0,
    "v_trip_mv": 600.0,
    "i_stack_ua": 50.0,
    "i_keeper_ua": 10.0,
    "t_sense_ns": 0.1,
}


# EQUATION

def test_known_input_gives_known_access():
    # 20 fF over 0.6 V at 40 uA is 0.3 ns; a sign slip in the keeper term gives 0.2 ns
    block = BlockFigures.from_figures(KNOWN)
    assert rbl_ns(block) == pytest.approx(0.3, rel=1e-9)
    assert access_ns(block) == pytest.approx(0.9, rel=1e-9)


def test_one_femtofarad_volt_per_microamp_is_one_nanosecond():
    figures = dict(KNOWN, c_rbl_ff=1.0, v_trip_mv=200.0, vdd_v=1.2, i_stack_ua=1.5, i_keeper_ua=0.5)
    assert rbl_ns(BlockFigures.from_figures(figures)) == pytest.approx(1.0, rel=1e-9)


def test_wider_keeper_slows_the_read():
    weak = access_ns(BlockFigures.from_figures(KNOWN))
    strong = access_ns(BlockFigures.from_figures(dict(KNOWN, i_keeper_ua=30.0)))
    assert strong - weak == pytest.approx(20 * 0.6 / 20 - 0.3, rel=1e-9)


# MISSING AND GARBLED FIGURES

@pytest.mark.parametrize("name", sorted(KNOWN))
def test_missing_figure_raises(name):
    figures = {key: value for key, value in KNOWN.items() if key != name}
    with pytest.raises(ModelError, match=name):
        BlockFigures.from_figures(figures)


@pytest.mark.parametrize("value", ["0.3 ns", "", None, "nan", math.inf, -0.2, 0.0])
def test_garbled_figure_raises(value):
    with pytest.raises(ModelError, match="t_row_ns"):
        BlockFigures.from_figures(dict(KNOWN, t_row_ns=value))


def test_keeper_stronger_than_stack_raises():
    with pytest.raises(ModelError, match="keeper"):
        BlockFigures.from_figures(dict(KNOWN, i_keeper_ua=50.0))


def test_trip_at_or_above_supply_raises():
    with pytest.raises(ModelError, match="trip"):
        BlockFigures.from_figures(dict(KNOWN, v_trip_mv=1200.0))


# BENCH HELPERS

def test_deck_parameter_that_is_not_there_raises(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text(".param vdd=1.2\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "cells.spice"))
    deck = tmp_path / "deck.sp"
    deck.write_text("title\n.param ramp=1n\n.end\n")
    assert ".param ramp=2n" in bench.build_deck(deck, {"ramp": "2n"})
    with pytest.raises(bench.BenchError, match="v_trip"):
        bench.build_deck(deck, {"v_trip": "0.7"})


def test_bench_without_signoff_settings_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    assert bench.main() != 0
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
