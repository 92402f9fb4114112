"""Sense trip, read stack and keeper currents from the DC current bench."""

from pathlib import Path

import numpy as np

from .kit import SetupError, run_ngspice
from .margins import current_at, sense_trip
from .rawfile import read_raw
from .snm import MeasurementError

ROOT = Path(__file__).resolve().parent.parent
CURRENTS_DECK = ROOT / "benches" / "model" / "currents.sp"


def currents_deck(header: str, netlists: list, deck: Path = CURRENTS_DECK) -> str:
    title, body = deck.read_text().split("\n", 1)
    includes = "\n".join(f".include {path}" for path in netlists)
    return f"{title}\n{header}\n{includes}\n{body}"


def currents(folder: Path, deck: str, vdd: float) -> dict[str, float]:
    """Trip point, stack and keeper currents at the trip, and the RWL level of half the stack current."""
    try:
        run_ngspice(folder, deck)
    except SetupError as error:
        raise MeasurementError(f"currents.sp: {error}") from None
    sweep = read_raw(folder / "currents.raw")
    rbl, sout = sweep["v(rbl)"], sweep["v(sout)"]
    stack, keeper = sweep["i(i_stack)"], sweep["i(i_keeper)"]
    if float(sweep["q"].min()) < 0.8 * vdd:
        raise MeasurementError(f"currents.sp in {folder}: the stack cell lost its stored 1")
    if abs(float(rbl.max()) - vdd) > 2e-3:
        raise MeasurementError(f"currents.sp in {folder}: the sweep ends at {rbl.max():g} V, not at VDD {vdd:g} V")

    trip = sense_trip(rbl, sout, vdd)
    figures = {
        "v_trip_mv": trip * 1e3,
        "i_stack_ua": current_at(rbl, stack, trip) * 1e6,
        "i_keeper_ua": current_at(rbl, keeper, trip) * 1e6,
    }
    if figures["i_stack_ua"] <= 0 or figures["i_keeper_ua"] <= 0:
        raise MeasurementError(f"currents.sp in {folder}: stack or keeper current has the wrong sign")
    figures["i_leak15_na"] = float(sweep["i(i_leak)"][-1]) * 1e9

    # RWL level where the stack reaches half its full current
    turn_on = read_raw(folder / "wordline.raw")
    rwl, on = turn_on["v(rwl)"], turn_on["i(i_stack)"]
    if float(turn_on["q"].min()) < 0.8 * vdd:
        raise MeasurementError(f"currents.sp in {folder}: the wordline sweep cell lost its stored 1")
    half = 0.5 * on[-1]
    above = np.flatnonzero(on >= half)
    if on[-1] <= 0 or above.size == 0 or above[0] == 0:
        raise MeasurementError(f"currents.sp in {folder}: the stack current does not rise with RWL")
    k = above[0]
    level = rwl[k - 1] + (half - on[k - 1]) / (on[k] - on[k - 1]) * (rwl[k] - rwl[k - 1])
    figures["rwl_level_mv"] = float(level) * 1e3
    return figures
