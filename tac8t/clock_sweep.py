"""Shortest CLK high and low times of the macro, as a signoff command bench."""

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from .kit import SetupError, kit_models, run_ngspice
from .printed import FigureError, read_figures
from .rawfile import RawFileError, read_raw
from .setup_hold import BenchError, word_read

ROOT = Path(__file__).resolve().parent.parent
BITS = 16
FIRST_EDGE_NS = 5.0
HOLD_NS = 0.3          # inputs change this long after each rising edge, as in the macro bench
EDGE_PS = 100
LONG_NS = 12.5         # the phase that is not swept, as at 40 MHz
RANGE_NS = (0.5, 12.5)
STEPS = 5

# Word 0 starts at 0x0000 and word 15 at 0xFFFF; every read changes DOUT, so a read that comes
# too early or too short leaves the previous word.
CYCLES = [
    dict(op="read", addr=15, expect=0xFFFF),
    dict(op="read", addr=0, expect=0x0000),
    dict(op="write", addr=0, data=0xFFFF),
    dict(op="write", addr=15, data=0x0000),
    dict(op="read", addr=0, expect=0xFFFF),
    dict(op="read", addr=15, expect=0x0000),
]
START = {0: 0x0000, 15: 0xFFFF}


def levels(cycle: dict) -> dict:
    write = cycle["op"] == "write"
    found = {"men": 1, "wen": int(write), "rst_n": 1}
    found.update({f"a{bit}": (cycle["addr"] >> bit) & 1 for bit in range(4)})
    found.update({f"d{bit}": (cycle.get("data", 0) >> bit) & 1 for bit in range(BITS)})
    return found


def edges(high_ns: float, low_ns: float) -> list[float]:
    return [FIRST_EDGE_NS + n * (high_ns + low_ns) for n in range(len(CYCLES) + 1)]


def sources(high_ns: float, low_ns: float) -> list[str]:
    rising = edges(high_ns, low_ns)
    half = EDGE_PS / 2000
    lines = [f"vclk clk_s 0 pulse(0 {{vdd}} {FIRST_EDGE_NS - half:.4f}n {EDGE_PS}p {EDGE_PS}p "
             f"{high_ns - EDGE_PS / 1000:.4f}n {high_ns + low_ns:.4f}n)", "rclk clk_s clk 50"]
    first = levels(CYCLES[0])
    for pin, start in first.items():
        points = [f"0 {{vdd*{start}}}"]
        last = start
        for n in range(1, len(CYCLES)):
            now = levels(CYCLES[n])[pin]
            if now != last:
                move = rising[n - 1] + HOLD_NS
                points += [f"{move - half:.4f}n {{vdd*{last}}}", f"{move + half:.4f}n {{vdd*{now}}}"]
                last = now
        lines += [f"v{pin} {pin}_s 0 pwl({' '.join(points)})", f"r{pin} {pin}_s {pin} 50"]
    return lines


def initial_state() -> list[str]:
    lines = []
    for word in range(16):
        value = START.get(word, 0x5555 if word % 2 else 0xAAAA)
        for bit in range(BITS):
            node = f"xmacro.xcore.xcol{bit}_xcell{word}"
            q, qb = ("{vdd}", "0") if (value >> bit) & 1 else ("0", "{vdd}")
            lines.append(f".ic v({node}_q)={q} v({node}_qb)={qb}")
    for bit in range(BITS):
        lines.append(f".ic v(xmacro.xcore.xout{bit}_m)=0 v(xmacro.xcore.xout{bit}_s)={{vdd}} v(q{bit})=0")
        lines.append(f".ic v(xmacro.xcore.rbl{bit})={{vdd}} v(xmacro.xcore.wbl{bit})={{vdd}} "
                     f"v(xmacro.xcore.wblb{bit})={{vdd}}")
    return lines


def deck(high_ns: float, low_ns: float, header: str, netlist: str) -> str:
    stop = edges(high_ns, low_ns)[-1]
    dout = " ".join(f"v(q{bit})" for bit in range(BITS))
    body = [
        f"tac8t clock: CLK high {high_ns:.3f} ns, low {low_ns:.3f} ns",
        header,
        f".include {netlist}",
        f'.model tac8t_ctrl_sim d_cosim(simulation="ivlng" sim_args=["{ROOT}/build/rtl/tac8t_ctrl"] '
        "delay={ctrl_latch_delay})",
        ".csparam vsup={vdd}",
        "vdd vdd 0 {vdd}",
        *sources(high_ns, low_ns),
        f".include {ROOT}/benches/inc/dut.inc",
        *initial_state(),
        f".save v(clk) {dout}",
        f".include {ROOT}/benches/inc/save_cells.inc",
        ".option klu xtrtol=5",
        f".tran 0.1n {stop:.3f}n",
        ".control",
        "set num_threads=1",
        "run",
        f"write dout.raw v(clk) {dout}",
        ".endc",
        f".include {ROOT}/benches/inc/unresolved.inc",
        ".end",
    ]
    return "\n".join(body) + "\n"


