import numpy as np
import pytest

from tac8t.setup_hold import (EDGE_NS, ROOT, SIXTEEN, SIXTY_FOUR, BenchError, cases, chosen_macro, correct, deck,
                              initial_state, move_time_ns, pin_levels, word_read)


class Levels:
    def __init__(self, levels):
        self.levels = levels

    def __getitem__(self, name):
        return np.array([0.0, self.levels[name]])


def named(case_name, macro=SIXTEEN):
    return next(case for case in cases(macro) if case.name == case_name)


# WHERE THE PIN MOVES

def test_setup_moves_before_the_edge_and_hold_after():
    assert move_time_ns(named("addr_setup_word0"), 0.25) == pytest.approx(EDGE_NS - 0.25)
    assert move_time_ns(named("addr_hold_word0"), 0.25) == pytest.approx(EDGE_NS + 0.25)


def test_address_bits_move_from_fifteen_to_zero():
    levels = pin_levels(named("addr_setup_word0"))
    assert [levels[f"a{bit}"] for bit in range(4)] == [(1, 0)] * 4
    assert "a4" not in levels
    assert levels["men"] == (1, 1) and levels["wen"] == (0, 0)
    assert levels["d7"] == (0, 0)


def test_64_words_move_six_address_bits_from_63_to_zero():
    levels = pin_levels(named("addr_setup_word0", SIXTY_FOUR))
    assert [levels[f"a{bit}"] for bit in range(6)] == [(1, 0)] * 6
    assert "a6" not in levels
    levels = pin_levels(named("din_setup_zeros", SIXTY_FOUR))
    assert [levels[f"a{bit}"] for bit in range(6)] == [(1, 1)] * 6


# CASES OF EACH VARIANT

def test_both_variants_hold_the_same_fifteen_cases_on_their_own_far_word():
    sixteen, sixty_four = cases(SIXTEEN), cases(SIXTY_FOUR)
    assert len(sixteen) == len(sixty_four) == 15
    assert [case.name.replace("word15", "word63") for case in sixteen] == [case.name for case in sixty_four]
    assert named("din_setup_zeros", SIXTY_FOUR).fixed["addr"] == 63
    assert named("din_setup_zeros", SIXTY_FOUR).expect_words == {63: 0x0000}
    assert all(case.macro is SIXTY_FOUR for case in sixty_four)


def test_written_word_of_the_address_hold_differs_in_every_judged_bit_from_word_0_and_63():
    for macro in (SIXTEEN, SIXTY_FOUR):
        case = named("addr_hold_write", macro)
        written = case.fixed["din"] & macro.mask
        assert written != 0x0000 & macro.mask and written != 0xFFFF & macro.mask
    assert named("addr_hold_write").fixed["din"] == 0x5A5A


# OPTIONS

def test_words_option_picks_the_variant():
    assert chosen_macro([]) is SIXTEEN
    assert chosen_macro(["--words", "16"]) is SIXTEEN
    assert chosen_macro(["--words", "64"]) is SIXTY_FOUR


@pytest.mark.parametrize("argv", [["--words", "32"], ["--words"], ["64"], ["--words", "64", "--corner"]])
def test_other_options_fail(argv):
    with pytest.raises(BenchError, match="usage"):
        chosen_macro(argv)


# 64-WORD DECK

def test_64_word_deck_takes_the_six_bit_control_and_the_critical_column_level():
    text = deck(named("addr_setup_word63", SIXTY_FOUR), 1.0, "* header", "netlist.spice")
    assert f'sim_args=["{ROOT}/build/rtl/tac8t_ctrl64"]' in text
    assert ".param ctrl_bridges=1" in text
    for name in ("dut64_loads.inc", "save_cells64_loads.inc", "unresolved64_loads.inc"):
        assert f".include {ROOT}/benches/inc/{name}" in text
        assert (ROOT / "benches" / "inc" / name).is_file()
    assert "va5 a5_s 0 pwl(" in text


def test_64_word_deck_watches_the_judged_columns_of_the_written_word():
    text = deck(named("din_setup_zeros", SIXTY_FOUR), 1.0, "* header", "netlist.spice")
    written = next(line for line in text.splitlines() if line.startswith("write check.raw"))
    assert "v(xmacro.xcore.xcol0.xblk3_xcell15_q)" in written
    assert "v(xmacro.xcore.xcol15.xblk3_xcell15_q)" in written
    assert "xcol7" not in written


