import os
import sys

from .margins import rbl_margin, sense_trip
from .rawfile import RawFileError, read_raw, run_folder
from .snm import MeasurementError

# the released read starts at the second rising edge, 30 ns in
STATIC_FROM = 28e-9


def margins(folder: str) -> tuple[float, float, float]:
    trip_run = read_raw(os.path.join(folder, "sense_trip.raw"))
    vin = trip_run["vin"]
    vdd = float(vin.max())
    trip = sense_trip(vin, trip_run["out"], vdd)

    run = read_raw(os.path.join(folder, "column_rbl.raw"))
    time, rbl, sen = run.scale, run["rbl"], run["sen"]
    window = rbl_margin(time, rbl, sen, trip, vdd)
    late = time >= STATIC_FROM
    if not late.any():
        raise MeasurementError(f"column_rbl.raw ends before {STATIC_FROM * 1e9:.0f} ns")
    static = rbl_margin(time[late], rbl[late], sen[late], trip, vdd)
    return trip, window, static


def main(argv: list[str]) -> int:
    try:
        trip, window, static = margins(run_folder(argv))
    except (RawFileError, MeasurementError, KeyError) as error:
        print(f"column_bench: {error}", file=sys.stderr)
        return 1
    print(f"sense_trip_mv = {trip * 1e3:.1f}")
    print(f"rbl_margin_mv = {window * 1e3:.1f}")
    print(f"rbl_static_margin_mv = {static * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
