"""The control's OpenROAD flow with its 1.0 V derate chain, as a signoff command bench."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from .kit import SetupError, header, kit_models, spiceinit

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
CONFIG = FLOW / "config.mk"
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "tac8t_ctrl" / "base"
REPORTS = WORK / "reports" / "ihp-sg13g2" / "tac8t_ctrl" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "tac8t_ctrl" / "base"
NETLIST = WORK / "tac8t_ctrl_routed.v"
ADDR_BITS = 4
COMMITTED_GATES = ROOT / "cells" / "tac8t_ctrl_gates.spice"
GATES_SUBCIRCUIT = "tac8t_ctrl_gates"
BRIDGES = ROOT / "cells" / "tac8t_ctrl_io.spice"
BRIDGE_PARAM = re.compile(r"^\.param (ctrl_\w+) = \{vdd > 1\.26 \? ([0-9.]+)n : \(vdd > 1\.1 \? ([0-9.]+)n : ([0-9.]+)n\)\}$", re.M)
CHAIN_DECK = ROOT / "benches" / "derate_chain.sp"

# LIBERTY CORNERS
LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "typical": "sg13g2_stdcell_typ_1p20V_25C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
GATING = ("slow", "fast")
OCV = 0.05

# The chain runs at ss 1.0 V at both ends of the range, against the slow Liberty's own point.
CHAIN_RUNS = {"cold_1v0": (1.0, -40.0), "hot_1v0": (1.0, 125.0), "liberty": (1.08, 125.0)}

DATA_PINS = ["wen"] + [f"addr[{bit}]" for bit in range(4)] + [f"din[{bit}]" for bit in range(16)]
ENABLE_PINS = ["men", "rst_n"]
PORT_GROUPS = {"enable": ["men_q", "read_q", "write_q"], "addr": [f"addr_q[{bit}]" for bit in range(4)],
               "din": [f"din_q[{bit}]" for bit in range(16)]}
LATCH_Q = re.compile(r"/Q \(sg13g2_dlhq_1\)$")

# Output ports have no output delay on purpose, so these two warnings are expected.
EXPECTED_WARNING = re.compile(r"^Warning: There are \d+ (output ports missing set_output_delay|unconstrained endpoints)\.$")
OUTPUT_PORT = re.compile(r"^(men_q|read_q|write_q|addr_q\[\d+\]|din_q\[\d+\])$")

TWO_COLUMNS = re.compile(r"^\s*(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(?:[v^]\s+)?(.*\S)\s*$")
ONE_COLUMN = re.compile(r"^\s*(-?\d+\.\d+)\s+(data arrival time|data required time|slack \((?:MET|VIOLATED)\))\s*$")
BORROW = re.compile(r"^(max time borrow|actual time borrow)\s+(-?\d+\.\d+)\s*$")


class FlowError(RuntimeError):
    pass


def configure(addr_bits: int) -> None:
    """Points the bench at the control of the 16-word macro (4 address bits, the defaults above)
    or at that of tac8t_64 (6), which has its own flow settings, work area, gate netlist and
    co-simulation wrapper."""
    global CONFIG, WORK, RESULTS, REPORTS, LOGS, NETLIST, ADDR_BITS, COMMITTED_GATES, GATES_SUBCIRCUIT, BRIDGES, \
        DATA_PINS, PORT_GROUPS
    if addr_bits == 4:
        return
    if addr_bits != 6:
        raise FlowError(f"the control has 4 or 6 address bits, not {addr_bits}")
    nickname = "tac8t_ctrl64"
    CONFIG = FLOW / "config64.mk"
    WORK = ROOT / "build" / "flow64"
    RESULTS = WORK / "results" / "ihp-sg13g2" / nickname / "base"
    REPORTS = WORK / "reports" / "ihp-sg13g2" / nickname / "base"
    LOGS = WORK / "logs" / "ihp-sg13g2" / nickname / "base"
    NETLIST = WORK / "tac8t_ctrl_routed.v"
    ADDR_BITS = addr_bits
    COMMITTED_GATES = ROOT / "cells" / "tac8t_ctrl64_gates.spice"
    GATES_SUBCIRCUIT = "tac8t_ctrl64_gates"
    BRIDGES = ROOT / "cells" / "tac8t_ctrl64_io.spice"
    DATA_PINS = ["wen"] + [f"addr[{bit}]" for bit in range(addr_bits)] + [f"din[{bit}]" for bit in range(16)]
    PORT_GROUPS = {**PORT_GROUPS, "addr": [f"addr_q[{bit}]" for bit in range(addr_bits)]}


def address_bits(argv: list[str]) -> int:
    if len(argv) == 1:
        return 4
    if len(argv) == 3 and argv[1] == "--addr-bits" and argv[2] in ("4", "6"):
        return int(argv[2])
    raise FlowError(f"usage: python3 -m tac8t.flow_bench [--addr-bits 4|6], not {' '.join(argv[1:])}")


def log_folder() -> Path:
    folder = Path(os.environ["SIGNOFF_DIR"]) if os.environ.get("SIGNOFF_DIR") else WORK
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def run(command: list[str], log: Path, cwd: Path, env: dict | None = None) -> str:
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT).returncode
    text = log.read_text(errors="replace")
    if status != 0:
        raise FlowError(f"{' '.join(command[:3])} ... failed with status {status}, see {log}")
    return text


# DERATE CHAIN

def derate_chain(folder: Path) -> tuple[float, dict[str, float]]:
    models = kit_models()
    cells = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
    if not cells.is_file():
        raise FlowError(f"no standard-cell SPICE at {cells}")
    title, body = CHAIN_DECK.read_text().split("\n", 1)

    delays = {}
    for name, (vdd, temp) in CHAIN_RUNS.items():
        run_folder = folder / "derate_chain" / name
        run_folder.mkdir(parents=True, exist_ok=True)
        (run_folder / ".spiceinit").write_text(spiceinit(models))
        (run_folder / "run.sp").write_text(title + "\n" + header(models, "mos_ss", vdd, temp, [cells]) + body)
        text = run(["ngspice", "-b", "run.sp"], run_folder / "run.log", run_folder)
        if any(line.startswith("Error") or "error:" in line for line in text.splitlines()):
            raise FlowError(f"derate chain {name}: ngspice reported an error, see {run_folder / 'run.log'}")
        found = re.findall(r"^chain_delay_ps = ([-+0-9.eE]+)$", text, re.M)
        if len(found) != 1 or float(found[0]) <= 0:
            raise FlowError(f"derate chain {name}: no chain delay in {run_folder / 'run.log'}")
        delays[name] = float(found[0])

    ratio = max(delays["cold_1v0"], delays["hot_1v0"]) / delays["liberty"]
    return ratio, delays


# FLOW

def run_flow(folder: Path, environment: dict) -> None:
    for part in ("logs", "objects", "reports", "results", "tmp"):
        shutil.rmtree(WORK / part, ignore_errors=True)
    (WORK / "tmp").mkdir(parents=True)

    # make runs from build/flow, so that nothing the tools write lands under FLOW_HOME
    makefile = Path(os.environ["FLOW_HOME"]) / "Makefile"
    make = ["make", "-f", str(makefile), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={WORK}"]
    run(make + ["finish"], folder / "flow_make.log", WORK, environment)
    run(make + ["drc"], folder / "flow_drc.log", WORK, environment)
    for name in ("6_final.odb", "6_final.spef", "6_final.v"):
        if not (RESULTS / name).is_file():
            raise FlowError(f"the flow left no {RESULTS / name}")


def route_violations() -> dict[str, int]:
    metrics = LOGS / "5_2_route.json"
    if not metrics.is_file():
        raise FlowError(f"no detailed-route metrics {metrics}")
    text = metrics.read_text()
    found = re.search(r'"detailedroute__route__drc_errors"\s*:\s*(\d+)', text)
    if not found:
        raise FlowError(f"no detailed-route violation count in {metrics}")

    database = REPORTS / "6_drc.lyrdb"
    if not database.is_file():
        raise FlowError(f"no DRC report {database}")
    drc = database.read_text()
    descriptions = dict(re.findall(r"<category>\s*<name>(.*?)</name>\s*<description>(.*?)</description>", drc, re.S))
    items = re.findall(r"<item>.*?<category>'?(.*?)'?</category>.*?</item>", drc, re.S)
    count_file = REPORTS / "6_drc_count.rpt"
    if not count_file.is_file() or int(count_file.read_text().split()[0]) != len(items):
        raise FlowError(f"DRC items in {database} do not match {count_file}")

    # The global density and coverage rules are judged on the whole chip after fill, as signoff
    # itself leaves them out of a plain block. They are counted apart and printed.
    density = [rule for rule in items
               if "density [%]" in descriptions.get(rule, "") or "coverage ratio" in descriptions.get(rule, "")]
    return {"route": int(found.group(1)), "drc": len(items) - len(density), "density": len(density)}


# TIMING

def sections(text: str) -> dict[str, str]:
    parts = re.split(r"^@@ (.*)$", text, flags=re.M)
    if "end" not in parts:
        raise FlowError("the timing session stopped before its end marker")
    return {parts[index].strip(): parts[index + 1] for index in range(1, len(parts) - 1, 2)}


def parse_path(text: str) -> dict:
    if "No paths found" in text:
        raise FlowError("a timing report found no path")
    path = {"start": re.search(r"^Startpoint: (\S+)", text, re.M).group(1),
            "end": re.search(r"^Endpoint: (\S+)", text, re.M).group(1)}
    launch = True
    for line in text.splitlines():
        two = TWO_COLUMNS.match(line)
        one = ONE_COLUMN.match(line)
        borrow = BORROW.match(line)
        if two:
            delay, time, description = float(two.group(1)), float(two.group(2)), two.group(3)
            side = "launch" if launch else "capture"
            if description.startswith("clock open ("):
                path[f"{side}_edge"] = time
            elif description == "input external delay":
                path["input_delay"] = time
            elif description == "clock source latency":
                path["latency"] = delay
            elif description.endswith("/GATE (sg13g2_dlhq_1)"):
                path["gate"] = time
            elif description.startswith("library hold time") or description.startswith("library setup time"):
                path["check"] = delay
            elif description == "time borrowed from endpoint":
                path["borrowed"] = delay
        elif one:
            if one.group(2) == "data arrival time" and launch:
                path["arrival"] = float(one.group(1))
                launch = False
            elif one.group(2).startswith("slack"):
                path["slack"] = float(one.group(1))
        elif borrow:
            path["max_borrow" if borrow.group(1).startswith("max") else "actual_borrow"] = float(borrow.group(2))

    needed = ["launch_edge", "input_delay", "arrival", "capture_edge", "latency", "gate", "slack"]
    missing = [key for key in needed if key not in path]
    if missing:
        raise FlowError(f"path {path['start']} -> {path['end']}: no {', '.join(missing)} in the report")
    path["pin_delay"] = path["arrival"] - path["input_delay"]
    path["tree"] = path["gate"] - path["capture_edge"] - path["latency"]
    return path


def split_paths(text: str) -> list[dict]:
    paths = [parse_path(part) for part in re.split(r"(?=^Startpoint: )", text, flags=re.M) if part.startswith("Startpoint")]
    if not paths:
        raise FlowError("a timing report holds no path")
    return paths


def setup_margin(path: dict) -> float:
    # A latch that borrows shows a slack of 0. What is left of the borrow is its margin to the
    # closing edge of OPEN.
    if "actual_borrow" in path and path["slack"] >= 0:
        return path["slack"] + path["max_borrow"] - path["actual_borrow"]
    return path["slack"]


def port_delay(text: str) -> float:
    """Delay from the latch's Q to the output port along the latest path into that port."""
    q_time = arrival = None
    for line in text.splitlines():
        two = TWO_COLUMNS.match(line)
        one = ONE_COLUMN.match(line)
        if two and LATCH_Q.search(two.group(3)):
            q_time = float(two.group(2))
        elif one and one.group(2) == "data arrival time" and arrival is None:
            arrival = float(one.group(1))
    if q_time is None or arrival is None:
        raise FlowError("a latch-to-port report holds no latch Q or no arrival time")
    return arrival - q_time


