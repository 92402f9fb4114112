import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tac8t.margins import current_at, sense_trip
from tac8t.printed import FigureError, read_figures, require
from tac8t.rawfile import RawFileError, read_raw
from tac8t.kit import SetupError, command_deck, run_ngspice
from tac8t.snm import MeasurementError

from .read_path import BlockFigures, ModelError, access_ns, rbl_ns

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
READ_DECK = ROOT / "benches" / "read.sp"
SELECTED_WORDLINE = "rwl15"
CAP_RAMP_NS = 0.5


class BenchError(RuntimeError):
    pass


# DECKS AND RUNS

def build_deck(path: Path, params: dict[str, str] | None = None) -> str:
    def set_params(body: str) -> str:
        for name, value in (params or {}).items():
            body, count = re.subn(rf"^\.param {name}=\S+$", f".param {name}={value}", body, flags=re.M)
            if count != 1:
                raise BenchError(f"{path.name}: no single '.param {name}=' line to set")
        return body

    return command_deck(path, set_params)


def simulate(name: str, text: str, folder: Path) -> str:
    try:
        log_text = run_ngspice(folder, text)
    except SetupError as error:
        print(f"ran {name} in {folder}: failed", flush=True)
        raise BenchError(f"{name}: {error}") from None
    print(f"ran {name} in {folder}, exit status 0", flush=True)
    return log_text


def run_block(name: str, folder: Path, wanted: list[str], params=None) -> dict[str, float]:
    log_text = simulate(f"{name}.sp", build_deck(DECKS / f"{name}.sp", params), folder)
    try:
        return require(read_figures(log_text), wanted)
    except FigureError as error:
        raise BenchError(f"{name}.sp in {folder}: {error}") from None


# NETLIST

def read_netlist(path: Path, seen=None) -> str:
    seen = seen or set()
    if path in seen:
        return ""
    seen.add(path)
    lines = []
    for line in path.read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            lines.append(read_netlist((path.parent / words[1]).resolve(), seen))
        else:
            lines.append(line)
    return "\n".join(lines)


