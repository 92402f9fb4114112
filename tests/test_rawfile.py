import shutil
from pathlib import Path

import numpy as np
import pytest

from tac8t.rawfile import RawFileError, read_raw, read_raw_plots

CASES = Path(__file__).parent / "cases"


# NGSPICE REFERENCE FILES

@pytest.mark.parametrize("name", ["divider_dc_ascii.raw", "divider_dc_binary.raw"])
def test_divider_sweep(name):
    raw = read_raw(CASES / name)
    vin = np.arange(6) * 0.01
    assert raw.names == ["v(v-sweep)", "v(q)", "qb"]
    assert raw.points == 6
    assert np.allclose(raw.scale, vin)
    assert np.allclose(raw["v-sweep"], vin)
    assert np.allclose(raw["q"], 0.75 * vin)
    assert np.allclose(raw["V(Q)"], 0.75 * vin)
    assert np.allclose(raw["qb"], 0.25 * vin)
    assert "Q" in raw and "v(qb)" in raw and "out" not in raw


def test_ascii_and_binary_agree():
    ascii_raw = read_raw(CASES / "divider_dc_ascii.raw")
    binary_raw = read_raw(CASES / "divider_dc_binary.raw")
    assert np.allclose(ascii_raw.values, binary_raw.values, rtol=1e-14, atol=0)


def test_transient_scale():
    raw = read_raw(CASES / "divider_tran_binary.raw")
    assert raw.scale_name == "time"
    assert np.allclose(raw.scale, np.arange(5) * 1e-9)
    assert raw["out"].shape == (5,)


def test_two_plots():
    plots = read_raw_plots(CASES / "divider_two_plots.raw")
    assert [plot.points for plot in plots] == [3, 4]
    assert read_raw(CASES / "divider_two_plots.raw").points == 3
    second = read_raw(CASES / "divider_two_plots.raw", plot=1)
    assert np.allclose(second["in"], np.arange(4) * 0.01)
    with pytest.raises(RawFileError, match="2 plot"):
        read_raw(CASES / "divider_two_plots.raw", plot=2)


def test_complex_rejected():
    with pytest.raises(RawFileError, match="complex"):
        read_raw(CASES / "divider_ac_ascii.raw")


def test_unknown_vector_lists_names():
    raw = read_raw(CASES / "divider_dc_binary.raw")
    with pytest.raises(RawFileError, match=r"no vector 'left'.*v\(q\)"):
        raw["left"]


# BROKEN FILES

def test_missing_file(tmp_path):
    with pytest.raises(RawFileError, match="not found"):
        read_raw(tmp_path / "absent.raw")


def test_empty_file(tmp_path):
    path = tmp_path / "empty.raw"
    path.write_text("\n")
    with pytest.raises(RawFileError, match="empty"):
        read_raw(path)


def test_missing_header_line(tmp_path):
    text = (CASES / "divider_dc_ascii.raw").read_text()
    path = tmp_path / "headless.raw"
    path.write_text(text.replace("No. Points: 6\n", ""))
    with pytest.raises(RawFileError, match="No. Points"):
        read_raw(path)


def test_no_data_line(tmp_path):
    text = (CASES / "divider_dc_ascii.raw").read_text()
    path = tmp_path / "cut.raw"
    path.write_text(text.split("Values:")[0])
    with pytest.raises(RawFileError, match="'Values:'"):
        read_raw(path)


def test_truncated_binary(tmp_path):
    content = (CASES / "divider_dc_binary.raw").read_bytes()
    path = tmp_path / "truncated.raw"
    path.write_bytes(content[:-30])
    with pytest.raises(RawFileError, match="truncated, 4 of 6 points"):
        read_raw(path)


def test_truncated_ascii(tmp_path):
    lines = (CASES / "divider_dc_ascii.raw").read_text().splitlines()
    path = tmp_path / "truncated.raw"
    path.write_text("\n".join(lines[:-6]) + "\n")
    with pytest.raises(RawFileError, match="truncated, 4 of 6 points"):
        read_raw(path)


def test_non_numeric_ascii(tmp_path):
    text = (CASES / "divider_dc_ascii.raw").read_text()
    path = tmp_path / "garbled.raw"
    path.write_text(text.replace("2.250000000000000e-02", "2.25O000000000000e-02"))
    with pytest.raises(RawFileError, match="non-numeric value '2.25O.*point 3"):
        read_raw(path)


def test_truncated_second_plot(tmp_path):
    path = tmp_path / "two.raw"
    shutil.copy(CASES / "divider_two_plots.raw", path)
    path.write_bytes(path.read_bytes()[:-8])
    assert read_raw(path).points == 3
    with pytest.raises(RawFileError, match=r"plot 1.*truncated"):
        read_raw_plots(path)