def check_setup(text: str) -> None:
    for line in text.strip().splitlines():
        if EXPECTED_WARNING.match(line) or OUTPUT_PORT.match(line.strip()):
            continue
        raise FlowError(f"check_setup: {line.strip()}")


def time_corner(corner: str, derates: tuple[float, float], folder: Path) -> dict:
    liberty = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib" / LIBERTY[corner]
    environment = dict(os.environ, TAC8T_LIBERTY=str(liberty), TAC8T_RESULTS=str(RESULTS),
                       TAC8T_SDC=str(FLOW / "constraint.sdc"), TAC8T_TIMING_CORNER=corner,
                       TAC8T_LATE_DERATE=f"{derates[0]:.4f}", TAC8T_EARLY_DERATE=f"{derates[1]:.4f}")
    if corner == "typical":
        environment["TAC8T_NETLIST"] = str(NETLIST)
    command = ["openroad", "-no_init", "-no_splash", "-threads", "2", "-exit", str(FLOW / "corner_timing.tcl")]
    text = run(command, folder / f"timing_{corner}.log", WORK, environment)
    for line in text.splitlines():
        if line.startswith("Error") or line.startswith("[ERROR"):
            raise FlowError(f"{corner} timing: {line}")

    parts = sections(text)
    check_setup(parts["check_setup"])
    holds = split_paths(parts["endpoints min"])
    setups = split_paths(parts["endpoints max"])
    pins = {}
    for pin in DATA_PINS + ENABLE_PINS:
        shortest = split_paths(parts[f"pin {pin} min"])[0]
        longest = split_paths(parts[f"pin {pin} max"])[0]
        if shortest["start"] != pin or longest["start"] != pin:
            raise FlowError(f"{corner} timing: the report for {pin} starts elsewhere")
        pins[pin] = {"min": shortest, "max": longest}

    ports = {}
    for group, names in PORT_GROUPS.items():
        for name in names:
            key = f"port {name}"
            if key not in parts:
                raise FlowError(f"{corner} timing: no latch-to-port report for {name}")
            ports[name] = port_delay(parts[key])

    result = {
        "ports": ports,
        "derates": derates,
        "latency": holds[0]["latency"],
        "hold": min(path["slack"] for path in holds),
        "setup": min(setup_margin(path) for path in setups),
        "tree_min": min(path["tree"] for path in holds),
        "tree_max": max(path["tree"] for path in holds),
        "pins": pins,
    }
    if corner == "typical":
        found = re.search(r"^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)", parts["power"], re.M)
        if not found:
            raise FlowError("typical timing: no total in the power report")
        result["power_uw"] = float(found.group(4)) * 1e6
    return result


