"""Draws the datasheet plots from a read run and an snm run folder."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from tac8t.rawfile import read_raw  # noqa: E402

HERE = Path(__file__).resolve().parent


def read_plot(folder: Path, label: str):
    raw = read_raw(folder / "read_wave.raw")
    time = raw.scale * 1e9
    figure, axes = plt.subplots(figsize=(6, 3.2), dpi=100)
    for name, title in (("clk", "CLK"), ("rwl15", "RWL[15]"), ("rbl15", "RBL[15]"),
                        ("sout15", "sense out"), ("dout15", "DOUT[15]")):
        axes.plot(time, raw[name], label=title)
    axes.set_xlim(4, 20)
    axes.set_xlabel("time (ns)")
    axes.set_ylabel("V")
    axes.set_title(f"Read of a 1, word 15, bit 15 ({label})", fontsize=10)
    axes.legend(fontsize=7, loc="right")
    figure.tight_layout()
    figure.savefig(HERE / "read.png")


def butterfly_plot(folder: Path, label: str):
    raw = read_raw(folder / "butterfly_hold.raw")
    x = raw.scale
    figure, axes = plt.subplots(figsize=(3.4, 3.4), dpi=100)
    axes.plot(x, raw["left"], label="q from qb")
    axes.plot(raw["right"], x, label="qb from q")
    axes.set_xlabel("qb (V)")
    axes.set_ylabel("q (V)")
    axes.set_title(f"Hold butterfly ({label})", fontsize=9)
    axes.set_aspect("equal")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(HERE / "butterfly_tt.png")


if __name__ == "__main__":
    if len(sys.argv) != 5:
        sys.exit("usage: doc/plots.py READ_RUN READ_LABEL SNM_RUN SNM_LABEL")
    read_plot(Path(sys.argv[1]), sys.argv[2])
    butterfly_plot(Path(sys.argv[3]), sys.argv[4])
