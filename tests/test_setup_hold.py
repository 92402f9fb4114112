import numpy as np
import pytest

from tac8t.setup_hold import EDGE_NS, cases, move_time_ns, pin_levels, word_read


class Levels:
    def __init__(self, levels):
        self.levels = levels

    def __getitem__(self, name):
        return np.array([0.0, self.levels[name]])


def named(case_name):
    return next(case for case in cases() if case.name == case_name)


# WHERE THE PIN MOVES

def test_setup_moves_before_the_edge_and_hold_after():
    assert move_time_ns(named("addr_setup_word0"), 0.25) == pytest.approx(EDGE_NS - 0.25)
    assert move_time_ns(named("addr_hold_word0"), 0.25) == pytest.approx(EDGE_NS + 0.25)


def test_address_bits_move_from_fifteen_to_zero():
    levels = pin_levels(named("addr_setup_word0"))
    assert [levels[f"a{bit}"] for bit in range(4)] == [(1, 0)] * 4
    assert levels["men"] == (1, 1) and levels["wen"] == (0, 0)
    assert levels["d7"] == (0, 0)


# WORD FROM THE LAST POINT

def test_word_read_gives_the_word():
    vdd = 1.0
    names = [f"q{bit}" for bit in range(16)]
    levels = {name: (vdd if bit in (0, 15) else 0.0) for bit, name in enumerate(names)}
    assert word_read(Levels(levels), names, vdd) == 0x8001


def test_word_read_refuses_a_bit_between_the_rails():
    vdd = 1.0
    names = [f"q{bit}" for bit in range(16)]
    levels = {name: 0.0 for name in names}
    levels["q3"] = 0.5
    assert word_read(Levels(levels), names, vdd) is None
