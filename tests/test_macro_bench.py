from pathlib import Path

import numpy as np
import pytest

from tac8t import macro_bench, setup_bench
from tac8t.macro_bench import bench_options, read_expected, sampled_word, score, tally
from tac8t.printed import read_figures
from tac8t.snm import MeasurementError

VDD = 1.2


def dout_for(words, times):
    """Sixteen DOUT records that hold each word from its time on."""
    time = np.linspace(0, 100e-9, 1001)
    records = []
    for bit in range(16):
        level = np.zeros_like(time)
        for start, word in zip(times, words):
            level[time >= start] = VDD * ((word >> bit) & 1)
        records.append(level)
    return time, records


def test_known_words_score_all_bits():
    time, dout = dout_for([0x5555, 0xAAAA], [0, 50e-9])
    reads = [(40e-9, "checker", 0x5555), (90e-9, "checker", 0xAAAA)]
    assert score(time, dout, VDD, reads) == (32, 0, 0)


def test_wrong_bits_are_counted_by_kind():
    time, dout = dout_for([0x5555, 0x0003], [0, 50e-9])
    reads = [(40e-9, "checker", 0x5554), (90e-9, "wake", 0x0000)]
    assert score(time, dout, VDD, reads) == (15, 2, 0)
    reads = [(40e-9, "address", 0x5555), (90e-9, "address", 0xFFFF)]
    assert score(time, dout, VDD, reads) == (0, 0, 14)


def test_midlevel_bit_counts_as_wrong_either_way():
    time, dout = dout_for([0x0000], [0])
    dout[3][:] = 0.5 * VDD
    word, undecided = sampled_word(time, dout, 40e-9, VDD)
    assert undecided == 1 << 3
    assert score(time, dout, VDD, [(40e-9, "checker", 0x0000)]) == (15, 0, 0)
    assert score(time, dout, VDD, [(40e-9, "checker", 0x0008)]) == (15, 0, 0)


def test_sample_outside_record_fails():
    time, dout = dout_for([0x0000], [0])
    with pytest.raises(MeasurementError):
        score(time, dout, VDD, [(150e-9, "checker", 0x0000)])


def test_garbled_expected_file_fails(tmp_path):
    path = tmp_path / "expected.txt"
    path.write_text("# header\n24.0 checker\n")
    with pytest.raises(MeasurementError):
        read_expected(path)
    path.write_text("# header only\n")
    with pytest.raises(MeasurementError):
        read_expected(path)


# BENCH OPTIONS

DEFAULT = Path("default_expected.txt")


def test_options_absent_keep_the_defaults():
    assert bench_options(["macro_bench", "run"], DEFAULT) == (["macro_bench", "run"], DEFAULT, 0xFFFF)


def test_expected_file_and_bits_are_taken_out():
    argv = ["macro_bench", "--expected", "wake64.txt", "run", "--bits", "0,15"]
    assert bench_options(argv, DEFAULT) == (["macro_bench", "run"], Path("wake64.txt"), 0x8001)
    argv = ["macro_bench", "--bits", "15", "--expected", "wake64.txt"]
    assert bench_options(argv, DEFAULT) == (["macro_bench"], Path("wake64.txt"), 0x8000)
    assert argv == ["macro_bench", "--bits", "15", "--expected", "wake64.txt"]


@pytest.mark.parametrize("argv", [["--bits"], ["--bits", ""], ["--bits", "0,x"], ["--bits", "0;15"],
                                  ["--bits", "16"], ["--bits", "-1"], ["--expected"]])
def test_garbled_options_fail(argv):
    with pytest.raises(MeasurementError):
        bench_options(["macro_bench", *argv], DEFAULT)


# BIT MASK

EDGE_BITS = 0x8001


def test_mask_counts_only_its_own_bits():
    time, dout = dout_for([0x5555, 0xAAAA], [0, 50e-9])
    reads = [(40e-9, "checker", 0x5555), (90e-9, "checker", 0xAAAA)]
    assert score(time, dout, VDD, reads, EDGE_BITS) == (4, 0, 0)

    # Bit 5 is wrong outside the mask, bit 15 inside it
    reads = [(40e-9, "checker", 0x5575), (90e-9, "checker", 0x2AAA)]
    assert score(time, dout, VDD, reads) == (30, 0, 0)
    assert score(time, dout, VDD, reads, EDGE_BITS) == (3, 0, 0)
    assert score(time, dout, VDD, reads, 0x0020) == (1, 0, 0)


