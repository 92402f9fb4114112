import sys
from pathlib import Path

from .macro_bench import bench_options, dout_record, read_expected, tally
from .rawfile import RawFileError, run_folder
from .snm import MeasurementError

EXPECTED = Path(__file__).resolve().parent.parent / "benches" / "inc" / "setup_expected.txt"


def main(argv: list[str]) -> int:
    try:
        argv, expected, mask = bench_options(argv, EXPECTED)
        time, vdd, dout = dout_record(run_folder(argv))
        reads = read_expected(expected)
        if any(kind != "setup" for _, kind, _ in reads):
            raise MeasurementError(f"{expected}: every read of the setup bench must be of kind setup")
        _, wrong_bits = tally(time, dout, vdd, reads, mask)
    except (RawFileError, MeasurementError, KeyError, OSError) as error:
        print(f"setup_bench: {error}", file=sys.stderr)
        return 1
    print(f"setup_wrong_bits = {wrong_bits['setup']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
