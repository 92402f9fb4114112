import shutil
from pathlib import Path

import pytest

from tac8t import read64_bench
from tac8t.printed import read_figures
from tac8t.rawfile import RawFileError
from tac8t.read64_bench import global_figures, stage_margins
from tac8t.snm import MeasurementError

RUN = Path(__file__).parent / "cases" / "read64_run"
VDD = 1.2


def renamed(tmp_path, name, changes):
    """A copy of a stored raw file with some of its vectors renamed."""
    text = (RUN / name).read_text()
    for old, new in changes.items():
        assert text.count(f"\t{old}\t") == 1
        text = text.replace(f"\t{old}\t", f"\t{new}\t")
    path = tmp_path / name
    path.write_text(text)
    return path


# BITLINE MARGINS

# When the window closes, local0 is at 0.95 V, local15 at 0.7 V, global15 at 1.0 V and global0 at
# 1.1 V. The file lists the better local bitline first and the worse global one first.

def test_each_stage_against_its_own_trip():
    worst = stage_margins(RUN / "rbl_hold.raw", {"local": 0.5, "global": 0.9}, VDD)
    assert worst == pytest.approx({"local": 0.2, "global": 0.1}, abs=1e-6)
    worst = stage_margins(RUN / "rbl_hold.raw", {"local": 0.65, "global": 0.7}, VDD)
    assert worst == pytest.approx({"local": 0.05, "global": 0.3}, abs=1e-6)


def test_names_with_and_without_v(tmp_path):
    # Only v(local0) and global0 are left, and local_en at 0 V must stay out of the local stage
    path = renamed(tmp_path, "rbl_hold.raw", {"local15": "wide15", "v(global15)": "v(grbl15)"})
    worst = stage_margins(path, {"local": 0.5, "global": 0.9}, VDD)
    assert worst == pytest.approx({"local": 0.45, "global": 0.2}, abs=1e-6)


@pytest.mark.parametrize("stage, changes", [
    ("local", {"v(local0)": "v(rbl0)", "local15": "rbl15"}),
    ("global", {"v(global15)": "v(grbl15)", "global0": "grbl0"}),
])
def test_missing_stage_fails(tmp_path, stage, changes):
    path = renamed(tmp_path, "rbl_hold.raw", changes)
    with pytest.raises(MeasurementError, match=f"holds no {stage} bitline"):
        stage_margins(path, {"local": 0.5, "global": 0.9}, VDD)


def test_missing_window_fails(tmp_path):
    path = renamed(tmp_path, "rbl_hold.raw", {"v(sen)": "v(clk)"})
    with pytest.raises(RawFileError, match="no vector 'sen'"):
        stage_margins(path, {"local": 0.5, "global": 0.9}, VDD)


def test_truncated_hold_file_fails(tmp_path):
    lines = (RUN / "rbl_hold.raw").read_text().splitlines()
    path = tmp_path / "rbl_hold.raw"
    path.write_text("\n".join(lines[:-8]) + "\n")
    with pytest.raises(RawFileError, match="truncated"):
        stage_margins(path, {"local": 0.5, "global": 0.9}, VDD)


# GLOBAL STAGE CURRENTS

# The fixture's sense trips at 0.75 V, where 20 kOhm to VSS carries 37.5 uA and 100 kOhm from VDD
# 4.5 uA. The leakage is 1.2 V over 300 MOhm.

def test_global_figures():
    figures = global_figures(RUN / "global_currents.raw", VDD)
    assert figures == pytest.approx({"v_trip_mv": 750.0, "i_pd_ua": 37.5, "i_keeper_ua": 4.5,
                                     "i_leak4_na": 4.0}, rel=1e-6)


def test_keeper_of_the_wrong_sign_fails():
    with pytest.raises(MeasurementError, match="wrong sign"):
        global_figures(RUN / "global_currents_sign.raw", VDD)


