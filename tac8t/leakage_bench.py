"""Standby leakage, the worse of all ones and all zeros, as a signoff command bench."""

import os
import re
import sys
from pathlib import Path

from .kit import SetupError, command_deck, run_ngspice
from .printed import FigureError, read_figures, require

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "leakage.sp"
MACRO = ROOT / "cells" / "tac8t_macro.spice"
STATES = {"ones": 1, "zeros": 0}


class BenchError(RuntimeError):
    pass


def stdcells() -> Path:
    path = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not path.is_file():
        raise BenchError(f"no standard-cell SPICE at {path}")
    return path


# tac8t_64 with --words 64: its own deck, macro level and routed six-bit control
VARIANTS = {
    16: (DECK, MACRO, "tac8t_ctrl_io", "tac8t_ctrl_gates"),
    64: (ROOT / "benches" / "leakage64.sp", ROOT / "cells" / "tac8t_macro64.spice", "tac8t_ctrl64_io", "tac8t_ctrl64_gates"),
}


def configure(words: int) -> None:
    global DECK, MACRO, CONTROL, GATES
    if words not in VARIANTS:
        raise BenchError(f"the macro has 16 or 64 words, not {words}")
    DECK, MACRO, CONTROL, GATES = VARIANTS[words]


CONTROL, GATES = VARIANTS[16][2:]


def macro_with_gates(folder: Path) -> Path:
    """The macro level with the routed control in place of the co-simulated one."""
    text, count = re.subn(rf"(?m)^(xctrl .*) {CONTROL}$", rf"\1 {GATES}", MACRO.read_text())
    if count != 1:
        raise BenchError(f"{MACRO}: the control instance xctrl ... {CONTROL} was found {count} times")
    path = folder / f"{MACRO.stem}_gates.spice"
    path.write_text(text)
    return path


def deck(fill: int, folder: Path) -> str:
    def fill_in(body: str) -> str:
        for name, value in ((".param fill=1", f".param fill={fill}"),
                            ("$STDCELLS", str(stdcells())),
                            ("$MACRO_GATES", str(macro_with_gates(folder)))):
            if name not in body:
                raise BenchError(f"{DECK}: no {name} to fill in")
            body = body.replace(name, value)
        return body

    return command_deck(DECK, fill_in)


def run_state(name: str, fill: int, folder: Path) -> dict[str, float]:
    folder.mkdir(parents=True, exist_ok=True)
    try:
        text = run_ngspice(folder, deck(fill, folder))
    except SetupError as error:
        raise BenchError(f"{name}: {error}") from None
    return require(read_figures(text), ["per_bit_na", "rbl_mv", "unresolved_cells"])


def main(argv: list[str]) -> int:
    try:
        if argv[1:] == ["--words", "64"]:
            configure(64)
        elif argv[1:]:
            raise BenchError(f"usage: python3 -m tac8t.leakage_bench [--words 64], not {' '.join(argv[1:])}")
        for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "PDK_ROOT"):
            if key not in os.environ:
                raise BenchError(f"{key} is not set")
        top = Path(os.environ["SIGNOFF_DIR"])
        results = {name: run_state(name, fill, top / name) for name, fill in STATES.items()}
    except (BenchError, SetupError, FigureError, OSError) as error:
        print(f"leakage_bench: {error}", file=sys.stderr)
        return 1

    for name, figures in results.items():
        print(f"{name}_na = {figures['per_bit_na']:.4f}")
        print(f"rbl_{name}_mv = {figures['rbl_mv']:.3f}")
    print(f"per_bit_na = {max(f['per_bit_na'] for f in results.values()):.4f}")
    print(f"unresolved_cells = {sum(int(f['unresolved_cells']) for f in results.values())}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