def test_64_word_cells_sit_in_their_block_and_the_loads_hold_word_63():
    lines = initial_state(named("addr_setup_word0", SIXTY_FOUR))
    assert ".ic v(xmacro.xcore.xcol0.xblk0_xcell0_q)=0 v(xmacro.xcore.xcol0.xblk0_xcell0_qb)={vdd}" in lines
    assert ".ic v(xmacro.xcore.xcol15.xblk3_xcell15_q)={vdd} v(xmacro.xcore.xcol15.xblk3_xcell15_qb)=0" in lines
    assert ".ic v(xmacro.xcore.xcol0.xblk1_xcell4_q)=0 v(xmacro.xcore.xcol0.xblk1_xcell4_qb)={vdd}" in lines
    assert ".ic v(xmacro.xcore.xcol7.xcell.q)={vdd} v(xmacro.xcore.xcol7.xcell.qb)=0" in lines
    assert not any("xcol7.xblk" in line for line in lines)
    assert sum("_xcell" in line for line in lines) == 2 * 64
    assert sum(".xcell.q" in line for line in lines) == 14


def test_64_word_registers_and_bitlines_of_an_enabled_macro():
    lines = initial_state(named("addr_setup_word0", SIXTY_FOUR))
    assert ".ic v(xmacro.xcore.xout3.m)={vdd} v(xmacro.xcore.xout3.s)=0 v(q3)={vdd}" in lines
    bitlines = next(line for line in lines if "grbl15" in line).split()[1:]
    assert bitlines == [f"v(xmacro.xcore.xcol15.rbl{block})={{vdd}}" for block in range(4)] + [
        "v(xmacro.xcore.grbl15)={vdd}", "v(xmacro.xcore.wbl15)={vdd}", "v(xmacro.xcore.wblb15)={vdd}"]
    assert not any("grbl7" in line or "xcol7.rbl" in line for line in lines)


def test_every_read_bitline_starts_clamped_after_idle():
    for macro, names in ((SIXTY_FOUR, ["xmacro.xcore.xcol0.rbl2", "xmacro.xcore.grbl0"]),
                         (SIXTEEN, ["xmacro.xcore.rbl0"])):
        text = "\n".join(initial_state(named("men_setup_wake", macro)))
        for name in names:
            assert f"v({name})=0" in text


# JUDGED BITS

def outputs(value):
    return {f"v(q{bit})": float((value >> bit) & 1) for bit in range(16)}


def test_64_words_judge_dout_bits_0_and_15_alone(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    case = named("addr_setup_word63", SIXTY_FOUR)
    assert correct(case, Levels(outputs(0x8001)))
    assert not correct(case, Levels(outputs(0x7FFE)))
    assert not correct(case, Levels(outputs(0x0001)))
    assert not correct(named("addr_setup_word15"), Levels(outputs(0x8001)))


def test_64_words_judge_the_written_cells_of_columns_0_and_15(monkeypatch):
    monkeypatch.setenv("SIGNOFF_VDD", "1.0")
    case = named("din_setup_ones", SIXTY_FOUR)
    written = {"v(xmacro.xcore.xcol0.xblk0_xcell0_q)": 1.0, "v(xmacro.xcore.xcol15.xblk0_xcell0_q)": 1.0}
    assert correct(case, Levels(written))
    written["v(xmacro.xcore.xcol15.xblk0_xcell0_q)"] = 0.5
    assert not correct(case, Levels(written))


# WORD FROM THE LAST POINT

def test_word_read_gives_the_word():
    vdd = 1.0
    names = [f"q{bit}" for bit in range(16)]
    levels = {name: (vdd if bit in (0, 15) else 0.0) for bit, name in enumerate(names)}
    assert word_read(Levels(levels), names, vdd) == 0x8001


def test_word_read_places_each_name_at_its_bit():
    levels = {"q0": 1.0, "q15": 1.0}
    assert word_read(Levels(levels), ["q0", "q15"], 1.0, (0, 15)) == 0x8001
    assert word_read(Levels(levels), ["q0", "q15"], 1.0) == 0x0003


def test_word_read_refuses_a_bit_between_the_rails():
    vdd = 1.0
    names = [f"q{bit}" for bit in range(16)]
    levels = {name: 0.0 for name in names}
    levels["q3"] = 0.5
    assert word_read(Levels(levels), names, vdd) is None