def test_mask_applies_to_every_kind_of_read():
    time, dout = dout_for([0x0000, 0xFFFF], [0, 50e-9])
    reads = [(40e-9, "wake", 0x8002), (90e-9, "address", 0xFFF0), (95e-9, "setup", 0xFFFE)]
    correct, wrong_bits = tally(time, dout, VDD, reads, EDGE_BITS)
    assert (correct, wrong_bits) == (0, {"wake": 1, "address": 1, "setup": 1})
    correct, wrong_bits = tally(time, dout, VDD, reads)
    assert (correct, wrong_bits) == (0, {"wake": 2, "address": 4, "setup": 1})


def test_midlevel_bit_counts_only_inside_the_mask():
    time, dout = dout_for([0x0000], [0])
    dout[3][:] = 0.5 * VDD
    assert score(time, dout, VDD, [(40e-9, "checker", 0x0000)], EDGE_BITS) == (2, 0, 0)
    dout[15][:] = 0.5 * VDD
    assert score(time, dout, VDD, [(40e-9, "checker", 0x0000)], EDGE_BITS) == (1, 0, 0)


def test_unknown_read_kind_fails():
    time, dout = dout_for([0x0000], [0])
    with pytest.raises(MeasurementError, match="unknown read kind"):
        tally(time, dout, VDD, [(40e-9, "hold", 0x0000)], EDGE_BITS)


# COMMAND LINES

def write_expected(folder, lines):
    path = folder / "expected.txt"
    path.write_text("# sample_ns kind word_hex\n" + "".join(f"{line}\n" for line in lines))
    return path


@pytest.fixture
def record(monkeypatch):
    # Bit 15 reads 0 where 1 is expected at 90 ns, bit 5 at 40 ns
    time, dout = dout_for([0x0020, 0x7FFF], [0, 50e-9])
    monkeypatch.setattr(macro_bench, "dout_record", lambda folder: (time, VDD, dout))
    monkeypatch.setattr(setup_bench, "dout_record", lambda folder: (time, VDD, dout))


def test_macro_bench_scores_the_given_file_and_bits(tmp_path, capsys, record):
    expected = write_expected(tmp_path, ["40.0 wake 0000", "90.0 checker ffff"])
    argv = ["macro_bench", str(tmp_path), "--expected", str(expected)]
    assert macro_bench.main(argv) == 0
    assert read_figures(capsys.readouterr().out) == {"correct_bits": 15, "wake_wrong_bits": 1,
                                                     "address_wrong_bits": 0}
    assert macro_bench.main(argv + ["--bits", "0,15"]) == 0
    assert read_figures(capsys.readouterr().out) == {"correct_bits": 1, "wake_wrong_bits": 0,
                                                     "address_wrong_bits": 0}


def test_setup_bench_counts_the_mask_bits(tmp_path, capsys, record):
    expected = write_expected(tmp_path, ["40.0 setup 0000", "90.0 setup ffff"])
    argv = ["setup_bench", str(tmp_path), "--expected", str(expected)]
    assert setup_bench.main(argv) == 0
    assert read_figures(capsys.readouterr().out) == {"setup_wrong_bits": 2}
    assert setup_bench.main(argv + ["--bits", "0,15"]) == 0
    assert read_figures(capsys.readouterr().out) == {"setup_wrong_bits": 1}
    assert setup_bench.main(argv + ["--bits", "0,14"]) == 0
    assert read_figures(capsys.readouterr().out) == {"setup_wrong_bits": 0}


def test_setup_bench_refuses_other_read_kinds(tmp_path, capsys, record):
    expected = write_expected(tmp_path, ["40.0 setup 0000", "90.0 checker ffff"])
    assert setup_bench.main(["setup_bench", str(tmp_path), "--expected", str(expected)]) == 1
    captured = capsys.readouterr()
    assert "must be of kind setup" in captured.err
    assert captured.out == ""


@pytest.mark.parametrize("bench", [macro_bench, setup_bench])
def test_bad_options_exit_with_an_error(tmp_path, capsys, record, bench):
    expected = write_expected(tmp_path, ["40.0 setup 0000"])
    assert bench.main(["bench", str(tmp_path), "--expected", str(expected), "--bits", "0,16"]) == 1
    assert "--bits" in capsys.readouterr().err
    assert bench.main(["bench", str(tmp_path), "--expected", str(tmp_path / "absent.txt")]) == 1
    captured = capsys.readouterr()
    assert "absent.txt" in captured.err
    assert captured.out == ""
