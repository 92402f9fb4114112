import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
DECK = ROOT / "tests" / "cases" / "ctrl_cosim.sp"
SOURCES = [ROOT / "rtl" / "tac8t_ctrl_cosim.sv", ROOT / "rtl" / "tac8t_ctrl.sv"]
MODEL_PATH = "$ROOT/build/rtl/tac8t_ctrl"

# Corner, supply, temperature and the delays that the cell file must pick at that supply (ps)
CASES = {
    "tt": ("mos_tt", "1.2", "27",
           {"ctrl_latch_ps": 210, "ctrl_open_tree_ps": 218, "ctrl_setup_path_ps": 604, "ctrl_hold_path_ps": 354}),
    "ss_1v0": ("mos_ss", "1.0", "-40",
               {"ctrl_latch_ps": 403, "ctrl_open_tree_ps": 403, "ctrl_setup_path_ps": 1197, "ctrl_hold_path_ps": 569}),
}

BROKEN_RUN = re.compile(r"Timestep too small|simulation\(s\) aborted|d_cosim failed|Cannot open|Unable to open")


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


def kit():
    if "PDK_ROOT" not in os.environ:
        pytest.fail("PDK_ROOT is not set")
    kit_root = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"
    if not (kit_root / "libs.tech/ngspice/models/cornerMOSlv.lib").is_file():
        pytest.fail(f"no SG13G2 MOS models under {kit_root}")
    osdi = sorted((kit_root / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        pytest.fail(f"no OSDI models under {kit_root}")
    return osdi


@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    iverilog = tool("iverilog")
    output = tmp_path_factory.mktemp("rtl") / "tac8t_ctrl"
    done = subprocess.run([iverilog, "-g2012", "-o", str(output), *map(str, SOURCES)],
                          capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert done.stdout.strip() == "" and done.stderr.strip() == "", "iverilog warned:\n" + done.stderr
    return output


def figures(log):
    found = {}
    for name, value in re.findall(r"(?m)^(ctrl_\w+) = (\S+)\s*$", log):
        assert name not in found, f"{name} printed twice"
        found[name] = float(value)
    return found


def corner_deck(text, section, vdd, temp):
    edits = [
        (r"(?m)^(\.lib \S+cornerMOSlv\.lib) mos_tt$", rf"\1 {section}"),
        (r"(?m)^\.param vdd=1\.2$", f".param vdd={vdd}"),
        (r"(?m)^\.temp 27$", f".temp {temp}"),
    ]
    for pattern, replacement in edits:
        text, count = re.subn(pattern, replacement, text)
        assert count == 1, f"deck line {pattern} not found exactly once"
    return text


@pytest.mark.parametrize("case", sorted(CASES))
def test_ctrl_cosim(case, compiled, tmp_path):
    ngspice = tool("ngspice")
    osdi = kit()
    section, vdd, temp, chosen = CASES[case]

    text = DECK.read_text()
    assert text.count(MODEL_PATH) == 1, "the deck's d_cosim model path has changed"
    text = text.replace(MODEL_PATH, str(compiled)).replace("$ROOT", str(ROOT))
    (tmp_path / "ctrl_cosim.sp").write_text(corner_deck(text, section, vdd, temp))
    init = ["set num_threads=1", *(f"osdi {path}" for path in osdi),
            f"setcs sourcepath = ( $sourcepath {ROOT} )"]
    (tmp_path / ".spiceinit").write_text("\n".join(init) + "\n")

    environment = dict(os.environ, SPICE_USERINIT_DIR=str(tmp_path))
    done = subprocess.run([ngspice, "-b", "ctrl_cosim.sp"], cwd=tmp_path, env=environment,
                          capture_output=True, text=True)
    log = done.stdout + done.stderr
    (tmp_path / "ctrl_cosim.log").write_text(log)
    assert done.returncode == 0, log[-3000:]
    broken = BROKEN_RUN.search(log)
    assert broken is None, f"ngspice run is not usable ({broken[0] if broken else ''}), see {tmp_path}"

    found = figures(log)
    assert "ctrl_failures" in found, f"no ctrl_failures line, see {tmp_path}"
    for name, value in chosen.items():
        assert found.get(name) == value, f"{name} = {found.get(name)} at {vdd} V, expected {value}"
    failed = [line for line in log.splitlines() if line.startswith("fail ")]
    assert found["ctrl_failures"] == 0, "\n".join(failed)
