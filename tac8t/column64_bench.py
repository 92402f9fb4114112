"""Margins of the drawn 64-row column: the local and the global read bitline of a stored 0,
each above the sense trip at the end of the 40 MHz sense window and after a read held 2.5 us and 50 us;
and the delays of a read of a 1 from the wordline to the local and the global sense output."""

import os
import sys

import numpy as np

from .margins import rbl_margin, sense_trip
from .rawfile import RawFileError, read_raw, run_folder
from .snm import MeasurementError

# The held read starts at the second rising edge, 30 ns in: its bitlines are read 2.5 us later
# and where its window closes, 50 us later. The read of a 1 follows at the third edge.
STATIC_FROM = 28e-9
STATIC_AT = 2530e-9
HOLD_TO = 50035e-9
READ_FROM = 50040e-9


def margins(folder: str) -> dict[str, float]:
    trip_run = read_raw(os.path.join(folder, "sense_trip.raw"))
    vin = trip_run["vin"]
    vdd = float(vin.max())
    trip = sense_trip(vin, trip_run["out"], vdd)

    run = read_raw(os.path.join(folder, "column64_rbl.raw"))
    time, sen = run.scale, run["sen"]
    late = (time >= STATIC_FROM) & (time <= HOLD_TO)
    if time[-1] < HOLD_TO:
        raise MeasurementError(f"column64_rbl.raw ends before {HOLD_TO * 1e9:.0f} ns")
    found = {"sense_trip_mv": trip}
    for name, line in (("local", run["rbl"]), ("global", run["grbl"])):
        found[f"{name}_margin_mv"] = rbl_margin(time, line, sen, trip, vdd)
        found[f"{name}_static_margin_mv"] = float(np.interp(STATIC_AT, time, line)) - trip
        found[f"{name}_hold_margin_mv"] = rbl_margin(time[late], line[late], sen[late], trip, vdd)
    found["rbl_margin_mv"] = min(found["local_margin_mv"], found["global_margin_mv"])

    # Read of a 1: wordline to the local and the global sense output, each at mid-swing
    read = read_raw(os.path.join(folder, "column64_read.raw"))
    third = read.scale >= READ_FROM
    time = read.scale[third]
    start = rising(time, read["rwl"][third], vdd, "the wordline")
    found["local_ns"] = rising(time, read["sout"][third], vdd, "the local sense output") - start
    found["global_ns"] = rising(time, read["gsout"][third], vdd, "the global sense output") - start
    return found


def rising(time, wave, vdd, what) -> float:
    """First rise through mid-swing, interpolated."""
    above = wave >= vdd / 2
    rises = np.flatnonzero(~above[:-1] & above[1:])
    if rises.size == 0:
        raise MeasurementError(f"{what} never rises through mid-swing in the read of a 1")
    k = rises[0]
    return float(time[k] + (vdd / 2 - wave[k]) / (wave[k + 1] - wave[k]) * (time[k + 1] - time[k]))


def main(argv: list[str]) -> int:
    try:
        found = margins(run_folder(argv))
    except (RawFileError, MeasurementError, KeyError) as error:
        print(f"column64_bench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        if name.endswith("_ns"):
            print(f"{name} = {value * 1e9:.3f}")
        else:
            print(f"{name} = {value * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
