import os
import sys
from pathlib import Path

import numpy as np

from .rawfile import RawFileError, read_raw, run_folder
from .snm import MeasurementError

BITS = 16
EXPECTED = Path(__file__).resolve().parent.parent / "benches" / "inc" / "macro_expected.txt"


def read_expected(path=EXPECTED):
    """Sample times (s), kinds and expected words of the bench's reads."""
    reads = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        fields = line.split()
        if len(fields) != 3:
            raise MeasurementError(f"{path}:{number}: expected 'time kind word', got {line!r}")
        reads.append((float(fields[0]) * 1e-9, fields[1], int(fields[2], 16)))
    if not reads:
        raise MeasurementError(f"{path}: no reads listed")
    return reads


def sampled_word(time, dout, at, vdd):
    """DOUT at one instant, each bit decided against 0.3 and 0.7 VDD.

    Returns the word and a mask of the bits that lay between the two
    thresholds, which count as wrong whatever was expected.
    """
    if at < time[0] or at > time[-1]:
        raise MeasurementError(f"sample at {at * 1e9:.1f} ns lies outside the record")
    word = 0
    undecided = 0
    for bit in range(BITS):
        level = float(np.interp(at, time, dout[bit]))
        if level > 0.7 * vdd:
            word |= 1 << bit
        elif level >= 0.3 * vdd:
            undecided |= 1 << bit
    return word, undecided


def tally(time, dout, vdd, reads, mask=0xFFFF):
    """Correct bits of the checkerboard reads, and wrong bits of every other kind of read, over the
    bits in mask."""
    correct = 0
    wrong_bits = {"wake": 0, "address": 0, "setup": 0}
    for at, kind, expect in reads:
        word, undecided = sampled_word(time, dout, at, vdd)
        wrong = bin(((word ^ expect) | undecided) & mask).count("1")
        if kind == "checker":
            correct += bin(mask).count("1") - wrong
        elif kind in wrong_bits:
            wrong_bits[kind] += wrong
        else:
            raise MeasurementError(f"unknown read kind {kind!r}")
    return correct, wrong_bits


def score(time, dout, vdd, reads, mask=0xFFFF):
    """Correct bits of the checkerboard reads, wrong bits of the wake and address reads."""
    correct, wrong_bits = tally(time, dout, vdd, reads, mask)
    return correct, wrong_bits["wake"], wrong_bits["address"]


def dout_record(folder):
    """Time, supply and the sixteen DOUT records of a run's dout.raw."""
    raw = read_raw(os.path.join(folder, "dout.raw"))
    return raw.scale, float(raw["clk"].max()), [raw[f"v(q{bit})"] for bit in range(BITS)]


def bench_options(argv: list[str], expected: Path) -> tuple[list[str], Path, int]:
    """--expected FILE names the bench's own list of reads; --bits 0,15 limits the score to the
    columns that a critical-column bench of tac8t_64 holds as transistors."""
    argv = list(argv)
    mask = 0xFFFF
    if "--expected" in argv:
        at = argv.index("--expected")
        if at + 1 >= len(argv):
            raise MeasurementError("--expected needs a file")
        expected = Path(argv[at + 1])
        del argv[at:at + 2]
    if "--bits" in argv:
        at = argv.index("--bits")
        try:
            mask = 0
            for bit in argv[at + 1].split(","):
                mask |= 1 << int(bit)
        except (IndexError, ValueError):
            raise MeasurementError("--bits needs a list of bit numbers such as 0,15") from None
        if not 0 < mask <= 0xFFFF:
            raise MeasurementError("--bits names bits outside 0 to 15")
        del argv[at:at + 2]
    return argv, expected, mask


def main(argv: list[str]) -> int:
    try:
        argv, expected, mask = bench_options(argv, EXPECTED)
        time, vdd, dout = dout_record(run_folder(argv))
        correct, wake_wrong, address_wrong = score(time, dout, vdd, read_expected(expected), mask)
    except (RawFileError, MeasurementError, KeyError, OSError) as error:
        print(f"macro_bench: {error}", file=sys.stderr)
        return 1
    print(f"correct_bits = {correct}")
    print(f"wake_wrong_bits = {wake_wrong}")
    print(f"address_wrong_bits = {address_wrong}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
