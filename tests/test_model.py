import math

import numpy as np
import pytest

from model import bench, bench64
from model.read_path import BlockFigures, GlobalStage, ModelError, access64_ns, access_ns, grbl_ns, rbl_ns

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

GLOBAL = {
    "vdd_v": 1.2,
    "t_block_ns": 0.05,
    "c_grbl_ff": 40.0,
    "v_trip_g_mv": 700.0,
    "i_pd_ua": 60.0,
    "i_gkeeper_ua": 10.0,
    "t_global_sense_ns": 0.15,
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


# GLOBAL STAGE AT 64 WORDS

def test_known_global_stage_gives_known_access():
    # 40 fF over 0.5 V at 50 uA is 0.4 ns; a sign slip in the keeper term gives 0.29 ns
    block = BlockFigures.from_figures(KNOWN)
    stage = GlobalStage.from_figures(GLOBAL)
    assert grbl_ns(stage) == pytest.approx(0.4, rel=1e-9)
    assert access64_ns(block, stage) == pytest.approx(0.3 + 0.05 + 0.2 + 0.3 + 0.1 + 0.4 + 0.15, rel=1e-9)


def test_global_stage_adds_to_the_local_read():
    block = BlockFigures.from_figures(KNOWN)
    stage = GlobalStage.from_figures(GLOBAL)
    assert access64_ns(block, stage) - access_ns(block) == pytest.approx(0.05 + 0.4 + 0.15, rel=1e-9)


def test_stronger_global_keeper_slows_the_read():
    block = BlockFigures.from_figures(KNOWN)
    weak = access64_ns(block, GlobalStage.from_figures(GLOBAL))
    strong = access64_ns(block, GlobalStage.from_figures(dict(GLOBAL, i_gkeeper_ua=35.0)))
    assert strong - weak == pytest.approx(40 * 0.5 / 25 - 0.4, rel=1e-9)


@pytest.mark.parametrize("name", sorted(GLOBAL))
def test_missing_global_figure_raises(name):
    figures = {key: value for key, value in GLOBAL.items() if key != name}
    with pytest.raises(ModelError, match=name):
        GlobalStage.from_figures(figures)


@pytest.mark.parametrize("value", ["0.4 ns", "", None, "nan", -math.inf, math.inf, -0.05, 0.0])
def test_garbled_global_figure_raises(value):
    with pytest.raises(ModelError, match="t_block_ns"):
        GlobalStage.from_figures(dict(GLOBAL, t_block_ns=value))


@pytest.mark.parametrize("name", ["c_grbl_ff", "i_pd_ua", "t_global_sense_ns"])
def test_non_finite_global_figure_raises(name):
    with pytest.raises(ModelError, match=name):
        GlobalStage.from_figures(dict(GLOBAL, **{name: float("nan")}))


def test_global_keeper_stronger_than_pull_down_raises():
    with pytest.raises(ModelError, match="global keeper"):
        GlobalStage.from_figures(dict(GLOBAL, i_gkeeper_ua=60.0))


def test_global_trip_at_or_above_supply_raises():
    with pytest.raises(ModelError, match="global trip"):
        GlobalStage.from_figures(dict(GLOBAL, v_trip_g_mv=1200.0))


def test_stages_at_different_supplies_raise():
    block = BlockFigures.from_figures(KNOWN)
    stage = GlobalStage.from_figures(dict(GLOBAL, vdd_v=1.0, v_trip_g_mv=600.0))
    with pytest.raises(ModelError, match="global stage at 1 V"):
        access64_ns(block, stage)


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


def test_half_current_level_interpolates():
    gate = np.linspace(0.0, 1.0, 11)
    current = np.array([0, 0, 0, 0, 1, 2, 4, 6, 8, 9, 10], dtype=float)
    assert bench64.half_current_level(gate, current) == pytest.approx(0.65, rel=1e-9)


def test_pull_down_that_never_conducts_raises():
    with pytest.raises(bench64.MeasurementError, match="pull-down"):
        bench64.half_current_level(np.linspace(0.0, 1.0, 5), np.zeros(5))


def test_swing_against_a_stronger_keeper_raises():
    assert bench.swing_ns(1.2, 40.0, 20.0, "keeper") == pytest.approx(0.6, rel=1e-9)
    with pytest.raises(bench.BenchError, match="keeper"):
        bench.swing_ns(1.2, -5.0, 20.0, "keeper")


def test_bench64_without_signoff_settings_fails(monkeypatch, capsys):
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
        monkeypatch.delenv(key, raising=False)
    assert bench64.main() != 0
    assert "SIGNOFF_DIR is not set" in capsys.readouterr().err