def reads_right(folder: Path, high_ns: float, low_ns: float, vdd: float) -> bool:
    """DOUT just before each rising edge that follows a read."""
    raw = read_raw(str(folder / "dout.raw"))
    names = [f"v(q{bit})" for bit in range(BITS)]
    rising = edges(high_ns, low_ns)
    for n, cycle in enumerate(CYCLES):
        if cycle["op"] != "read":
            continue
        at = rising[n + 1] - 0.2e0
        index = int((raw.scale < at * 1e-9).sum()) - 1
        if index < 0:
            raise BenchError(f"{folder}: no point before {at:.2f} ns")
        sample = {name: raw[name][: index + 1] for name in names}
        if word_read(sample, names, vdd) != cycle["expect"]:
            return False
    return True


def run(high_ns, low_ns, folder, header, netlist, vdd) -> bool:
    try:
        text = run_ngspice(folder, deck(high_ns, low_ns, header, netlist))
    except SetupError as error:
        raise BenchError(f"high {high_ns:.3f} ns, low {low_ns:.3f} ns: {error}") from None
    if read_figures(text).get("unresolved_cells") != 0:
        raise BenchError(f"{folder}: cells unresolved or not counted")
    return reads_right(folder, high_ns, low_ns, vdd)


def shortest(phase: str, top: Path, header: str, netlist: str, vdd: float, log) -> tuple[str, float]:
    """Bisects the swept phase with the other at LONG_NS: ('met', t) or the end of the range."""
    low, high = RANGE_NS
    trials = 0

    def attempt(value):
        nonlocal trials
        trials += 1
        times = (value, LONG_NS) if phase == "high" else (LONG_NS, value)
        passed = run(*times, top / phase / f"try{trials}", header, netlist, vdd)
        print(f"{phase} {value:.3f} ns: {'pass' if passed else 'FAIL'}", file=log, flush=True)
        return passed

    if not attempt(high):
        return "fails", high
    if attempt(low):
        return "below", low
    for _ in range(STEPS):
        middle = (low + high) / 2
        if attempt(middle):
            high = middle
        else:
            low = middle
    return "met", high


def dout_delay_ns(top: Path, high_ns: float, header: str, netlist: str, vdd: float) -> float:
    """CLK rise to DOUT mid-swing for the read of word 15, at the shortest high time."""
    folder = top / "dout"
    if not run(high_ns, LONG_NS, folder, header, netlist, vdd):
        raise BenchError(f"{folder}: the read at the shortest high time failed on a rerun")
    raw = read_raw(str(folder / "dout.raw"))
    time, clk, dout = raw.scale, raw["v(clk)"], raw["v(q15)"]
    half = vdd / 2
    rise = next(time[k] for k in range(1, len(time)) if clk[k - 1] < half <= clk[k])
    out = next(time[k] for k in range(1, len(time)) if time[k] > rise and dout[k - 1] < half <= dout[k])
    return (out - rise) * 1e9


def main() -> int:
    try:
        for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD"):
            if key not in os.environ:
                raise BenchError(f"{key} is not set")
        if not (ROOT / "build" / "rtl" / "tac8t_ctrl").is_file():
            raise BenchError("the control is not built; run 'make ctrl' first")
        top = Path(os.environ["SIGNOFF_DIR"])
        header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        netlist = os.environ["SIGNOFF_NETLIST"]
        vdd = float(os.environ["SIGNOFF_VDD"])
        kit_models()
        with open(top / "search.log", "w") as log, ThreadPoolExecutor(2) as pool:
            found = {phase: pool.submit(shortest, phase, top, header, netlist, vdd, log) for phase in ("high", "low")}
            results = {phase: future.result() for phase, future in found.items()}
        for phase, (outcome, value) in results.items():
            if outcome != "met":
                raise BenchError(f"the {phase} time {'passes' if outcome == 'below' else 'fails'} at "
                                 f"{value:.3f} ns, the end of the range searched")
        delay = dout_delay_ns(top, results["high"][1], header, netlist, vdd)

        # the two shortest phases were each found with the other phase long; try them together
        together = run(results["high"][1], results["low"][1], top / "together", header, netlist, vdd)
    except (BenchError, SetupError, FigureError, RawFileError, OSError, StopIteration) as error:
        print(f"clock_sweep: {error}", file=sys.stderr)
        return 1
    high, low = results["high"][1], results["low"][1]
    print(f"high_ns = {high:.3f}")
    print(f"low_ns = {low:.3f}")
    print(f"frequency_mhz = {1000 / (high + low):.1f}")
    print(f"clk_to_dout_ns = {delay:.3f}")
    print(f"both_shortest_pass = {int(together)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
