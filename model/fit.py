import argparse
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from tac8t.printed import FigureError, read_figures, require

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "model_fit"
PLOT = ROOT / "doc" / "model_access.png"
BITS = 256
NOMINAL_VDD = 1.2
NOMINAL_TEMP = 27.0

# SIGNOFF RUNS
# Seven model points at tt (1.0, 1.2 and 1.32 V at -40 and 125 C, and
# nominal) and twenty SNM samples at the supply and temperature ends of
# tt, ss and ff.
RUNS = {
    "model_nominal": ["model", "--corner", "tt"],
    "model_ends": ["model", "--corner", "tt", "--at", "vdd=1.0,1.2,1.32", "--at", "temp=-40,125"],
    "snm": ["snm", "--corner", "tt,ss,ff", "--samples", "20", "--at", "vdd=1.0,1.32", "--at", "temp=-40,125"],
}
PLOT_TEMPS = (-40.0, 27.0, 125.0)
TABLE_VDDS = (1.0, 1.1, 1.2, 1.32)


class FitError(RuntimeError):
    pass


def run_signoff(name: str) -> None:
    command = ["signoff", "sim", "signoff/tac8t.toml", *RUNS[name], "-j", "2", "--out", str(OUT / name)]
    print("running:", " ".join(command), flush=True)
    status = subprocess.run(command, cwd=ROOT).returncode
    if status != 0:
        raise FitError(f"'{' '.join(command)}' ended with exit status {status}")


# RUN FOLDERS

def condition(text: str, where: Path) -> tuple[str, float, float]:
    corner = re.search(r"cornerMOSlv\.lib\s+mos_([a-z]+)", text)
    vdd = re.search(r"^\.param vdd=(\S+)", text, flags=re.M)
    temp = re.search(r"^\.temp (\S+)", text, flags=re.M)
    if not (corner and vdd and temp):
        raise FitError(f"{where}: no corner, supply or temperature in its header")
    return corner.group(1), float(vdd.group(1)), float(temp.group(1))


def model_points(folders: list[Path]) -> list[dict]:
    points = []
    for folder in folders:
        headers = sorted(folder.glob("spec/model/*/header.spice"))
        if not headers:
            raise FitError(f"{folder}: no model runs")
        for header in headers:
            corner, vdd, temp = condition(header.read_text(), header)
            try:
                figures = require(read_figures(header.parent / "command.log"),
                                  ["model_access_ns", "read_access_ns", "read_rbl_margin_mv"])
            except FigureError as error:
                raise FitError(f"{header.parent}: {error}") from None
            points.append(dict(figures, corner=corner, vdd=vdd, temp=temp))
    return points


def snm_samples(folder: Path) -> dict[tuple, dict[str, list[float]]]:
    samples: dict[tuple, dict[str, list[float]]] = {}
    runs = sorted(folder.glob("spec/snm/*_sample_*"))
    if not runs:
        raise FitError(f"{folder}: no SNM sample runs")
    for run in runs:
        key = condition((run / "run.sp").read_text(), run)
        try:
            figures = require(read_figures(run / "post.log"), ["hold_square_mv", "read_square_mv"])
        except FigureError as error:
            raise FitError(f"{run}: {error}") from None
        entry = samples.setdefault(key, {"hold": [], "read": []})
        entry["hold"].append(figures["hold_square_mv"])
        entry["read"].append(figures["read_square_mv"])
    return samples


# FITS
# Terms in dV = VDD - 1.2 V and dT = (T - 27 C) / 100: 1, dV, dV^2, dT, dV dT

CURVED = (0, 1, 2, 3, 4)
PLANE = (0, 1, 3)


def terms(vdd, temp, columns) -> np.ndarray:
    x = np.asarray(vdd, dtype=float) - NOMINAL_VDD
    y = (np.asarray(temp, dtype=float) - NOMINAL_TEMP) / 100
    every = np.stack([np.ones_like(x), x, x * x, y, x * y], axis=-1)
    return every[..., list(columns)]


def fit(vdd, temp, value, columns) -> np.ndarray:
    if len(value) <= len(columns):
        raise FitError(f"{len(value)} points cannot fit {len(columns)} coefficients")
    coefficients, *_ = np.linalg.lstsq(terms(vdd, temp, columns), np.asarray(value, dtype=float), rcond=None)
    return coefficients


def evaluate(coefficients, columns, vdd, temp):
    return terms(vdd, temp, columns) @ coefficients


def log10_tail(z: float) -> float:
    p = 0.5 * math.erfc(z / math.sqrt(2))
    if p > 0:
        return math.log10(p)

    # far tail where erfc underflows
    return (-z * z / 2 - math.log(z * math.sqrt(2 * math.pi))) / math.log(10)


def log10_any_of(log_p: float, bits: int) -> float:
    return math.log10(-math.expm1(bits * math.log1p(-10 ** log_p))) if log_p > -15 else log_p + math.log10(bits)


# REPORT

