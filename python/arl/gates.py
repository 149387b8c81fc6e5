#!/usr/bin/env python3
import argparse
import os
import re
import sys
from dataclasses import dataclass, field

POWER_PINS = {"VDD": "vdd", "VSS": "vss"}
DEFAULT_CELLS = os.path.join(
    os.environ.get("PDK_ROOT", "/opt/pdk"),
    "ihp-sg13g2/libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl",
)

IDENT = r"(?:\\\S+|[A-Za-z_][A-Za-z0-9_$]*)"
RANGE = r"\[\s*(\d+)\s*:\s*(\d+)\s*\]"
DECLARATION = re.compile(rf"^(input|output|inout|wire)\s+(?:{RANGE}\s*)?({IDENT}(?:\s*,\s*{IDENT})*)$")
MODULE = re.compile(rf"^module\s+({IDENT})\s*\((.*)\)$", re.S)
ASSIGN = re.compile(r"^assign\s+(.+?)\s*=\s*(.+)$", re.S)
INSTANCE = re.compile(rf"^({IDENT})\s+({IDENT})\s*\((.*)\)$", re.S)
PIN = re.compile(r"^\.([A-Za-z_][A-Za-z0-9_]*)\s*\((.*)\)$", re.S)
NET = re.compile(rf"^({IDENT})(?:\s*\[\s*(\d+)\s*\])?$")
CONSTANT = re.compile(r"^\d*'[bhdo][0-9a-fA-FxXzZ_]+$")


class ConversionError(Exception):
    pass


@dataclass
class Cell:
    name: str
    ports: list
    outputs: set


@dataclass
class Instance:
    cell: str
    name: str
    pins: dict
    line: int


@dataclass
class Module:
    name: str = ""
    port_order: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    ranges: dict = field(default_factory=dict)
    assigns: list = field(default_factory=list)
    instances: list = field(default_factory=list)


# KIT CELL LIBRARY

def read_cells(path):
    """Read subcircuit port order and pin directions from a CDL or SPICE netlist."""
    try:
        with open(path) as handle:
            text = handle.read()
    except OSError as error:
        raise ConversionError(f"cannot read cell netlist {path}: {error}") from None
    cells = {}
    current = None
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = Cell(words[1], words[2:], set())
            cells[current.name] = current
        elif keyword == "*.pininfo" and current is not None:
            for item in words[1:]:
                pin, _, kind = item.partition(":")
                if kind.upper() == "O":
                    current.outputs.add(pin)
        elif keyword == ".ends":
            current = None
    if not cells:
        raise ConversionError(f"no subcircuits found in {path}")
    return cells


# VERILOG PARSER

def strip_comments(text):
    text = re.sub(r"/\*.*?\*/", lambda match: "\n" * match.group(0).count("\n"), text, flags=re.S)
    return re.sub(r"//[^\n]*", "", text)


def statements(text):
    """Split the module text into statements, keeping the line each one starts on."""
    line = 1
    start_line = None
    buffer = []
    for char in text:
        if char == "\n":
            line += 1
        if start_line is None and not char.isspace():
            start_line = line
        if char == ";":
            yield start_line, "".join(buffer).strip()
            buffer = []
            start_line = None
            continue
        buffer.append(char)
    tail = "".join(buffer).strip()
    if tail:
        yield start_line, tail


def split_names(text):
    return [name.strip() for name in text.split(",") if name.strip()]


def parse_pins(body, line):
    pins = {}
    depth = 0
    item = []
    items = []
    for char in body:
        if char == "(":
            depth += 1
        elif char == ")":
            depth -= 1
        if char == "," and depth == 0:
            items.append("".join(item).strip())
            item = []
        else:
            item.append(char)
    items.append("".join(item).strip())
    for text in items:
        if not text:
            continue
        match = PIN.match(text)
        if not match:
            raise ConversionError(f"line {line}: cannot parse pin connection '{text}'")
        pins[match.group(1)] = match.group(2).strip()
    return pins


def parse_verilog(text):
    module = Module()
    inside = False
    for line, statement in statements(strip_comments(text)):
        flat = " ".join(statement.split())
        if not inside:
            match = MODULE.match(flat)
            if not match:
                raise ConversionError(f"line {line}: expected a module header, found '{flat}'")
            module.name = match.group(1)
            module.port_order = split_names(match.group(2))
            inside = True
            continue
        if flat.startswith("endmodule"):
            rest = flat[len("endmodule"):].strip()
            if rest:
                raise ConversionError(f"line {line}: a second module is not supported ('{rest}')")
            inside = False
            continue
        match = DECLARATION.match(flat)
        if match:
            kind, msb, lsb, names = match.groups()
            for name in split_names(names):
                if kind != "wire":
                    module.directions[name] = kind
                if msb is not None:
                    module.ranges[name] = (int(msb), int(lsb))
            continue
        match = ASSIGN.match(flat)
        if match:
            module.assigns.append((line, match.group(1).strip(), match.group(2).strip()))
            continue
        match = INSTANCE.match(flat)
        if match and match.group(1) not in {"module", "assign", "input", "output", "wire", "reg"}:
            pins = parse_pins(match.group(3), line)
            module.instances.append(Instance(match.group(1), match.group(2), pins, line))
            continue
        raise ConversionError(f"line {line}: cannot parse '{flat}'")
    if not module.name:
        raise ConversionError("no module found")
    if inside:
        raise ConversionError(f"module {module.name} has no endmodule")
    return module


