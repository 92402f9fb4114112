import os
import sys

from .rawfile import RawFileError, read_raw, run_folder
from .snm import MeasurementError, butterfly_snm, flip_point

NOISE = {"hold_mv": "hold", "read_mv": "read", "wport_mv": "wport"}
SQUARE = {"hold_square_mv": "hold", "read_square_mv": "read"}


def noise_margin(folder: str, condition: str) -> float:
    points = []
    for state in ("q1", "q0"):
        name = f"noise_{condition}_{state}.raw"
        raw = read_raw(os.path.join(folder, name))
        try:
            points.append(flip_point(raw.scale, raw["q"], raw["qb"]))
        except MeasurementError as error:
            raise MeasurementError(f"{name}: {error}") from None
    return min(points)


def square_margin(folder: str, condition: str) -> float:
    name = f"butterfly_{condition}.raw"
    raw = read_raw(os.path.join(folder, name))
    try:
        return butterfly_snm(raw.scale, raw["left"], raw["right"])
    except MeasurementError as error:
        raise MeasurementError(f"{name}: {error}") from None


def main(argv: list[str]) -> int:
    try:
        folder = run_folder(argv)
    except RawFileError as error:
        print(f"snm_bench: {error}", file=sys.stderr)
        return 1

    tasks = [(figure, noise_margin, condition) for figure, condition in NOISE.items()]
    tasks += [(figure, square_margin, condition) for figure, condition in SQUARE.items()]

    # Every figure that can be made is printed, and any failure still fails the run
    failed = False
    for figure, measure, condition in tasks:
        try:
            value = measure(folder, condition)
        except (RawFileError, MeasurementError) as error:
            print(f"snm_bench: {figure} not measured: {error}", file=sys.stderr)
            failed = True
            continue
        print(f"{figure} = {value * 1e3:.1f}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