def report_access(points: list[dict]) -> np.ndarray:
    tt = [p for p in points if p["corner"] == "tt"]
    vdd = [p["vdd"] for p in tt]
    temp = [p["temp"] for p in tt]
    access = fit(vdd, temp, [p["model_access_ns"] for p in tt], CURVED)
    margin = fit(vdd, temp, [p["read_rbl_margin_mv"] for p in tt], CURVED)

    print("READ DELAY AND RBL MARGIN AT TT")
    print("Fitted as c0 + c1 dV + c2 dV^2 + c3 dT + c4 dV dT, with dV = VDD - 1.2 V and dT = (T - 27 C) / 100.")
    print("The delay is the model's access, and the margin is the transistor read's RBL margin.")
    print("model access ns:   " + "  ".join(f"c{k} = {c:+.4f}" for k, c in enumerate(access)))
    print("read RBL margin mV: " + "  ".join(f"c{k} = {c:+.2f}" for k, c in enumerate(margin)))
    print()
    print(f"{'VDD V':>6} {'T C':>6} {'model ns':>9} {'read ns':>8} {'error %':>8} {'fit ns':>7} "
          f"{'margin mV':>10} {'fit mV':>7}")
    for p in sorted(tt, key=lambda p: (p["vdd"], p["temp"])):
        error = (p["model_access_ns"] - p["read_access_ns"]) / p["read_access_ns"] * 100
        print(f"{p['vdd']:6.2f} {p['temp']:6.0f} {p['model_access_ns']:9.4f} {p['read_access_ns']:8.4f} "
              f"{error:+8.2f} {evaluate(access, CURVED, p['vdd'], p['temp']):7.4f} "
              f"{p['read_rbl_margin_mv']:10.1f} {evaluate(margin, CURVED, p['vdd'], p['temp']):7.1f}")
    print()
    return access


def report_bit_fail(samples: dict) -> None:
    print("BIT-FAIL PROBABILITY FROM THE SNM SPREAD")
    print("P = Phi(-mean/sigma) of the largest-square SNM of a cell, the worse of hold and read,")
    print(f"and 1 - (1 - P)^{BITS} for the macro.")
    print(f"{'corner':>6} {'VDD V':>6} {'T C':>6} {'n':>3} {'hold mV':>15} {'read mV':>15} {'z':>6} "
          f"{'log10 P cell':>13} {'log10 P macro':>14}")
    by_corner: dict[str, list] = {}
    for (corner, vdd, temp), entry in sorted(samples.items()):
        spread = {}
        for kind in ("hold", "read"):
            values = np.array(entry[kind])
            if values.size < 2 or values.std(ddof=1) <= 0:
                raise FitError(f"{corner} {vdd} V {temp} C: {values.size} {kind} SNM sample(s) give no spread")
            spread[kind] = (values.mean(), values.std(ddof=1))
        z = min(mean / sigma for mean, sigma in spread.values())
        log_cell = log10_tail(z)
        print(f"{corner:>6} {vdd:6.2f} {temp:6.0f} {len(entry['hold']):3d} "
              f"{spread['hold'][0]:7.1f} +- {spread['hold'][1]:4.1f} "
              f"{spread['read'][0]:7.1f} +- {spread['read'][1]:4.1f} "
              f"{z:6.2f} {log_cell:13.1f} {log10_any_of(log_cell, BITS):14.1f}")
        by_corner.setdefault(corner, []).append((vdd, temp, z))

    print()
    print("z fitted as c0 + c1 dV + c3 dT at each corner:")
    for corner, rows in by_corner.items():
        vdd, temp, z = (np.array(column) for column in zip(*rows))
        plane = fit(vdd, temp, z, PLANE)
        print(f"{corner}: z = {plane[0]:.2f} {plane[1]:+.2f} dV {plane[2]:+.2f} dT")
        for v in TABLE_VDDS:
            cells = []
            for t in PLOT_TEMPS:
                zf = float(evaluate(plane, PLANE, v, t))
                cells.append(f"{t:4.0f} C: z {zf:5.1f}, log10 P macro {log10_any_of(log10_tail(zf), BITS):7.1f}")
            print(f"   {v:.2f} V   " + "   ".join(cells))
    print()
    print("Note that twenty samples fix only the mean and sigma. Every probability above lies far beyond")
    print("the samples, so it is an extrapolation of a normal tail and not a measured fail rate.")


# PLOT

def draw(points: list[dict], access: np.ndarray) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=100)
    supply = np.linspace(1.0, 1.32, 33)
    for temp, colour in zip(PLOT_TEMPS, ("tab:blue", "tab:green", "tab:red")):
        axes.plot(supply, evaluate(access, CURVED, supply, np.full_like(supply, temp)),
                  color=colour, label=f"model fit, {temp:.0f} C")
        near = [p for p in points if p["corner"] == "tt" and p["temp"] == temp]
        axes.plot([p["vdd"] for p in near], [p["read_access_ns"] for p in near], "o",
                  color=colour, markerfacecolor="none")
    axes.plot([], [], "o", color="grey", markerfacecolor="none", label="transistor read")
    axes.set_xlabel("VDD (V)")
    axes.set_ylabel("read access at tt (ns)")
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8)
    figure.tight_layout()
    PLOT.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(PLOT)
    plt.close(figure)
    print(f"wrote {PLOT} ({PLOT.stat().st_size // 1024} kB)")


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m model.fit")
    parser.add_argument("--reuse", action="store_true",
                        help=f"read the runs already under {OUT} instead of running them again")
    args = parser.parse_args(argv)
    try:
        if not args.reuse:
            for name in RUNS:
                run_signoff(name)
        points = model_points([OUT / "model_nominal", OUT / "model_ends"])
        samples = snm_samples(OUT / "snm")
        access = report_access(points)
        report_bit_fail(samples)
        draw(points, access)
    except (FitError, OSError, ValueError, ImportError) as error:
        print(f"model.fit: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
