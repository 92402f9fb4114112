import os
import sys

from .margins import rbl_margin, sense_trip
from .rawfile import RawFileError, read_raw, run_folder
from .snm import MeasurementError

COLUMNS_HOLDING_ZERO = 15


def margins(folder: str) -> tuple[float, float]:
    trip_run = read_raw(os.path.join(folder, "sense_trip.raw"))
    vin = trip_run["vin"]

    # the trip ramp ends exactly at the supply
    vdd = float(vin.max())
    trip = sense_trip(vin, trip_run["out"], vdd)

    hold = read_raw(os.path.join(folder, "rbl_hold.raw"))
    worst = None
    for column in range(COLUMNS_HOLDING_ZERO):
        name = f"rbl{column}"
        try:
            value = rbl_margin(hold.scale, hold[name], hold["sen"], trip, vdd)
        except MeasurementError as error:
            raise MeasurementError(f"rbl_hold.raw, {name}: {error}") from None
        worst = value if worst is None else min(worst, value)
    return trip, worst


def main(argv: list[str]) -> int:
    try:
        folder = run_folder(argv)
        trip, margin = margins(folder)
    except (RawFileError, MeasurementError, KeyError) as error:
        print(f"read_bench: {error}", file=sys.stderr)
        return 1
    print(f"sense_trip_mv = {trip * 1e3:.1f}")
    print(f"rbl_margin_mv = {margin * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
