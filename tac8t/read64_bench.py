"""Local and global RBL margins and keeper windows of tac8t_64's read bench."""

import re
import sys
from pathlib import Path

from .kit import SetupError, run_ngspice
from .margins import current_at, rbl_margin, sense_trip
from .rawfile import RawFileError, read_raw, run_folder
from .read_bench import SCHEMATIC_CELLS, run_header
from .snm import MeasurementError
from .trip import ROOT, currents, currents_deck

GLOBAL_DECK = ROOT / "benches" / "model" / "global_currents.sp"
GLOBAL_CELLS = [ROOT / "cells" / "tac8t_local_pd.spice", ROOT / "cells" / "tac8t_global_sense.spice"]


def global_currents(folder: Path, header: str, vdd: float) -> dict[str, float]:
    """Global trip, the footed pull-down and the global keeper at it, and four off pull-downs at a
    precharged GRBL, from the model's DC deck on the schematic cells."""
    try:
        run_ngspice(folder, currents_deck(header, GLOBAL_CELLS, GLOBAL_DECK))
    except SetupError as error:
        raise MeasurementError(f"global_currents.sp: {error}") from None
    return global_figures(folder / "global_currents.raw", vdd)


def global_figures(path: Path, vdd: float) -> dict[str, float]:
    """The figures of global_currents() from the deck's raw file."""
    folder = path.parent
    sweep = read_raw(path)
    grbl = sweep["v(grbl)"]
    if abs(float(grbl.max()) - vdd) > 2e-3:
        raise MeasurementError(f"global_currents.sp in {folder}: the sweep ends at {grbl.max():g} V, not at VDD {vdd:g} V")
    trip = sense_trip(grbl, sweep["v(gsout)"], vdd)
    figures = {
        "v_trip_mv": trip * 1e3,
        "i_pd_ua": current_at(grbl, sweep["i(i_pd)"], trip) * 1e6,
        "i_keeper_ua": current_at(grbl, sweep["i(i_gkeeper)"], trip) * 1e6,
        "i_leak4_na": float(sweep["i(i_leak)"][-1]) * 1e9,
    }
    if min(figures.values()) <= 0:
        raise MeasurementError(f"global_currents.sp in {folder}: a current or the trip has the wrong sign ({figures})")
    return figures


def margins(folder: Path) -> dict[str, float]:
    header = run_header(folder)
    found = re.search(r"^\.param vdd=(\S+)$", header, re.M)
    if not found:
        raise MeasurementError(f"{folder / 'run.sp'}: no '.param vdd=' in the corner header")
    vdd = float(found.group(1))

    local = currents(folder / "currents", currents_deck(header, SCHEMATIC_CELLS), vdd)
    glob = global_currents(folder / "global_currents", header, vdd)
    trips = {"local": local["v_trip_mv"] / 1e3, "global": glob["v_trip_mv"] / 1e3}
    worst = stage_margins(folder / "rbl_hold.raw", trips, vdd)
    return {
        "sense_trip_mv": local["v_trip_mv"],
        "global_trip_mv": glob["v_trip_mv"],
        "local_margin_mv": worst["local"] * 1e3,
        "global_margin_mv": worst["global"] * 1e3,
        "rbl_margin_mv": min(worst.values()) * 1e3,
        "local_keeper_stack_pct": 100 * local["i_keeper_ua"] / local["i_stack_ua"],
        "local_keeper_leak_ratio": local["i_keeper_ua"] * 1e3 / local["i_leak15_na"],
        "global_pd_ua": glob["i_pd_ua"],
        "global_keeper_ua": glob["i_keeper_ua"],
        "global_leak4_na": glob["i_leak4_na"],
        "global_keeper_pd_pct": 100 * glob["i_keeper_ua"] / glob["i_pd_ua"],
        "global_keeper_leak_ratio": glob["i_keeper_ua"] * 1e3 / glob["i_leak4_na"],
    }


def stage_margins(path: Path, trips: dict[str, float], vdd: float) -> dict[str, float]:
    """The worst margin (V) of the local and of the global bitlines, each against its own trip."""
    hold = read_raw(path)
    worst = {}
    for stage in ("local", "global"):
        names = [name for name in hold.names if re.fullmatch(rf"(v\()?{stage}\d+\)?", name)]
        if not names:
            raise MeasurementError(f"{path.name} holds no {stage} bitline")
        for name in names:
            try:
                value = rbl_margin(hold.scale, hold[name], hold["sen"], trips[stage], vdd)
            except MeasurementError as error:
                raise MeasurementError(f"{path.name}, {name}: {error}") from None
            worst[stage] = min(worst.get(stage, value), value)
    return worst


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
