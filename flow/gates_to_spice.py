"""Writes the routed control as a SPICE subcircuit of the kit's standard cells."""

import argparse
import os
import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "build" / "flow" / "tac8t_ctrl_routed.v"
OUTPUT = ROOT / "cells" / "tac8t_ctrl_gates.spice"
SUBCIRCUIT = "tac8t_ctrl_gates"

ADDR_BITS = 4
MODULE = "tac8t_ctrl"


def ports(addr_bits: int) -> tuple[dict[str, str], dict[str, str], list[str]]:
    """The control's inputs and outputs, each Verilog port bit to its SPICE node, and the
    subcircuit's ports in the order of tac8t_ctrl_io (4 address bits) or tac8t_ctrl64_io (6)."""
    inputs = {"open": "open", "rst_n": "rst_n", "men": "men", "wen": "wen"}
    inputs.update({f"addr[{bit}]": f"a{bit}" for bit in range(addr_bits)})
    inputs.update({f"din[{bit}]": f"d{bit}" for bit in range(16)})
    outputs = {"men_q": "men_q", "read_q": "read_q", "write_q": "write_q"}
    outputs.update({f"addr_q[{bit}]": f"aq{bit}" for bit in range(addr_bits)})
    outputs.update({f"din_q[{bit}]": f"dq{bit}" for bit in range(16)})
    order = (["open", "rst_n", "men", "wen"] + [f"a{bit}" for bit in range(addr_bits - 1, -1, -1)]
             + [f"d{bit}" for bit in range(15, -1, -1)] + ["men_q", "read_q", "write_q"]
             + [f"aq{bit}" for bit in range(addr_bits - 1, -1, -1)] + [f"dq{bit}" for bit in range(15, -1, -1)]
             + ["vdd", "vss"])
    return inputs, outputs, order


# Cell pins that may be left open, because the cell drives them
DRIVEN_PINS = {"X", "Y", "Q", "Q_N", "Z", "GCLK", "L_HI", "L_LO"}
SUPPLIES = {"VDD": "vdd", "VSS": "vss"}

DECLARATION = re.compile(r"^\s*(input|output|inout)\b\s*(?:wire\b\s*)?(?:\[\s*(\d+)\s*:\s*(\d+)\s*\]\s*)?(.*?);",
                         re.M | re.S)
INSTANCE = re.compile(r"^\s*(sg13g2_\w+)\s+(\\\S+|\w+)\s*\((.*?)\)\s*;", re.M | re.S)
CONNECTION = re.compile(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)")


class NetlistError(RuntimeError):
    pass


def kit_cells(path: Path) -> dict[str, tuple[list[str], int]]:
    cells = {}
    name = None
    for line in path.read_text().splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            name = words[1]
            cells[name] = (words[2:], 0)
        elif words[0].lower() == ".ends":
            name = None
        elif name and words[0][0].upper() in "XMD":
            pins, devices = cells[name]
            cells[name] = (pins, devices + 1)
    return cells


def net_name(name: str, port_nodes: dict[str, str]) -> str:
    name = name.lstrip("\\").strip()
    if name in port_nodes:
        return port_nodes[name]
    return "n_" + re.sub(r"[^A-Za-z0-9_]", "_", name)


def module_ports(text: str) -> dict[str, str]:
    """Each port bit that the module declares, as addr[5], with its direction."""
    declared = {}
    for direction, high, low, names in DECLARATION.findall(text):
        for name in names.split(","):
            name = name.lstrip("\\").strip()
            if not name:
                continue
            if high:
                step = 1 if int(low) >= int(high) else -1
                for bit in range(int(high), int(low) + step, step):
                    declared[f"{name}[{bit}]"] = direction
            else:
                declared[name] = direction
    return declared


def check_ports(text: str, inputs: dict[str, str], outputs: dict[str, str], addr_bits: int) -> None:
    """The module's ports must be the subcircuit's, bit for bit, so that no port of the netlist
    becomes an internal net of the subcircuit and no port of the subcircuit is left open."""
    declared = module_ports(text)
    if not declared:
        raise NetlistError(f"module {MODULE} declares no input or output ports")
    wanted = {**{name: "input" for name in inputs}, **{name: "output" for name in outputs}}
    told = f"a control of {addr_bits} address bits (--addr-bits {addr_bits})"
    hint = "; give --addr-bits the netlist's address width"
    unknown = [name for name in declared if name not in wanted]
    if unknown:
        raise NetlistError(f"module {MODULE} has ports {', '.join(unknown)}, which {told} does not have"
                           + (hint if any(name.startswith("addr") for name in unknown) else ""))
    missing = [name for name in wanted if name not in declared]
    if missing:
        raise NetlistError(f"module {MODULE} lacks ports {', '.join(missing)} of {told}"
                           + (hint if any(name.startswith("addr") for name in missing) else ""))
    turned = [name for name in wanted if declared[name] != wanted[name]]
    if turned:
        raise NetlistError(f"module {MODULE} declares {', '.join(turned)} with the wrong direction")


