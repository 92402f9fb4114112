"""Setup and hold of ADDR, DIN, WEN and MEN around the rising CLK edge, as a signoff command bench."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field, replace
from pathlib import Path

from .kit import SetupError, kit_models, run_ngspice
from .printed import FigureError, read_figures
from .rawfile import RawFileError, read_raw

ROOT = Path(__file__).resolve().parent.parent
BITS = 16
ROWS = 16               # rows of one local block
EDGE_NS = 5.0           # first rising CLK edge, mid-swing
CHECK_NS = 24.0         # DOUT and the cells are read just before the next edge
PINS_EDGE_PS = 100

# Word 0 holds 0x0000 and the last word 0xFFFF, so every judged bit of a wrong word is wrong.
# The other words hold a checkerboard.
FIRST_WORD = 0x0000
LAST_WORD = 0xFFFF
OTHER_WORD = 0x5555


@dataclass(frozen=True)
class Macro:
    """Size, control build, deck includes and node names of one variant."""
    words: int
    address_bits: int
    control: str                  # under build/rtl, made by the make target of the same name
    make_target: str
    dut: str                      # includes under benches/inc
    saved_cells: str
    unresolved: str
    cell: str                     # a cell node, from bit, word, block, row and name
    register: str                 # an output register node, from bit and side (m or s)
    read_bitlines: tuple          # from bit
    columns: tuple = tuple(range(BITS))   # DOUT bits that are columns of transistors
    load_cell: str | None = None  # the one cell of a load column, on the last row
    mixed_word: int = 0x5A5A      # written by addr_hold_write

    @property
    def last(self) -> int:
        return self.words - 1

    @property
    def mask(self) -> int:
        return sum(1 << bit for bit in self.columns)


# The 16-word core is a flat extraction, so its hierarchy is flattened with underscores
SIXTEEN = Macro(
    words=16, address_bits=4, control="tac8t_ctrl", make_target="ctrl",
    dut="dut.inc", saved_cells="save_cells.inc", unresolved="unresolved.inc",
    cell="xmacro.xcore.xcol{bit}_xcell{word}_{name}",
    register="xmacro.xcore.xout{bit}_{side}",
    read_bitlines=("xmacro.xcore.rbl{bit}",),
)

# tac8t_64 on the critical-column level: columns 0 and 15 are extracted 64-row columns, the
# others loads whose DOUT reads 0. Word 63 is the far row of the block farthest from the global
# sense. The judged bits of 0x5A5A are those of word 0, so its write takes 0x00FF instead.
SIXTY_FOUR = Macro(
    words=64, address_bits=6, control="tac8t_ctrl64", make_target="ctrl64",
    dut="dut64_loads.inc", saved_cells="save_cells64_loads.inc", unresolved="unresolved64_loads.inc",
    cell="xmacro.xcore.xcol{bit}.xblk{block}_xcell{row}_{name}",
    register="xmacro.xcore.xout{bit}.{side}",
    read_bitlines=tuple(f"xmacro.xcore.xcol{{bit}}.rbl{block}" for block in range(4)) + ("xmacro.xcore.grbl{bit}",),
    columns=(0, 15),
    load_cell="xmacro.xcore.xcol{bit}.xcell.{name}",
    mixed_word=0x00FF,
)

MACROS = {16: SIXTEEN, 64: SIXTY_FOUR}

# Bridge sets of both control wrappers: a setup case takes every pin's longest routed path and the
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
    macro: Macro = SIXTEEN


def cases(macro: Macro = SIXTEEN) -> list[Case]:
    last = macro.last
    read = {"men": 1, "wen": 0}
    write = {"men": 1, "wen": 1}
    every = [
        Case("addr_setup_word0", "addr", "setup", last, 0, {**read, "din": 0}, 0xFFFF, 0x0000),
        Case(f"addr_setup_word{last}", "addr", "setup", 0, last, {**read, "din": 0}, 0x0000, 0xFFFF),
        Case("addr_hold_word0", "addr", "hold", 0, last, {**read, "din": 0}, 0xFFFF, 0x0000),
        Case(f"addr_hold_word{last}", "addr", "hold", last, 0, {**read, "din": 0}, 0x0000, 0xFFFF),
        Case("addr_hold_write", "addr", "hold", 0, last, {**write, "din": macro.mixed_word}, 0x0000, None,
             {0: macro.mixed_word, last: 0xFFFF}),
        Case("din_setup_ones", "din", "setup", 0x0000, 0xFFFF, {**write, "addr": 0}, 0x0000, None,
             {0: 0xFFFF}),
        Case("din_setup_zeros", "din", "setup", 0xFFFF, 0x0000, {**write, "addr": last}, 0x0000, None,
             {last: 0x0000}),
        Case("din_hold_ones", "din", "hold", 0xFFFF, 0x0000, {**write, "addr": 0}, 0x0000, None,
             {0: 0xFFFF}),
        Case("din_hold_zeros", "din", "hold", 0x0000, 0xFFFF, {**write, "addr": last}, 0x0000, None,
             {last: 0x0000}),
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
    return [replace(case, macro=macro) for case in every]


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
            width = case.macro.address_bits if pin == "addr" else BITS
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


def cell(bit: int, word: int, name: str, macro: Macro) -> str:
    return macro.cell.format(bit=bit, word=word, block=word // ROWS, row=word % ROWS, name=name)


def stored(word: int, macro: Macro) -> int:
    if word == 0:
        return FIRST_WORD
    if word == macro.last:
        return LAST_WORD
    return OTHER_WORD if word % 2 else ~OTHER_WORD & 0xFFFF


def levels(one: int) -> tuple[str, str]:
    return ("{vdd}", "0") if one else ("0", "{vdd}")


def initial_state(case: Case) -> list[str]:
    macro = case.macro
    lines = []
    for word in range(macro.words):
        for bit in macro.columns:
            q, qb = levels((stored(word, macro) >> bit) & 1)
            lines.append(f".ic v({cell(bit, word, 'q', macro)})={q} v({cell(bit, word, 'qb', macro)})={qb}")
    if macro.load_cell:
        for bit in sorted(set(range(BITS)) - set(macro.columns)):
            q, qb = levels((stored(macro.last, macro) >> bit) & 1)
            load = macro.load_cell
            lines.append(f".ic v({load.format(bit=bit, name='q')})={q} v({load.format(bit=bit, name='qb')})={qb}")

    for bit in range(BITS):
        master, slave = levels((case.dout_start >> bit) & 1)
        lines.append(f".ic v({macro.register.format(bit=bit, side='m')})={master} "
                     f"v({macro.register.format(bit=bit, side='s')})={slave} v(q{bit})={master}")

    # an idle macro keeps its read bitlines clamped, an enabled one precharged
    rbl = "{vdd}" if case.fixed.get("men", case.before) else "0"
    for bit in macro.columns:
        bitlines = [f"v({name.format(bit=bit)})={rbl}" for name in macro.read_bitlines]
        lines.append(" ".join([".ic", *bitlines, f"v(xmacro.xcore.wbl{bit})={{vdd}}", f"v(xmacro.xcore.wblb{bit})={{vdd}}"]))
    return lines


def deck(case: Case, offset_ns: float, header: str, netlist: str) -> str:
    macro = case.macro
    watched = [f"v(q{bit})" for bit in range(BITS)]
    for word in case.expect_words:
        watched += [f"v({cell(bit, word, 'q', macro)})" for bit in macro.columns]
    body = [
        f"tac8t setup and hold: {case.name} at {offset_ns:.3f} ns",
        header,
        f".include {netlist}",
        f'.model tac8t_ctrl_sim d_cosim(simulation="ivlng" sim_args=["{ROOT}/build/rtl/{macro.control}"] '
        "delay={ctrl_latch_delay})",
        f".param ctrl_bridges={BRIDGE_SETS[case.kind]}",
        ".csparam vsup={vdd}",
        "vdd vdd 0 {vdd}",
        "vclk clk_s 0 pulse(0 {vdd} 4.95n 100p 100p 12.4n 25n)",
        "rclk clk_s clk 50",
        *sources(case, offset_ns),
        f".include {ROOT}/benches/inc/{macro.dut}",
        *initial_state(case),
        ".save v(clk) " + " ".join(watched),
        f".include {ROOT}/benches/inc/{macro.saved_cells}",
        ".option klu xtrtol=7",
        f".tran 0.1n {CHECK_NS}n",
        ".control",
        "set num_threads=1",
        "run",
        "write check.raw " + " ".join(watched),
        ".endc",
        f".include {ROOT}/benches/inc/{macro.unresolved}",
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


def word_read(raw, names: list[str], vdd: float, bits=None) -> int | None:
    """The word at the last point, each name at its place in bits (by default 0, 1, 2 ...),
    or None when a bit sits between 0.1 and 0.9 VDD."""
    value = 0
    for bit, name in zip(range(len(names)) if bits is None else bits, names):
        level = float(raw[name][-1])
        if level > 0.9 * vdd:
            value |= 1 << bit
        elif level >= 0.1 * vdd:
            return None
    return value


def correct(case: Case, raw) -> bool:
    macro = case.macro
    vdd = float(os.environ["SIGNOFF_VDD"])
    columns = macro.columns
    if case.expect_dout is not None:
        dout = word_read(raw, [f"v(q{bit})" for bit in columns], vdd, columns)
        if dout != case.expect_dout & macro.mask:
            return False
    for word, expected in case.expect_words.items():
        names = [f"v({cell(bit, word, 'q', macro)})" for bit in columns]
        if word_read(raw, names, vdd, columns) != expected & macro.mask:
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


def chosen_macro(argv: list[str]) -> Macro:
    if not argv:
        return SIXTEEN
    if len(argv) == 2 and argv[0] == "--words" and argv[1] in ("16", "64"):
        return MACROS[int(argv[1])]
    raise BenchError(f"usage: python3 -m tac8t.setup_hold [--words 16|64], not {' '.join(argv)}")


def main(argv: list[str]) -> int:
    try:
        macro = chosen_macro(argv[1:])
        for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if key not in os.environ:
                raise BenchError(f"{key} is not set")
        if not (ROOT / "build" / "rtl" / macro.control).is_file():
            raise BenchError(f"the control is not built; run 'make {macro.make_target}' first")
        top = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        kit_models()
        only = os.environ.get("SETUP_HOLD_CASES", "")
        chosen = [case for case in cases(macro) if not only or case.name in only.split(",")]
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
    sys.exit(main(sys.argv))
