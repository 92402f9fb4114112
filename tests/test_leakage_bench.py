import pytest

from tac8t import leakage_bench
from tac8t.leakage_bench import ROOT, BenchError, configure, macro_with_gates
from tac8t.printed import read_figures


@pytest.fixture(autouse=True)
def sixteen_words(monkeypatch):
    # configure() rebinds the module's names, so each test gets them back afterwards
    for name in ("DECK", "MACRO", "CONTROL", "GATES"):
        monkeypatch.setattr(leakage_bench, name, getattr(leakage_bench, name))


# WORD COUNT

def test_64_words_select_their_own_deck_macro_and_control():
    configure(64)
    assert leakage_bench.DECK == ROOT / "benches" / "leakage64.sp"
    assert leakage_bench.MACRO == ROOT / "cells" / "tac8t_macro64.spice"
    assert (leakage_bench.CONTROL, leakage_bench.GATES) == ("tac8t_ctrl64_io", "tac8t_ctrl64_gates")
    assert leakage_bench.DECK.is_file() and leakage_bench.MACRO.is_file()
    assert (ROOT / "cells" / "tac8t_ctrl64_gates.spice").is_file()

    configure(16)
    assert leakage_bench.DECK == ROOT / "benches" / "leakage.sp"
    assert leakage_bench.MACRO == ROOT / "cells" / "tac8t_macro.spice"
    assert (leakage_bench.CONTROL, leakage_bench.GATES) == ("tac8t_ctrl_io", "tac8t_ctrl_gates")


@pytest.mark.parametrize("words", [32, 0, "64"])
def test_other_word_counts_fail(words):
    with pytest.raises(BenchError, match="16 or 64 words"):
        configure(words)
    assert leakage_bench.DECK.name == "leakage.sp"


# ROUTED CONTROL IN THE MACRO

@pytest.mark.parametrize("words, io, gates", [(16, "tac8t_ctrl_io", "tac8t_ctrl_gates"),
                                              (64, "tac8t_ctrl64_io", "tac8t_ctrl64_gates")])
def test_control_is_swapped_exactly_once(tmp_path, words, io, gates):
    configure(words)
    before = leakage_bench.MACRO.read_text().splitlines()
    path = macro_with_gates(tmp_path)
    after = path.read_text().splitlines()
    assert path.parent == tmp_path
    assert len(after) == len(before)

    changed = [number for number, (old, new) in enumerate(zip(before, after)) if old != new]
    assert len(changed) == 1
    line = changed[0]
    assert before[line].startswith("xctrl ") and before[line].endswith(f" {io}")
    assert after[line] == before[line][:-len(io)] + gates


def test_macro_without_its_own_control_fails(tmp_path, monkeypatch):
    # The 16-word control names on the 64-word macro match no instance
    configure(64)
    monkeypatch.setattr(leakage_bench, "CONTROL", "tac8t_ctrl_io")
    monkeypatch.setattr(leakage_bench, "GATES", "tac8t_ctrl_gates")
    with pytest.raises(BenchError, match="found 0 times"):
        macro_with_gates(tmp_path)


def test_macro_with_two_controls_fails(tmp_path, monkeypatch):
    configure(64)
    lines = leakage_bench.MACRO.read_text().splitlines(keepends=True)
    control = next(line for line in lines if line.startswith("xctrl "))
    doubled = tmp_path / "doubled" / "tac8t_macro64.spice"
    doubled.parent.mkdir()
    doubled.write_text("".join(lines).replace(control, control + control))
    monkeypatch.setattr(leakage_bench, "MACRO", doubled)
    with pytest.raises(BenchError, match="found 2 times"):
        macro_with_gates(tmp_path)


# COMMAND LINE

LOG_LINES = "per_bit_na = {per_bit}\nrbl_mv = {rbl}\nunresolved_cells = {unresolved}\n"


@pytest.fixture
def bench(tmp_path, monkeypatch):
    """A signoff environment with a stand-in PDK, whose ngspice runs return the logs in logs."""
    stdcells = tmp_path / "pdk" / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    stdcells.parent.mkdir(parents=True)
    stdcells.write_text("* standard cells\n")
    header = tmp_path / "header.spice"
    header.write_text("* corner header\n.param vdd=1.2\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "netlist.spice"))

    runs = {"logs": {}, "decks": {}}

    def ngspice(folder, deck):
        runs["decks"][folder.name] = deck
        return runs["logs"][folder.name]

    monkeypatch.setattr(leakage_bench, "run_ngspice", ngspice)
    return runs


def test_64_words_run_their_own_deck_for_both_states(tmp_path, capsys, bench):
    bench["logs"] = {"ones": LOG_LINES.format(per_bit=2.5, rbl=1199.5, unresolved=0),
                     "zeros": LOG_LINES.format(per_bit=1.5, rbl=1199.0, unresolved=3)}
    assert leakage_bench.main(["leakage_bench", "--words", "64"]) == 0
    assert read_figures(capsys.readouterr().out) == {
        "ones_na": 2.5, "rbl_ones_mv": 1199.5, "zeros_na": 1.5, "rbl_zeros_mv": 1199.0,
        "per_bit_na": 2.5, "unresolved_cells": 3,
    }

    for state, fill in (("ones", 1), ("zeros", 0)):
        deck = bench["decks"][state]
        assert deck.startswith("tac8t_64 standby leakage")
        assert f".param fill={fill}\n" in deck
        assert f".include {tmp_path / 'run' / state / 'tac8t_macro64_gates.spice'}\n" in deck
        assert f".include {tmp_path / 'pdk'}/" in deck and "$STDCELLS" not in deck
        assert "tac8t_ctrl64_gates" in (tmp_path / "run" / state / "tac8t_macro64_gates.spice").read_text()


def test_worse_state_is_the_figure_either_way(capsys, bench):
    bench["logs"] = {"ones": LOG_LINES.format(per_bit=1.25, rbl=1199.5, unresolved=0),
                     "zeros": LOG_LINES.format(per_bit=3.75, rbl=1199.0, unresolved=0)}
    assert leakage_bench.main(["leakage_bench", "--words", "64"]) == 0
    assert read_figures(capsys.readouterr().out)["per_bit_na"] == 3.75


def test_missing_figure_fails(capsys, bench):
    bench["logs"] = {"ones": "per_bit_na = 2.5\nunresolved_cells = 0\n",
                     "zeros": LOG_LINES.format(per_bit=1.5, rbl=1199.0, unresolved=0)}
    assert leakage_bench.main(["leakage_bench", "--words", "64"]) == 1
    captured = capsys.readouterr()
    assert "rbl_mv" in captured.err
    assert captured.out == ""


@pytest.mark.parametrize("arguments", [["--words", "32"], ["--words"], ["--words", "sixty-four"],
                                       ["--word", "64"], ["64"], ["--words", "64", "--words", "64"]])
def test_wrong_arguments_fail(capsys, bench, arguments):
    assert leakage_bench.main(["leakage_bench", *arguments]) == 1
    captured = capsys.readouterr()
    assert "usage" in captured.err
    assert captured.out == ""
    assert bench["decks"] == {}


def test_missing_environment_fails(capsys, bench, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert leakage_bench.main(["leakage_bench", "--words", "64"]) == 1
    assert "SIGNOFF_HEADER is not set" in capsys.readouterr().err
    assert bench["decks"] == {}