def hand_check(timing: dict) -> tuple[str, float, float]:
    # The flow's hold slack of the worst pin against 0.3 + d_pin - L - T - t_hold, with every
    # term read from that pin's own report
    pin, paths = min(timing["pins"].items(), key=lambda item: item[1]["min"]["slack"])
    path = paths["min"]
    if abs(path["launch_edge"] - path["capture_edge"]) > 1e-9:
        raise FlowError(f"hold path of {pin} is not checked against the edge that launched it")
    input_delay = path["input_delay"] - path["launch_edge"]
    hand = input_delay + path["pin_delay"] - path["latency"] - path["tree"] - path["check"]
    return pin, hand, path["slack"]


# GATE-LEVEL NETLIST

def gates_command(output: Path) -> list[str]:
    """The converter's command line for this control: its address width and subcircuit name."""
    return [sys.executable, str(FLOW / "gates_to_spice.py"), str(NETLIST), "--output", str(output),
            "--addr-bits", str(ADDR_BITS), "--name", GATES_SUBCIRCUIT]


def check_gate_netlist(folder: Path) -> None:
    """The leakage bench holds the committed gate netlist, so it must be this flow's own."""
    fresh = folder / COMMITTED_GATES.name
    run(gates_command(fresh), folder / "gates_to_spice.log", ROOT)
    if fresh.read_text() != COMMITTED_GATES.read_text():
        raise FlowError(f"{COMMITTED_GATES} differs from the routed netlist; write it again with python3 "
                        f"flow/gates_to_spice.py {NETLIST.relative_to(ROOT)} --addr-bits {ADDR_BITS} "
                        f"--name {GATES_SUBCIRCUIT} --output {COMMITTED_GATES.relative_to(ROOT)}")


