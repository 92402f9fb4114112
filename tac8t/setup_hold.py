"""Setup and hold of ADDR, DIN, WEN and MEN around the rising CLK edge, as a signoff command bench."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from .kit import SetupError, kit_models, run_ngspice
from .printed import FigureError, read_figures
from .rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parent.parent
BITS = 16
EDGE_NS = 5.0           # first rising CLK edge, mid-swing
CHECK_NS = 24.0         # DOUT and the cells are read just before the next edge
PINS_EDGE_PS = 100

# Word 0 holds 0x0000 and word 15 0xFFFF, so every bit of a wrong word is wrong.
# The other words hold a checkerboard.
WORDS = {0: 0x0000, 15: 0xFFFF}
OTHER_WORD = 0x5555

# Bridge sets of tac8t_ctrl_io: a setup case takes every pin's longest routed path and the
# earliest branch of OPEN's tree, a hold case every pin's shortest and the latest branch.
BRIDGE_SETS = {"setup": 1, "hold": 2}

# Offsets searched, in ns before the edge (setup) or after it (hold)
SETUP_RANGE = (-1.0, 4.0)
HOLD_RANGE = (-0.5, 0.5)
STEPS = 5


class BenchError(RuntimeError):
    pass


@dataclass
class Case:
    """One access at the first edge, with one pin moving at the offset."""
    name: str
    pin: str                 # men, wen, addr or din
    kind: str                # setup or hold
    before: int              # pin value before the move
    after: int               # pin value after the move
    fixed: dict              # the other pins
    dout_start: int          # output register contents before the access
    expect_dout: int | None  # DOUT after the falling edge, None for writes
    expect_words: dict = field(default_factory=dict)  # word contents after the access


def cases() -> list[Case]:
    read = {"men": 1, "wen": 0}
    write = {"men": 1, "wen": 1}
    return [
        Case("addr_setup_word0", "addr", "setup", 15, 0, {**read, "din": 0}, 0xFFFF, 0x0000),
        Case("addr_setup_word15", "addr", "setup", 0, 15, {**read, "din": 0}, 0x0000, 0xFFFF),
        Case("addr_hold_word0", "addr", "hold", 0, 15, {**read, "din": 0}, 0xFFFF, 0x0000),
        Case("addr_hold_word15", "addr", "hold", 15, 0, {**read, "din": 0}, 0x0000, 0xFFFF),
        Case("addr_hold_write", "addr", "hold", 0, 15, {**write, "din": 0x5A5A}, 0x0000, None,
             {0: 0x5A5A, 15: 0xFFFF}),
        Case("din_setup_ones", "din", "setup", 0x0000, 0xFFFF, {**write, "addr": 0}, 0x0000, None,
             {0: 0xFFFF}),
        Case("din_setup_zeros", "din", "setup", 0xFFFF, 0x0000, {**write, "addr": 15}, 0x0000, None,
             {15: 0x0000}),
        Case("din_hold_ones", "din", "hold", 0xFFFF, 0x0000, {**write, "addr": 0}, 0x0000, None,
             {0: 0xFFFF}),
        Case("din_hold_zeros", "din", "hold", 0x0000, 0xFFFF, {**write, "addr": 15}, 0x0000, None,
             {15: 0x0000}),
        Case("wen_setup_write", "wen", "setup", 0, 1, {"men": 1, "addr": 0, "din": 0xFFFF}, 0x0000, None,
             {0: 0xFFFF}),
        Case("wen_setup_read", "wen", "setup", 1, 0, {"men": 1, "addr": 0, "din": 0xFFFF}, 0xFFFF, 0x0000,
             {0: 0x0000}),
        Case("wen_hold_write", "wen", "hold", 1, 0, {"men": 1, "addr": 0, "din": 0xFFFF}, 0x0000, None,
             {0: 0xFFFF}),
        Case("wen_hold_read", "wen", "hold", 0, 1, {"men": 1, "addr": 0, "din": 0xFFFF}, 0xFFFF, 0x0000,
             {0: 0x0000}),
        Case("men_setup_wake", "men", "setup", 0, 1, {"wen": 0, "addr": 0, "din": 0}, 0xFFFF, 0x0000),
        Case("men_hold_read", "men", "hold", 1, 0, {"wen": 0, "addr": 0, "din": 0}, 0xFFFF, 0x0000),
    ]


# DECK

def pin_levels(case: Case) -> dict[str, tuple[int, int]]:
    """Each single-bit pin node with its level before and after the move."""
    values = {**case.fixed, case.pin: None}
    levels = {"rst_n": (1, 1)}
    for pin, value in values.items():
        before = case.before if pin == case.pin else value
        after = case.after if pin == case.pin else value
        if pin in ("men", "wen"):
            levels[pin] = (before, after)
        else:
            width = 4 if pin == "addr" else BITS
            prefix = "a" if pin == "addr" else "d"
            for bit in range(width):
                levels[f"{prefix}{bit}"] = ((before >> bit) & 1, (after >> bit) & 1)
    return levels


def move_time_ns(case: Case, offset_ns: float) -> float:
    return EDGE_NS - offset_ns if case.kind == "setup" else EDGE_NS + offset_ns


def sources(case: Case, offset_ns: float) -> list[str]:
    move = move_time_ns(case, offset_ns)
    half = PINS_EDGE_PS / 2000
    lines = []
    for node, (before, after) in pin_levels(case).items():
        if before == after:
            lines.append(f"v{node} {node}_s 0 {{vdd*{before}}}")
        else:
            lines.append(f"v{node} {node}_s 0 pwl(0 {{vdd*{before}}} {move - half:.4f}n {{vdd*{before}}} "
                         f"{move + half:.4f}n {{vdd*{after}}})")
        lines.append(f"r{node} {node}_s {node} 50")
    return lines


def cell(bit: int, word: int, name: str) -> str:
    return f"xmacro.xcore.xcol{bit}_xcell{word}_{name}"


def initial_state(case: Case) -> list[str]:
    lines = []
    for word in range(16):
        value = WORDS.get(word, OTHER_WORD if word % 2 else ~OTHER_WORD & 0xFFFF)
        for bit in range(BITS):
            one = (value >> bit) & 1
            q, qb = ("{vdd}", "0") if one else ("0", "{vdd}")
            lines.append(f".ic v({cell(bit, word, 'q')})={q} v({cell(bit, word, 'qb')})={qb}")
    for bit in range(BITS):
        one = (case.dout_start >> bit) & 1
        master, slave = ("{vdd}", "0") if one else ("0", "{vdd}")
        lines.append(f".ic v(xmacro.xcore.xout{bit}_m)={master} v(xmacro.xcore.xout{bit}_s)={slave} v(q{bit})={master}")

        # an idle macro keeps its read bitlines clamped, an enabled one precharged
        rbl = "{vdd}" if case.fixed.get("men", case.before) else "0"
        lines.append(f".ic v(xmacro.xcore.rbl{bit})={rbl} v(xmacro.xcore.wbl{bit})={{vdd}} v(xmacro.xcore.wblb{bit})={{vdd}}")
    return lines


def deck(case: Case, offset_ns: float, header: str, netlist: str) -> str:
    watched = [f"v(q{bit})" for bit in range(BITS)]
    for word in case.expect_words:
        watched += [f"v({cell(bit, word, 'q')})" for bit in range(BITS)]
    body = [
        f"tac8t setup and hold: {case.name} at {offset_ns:.3f} ns",
        header,
        f".include {netlist}",
        f'.model tac8t_ctrl_sim d_cosim(simulation="ivlng" sim_args=["{ROOT}/build/rtl/tac8t_ctrl"] '
        "delay={ctrl_latch_delay})",
        f".param ctrl_bridges={BRIDGE_SETS[case.kind]}",
        ".csparam vsup={vdd}",
        "vdd vdd 0 {vdd}",
        "vclk clk_s 0 pulse(0 {vdd} 4.95n 100p 100p 12.4n 25n)",
        "rclk clk_s clk 50",
        *sources(case, offset_ns),
        f".include {ROOT}/benches/inc/dut.inc",
        *initial_state(case),
        ".save v(clk) " + " ".join(watched),
        f".include {ROOT}/benches/inc/save_cells.inc",
        ".option klu xtrtol=7",
        f".tran 0.1n {CHECK_NS}n",
        ".control",
        "set num_threads=1",
        "run",
        "write check.raw " + " ".join(watched),
        ".endc",
        f".include {ROOT}/benches/inc/unresolved.inc",
        ".end",
    ]
    return "\n".join(body) + "\n"


# ONE RUN

def run(case: Case, offset_ns: float, folder: Path, header: str, netlist: str) -> bool:
    try:
        text = run_ngspice(folder, deck(case, offset_ns, header, netlist))
    except SetupError as error:
        raise BenchError(f"{case.name} at {offset_ns:.3f} ns: {error}") from None
    try:
        unresolved = read_figures(text)["unresolved_cells"]
    except KeyError:
        raise BenchError(f"{case.name}: no unresolved_cells line in {folder / 'run.log'}") from None
    if unresolved != 0:
        raise BenchError(f"{case.name} at {offset_ns:.3f} ns: {unresolved:g} cells unresolved")
    return correct(case, read_raw(str(folder / "check.raw")))


def word_read(raw, names: list[str], vdd: float) -> int | None:
    """The word at the last point, or None when a bit sits between 0.1 and 0.9 VDD."""
    value = 0
    for bit, name in enumerate(names):
        level = float(raw[name][-1])
        if level > 0.9 * vdd:
            value |= 1 << bit
        elif level >= 0.1 * vdd:
            return None
    return value


def correct(case: Case, raw) -> bool:
    vdd = float(os.environ["SIGNOFF_VDD"])
    if case.expect_dout is not None:
        if word_read(raw, [f"v(q{bit})" for bit in range(BITS)], vdd) != case.expect_dout:
            return False
    for word, expected in case.expect_words.items():
        if word_read(raw, [f"v({cell(bit, word, 'q')})" for bit in range(BITS)], vdd) != expected:
            return False
    return True


# SEARCH

def search(case: Case, top: Path, header: str, netlist: str, log) -> tuple[str, float]:
    """Smallest passing offset by bisection: ('met', t), ('below', low end) or ('fails', high end)."""
    low, high = SETUP_RANGE if case.kind == "setup" else HOLD_RANGE
    trials = 0

    def attempt(offset):
        nonlocal trials
        trials += 1
        passed = run(case, offset, top / case.name / f"try{trials}", header, netlist)
        print(f"{case.name} {case.kind} {offset:+.3f} ns: {'pass' if passed else 'FAIL'}", file=log, flush=True)
        return passed

    if not attempt(high):
        return "fails", high
    if attempt(low):
        return "below", low
    for _ in range(STEPS):
        middle = (low + high) / 2
        if attempt(middle):
            high = middle
        else:
            low = middle
    return "met", high


def main() -> int:
    try:
        for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if key not in os.environ:
                raise BenchError(f"{key} is not set")
        if not (ROOT / "build" / "rtl" / "tac8t_ctrl").is_file():
            raise BenchError("the control is not built; run 'make ctrl' first")
        top = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        kit_models()
        only = os.environ.get("SETUP_HOLD_CASES", "")
        chosen = [case for case in cases() if not only or case.name in only.split(",")]
        jobs = int(os.environ.get("SETUP_HOLD_JOBS", "1"))
        with open(top / "search.log", "w") as log, ThreadPoolExecutor(jobs) as pool:
            found = {case.name: pool.submit(search, case, top, header, netlist, log) for case in chosen}
            results = {case.name: (case, *found[case.name].result()) for case in chosen}
    except (BenchError, SetupError, FigureError, RawFileError, OSError) as error:
        print(f"setup_hold: {error}", file=sys.stderr)
        return 1

    # Every case is printed, with the far end of the range when it never passes or never fails
    worst = {}
    for name, (case, outcome, offset) in results.items():
        print(f"{name}_ns = {offset:.3f}")
        if outcome != "met":
            print(f"setup_hold: {name} {'passes at' if outcome == 'below' else 'fails at'} "
                  f"{offset:+.3f} ns, the end of the range searched", file=sys.stderr)
        key = f"{case.pin}_{case.kind}"
        worst[key] = max(worst.get(key, offset), offset)
    for key, offset in worst.items():
        print(f"{key}_ns = {offset:.3f}")
    failed = [name for name, (_, outcome, _) in results.items() if outcome == "fails"]
    print(f"failed_cases = {len(failed)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
