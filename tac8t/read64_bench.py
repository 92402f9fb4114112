"""Local and global RBL margins and keeper windows of tac8t_64's read bench."""

import re
import sys
from pathlib import Path

from .kit import SetupError
from .margins import rbl_margin
from .rawfile import RawFileError, read_raw, run_folder
from .read_bench import SCHEMATIC_CELLS, run_header
from .snm import MeasurementError
from .trip import currents, currents_deck

def margins(folder: Path) -> dict[str, float]:
    header = run_header(folder)
    found = re.search(r"^\.param vdd=(\S+)$", header, re.M)
    if not found:
        raise MeasurementError(f"{folder / 'run.sp'}: no '.param vdd=' in the corner header")
    vdd = float(found.group(1))

    # The global skewed inverter has the local one's devices, so one DC sweep gives both trips.
    local = currents(folder / "currents", currents_deck(header, SCHEMATIC_CELLS), vdd)
    trip = local["v_trip_mv"] / 1e3

    hold = read_raw(folder / "rbl_hold.raw")
    worst = {}
    for stage in ("local", "global"):
        names = [name for name in hold.names if re.fullmatch(rf"(v\()?{stage}\d+\)?", name)]
        if not names:
            raise MeasurementError(f"rbl_hold.raw holds no {stage} bitline")
        for name in names:
            try:
                value = rbl_margin(hold.scale, hold[name], hold["sen"], trip, vdd)
            except MeasurementError as error:
                raise MeasurementError(f"rbl_hold.raw, {name}: {error}") from None
            worst[stage] = min(worst.get(stage, value), value)
    return {
        "sense_trip_mv": trip * 1e3,
        "local_margin_mv": worst["local"] * 1e3,
        "global_margin_mv": worst["global"] * 1e3,
        "rbl_margin_mv": min(worst.values()) * 1e3,
        "local_keeper_stack_pct": 100 * local["i_keeper_ua"] / local["i_stack_ua"],
        "local_keeper_leak_ratio": local["i_keeper_ua"] * 1e3 / local["i_leak15_na"],
    }


def main(argv: list[str]) -> int:
    try:
        figures = margins(Path(run_folder(argv)))
    except (RawFileError, MeasurementError, SetupError, KeyError, OSError, ValueError) as error:
        print(f"read64_bench: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