# BRIDGE DELAYS OF THE CO-SIMULATION

def bridge_delays(text: str) -> dict[str, dict[str, float]]:
    """The per-supply delays of the macro bench's bridges, by Liberty corner."""
    found = {name: {"fast": float(fast), "typical": float(typical), "slow": float(slow)}
             for name, fast, typical, slow in BRIDGE_PARAM.findall(text)}
    missing = [name for name in BRIDGE_NAMES if name not in found]
    if missing:
        raise FlowError(f"{BRIDGES}: no per-supply .param {', '.join(missing)}")
    return found


def wanted_bridges(timing: dict) -> dict[str, float]:
    """Each bridge delay of the co-simulation as this flow's timing at one corner gives it."""
    pins = timing["pins"]
    wanted = {
        "ctrl_open_delay": timing["tree_max"],
        "ctrl_open_early_delay": timing["tree_min"],
        "ctrl_hold_path_delay": min(pins[name]["min"]["pin_delay"] for name in DATA_PINS),
        "ctrl_setup_path_delay": max(pins[name]["max"]["pin_delay"] for name in ENABLE_PINS),
        "ctrl_enable_hold_path_delay": min(pins[name]["min"]["pin_delay"] for name in ENABLE_PINS),
        "ctrl_data_setup_path_delay": max(pins[name]["max"]["pin_delay"] for name in DATA_PINS),
    }
    for group, names in PORT_GROUPS.items():
        wanted[f"ctrl_{group}_port_delay"] = max(timing["ports"][name] for name in names)
    return wanted


