#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# gates_to_spice.py    gate netlist to kit standard-cell subcircuit
# ----------------------------------------------------------------------------

import argparse
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CELL_FILE = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
NETLIST = (ROOT / "build" / "flow" / "results" / "ihp-sg13g2" / "sabinamp_chopcore" / "base"
           / "6_final.v")
OUTPUT = ROOT / "spice" / "sabinamp_chopcore.spice"
VERILOG_OUTPUT = ROOT / "spice" / "sabinamp_chopcore.v"
PORTS = "clk resetn phase strobe"
SUPPLIES = ("VDD", "VSS")
SUPPLY_NODES = "vddl vss"

IDENTIFIER = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
DECLARATION = re.compile(rf"^(input|output|inout|wire)\s+({IDENTIFIER}(?:\s*,\s*{IDENTIFIER})*)$")
INSTANCE = re.compile(rf"^({IDENTIFIER})\s+({IDENTIFIER})\s*\((.*)\)$", re.DOTALL)
CONNECTION = re.compile(rf"^\.({IDENTIFIER})\s*\(\s*({IDENTIFIER})?\s*\)$")
MODULE = re.compile(rf"^module\s+({IDENTIFIER})\s*\((.*)\)$", re.DOTALL)


class NetlistError(Exception):
    pass


# ----------------------------------------------------------------------------
# Kit cells
# ----------------------------------------------------------------------------

def read_cells(path):
    """Ports, inputs and device count of every subcircuit in a SPICE file."""
    if not Path(path).is_file():
        raise NetlistError(f"cell file missing: {path}")
    lines = []
    for raw in Path(path).read_text().splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        elif raw.strip() and not raw.lstrip().startswith("*"):
            lines.append(raw.strip())

    cells = {}
    cell = None
    for line in lines:
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if cell is not None or len(words) < 2:
                raise NetlistError(f"cell file: cannot read {line[:60]}")
            cell = {"ports": words[2:], "gates": set(), "terminals": set(), "devices": 0}
            cells[words[1]] = cell
        elif head == ".ends":
            if cell is None:
                raise NetlistError("cell file: .ends without .subckt")
            cell["inputs"] = {p for p in cell["ports"]
                              if p in cell["gates"] and p not in cell["terminals"]}
            cell = None
        elif cell is not None and not head.startswith("."):
            cell["devices"] += 1
            nodes = [w for w in words[1:] if "=" not in w][:-1]
            if head.startswith("x") and len(nodes) == 4:
                drain, gate, source, bulk = nodes
                cell["gates"].add(gate)
                cell["terminals"].update((drain, source, bulk))
            else:
                cell["terminals"].update(nodes)
    if cell is not None:
        raise NetlistError("cell file: a .subckt has no .ends")
    if not cells:
        raise NetlistError(f"no subcircuit in {path}")
    return cells


# ----------------------------------------------------------------------------
# Gate netlist
# ----------------------------------------------------------------------------

def bare(name):
    return name[1:] if name.startswith("\\") else name


