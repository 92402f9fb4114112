import re
import sys
from pathlib import Path

from .kit import SetupError
from .margins import rbl_margin
from .rawfile import RawFileError, read_raw, run_folder
from .snm import MeasurementError
from .trip import ROOT, currents, currents_deck

COLUMNS_HOLDING_ZERO = 15

# The drawn column's extraction hides its own keeper and sense, so the DC sweep takes them from
# the schematic, as a copy with a planted fault sees them.
SCHEMATIC_CELLS = [ROOT / "cells" / "tac8t_cell.spice", ROOT / "cells" / "tac8t_sense.spice"]


def run_header(folder: Path) -> str:
    """The corner header of the run's own deck, down to its cells, for the DC current bench."""
    lines = (folder / "run.sp").read_text().splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and Path(words[1]).name == "cells.spice":
            return "\n".join(lines[1:number])
    raise MeasurementError(f"{folder / 'run.sp'}: no '.include .../cells.spice' to end the corner header at")


def margins(folder: Path) -> tuple[float, float, dict[str, float]]:
    header = run_header(folder)
    found = re.search(r"^\.param vdd=(\S+)$", header, re.M)
    if not found:
        raise MeasurementError(f"{folder / 'run.sp'}: no '.param vdd=' in the corner header")
    vdd = float(found.group(1))
    deck = currents_deck(header, SCHEMATIC_CELLS)
    found = currents(folder / "currents", deck, vdd)
    trip = found["v_trip_mv"] / 1e3
    stack, keeper = found["i_stack_ua"] * 1e-6, found["i_keeper_ua"] * 1e-6

    leak = found["i_leak15_na"] * 1e-9
    if leak <= 0:
        raise MeasurementError(f"the leakage of fifteen cells must flow into RBL, is {leak:g} A")
    figures = {
        "stack_ua": stack * 1e6,
        "keeper_ua": keeper * 1e6,
        "leak15_na": leak * 1e9,
        "keeper_stack_pct": 100 * keeper / stack,
        "keeper_leak_ratio": keeper / leak,
    }

    hold = read_raw(folder / "rbl_hold.raw")
    worst = None
    for column in range(COLUMNS_HOLDING_ZERO):
        name = f"rbl{column}"
        try:
            value = rbl_margin(hold.scale, hold[name], hold["sen"], trip, vdd)
        except MeasurementError as error:
            raise MeasurementError(f"rbl_hold.raw, {name}: {error}") from None
        worst = value if worst is None else min(worst, value)
    return trip, worst, figures


def main(argv: list[str]) -> int:
    try:
        folder = Path(run_folder(argv))
        trip, margin, figures = margins(folder)
    except (RawFileError, MeasurementError, SetupError, KeyError, OSError, ValueError) as error:
        print(f"read_bench: {error}", file=sys.stderr)
        return 1
    print(f"sense_trip_mv = {trip * 1e3:.1f}")
    print(f"rbl_margin_mv = {margin * 1e3:.1f}")
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
