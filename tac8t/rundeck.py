"""Runs one bench deck at one corner outside signoff, for make targets."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

from .kit import SetupError, kit_models, spiceinit

ROOT = Path(__file__).resolve().parent.parent
CORNERS = ("mos_tt", "mos_ss", "mos_ff", "mos_sf", "mos_fs")

# blocks, in the order signoff includes them; the macro level is
# included by the decks themselves
LEAVES = (
    "tac8t_cell", "tac8t_precharge", "tac8t_write_driver", "tac8t_sense",
    "tac8t_out_reg", "tac8t_predecoder", "tac8t_row_driver", "tac8t_timing",
    "tac8t_ctrl_io", "tac8t_column",
)

# The macro benches probe the column's cells under their flat extracted
# names, so they take the extraction that `make extracted` leaves here.
EXTRACTED_COLUMN = ROOT / "build" / "extracted" / "tac8t_column.spice"
SCHEMATIC_COLUMN_BENCHES = ("snm", "write", "column")

# benches that are commands of their own, run as signoff runs them
COMMANDS = {"leakage": "tac8t.leakage_bench"}

# post scripts of the benches that have one
POST = {
    "snm": "tac8t.snm_bench",
    "write": "tac8t.write_bench",
    "read": "tac8t.read_bench",
    "macro": "tac8t.macro_bench",
    "column": "tac8t.column_bench",
}


FIGURE = re.compile(r"^[a-z][a-z0-9_]* = [-+0-9.eE]+$")


def block_files(bench: str) -> list[Path]:
    files = [ROOT / "cells" / (leaf + ".spice") for leaf in LEAVES]
    if bench in SCHEMATIC_COLUMN_BENCHES:
        return files
    if not EXTRACTED_COLUMN.is_file():
        raise SetupError(f"no extracted column {EXTRACTED_COLUMN}; run 'make extracted' first")
    return [path for path in files if path.stem != "tac8t_column"] + [EXTRACTED_COLUMN]


def header(models: Path, corner: str, vdd: float, temp: float, files=()) -> str:
    if corner not in CORNERS:
        raise SetupError(f"unknown corner {corner!r}; use one of {', '.join(CORNERS)}")
    process = corner.split("_")[1]

    # passives and diodes follow the corners of the locked limits
    passives = {"ss": "wcs", "ff": "bcs"}.get(process, "typ")
    diode = process if process in ("ss", "ff") else "tt"
    lib = models / "models"
    lines = [
        f"* run at {process}, {vdd} V, {temp} C",
        f".lib {lib / 'cornerMOSlv.lib'} {corner}",
        f".lib {lib / 'cornerMOShv.lib'} {corner}",
        f".lib {lib / 'cornerRES.lib'} res_{passives}",
        f".lib {lib / 'cornerCAP.lib'} cap_{passives}",
        f".lib {lib / 'cornerHBT.lib'} hbt_{passives}",
        f".lib {lib / 'cornerDIO.lib'} dio_{diode}",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".option method=gear",
    ]
    for path in files:
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def run_command(bench: str, models: Path, corner: str, vdd: float, temp: float, folder: Path) -> int:
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "header.spice").write_text(header(models, corner, vdd, temp))
    cells = "".join(f".include {path}\n" for path in block_files(bench))
    (folder / "cells.spice").write_text(cells)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder),
                       SIGNOFF_HEADER=str(folder / "header.spice"),
                       SIGNOFF_NETLIST=str(folder / "cells.spice"))
    return subprocess.run([sys.executable, "-m", COMMANDS[bench]], cwd=ROOT, env=environment).returncode


def run(bench: str, corner: str, vdd: float, temp: float, folder: Path) -> int:
    deck = ROOT / "benches" / f"{bench}.sp"
    if not deck.is_file():
        raise SetupError(f"no bench deck {deck}")
    if not (ROOT / "build" / "rtl" / "tac8t_ctrl").is_file():
        raise SetupError("the control is not built; run 'make ctrl' first")
    models = kit_models()
    if bench in COMMANDS:
        return run_command(bench, models, corner, vdd, temp, folder)

    # the title line stays first, the corner follows it
    title, body = deck.read_text().split("\n", 1)
    body = body.replace("$ROOT", str(ROOT))
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(models))
    (folder / "run.sp").write_text(title + "\n" + header(models, corner, vdd, temp, block_files(bench)) + body)

    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text()
    figures = [line for line in text.splitlines() if FIGURE.match(line)]
    print("\n".join(figures))
    errors = [line for line in text.splitlines() if line.startswith("Error") or "error:" in line]
    if status != 0 or errors:
        print(f"{bench}: ngspice failed, see {folder / 'run.log'}", file=sys.stderr)
        return 1

    if bench in POST:
        return subprocess.run([sys.executable, "-m", POST[bench], str(folder)], cwd=ROOT).returncode
    return 0


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench")
    parser.add_argument("--corner", default="mos_tt")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--folder", type=Path)
    args = parser.parse_args(argv)
    folder = args.folder or ROOT / "build" / "run" / f"{args.bench}_{args.corner}_{args.vdd}_{args.temp}"
    try:
        return run(args.bench, args.corner, args.vdd, args.temp, folder)
    except SetupError as error:
        print(f"rundeck: {error}", file=sys.stderr)
        return 2


if __name__ == "__main__":
    sys.exit(main())
