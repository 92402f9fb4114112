"""Kit paths and the ngspice start-up file for the project's command benches."""

import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class SetupError(RuntimeError):
    pass


def kit_models() -> Path:
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SetupError("PDK_ROOT is not set; it must point at the folder holding ihp-sg13g2")
    models = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (models / "models" / "cornerMOSlv.lib").is_file():
        raise SetupError(f"the IHP SG13G2 kit is not installed under {pdk_root} "
                         f"(no {models / 'models' / 'cornerMOSlv.lib'})")
    return models


def spiceinit(models: Path, root: Path = ROOT) -> str:
    osdi = models / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck"]
    for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"):
        lines.append(f"osdi {osdi / name}")
    lines.append(f"setcs sourcepath = ( $sourcepath '{root}' )")
    return "\n".join(lines) + "\n"


def command_deck(path: Path, edit=None) -> str:
    """A bench deck as signoff builds one: title, corner header, block netlist, then the body."""
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    title, body = path.read_text().replace("$ROOT", str(ROOT)).split("\n", 1)
    if edit is not None:
        body = edit(body)
    return f"{title}\n{header}\n.include {netlist}\n{body}"


def run_ngspice(folder: Path, deck: str) -> str:
    """Runs one deck in its own folder and returns its log, or raises if ngspice failed."""
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit(kit_models()))
    (folder / "run.sp").write_text(deck)
    with open(folder / "run.log", "w") as log:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT).returncode
    text = (folder / "run.log").read_text(errors="replace")
    broken = [line for line in text.splitlines()
              if line.startswith("Error") or "mismatched XSPICE" in line or "error:" in line]
    if status != 0 or broken:
        raise SetupError(f"ngspice failed in {folder} ({broken[0] if broken else f'exit status {status}'})")
    return text


def header(models: Path, corner: str, vdd: float, temp: float, files=()) -> str:
    """A corner of the kit for decks that signoff does not build, such as the flow's derate chain."""
    process = corner.split("_")[1]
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
