import os
import sys

from .margins import write_margin
from .rawfile import RawFileError, read_raw, run_folder
from .snm import MeasurementError

SWEEPS = ("write_wbl.raw", "write_wblb.raw")


def margin(folder: str) -> float:
    margins = []
    for name in SWEEPS:
        raw = read_raw(os.path.join(folder, name))
        try:
            margins.append(write_margin(raw.scale, raw["q"], raw["qb"]))
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from None
    return min(margins)


def main(argv: list[str]) -> int:
    try:
        folder = run_folder(argv)
        value = margin(folder)
    except (RawFileError, MeasurementError) as error:
        print(f"write_bench: {error}", file=sys.stderr)
        return 1
    print(f"margin_mv = {value * 1e3:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
