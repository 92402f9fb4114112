import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = ROOT / "rtl" / "tac8t_ctrl.sv"
FALLBACK_DIR = ROOT / "build" / "logic_bench"

# Bench name, its source and the summary figure that it reports
BENCHES = {
    "ctrl_tb": (ROOT / "tb" / "tac8t_ctrl_tb.sv", "failures"),
    "ctrl_reset_tb": (ROOT / "tb" / "tac8t_ctrl_reset_tb.sv", "unknown_outputs"),
}


class BenchError(RuntimeError):
    pass


def read_summary(text: str, figure: str) -> dict[str, int]:
    found = {}
    for name in ("checks", figure):
        lines = [line.strip() for line in text.splitlines() if re.match(rf"\s*{name}\b", line)]
        if not lines:
            raise BenchError(f"no '{name} = N' line")
        if len(lines) > 1:
            raise BenchError(f"'{name}' printed {len(lines)} times")
        match = re.fullmatch(rf"{name} = (\d+)", lines[0])
        if match is None:
            raise BenchError(f"unparsed summary line '{lines[0]}'")
        found[name] = int(match.group(1))

    if found["checks"] == 0:
        raise BenchError("checks = 0, the bench checked nothing")
    return found


def tool(name: str) -> str:
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} is not on PATH")
    return path


def run_bench(name: str, source: Path, figure: str, folder: Path, addr_bits: int) -> int:
    compiled = folder / name
    compile_log = folder / f"{name}.compile.log"
    run_log = folder / f"{name}.log"

    # The bench's top module is named after its file
    width = f"-P{source.stem}.ADDR_BITS={addr_bits}"
    with open(compile_log, "w") as log:
        status = subprocess.run([tool("iverilog"), "-g2012", width, "-o", str(compiled), str(source), str(RTL)],
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise BenchError(f"{name}: iverilog exited with {status}, see {compile_log}")

    # -n turns a $stop into an exit, so vvp never waits for a prompt
    with open(run_log, "w") as log:
        status = subprocess.run([tool("vvp"), "-n", str(compiled)], stdin=subprocess.DEVNULL,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = run_log.read_text(errors="replace")
    if status != 0:
        raise BenchError(f"{name}: vvp exited with {status}, see {run_log}")
    if "$finish called" not in text:
        raise BenchError(f"{name}: the bench did not reach its $finish, see {run_log}")

    try:
        return read_summary(text, figure)[figure]
    except BenchError as error:
        raise BenchError(f"{name}: {error}, see {run_log}") from None


def address_bits(argv: list[str]) -> int:
    """4 for the 16-word macro, or the width given as --addr-bits N (6 for tac8t_64)."""
    if len(argv) == 1:
        return 4
    if len(argv) == 3 and argv[1] == "--addr-bits" and argv[2] in ("4", "6"):
        return int(argv[2])
    raise BenchError(f"usage: python3 -m tac8t.logic_bench [--addr-bits 4|6], not {' '.join(argv[1:])}")


def main(argv: list[str]) -> int:
    try:
        addr_bits = address_bits(argv)
        if "SIGNOFF_DIR" in os.environ:
            folder = Path(os.environ["SIGNOFF_DIR"])
        else:
            folder = FALLBACK_DIR
            print(f"logic_bench: SIGNOFF_DIR is not set, logs go to {folder}", file=sys.stderr)
        folder.mkdir(parents=True, exist_ok=True)
        results = {figure: run_bench(name, source, figure, folder, addr_bits)
                   for name, (source, figure) in BENCHES.items()}
    except (BenchError, OSError) as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for figure, value in results.items():
        print(f"{figure} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
