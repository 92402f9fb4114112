import importlib.util
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

spec = importlib.util.spec_from_file_location("gates_to_spice", ROOT / "flow" / "gates_to_spice.py")
gates = importlib.util.module_from_spec(spec)
spec.loader.exec_module(gates)

# The kit's pin order of the cells in the test netlists; the fill cells have no devices.
CELLS = {
    "sg13g2_and2_1": (["X", "A", "B", "VDD", "VSS"], 6),
    "sg13g2_nor2b_2": (["Y", "A", "B_N", "VDD", "VSS"], 8),
    "sg13g2_buf_1": (["X", "A", "VDD", "VSS"], 4),
    "sg13g2_dlhq_1": (["Q", "D", "GATE", "VDD", "VSS"], 20),
    "sg13g2_fill_1": (["VDD", "VSS"], 0),
    "sg13g2_fill_2": (["VDD", "VSS"], 0),
}


def subcircuit(text: str, name: str) -> list[str]:
    """The ports of subcircuit name, continuation lines joined."""
    text = re.sub(r"\n\+", " ", text)
    found = re.search(rf"^\.subckt {name} (.*)$", text, re.M)
    assert found, f"no .subckt {name}"
    return found.group(1).split()


def port_block(text: str) -> str:
    return text[text.index(".subckt"):text.index("* CELLS")]


def converted(tmp_path, bits, **names):
    netlist = CASES / f"gates_ctrl{bits}.v"
    lines, used, skipped = gates.convert(netlist, CELLS, bits)
    output = tmp_path / "gates.spice"
    gates.write(lines, used, skipped, netlist, output, bits, **names)
    return output.read_text()


# BOTH WIDTHS

def test_four_bits_keep_the_ports_and_layout_of_the_16_word_netlist(tmp_path):
    lines, used, skipped = gates.convert(CASES / "gates_ctrl4.v", CELLS)
    gates.write(lines, used, skipped, CASES / "gates_ctrl4.v", tmp_path / "gates.spice")
    text = (tmp_path / "gates.spice").read_text()
    io = (ROOT / "cells" / "tac8t_ctrl_io.spice").read_text()
    assert subcircuit(text, "tac8t_ctrl_gates") == subcircuit(io, "tac8t_ctrl_io")
    assert port_block(text) == port_block((ROOT / "cells" / "tac8t_ctrl_gates.spice").read_text())
    assert text.endswith(".ends tac8t_ctrl_gates\n")
    assert skipped == {"sg13g2_fill_1": 1, "sg13g2_fill_2": 1}


def test_six_bits_give_the_ports_of_tac8t_ctrl64_io(tmp_path):
    text = converted(tmp_path, 6, name="tac8t_ctrl64_gates")
    io = (ROOT / "cells" / "tac8t_ctrl64_io.spice").read_text()
    assert subcircuit(text, "tac8t_ctrl64_gates") == subcircuit(io, "tac8t_ctrl64_io")
    assert text.endswith(".ends tac8t_ctrl64_gates\n")
    assert "xaddr_q_5___DLATCH_P_ aq5 a5 open vdd vss sg13g2_dlhq_1" in text
    assert "n_addr" not in text


# WRONG WIDTH

def test_address_port_the_converter_was_not_told_about_fails():
    with pytest.raises(gates.NetlistError, match=r"addr\[5\], addr\[4\], addr_q\[5\], addr_q\[4\].*--addr-bits 4"):
        gates.convert(CASES / "gates_ctrl6.v", CELLS, 4)


def test_address_port_missing_from_the_netlist_fails():
    with pytest.raises(gates.NetlistError, match=r"lacks ports addr\[4\], addr\[5\]"):
        gates.convert(CASES / "gates_ctrl4.v", CELLS, 6)


@pytest.mark.skipif(not os.environ.get("PDK_ROOT"), reason="needs the kit's standard-cell SPICE")
def test_command_line_names_the_untold_port(tmp_path, capsys):
    output = tmp_path / "gates.spice"
    assert gates.main([str(CASES / "gates_ctrl6.v"), "--output", str(output)]) == 1
    assert "addr[5]" in capsys.readouterr().err
    assert not output.exists()
    assert gates.main([str(CASES / "gates_ctrl6.v"), "--output", str(output), "--addr-bits", "6",
                       "--name", "tac8t_ctrl64_gates"]) == 0
    assert subcircuit(output.read_text(), "tac8t_ctrl64_gates")[4:10] == ["a5", "a4", "a3", "a2", "a1", "a0"]


# COMMITTED NETLISTS AND THE FLOW BENCH'S CALL

@pytest.mark.parametrize("gates_name, io_name", [("tac8t_ctrl_gates", "tac8t_ctrl_io"),
                                                 ("tac8t_ctrl64_gates", "tac8t_ctrl64_io")])
def test_committed_gate_netlist_has_the_ports_of_its_wrapper(gates_name, io_name):
    text = (ROOT / "cells" / f"{gates_name}.spice").read_text()
    io = (ROOT / "cells" / f"{io_name}.spice").read_text()
    assert subcircuit(text, gates_name) == subcircuit(io, io_name)


@pytest.mark.parametrize("bits, words", [(4, "--addr-bits 4 --name tac8t_ctrl_gates"),
                                         (6, "--addr-bits 6 --name tac8t_ctrl64_gates")])
def test_flow_bench_tells_the_converter_its_width(bits, words):
    # In a process of its own, since configure changes the flow bench's module settings.
    script = ("import sys; from pathlib import Path; from tac8t import flow_bench as f; "
              f"f.configure({bits}); print(' '.join(f.gates_command(Path('out.spice'))))")
    command = subprocess.run([sys.executable, "-c", script], cwd=ROOT, capture_output=True, text=True, check=True)
    assert command.stdout.strip().endswith(words)
    assert f"build/flow{'64' if bits == 6 else ''}/tac8t_ctrl_routed.v" in command.stdout
