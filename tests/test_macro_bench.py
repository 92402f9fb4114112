import numpy as np
import pytest

from tac8t.macro_bench import read_expected, sampled_word, score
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