def statements(text):
    """Statements of a structural Verilog file, comments and attributes removed."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.DOTALL)
    text = re.sub(r"\(\*.*?\*\)", " ", text, flags=re.DOTALL)
    text = re.sub(r"//[^\n]*", " ", text)
    body = text.strip()
    if not body.endswith("endmodule"):
        raise NetlistError("netlist does not end with endmodule")
    body = body[: -len("endmodule")]
    if "endmodule" in body:
        raise NetlistError("netlist holds more than one module")
    parts = [" ".join(part.split()) for part in body.split(";")]
    if parts[-1]:
        raise NetlistError(f"statement without a semicolon: {parts[-1][:60]}")
    return parts[:-1]


def read_netlist(path):
    """Module name, port order and instances of a one-module gate netlist."""
    if not Path(path).is_file():
        raise NetlistError(f"netlist missing: {path}")
    parts = statements(Path(path).read_text())
    header = MODULE.match(parts[0]) if parts else None
    if not header:
        raise NetlistError("netlist does not begin with a module header")
    ports = [bare(p.strip()) for p in header.group(2).split(",") if p.strip()]

    directions = {}
    instances = []
    for part in parts[1:]:
        declaration = DECLARATION.match(part)
        if declaration:
            kind = declaration.group(1)
            for name in declaration.group(2).split(","):
                if kind != "wire":
                    directions[bare(name.strip())] = kind
            continue
        instance = INSTANCE.match(part)
        if not instance:
            raise NetlistError(f"cannot read statement: {part[:80]}")
        pins = {}
        items = instance.group(3).split(",") if instance.group(3).strip() else []
        for item in items:
            connection = CONNECTION.match(item.strip())
            if not connection:
                raise NetlistError(f"cannot read connection {item.strip()!r} "
                                   f"of {bare(instance.group(2))}")
            pin = bare(connection.group(1))
            if pin in pins:
                raise NetlistError(f"pin {pin} of {bare(instance.group(2))} connected twice")
            pins[pin] = bare(connection.group(2)) if connection.group(2) else None
        instances.append((instance.group(1), bare(instance.group(2)), pins))

    missing = [p for p in ports if p not in directions]
    if missing:
        raise NetlistError(f"ports without a direction: {', '.join(missing)}")
    return bare(header.group(1)), ports, instances


# ----------------------------------------------------------------------------
# Subcircuit
# ----------------------------------------------------------------------------

def node(name):
    return re.sub(r"[^A-Za-z0-9_]", "_", name)


def convert(netlist_path, cell_path, ports, supply_nodes, out_name, source_label, generator_label):
    cells = read_cells(cell_path)
    module, netlist_ports, instances = read_netlist(netlist_path)
    if sorted(ports) != sorted(netlist_ports):
        raise NetlistError(f"netlist ports {' '.join(netlist_ports)} are not {' '.join(ports)}")

    taken = {}

    def unique(kind, original, spice_name):
        key = (kind, spice_name.lower())
        if taken.setdefault(key, original) != original:
            raise NetlistError(f"{kind} names {taken[key]} and {original} collide as {spice_name}")
        return spice_name

    if len(supply_nodes) != 2:
        raise NetlistError(f"two supply nodes needed, not {' '.join(supply_nodes)}")
    for supply in supply_nodes:
        unique("net", supply, supply)
    for port in ports:
        unique("net", port, node(port))

    lines = []
    skipped = {}
    open_pins = []
    for cell, name, pins in instances:
        if cell not in cells:
            raise NetlistError(f"unknown cell {cell} (instance {name})")
        master = cells[cell]
        if master["devices"] == 0:
            skipped[cell] = skipped.get(cell, 0) + 1
            continue
        signal_ports = [p for p in master["ports"] if p not in SUPPLIES]
        extra = [p for p in pins if p not in signal_ports]
        if extra:
            raise NetlistError(f"{name}: {cell} has no pin {', '.join(extra)}")
        nodes = []
        for pin in signal_ports:
            net = pins.get(pin)
            if net is None:
                if pin in master["inputs"]:
                    raise NetlistError(f"{name}: input {pin} of {cell} is open")
                net = f"open_{name}_{pin}"
                open_pins.append(f"{name}/{pin}")
            nodes.append(unique("net", net, node(net)))
        instance = unique("instance", name, "X" + node(name))
        lines.append(" ".join([instance, *nodes, *supply_nodes, cell]))

    if not lines:
        raise NetlistError("netlist has no cell with devices")

    skipped_text = ", ".join(f"{cell} ({count})" for cell, count in sorted(skipped.items())) or "none"
    header = [
        "* " + "-" * 76,
        f"* {out_name}    generated gate netlist on kit standard cells",
        "* " + "-" * 76,
        f"* Generated by {generator_label}, do not edit. Source netlist:",
        f"* {source_label}",
        f"* Cells of {Path(cell_path).name}, pins in its order with the supplies last.",
        f"* Skipped cells without devices: {skipped_text}.",
        f"* Outputs left open: {', '.join(open_pins) or 'none'}.",
        "",
        f".subckt {module} {' '.join(node(p) for p in ports)} {' '.join(supply_nodes)}",
    ]
    return "\n".join(header + lines + [".ends", ""]), len(lines)


def verilog_copy(netlist_path, out_name, source_label, generator_label):
    """The routed netlist as it is, under a header that names its source."""
    header = [
        "// " + "-" * 76,
        f"// {out_name}    generated routed gate netlist",
        "// " + "-" * 76,
        f"// Generated by {generator_label}, do not edit. Source netlist:",
        f"// {source_label}",
        "",
    ]
    return "\n".join(header) + "\n" + Path(netlist_path).read_text()


def label(path):
    path = Path(path).resolve()
    try:
        return str(path.relative_to(ROOT))
    except ValueError:
        return str(path)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--cells", type=Path, default=CELL_FILE)
    parser.add_argument("--out", type=Path, default=OUTPUT)
    parser.add_argument("--verilog-out", type=Path, default=VERILOG_OUTPUT,
                        help="copy of the routed netlist for the Icarus view")
    parser.add_argument("--ports", default=PORTS, help="signal ports in subcircuit order")
    parser.add_argument("--supplies", default=SUPPLY_NODES, help="supply nodes, high then low")
    args = parser.parse_args()
    try:
        text, count = convert(args.netlist, args.cells, args.ports.split(), args.supplies.split(),
                              args.out.name, label(args.netlist), label(__file__))
        verilog = verilog_copy(args.netlist, args.verilog_out.name, label(args.netlist),
                               label(__file__))
    except (NetlistError, OSError, UnicodeDecodeError) as error:
        print(f"gates_to_spice: {error}", file=sys.stderr)
        return 1
    args.out.write_text(text)
    args.verilog_out.write_text(verilog)
    print(f"gates_to_spice: wrote {label(args.out)} with {count} cells, "
          f"and {label(args.verilog_out)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
