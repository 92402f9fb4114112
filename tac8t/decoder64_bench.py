"""Wrong and extra wordlines of tac8t_64's decoder over an address walk of all sixty-four words
(design review R36). In each 10 ns cycle the addressed RWL and WWL and its block's read enable
must be above 0.9 VDD at 6.5 ns, and every other wordline and block enable below 0.1 VDD there."""

import os
import sys

import numpy as np

from .rawfile import RawFileError, read_raw, run_folder

BLOCKS, ROWS = 4, 16
WORDS = BLOCKS * ROWS
PERIOD = 10e-9
SAMPLE = 6.5e-9


def count(folder: str) -> dict[str, int]:
    run = read_raw(os.path.join(folder, "decoder64.raw"))
    time = run.scale
    if time[-1] < (WORDS - 1) * PERIOD + SAMPLE:
        raise RawFileError(f"decoder64.raw ends at {time[-1] * 1e9:.1f} ns, before the last word")
    lines = {f"rwl{k}": run[f"rwl{k}"] for k in range(WORDS)}
    lines.update({f"wwl{k}": run[f"wwl{k}"] for k in range(WORDS)})
    lines.update({f"ren{b}": run[f"ren{b}"] for b in range(BLOCKS)})
    vdd = max(float(np.max(wave)) for wave in lines.values())
    wrong = extra = 0
    for word in range(WORDS):
        at = word * PERIOD + SAMPLE
        selected = {f"rwl{word}", f"wwl{word}", f"ren{word // ROWS}"}
        for name, wave in lines.items():
            level = float(np.interp(at, time, wave))
            if name in selected and level < 0.9 * vdd:
                wrong += 1
            elif name not in selected and level > 0.1 * vdd:
                extra += 1
    return {"wrong_lines": wrong, "extra_lines": extra}


def main(argv: list[str]) -> int:
    try:
        found = count(run_folder(argv))
    except (RawFileError, KeyError) as error:
        print(f"decoder64_bench: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
