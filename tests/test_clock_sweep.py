import pytest

from tac8t.clock_sweep import CYCLES, HOLD_NS, edges, levels, sources


def test_edges_step_by_the_whole_period():
    assert edges(2.0, 3.0)[:3] == pytest.approx([5.0, 10.0, 15.0])
    assert len(edges(1.0, 1.0)) == len(CYCLES) + 1


def test_clock_high_time_is_the_swept_phase():
    clock = sources(2.0, 12.5)[0].split()
    assert clock[-2] == "1.9000n"    # pulse width less one edge
    assert clock[-1] == "14.5000n)"


def test_pin_moves_after_the_edge_before_the_cycle_that_takes_it():
    first_write = next(n for n, cycle in enumerate(CYCLES) if cycle["op"] == "write")
    wen = next(line for line in sources(2.0, 12.5) if line.startswith("vwen"))
    move = edges(2.0, 12.5)[first_write - 1] + HOLD_NS
    assert f"{move - 0.05:.4f}n {{vdd*0}} {move + 0.05:.4f}n {{vdd*1}}" in wen


def test_levels_of_a_write():
    found = levels(dict(op="write", addr=5, data=0x8001))
    assert found["wen"] == 1 and found["men"] == 1
    assert [found[f"a{bit}"] for bit in range(4)] == [1, 0, 1, 0]
    assert found["d0"] == 1 and found["d15"] == 1 and found["d7"] == 0
