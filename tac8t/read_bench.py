import os
import sys

from .margins import current_at, rbl_margin, sense_trip
from .rawfile import RawFileError, read_raw, run_folder
from .snm import MeasurementError

COLUMNS_HOLDING_ZERO = 15


def margins(folder: str) -> tuple[float, float, dict[str, float]]:
    trip_run = read_raw(os.path.join(folder, "sense_trip.raw"))
    vin = trip_run["vin"]

    # the trip ramp ends exactly at the supply
    vdd = float(vin.max())
    trip = sense_trip(vin, trip_run["out"], vdd)

    # keeper fully on, both ramped with the trip sweep
    stack = current_at(vin, trip_run["i(stack)"], trip)
    keeper = current_at(vin, trip_run["i(keeper)"], trip)
    leak = float(trip_run["i(leak)"][-1])
    if stack <= 0 or keeper <= 0 or leak <= 0:
        raise MeasurementError(f"stack {stack:g} A, keeper {keeper:g} A and leakage {leak:g} A must all flow")
    currents = {
        "stack_ua": stack * 1e6,
        "keeper_ua": keeper * 1e6,
        "leak15_na": leak * 1e9,
        "keeper_stack_pct": 100 * keeper / stack,
        "keeper_leak_ratio": keeper / leak,
    }

    hold = read_raw(os.path.join(folder, "rbl_hold.raw"))
    worst = None
    for column in range(COLUMNS_HOLDING_ZERO):
        name = f"rbl{column}"
        try:
            value = rbl_margin(hold.scale, hold[name], hold["sen"], trip, vdd)
        except MeasurementError as error:
            raise MeasurementError(f"rbl_hold.raw, {name}: {error}") from None
        worst = value if worst is None else min(worst, value)
    return trip, worst, currents


def main(argv: list[str]) -> int:
    try:
        folder = run_folder(argv)
        trip, margin, currents = margins(folder)
    except (RawFileError, MeasurementError, KeyError) as error:
        print(f"read_bench: {error}", file=sys.stderr)
        return 1
    print(f"sense_trip_mv = {trip * 1e3:.1f}")
    print(f"rbl_margin_mv = {margin * 1e3:.1f}")
    for name, value in currents.items():
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