# NET NAMES

def bits(module, name):
    """Port bits of one declared name, most significant first."""
    if name not in module.ranges:
        return [(name, None)]
    msb, lsb = module.ranges[name]
    step = -1 if msb >= lsb else 1
    return [(name, index) for index in range(msb, lsb + step, step)]


def spice_name(name, index):
    name = name[1:] if name.startswith("\\") else name
    bracket = re.match(r"^(.*)\[(\d+)\]$", name)
    if bracket and index is None:
        name, index = bracket.group(1), int(bracket.group(2))
    name = re.sub(r"[^A-Za-z0-9_]", "_", name)
    return name if index is None else f"{name}{index}"


def net_of(module, expression, line):
    if CONSTANT.match(expression):
        raise ConversionError(
            f"line {line}: constant {expression} must be driven by a tie cell (run hilomap)")
    match = NET.match(expression)
    if not match:
        raise ConversionError(f"line {line}: cannot map net expression '{expression}'")
    name, index = match.group(1), match.group(2)
    if index is None and name in module.ranges:
        msb, lsb = module.ranges[name]
        if msb != lsb:
            raise ConversionError(f"line {line}: bus '{name}' connected without a bit select")
        index = msb
    return spice_name(name, None if index is None else int(index))


def resolve_aliases(module, port_nets):
    """Merge nets joined by assign statements, keeping a port name where there is one."""
    parent = {}

    def find(net):
        while parent.get(net, net) != net:
            net = parent[net]
        return net

    for line, left, right in module.assigns:
        a, b = find(net_of(module, left, line)), find(net_of(module, right, line))
        if a == b:
            continue
        if a in port_nets and b in port_nets:
            raise ConversionError(
                f"line {line}: assign joins ports {a} and {b}, insert a buffer (insbuf)")
        if b in port_nets:
            a, b = b, a
        parent[b] = a
    return find


# SPICE WRITER

def convert(verilog_text, cells, source="netlist"):
    module = parse_verilog(verilog_text)
    ports = []
    for name in module.port_order:
        if name not in module.directions:
            raise ConversionError(f"port {name} has no input or output declaration")
        ports.extend(spice_name(*bit) for bit in bits(module, name))
    port_nets = set(ports)
    for name in POWER_PINS.values():
        if name in port_nets:
            raise ConversionError(f"port name {name} is reserved for the supply")
    find = resolve_aliases(module, port_nets)

    lines = [
        f"* Generated by python/arl/gates.py from {source}",
        f".subckt {module.name} {' '.join(ports + list(POWER_PINS.values()))}",
    ]
    used = set()
    for instance in module.instances:
        cell = cells.get(instance.cell)
        if cell is None:
            raise ConversionError(
                f"line {instance.line}: cell {instance.cell} is not in the kit cell netlist")
        unknown = set(instance.pins) - set(cell.ports)
        if unknown:
            raise ConversionError(
                f"line {instance.line}: {instance.cell} has no pin {', '.join(sorted(unknown))}")
        nodes = []
        for port in cell.ports:
            if port in POWER_PINS:
                nodes.append(POWER_PINS[port])
                continue
            expression = instance.pins.get(port, "")
            if expression:
                net = find(net_of(module, expression, instance.line))
            elif port in cell.outputs:
                net = spice_name(f"nc_{spice_name(instance.name, None)}_{port}", None)
            else:
                raise ConversionError(
                    f"line {instance.line}: input {port} of {instance.name} is unconnected")
            used.add(net)
            nodes.append(net)
        lines.append(f"X{spice_name(instance.name, None)} {' '.join(nodes)} {cell.name}")
    for port in ports:
        if find(port) not in used:
            raise ConversionError(f"port {port} is connected to no cell")
    lines.append(f".ends {module.name}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("verilog")
    parser.add_argument("spice")
    parser.add_argument("--cells", default=DEFAULT_CELLS, help="kit CDL or SPICE cell netlist")
    args = parser.parse_args(argv)
    try:
        with open(args.verilog) as handle:
            text = handle.read()
        result = convert(text, read_cells(args.cells), source=args.verilog)
    except (ConversionError, OSError) as error:
        print(f"gates.py: {args.verilog}: {error}", file=sys.stderr)
        return 1
    with open(args.spice, "w") as handle:
        handle.write(result)
    return 0


if __name__ == "__main__":
    sys.exit(main())