def spice_number(word: str) -> float:
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?[a-z]*", word.lower())
    if not match:
        raise BenchError(f"cannot read the value '{word}'")
    scale = {None: 1, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
    return float(match.group(1)) * scale[match.group(2)]


def drawn_wordline_ff(netlist: str) -> float:
    match = re.search(r"^\.subckt tac8t_column\b.*?^\.ends", netlist, flags=re.M | re.S | re.I)
    if not match:
        raise BenchError("the netlist holds no tac8t_column")
    body = match.group(0)
    if "xcell15_q" not in body:
        raise BenchError("the netlist's tac8t_column is not the flat extraction of the drawn column")

    # Every capacitor on the selected wordline, whatever its other end
    total = 0.0
    for line in body.splitlines():
        words = line.split()
        if len(words) >= 4 and words[0][0] in "cC" and SELECTED_WORDLINE in (words[1], words[2]):
            total += spice_number(words[3])
    if total <= 0:
        raise BenchError(f"the extracted tac8t_column has no capacitance on {SELECTED_WORDLINE}")
    return 16 * total * 1e15


# STACK, KEEPER AND TRIP

def currents(folder: Path, vdd: float) -> dict[str, float]:
    simulate("currents.sp", build_deck(DECKS / "currents.sp"), folder)
    sweep = read_raw(folder / "currents.raw")
    rbl, sout = sweep["v(rbl)"], sweep["v(sout)"]
    stack, keeper = sweep["i(i_stack)"], sweep["i(i_keeper)"]
    if float(sweep["q"].min()) < 0.8 * vdd:
        raise BenchError(f"currents.sp in {folder}: the stack cell lost its stored 1")
    if abs(float(rbl.max()) - vdd) > 2e-3:
        raise BenchError(f"currents.sp in {folder}: the sweep ends at {rbl.max():g} V, not at VDD {vdd:g} V")

    trip = sense_trip(rbl, sout, vdd)
    figures = {
        "v_trip_mv": trip * 1e3,
        "i_stack_ua": current_at(rbl, stack, trip) * 1e6,
        "i_keeper_ua": current_at(rbl, keeper, trip) * 1e6,
    }
    if figures["i_stack_ua"] <= 0 or figures["i_keeper_ua"] <= 0:
        raise BenchError(f"currents.sp in {folder}: stack or keeper current has the wrong sign")

    # RWL level where the stack reaches half its full current
    turn_on = read_raw(folder / "wordline.raw")
    rwl, on = turn_on["v(rwl)"], turn_on["i(i_stack)"]
    if float(turn_on["q"].min()) < 0.8 * vdd:
        raise BenchError(f"currents.sp in {folder}: the wordline sweep cell lost its stored 1")
    half = 0.5 * on[-1]
    above = np.flatnonzero(on >= half)
    if on[-1] <= 0 or above.size == 0 or above[0] == 0:
        raise BenchError(f"currents.sp in {folder}: the stack current does not rise with RWL")
    k = above[0]
    level = rwl[k - 1] + (half - on[k - 1]) / (on[k] - on[k - 1]) * (rwl[k] - rwl[k - 1])
    figures["rwl_level_mv"] = float(level) * 1e3
    return figures


# TRANSISTOR READ

def transistor_read(folder: Path) -> tuple[float, float]:
    log_text = simulate("read.sp", build_deck(READ_DECK), folder)
    if "never fired" in log_text:
        raise BenchError(f"read.sp in {folder}: the sense never fired, so access_ns is only a lower bound")
    with open(folder / "post.log", "w") as log:
        status = subprocess.run([sys.executable, "-m", "tac8t.read_bench", str(folder)], cwd=ROOT,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    print(f"ran tac8t.read_bench on {folder}, exit status {status}", flush=True)
    if status != 0:
        raise BenchError(f"tac8t.read_bench failed on {folder}, see post.log")
    try:
        figures = require(read_figures(log_text), ["access_ns", "unresolved_cells"])
        margin = require(read_figures(folder / "post.log"), ["rbl_margin_mv"])["rbl_margin_mv"]
    except FigureError as error:
        raise BenchError(f"read.sp in {folder}: {error}") from None
    if figures["unresolved_cells"] != 0:
        raise BenchError(f"read.sp in {folder}: {figures['unresolved_cells']:g} unresolved cells")
    return figures["access_ns"], margin


# MODEL AGAINST THE READ

def main() -> int:
    try:
        for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT"):
            if key not in os.environ:
                raise BenchError(f"{key} is not set")
        top = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
        wordline_ff = drawn_wordline_ff(read_netlist(Path(os.environ["SIGNOFF_NETLIST"])))

        found = {"vdd_v": vdd}
        found.update(currents(top / "currents", vdd))
        rwl_level_mv = found.pop("rwl_level_mv")
        v_trip = f"{found['v_trip_mv'] / 1000:.5f}"

        timing = run_block("timing", top / "timing", ["timing_ns", "rwl_en_edge_ns"])
        found["t_timing_ns"] = timing["timing_ns"]

        row = run_block("row", top / "row", ["row_ns"], {
            "rwl_en_edge": f"{timing['rwl_en_edge_ns']:.5f}n",
            "c_wordline_drawn": f"{wordline_ff:.4f}f",
            "rwl_level": f"{rwl_level_mv / 1000:.5f}",
        })
        found["t_row_ns"] = row["row_ns"]

        cap = run_block("rbl_cap", top / "rbl_cap", ["c_rbl_ff"], {
            "v_trip": v_trip, "ramp": f"{CAP_RAMP_NS}n"})
        found["c_rbl_ff"] = cap["c_rbl_ff"]

        # sense input falls at the column's slope at the trip (uA / fF is V / ns)
        slope = (found["i_stack_ua"] - found["i_keeper_ua"]) / found["c_rbl_ff"]
        if slope <= 0:
            raise BenchError("the keeper is not weaker than the stack at the trip point")
        sense = run_block("sense", top / "sense", ["sense_ns"], {
            "v_trip": v_trip, "rbl_fall": f"{vdd / slope:.5f}n"})
        found["t_sense_ns"] = sense["sense_ns"]

        block = BlockFigures.from_figures(found)
        model = access_ns(block)
        read, read_margin = transistor_read(top / "read")
    except (BenchError, ModelError, SetupError, RawFileError, MeasurementError, OSError, ValueError) as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1

    print(f"c_wordline_drawn_ff = {wordline_ff:.3f}")
    print(f"t_timing_ns = {block.t_timing_ns:.4f}")
    print(f"rwl_level_mv = {rwl_level_mv:.1f}")
    print(f"t_row_ns = {block.t_row_ns:.4f}")
    print(f"c_rbl_ff = {block.c_rbl_ff:.3f}")
    print(f"v_trip_mv = {block.v_trip_mv:.1f}")
    print(f"i_stack_ua = {block.i_stack_ua:.3f}")
    print(f"i_keeper_ua = {block.i_keeper_ua:.3f}")
    print(f"t_rbl_ns = {rbl_ns(block):.4f}")
    print(f"t_sense_ns = {block.t_sense_ns:.4f}")
    print(f"model_access_ns = {model:.4f}")
    print(f"read_access_ns = {read:.4f}")
    print(f"read_error_pct = {abs(model - read) / read * 100:.2f}")
    print(f"read_rbl_margin_mv = {read_margin:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