BRIDGE_NAMES = ["ctrl_open_delay", "ctrl_open_early_delay", "ctrl_hold_path_delay", "ctrl_setup_path_delay",
                "ctrl_enable_hold_path_delay", "ctrl_data_setup_path_delay"] + \
               [f"ctrl_{group}_port_delay" for group in PORT_GROUPS]


def write_bridges(results: dict, target: Path) -> None:
    """The bridge parameters as cells/tac8t_ctrl_io.spice writes them, for copying after a change."""
    wanted = {corner: wanted_bridges(timing) for corner, timing in results.items()}
    lines = [f".param {name} = {{vdd > 1.26 ? {wanted['fast'][name]:.3f}n : (vdd > 1.1 ? "
             f"{wanted['typical'][name]:.3f}n : {wanted['slow'][name]:.3f}n)}}" for name in BRIDGE_NAMES]
    target.write_text("\n".join(lines) + "\n")


def check_bridges(results: dict, text: str) -> None:
    """The bridges must carry this flow's tree delay, pin paths and port delays, to the picosecond."""
    bridges = bridge_delays(text)
    for corner, timing in results.items():
        for name, value in wanted_bridges(timing).items():
            if abs(bridges[name][corner] - value) > 0.001:
                raise FlowError(f"{BRIDGES}: {name} carries {bridges[name][corner]:.3f} ns at the {corner} "
                                f"corner, the flow gives {value:.4f} ns")


# REPORT

def write_pin_table(results: dict, target: Path) -> None:
    lines = ["pin      corner   shortest_ns  longest_ns  hold_slack_ns"]
    for pin in DATA_PINS + ENABLE_PINS:
        for corner, timing in results.items():
            paths = timing["pins"][pin]
            lines.append(f"{pin:8} {corner:8} {paths['min']['pin_delay']:11.4f} {paths['max']['pin_delay']:11.4f}"
                         f" {paths['min']['slack']:14.4f}")
    target.write_text("\n".join(lines) + "\n")