def test_sweep_short_of_the_supply_fails():
    with pytest.raises(MeasurementError, match="not at VDD 1.3 V"):
        global_figures(RUN / "global_currents.raw", 1.3)


def test_missing_current_fails(tmp_path):
    path = renamed(tmp_path, "global_currents.raw", {"i(i_leak)": "i(i_off)"})
    with pytest.raises(RawFileError, match="no vector 'i\\(i_leak\\)'"):
        global_figures(path, VDD)


def test_missing_global_file_fails(tmp_path):
    with pytest.raises(RawFileError, match="not found"):
        global_figures(tmp_path / "global_currents.raw", VDD)


# WHOLE BENCH WITHOUT NGSPICE

LOCAL = {"i_stack_ua": 40.0, "i_keeper_ua": 8.0, "i_leak15_na": 2.0}


def run_copy(tmp_path):
    folder = tmp_path / "run"
    (folder / "global_currents").mkdir(parents=True)
    shutil.copy(RUN / "rbl_hold.raw", folder)
    shutil.copy(RUN / "global_currents.raw", folder / "global_currents")
    (folder / "run.sp").write_text("read64 fixture\n.param vdd=1.2\n.include build/cells.spice\n.end\n")
    return folder


@pytest.fixture
def decks(monkeypatch):
    """Leaves global_currents.raw as stored and gives the local stage the trip set in trip_mv."""
    trip_mv = {"local": 600.0}

    def local_currents(folder, deck, vdd):
        assert vdd == VDD
        return dict(LOCAL, v_trip_mv=trip_mv["local"])

    monkeypatch.setattr(read64_bench, "currents", local_currents)
    monkeypatch.setattr(read64_bench, "run_ngspice", lambda folder, deck: "")
    return trip_mv


def test_local_stage_worse(tmp_path, decks):
    figures = read64_bench.margins(run_copy(tmp_path))
    assert figures == pytest.approx({
        "sense_trip_mv": 600.0,
        "global_trip_mv": 750.0,
        "local_margin_mv": 100.0,
        "global_margin_mv": 250.0,
        "rbl_margin_mv": 100.0,
        "local_keeper_stack_pct": 20.0,
        "local_keeper_leak_ratio": 4000.0,
        "global_pd_ua": 37.5,
        "global_keeper_ua": 4.5,
        "global_leak4_na": 4.0,
        "global_keeper_pd_pct": 12.0,
        "global_keeper_leak_ratio": 1125.0,
    }, rel=1e-6)


def test_global_stage_worse(tmp_path, decks):
    decks["local"] = 300.0
    figures = read64_bench.margins(run_copy(tmp_path))
    assert figures["local_margin_mv"] == pytest.approx(400.0, rel=1e-6)
    assert figures["global_margin_mv"] == pytest.approx(250.0, rel=1e-6)
    assert figures["rbl_margin_mv"] == pytest.approx(250.0, rel=1e-6)


def test_bench_prints_its_figures(tmp_path, capsys, decks):
    assert read64_bench.main(["read64_bench", str(run_copy(tmp_path))]) == 0
    figures = read_figures(capsys.readouterr().out)
    assert figures["rbl_margin_mv"] == 100.0
    assert len(figures) == 12


def test_bench_without_hold_file_fails(tmp_path, capsys, decks):
    folder = run_copy(tmp_path)
    (folder / "rbl_hold.raw").unlink()
    assert read64_bench.main(["read64_bench", str(folder)]) == 1
    captured = capsys.readouterr()
    assert "rbl_hold.raw: raw file not found" in captured.err
    assert captured.out == ""


def test_bench_without_supply_fails(tmp_path, capsys, decks):
    folder = run_copy(tmp_path)
    (folder / "run.sp").write_text("read64 fixture\n.param temp=27\n.include build/cells.spice\n.end\n")
    assert read64_bench.main(["read64_bench", str(folder)]) == 1
    assert "no '.param vdd='" in capsys.readouterr().err