def convert(netlist: Path, cells: dict, addr_bits: int = ADDR_BITS) -> tuple[list[str], Counter, Counter]:
    text = re.sub(r"//.*", "", netlist.read_text())
    text = re.sub(r"/\*.*?\*/", "", text, flags=re.S)
    module = re.search(rf"^\s*module\s+{MODULE}\b(.*?)^\s*endmodule\b", text, re.M | re.S)
    if not module:
        raise NetlistError(f"{netlist} holds no module {MODULE}")
    text = module.group(1)
    if re.search(r"^\s*assign\b", text, re.M) or "1'b" in text:
        raise NetlistError(f"{netlist} has assignments or constants, which this script does not convert")
    inputs, outputs, _ = ports(addr_bits)
    check_ports(text, inputs, outputs, addr_bits)
    port_nodes = {**inputs, **outputs}

    lines = []
    used = Counter()
    skipped = Counter()
    for cell, instance, body in INSTANCE.findall(text):
        if cell not in cells:
            raise NetlistError(f"{instance}: {cell} is not in the kit's standard-cell SPICE")
        pins, devices = cells[cell]
        if devices == 0:
            skipped[cell] += 1
            continue
        connections = {pin: net_name(net, port_nodes) for pin, net in CONNECTION.findall(body) if net}
        nodes = []
        for pin in pins:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in connections:
                nodes.append(connections[pin])
            elif pin in DRIVEN_PINS:
                nodes.append(net_name(f"{instance}_{pin}_open", port_nodes))
            else:
                raise NetlistError(f"{instance}: input {pin} of {cell} is not connected")
        unknown = set(connections) - set(pins)
        if unknown:
            raise NetlistError(f"{instance}: {cell} has no pin {', '.join(sorted(unknown))}")
        lines.append(f"x{re.sub(r'[^A-Za-z0-9_]', '_', instance.lstrip(chr(92)))} {' '.join(nodes)} {cell}")
        used[cell] += 1
    if not lines:
        raise NetlistError(f"no standard cells found in {netlist}")

    nodes = " ".join(lines).split()
    for port, node in port_nodes.items():
        if node not in nodes:
            raise NetlistError(f"port {port} is not connected to any cell")
    return lines, used, skipped


def write(lines: list[str], used: Counter, skipped: Counter, netlist: Path, output: Path,
          addr_bits: int = ADDR_BITS, name: str = SUBCIRCUIT) -> None:
    order = ports(addr_bits)[2]
    first = 4 + addr_bits  # the inputs up to the last address bit
    leaky = [cell for cell in used if re.match(r"sg13g2_(decap|antenna)", cell)]
    text = [
        "* Generated by flow/gates_to_spice.py from the flow's routed netlist. Do not edit by hand.",
        f"* Source: {netlist.relative_to(ROOT) if netlist.is_relative_to(ROOT) else netlist}",
        "* Cells: " + ", ".join(f"{cell} x{count}" for cell, count in sorted(used.items())),
        "* Left out, no devices: " + (", ".join(f"{cell} x{count}" for cell, count in sorted(skipped.items())) or "none"),
        "* Physical cells kept for their leakage: " + (", ".join(leaky) or "none in this netlist"),
        "* Needs the kit's standard-cell SPICE. Its outputs drive the control buffers of the core.",
        "",
        f".subckt {name} " + " ".join(order[:first]),
    ]
    for start in range(first, len(order), 16):
        text.append("+ " + " ".join(order[start:start + 16]))
    text += ["", "* CELLS"] + lines
    text += ["", f".ends {name}", ""]
    output.write_text("\n".join(text))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist", nargs="?", type=Path, default=NETLIST)
    parser.add_argument("--output", type=Path, default=OUTPUT)
    parser.add_argument("--addr-bits", type=int, default=ADDR_BITS,
                        help=f"address bits of the control, {ADDR_BITS} unless told (6 for tac8t_64)")
    parser.add_argument("--name", default=SUBCIRCUIT, help=f"subcircuit name, {SUBCIRCUIT} unless told")
    args = parser.parse_args(argv)
    try:
        if args.addr_bits < 1:
            raise NetlistError(f"--addr-bits {args.addr_bits}: the control has at least one address bit")
        if not re.fullmatch(r"[A-Za-z_]\w*", args.name):
            raise NetlistError(f"--name {args.name!r} is not a subcircuit name")
        if not os.environ.get("PDK_ROOT"):
            raise NetlistError("PDK_ROOT is not set")
        kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
        if not args.netlist.is_file():
            raise NetlistError(f"no routed netlist {args.netlist}; run python3 -m tac8t.flow_bench first")
        lines, used, skipped = convert(args.netlist.resolve(), kit_cells(kit), args.addr_bits)
        write(lines, used, skipped, args.netlist.resolve(), args.output, args.addr_bits, args.name)
    except (NetlistError, OSError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1
    print(f"{args.output}: {sum(used.values())} cells, {sum(skipped.values())} filler cells left out")
    return 0


if __name__ == "__main__":
    sys.exit(main())
