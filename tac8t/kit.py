"""Kit paths and the ngspice start-up file for the project's command benches."""

import os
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
