import os
import re
import subprocess
import sys
from pathlib import Path

from tac8t.printed import FigureError, read_figures, require
from tac8t.rawfile import RawFileError, read_raw
from tac8t.kit import SetupError, command_deck, run_ngspice
from tac8t.snm import MeasurementError
from tac8t.trip import currents, currents_deck

from .read_path import BlockFigures, ModelError, access_ns, rbl_ns

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
READ_DECK = ROOT / "benches" / "read.sp"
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

# LOCAL COLUMN

def corner() -> tuple[Path, float]:
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD", "PDK_ROOT"):
        if key not in os.environ:
            raise BenchError(f"{key} is not set")
    return Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])

def volts(millivolts: float) -> str:
    return f"{millivolts / 1000:.5f}"

def swing_ns(vdd: float, current_ua: float, cap_ff: float, what: str) -> float:
    slope = current_ua / cap_ff  # uA / fF is V / ns
    if slope <= 0:
        raise BenchError(f"{what} at the trip point")
    return vdd / slope

def local_column(top: Path, vdd: float) -> tuple[dict[str, float], float]:
    found = {"vdd_v": vdd}
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    found.update(currents(top / "currents", currents_deck(header, [os.environ["SIGNOFF_NETLIST"]]), vdd))
    print(f"ran currents.sp in {top / 'currents'}, exit status 0", flush=True)
    rwl_level_mv = found.pop("rwl_level_mv")
    found.pop("i_leak15_na")

    # Timing chain and row driver into its wordline, on the drawn core alone
    path = run_block("core_path", top / "core_path", ["timing_ns", "row_ns"],
                     {"rwl_level": volts(rwl_level_mv)})
    found["t_timing_ns"] = path["timing_ns"]
    found["t_row_ns"] = path["row_ns"]

    cap = run_block("rbl_cap", top / "rbl_cap", ["c_rbl_ff"], {
        "v_trip": volts(found["v_trip_mv"]), "ramp": f"{CAP_RAMP_NS}n"})
    found["c_rbl_ff"] = cap["c_rbl_ff"]
    return found, rwl_level_mv

# MODEL AGAINST THE READ

FAILURES = (BenchError, ModelError, SetupError, RawFileError, MeasurementError, OSError, ValueError)

def main() -> int:
    try:
        top, vdd = corner()
        found, rwl_level_mv = local_column(top, vdd)

        # sense input falls at the column's slope at the trip
        rbl_fall = swing_ns(vdd, found["i_stack_ua"] - found["i_keeper_ua"], found["c_rbl_ff"],
                            "the keeper is not weaker than the stack")
        sense = run_block("sense", top / "sense", ["sense_ns"], {
            "v_trip": volts(found["v_trip_mv"]), "rbl_fall": f"{rbl_fall:.5f}n"})
        found["t_sense_ns"] = sense["sense_ns"]

        block = BlockFigures.from_figures(found)
        model = access_ns(block)
        read, read_margin = transistor_read(top / "read")
    except FAILURES as error:
        print(f"model.bench: {error}", file=sys.stderr)
        return 1

    print(f"t_timing_ns = {block.t_timing_ns:.4f}")
    print(f"rwl_level_mv = {rwl_level_mv:.1f}")
    print(f"t_row_ns = {block.t_row_ns:.4f}")
    print(f"c_rbl_ff = {block.c_rbl_ff:.3f}")
    print(f"v_trip_mv = {block.v_trip_mv:.1f}")
    print(f"i_stack_ua = {block.i_stack_ua:.3f}")
    print(f"i_keeper_ua = {block.i_keeper_ua:.3f}")
    print(f"keeper_stack_pct = {100 * block.i_keeper_ua / block.i_stack_ua:.2f}")
    print(f"t_rbl_ns = {rbl_ns(block):.4f}")
    print(f"t_sense_ns = {block.t_sense_ns:.4f}")
    print(f"model_access_ns = {model:.4f}")
    print(f"read_access_ns = {read:.4f}")
    print(f"read_error_pct = {abs(model - read) / read * 100:.2f}")
    print(f"read_rbl_margin_mv = {read_margin:.1f}")
    return 0

if __name__ == "__main__":
    sys.exit(main())