def main(argv: list[str]) -> int:
    try:
        configure(address_bits(argv))
        for key in ("PDK_ROOT", "FLOW_HOME"):
            if not os.environ.get(key):
                raise FlowError(f"{key} is not set")
        for tool in ("make", "openroad", "ngspice", "yosys", "klayout"):
            if shutil.which(tool) is None:
                raise FlowError(f"{tool} is not on the PATH")
        folder = log_folder()

        ratio, delays = derate_chain(folder)
        slow_late = 1.0 + OCV + (ratio - 1.0)

        # The flow repairs both Liberty corners in one session under one set of derates, so it
        # takes the envelope: the slow corner's late derate and 5% early.
        WORK.mkdir(parents=True, exist_ok=True)
        flow_environment = dict(os.environ, TAC8T_TIMING_CORNER="slow", TMPDIR=str(WORK / "tmp"),
                                TAC8T_LATE_DERATE=f"{slow_late:.4f}", TAC8T_EARLY_DERATE=f"{1.0 - OCV:.4f}")
        run_flow(folder, flow_environment)
        violations = route_violations()

        # At the slow corner early paths keep the Liberty's own 1.08 V delays. Every 1.0 V run of
        # the chain is slower than that, so taking 5% off would make a hold path faster than any
        # slow silicon at 1.0 V.
        derates = {"slow": (slow_late, 1.0), "typical": (1.0 + OCV, 1.0 - OCV), "fast": (1.0 + OCV, 1.0 - OCV)}
        results = {corner: time_corner(corner, derates[corner], folder) for corner in ("slow", "typical", "fast")}
        pin, hand, flow_slack = hand_check(results["slow"])
        if abs(hand - flow_slack) > 0.001:
            raise FlowError(f"hold slack of {pin}: hand figure {hand:.4f} ns against the flow's {flow_slack:.4f} ns")
        write_pin_table(results, folder / "pin_paths.txt")
        check_gate_netlist(folder)
        write_bridges(results, folder / "bridges.txt")
        check_bridges(results, BRIDGES.read_text())
    except (FlowError, SetupError, OSError, ValueError) as error:
        print(f"flow_bench: {error}", file=sys.stderr)
        return 1

    # FIGURES
    figures = {
        "chain_cold_1v0_ps": delays["cold_1v0"],
        "chain_hot_1v0_ps": delays["hot_1v0"],
        "chain_liberty_ps": delays["liberty"],
        "derate_ratio": ratio,
        "slow_late_derate": slow_late,
        "setup_slack_ns": min(results[corner]["setup"] for corner in GATING),
        "hold_slack_ns": min(results[corner]["hold"] for corner in GATING),
        "route_violations": violations["route"] + violations["drc"],
        "detailed_route_violations": violations["route"],
        "drc_items": violations["drc"],
        "drc_density_items": violations["density"],
        "logic_power_uw": results["typical"]["power_uw"],
        "hand_hold_slack_ns": hand,
        "flow_hold_slack_pin_ns": flow_slack,
    }
    for corner, timing in results.items():
        figures[f"setup_slack_{corner}_ns"] = timing["setup"]
        figures[f"hold_slack_{corner}_ns"] = timing["hold"]
        figures[f"open_latency_{corner}_ns"] = timing["latency"]
        figures[f"tree_delay_{corner}_ns"] = timing["tree_max"]
        figures[f"tree_delay_min_{corner}_ns"] = timing["tree_min"]
        for group, names in (("data_pins", DATA_PINS), ("enable_pins", ENABLE_PINS)):
            figures[f"{group}_min_{corner}_ns"] = min(timing["pins"][name]["min"]["pin_delay"] for name in names)
            figures[f"{group}_max_{corner}_ns"] = max(timing["pins"][name]["max"]["pin_delay"] for name in names)
        for group, names in PORT_GROUPS.items():
            figures[f"port_{group}_max_{corner}_ns"] = max(timing["ports"][name] for name in names)

    print(f"# hand hold check on {pin} at the slow corner; every pin path is in {folder / 'pin_paths.txt'}")
    for name, value in figures.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
