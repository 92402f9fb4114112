import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

from tac8t import snm_bench, write_bench
from tac8t.printed import read_figures

RUN = Path(__file__).parent / "cases" / "bench_run"
ROOT = Path(__file__).parent.parent


def run_copy(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(RUN, folder)
    return folder


# SNM POST SCRIPT

def test_snm_bench_figures(capsys):
    assert snm_bench.main(["snm_bench", str(RUN)]) == 0
    output = capsys.readouterr().out
    figures = read_figures(output)
    assert list(figures) == ["hold_mv", "read_mv", "wport_mv", "hold_square_mv", "read_square_mv"]
    assert "hold_mv = 430.0" in output
    assert figures["wport_mv"] < figures["read_mv"] < figures["hold_mv"]

    # Noise insertion stops one 10 mV step short of the square it should equal
    for condition in ("hold", "read"):
        square = figures[f"{condition}_square_mv"]
        assert square - 10.0 <= figures[f"{condition}_mv"] <= square


def test_snm_bench_as_module():
    environment = dict(os.environ, SIGNOFF_DIR=str(RUN))
    result = subprocess.run([sys.executable, "-m", "tac8t.snm_bench"], cwd=ROOT, env=environment,
                            capture_output=True, text=True, check=False)
    assert result.returncode == 0, result.stderr
    assert read_figures(result.stdout)["read_mv"] == 400.0


def test_snm_bench_missing_file(tmp_path, capsys):
    folder = run_copy(tmp_path)
    (folder / "noise_read_q0.raw").unlink()
    assert snm_bench.main(["snm_bench", str(folder)]) == 1
    captured = capsys.readouterr()
    assert "noise_read_q0.raw: raw file not found" in captured.err
    assert "read_mv" not in read_figures(captured.out)


def test_snm_bench_truncated_file(tmp_path, capsys):
    folder = run_copy(tmp_path)
    path = folder / "butterfly_hold.raw"
    path.write_bytes(path.read_bytes()[:-100])
    assert snm_bench.main(["snm_bench", str(folder)]) == 1
    assert "butterfly_hold.raw (plot 0): truncated" in capsys.readouterr().err


def test_snm_bench_without_folder(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert snm_bench.main(["snm_bench"]) == 1
    assert "no run folder" in capsys.readouterr().err


# WRITE POST SCRIPT

def fixture_write_margin(pull_up):
    # Same equations as write_fixture.sp, tracked from the stored state point by point
    def inverter(vin):
        return 1.2 / (1 + np.exp(26.7 * (vin - 0.6)))

    q = 1.2
    for vbl in np.round(np.arange(1.2, -0.005, -0.01), 6):
        for _ in range(500):
            q = (inverter(inverter(q)) * 1.0 + vbl * pull_up) / (1.0 + pull_up)
        if q < inverter(q):
            return vbl
    raise AssertionError("fixture cell never flipped")


def test_write_bench_margin(capsys):
    assert write_bench.main(["write_bench", str(RUN)]) == 0
    figures = read_figures(capsys.readouterr().out)
    assert figures == {"margin_mv": 330.0}
    assert fixture_write_margin(2.0) == pytest.approx(0.33)
    assert fixture_write_margin(3.0) > 0.33


def test_write_bench_missing_file(tmp_path, capsys):
    folder = run_copy(tmp_path)
    (folder / "write_wblb.raw").unlink()
    assert write_bench.main(["write_bench", str(folder)]) == 1
    captured = capsys.readouterr()
    assert "write_wblb.raw: raw file not found" in captured.err
    assert captured.out == ""
