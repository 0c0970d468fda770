#!/usr/bin/env python3
"""Yosys gate netlist of sg13g2 cells to a SPICE subcircuit."""

import os
import re
import sys

MODULE = "balfilt_seq"

# Verilog port bit to SPICE port, in subcircuit order
PORTS = [
    ("mclk", "MCLK"),
    ("rstn", "RSTN"),
    ("duty[0]", "DUTY0"),
    ("duty[1]", "DUTY1"),
    ("hold_in", "HOLD"),
    ("p1_req", "P1R"),
    ("p2_req", "P2R"),
    ("sh_req", "SHR"),
    ("hold", "HOLDR"),
]
SUPPLIES = {"VDD": "VDDD", "VSS": "VSS"}

KIT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.ref", "sg13g2_stdcell")
CELL_SPICE = os.path.join(KIT, "spice", "sg13g2_stdcell.spice")
CELL_LIBERTY = os.path.join(KIT, "lib", "sg13g2_stdcell_typ_1p20V_25C.lib")

IDENT = r"(?:\\\S+|[A-Za-z_][\w$]*)"
NET = re.compile(r"^(" + IDENT + r")\s*(?:\[(\d+)\])?$")
CONSTANT = re.compile(r"^\d*'[bhdo][0-9a-fA-FxXzZ_]+$")


def fail(message):
    sys.exit(f"vlog2spice: error: {message}")


def cell_pins(path):
    """Pin order of every cell from the kit's SPICE library."""
    pins = {}
    with open(path) as handle:
        for line in handle:
            fields = line.split()
            if len(fields) > 1 and fields[0].lower() == ".subckt":
                pins[fields[1]] = fields[2:]
    if not pins:
        fail(f"no .subckt lines in {path}")
    return pins


def cell_outputs(path):
    """Output pins of every cell from the kit's Liberty file."""
    outputs = {}
    cell = pin = None
    with open(path) as handle:
        for line in handle:
            match = re.match(r"\s*cell\s*\(\s*\"?(\w+)\"?\s*\)", line)
            if match:
                cell = match.group(1)
                outputs[cell] = set()
                continue
            match = re.match(r"\s*pin\s*\(\s*\"?(\w+)\"?\s*\)", line)
            if match:
                pin = match.group(1)
                continue
            if cell and pin and re.match(r"\s*direction\s*:\s*\"?output\"?\s*;", line):
                outputs[cell].add(pin)
    return outputs


def statements(text):
    """Verilog statements of the netlist, comments removed."""
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = re.sub(r"//[^\n]*", " ", text)
    text = re.sub(r"\bendmodule\b", ";endmodule;", text)
    for statement in text.split(";"):
        statement = " ".join(statement.split())
        if statement:
            yield statement


def bit_names(name, width):
    return [name] if width is None else [f"{name}[{i}]" for i in range(width[1], width[0] + 1)]


class Nets:
    """Union of net names joined by assign statements."""

    def __init__(self):
        self.parent = {}

    def find(self, name):
        self.parent.setdefault(name, name)
        while self.parent[name] != name:
            self.parent[name] = self.parent[self.parent[name]]
            name = self.parent[name]
        return name

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def parse(path):
    widths = {}
    header_ports = []
    assigns = []
    instances = []
    with open(path) as handle:
        text = handle.read()

    for statement in statements(text):
        if statement == "endmodule":
            continue
        match = re.match(r"^module (" + IDENT + r")\s*\((.*)\)$", statement)
        if match:
            if match.group(1) != MODULE:
                fail(f"module {match.group(1)} found, {MODULE} expected")
            header_ports = [port.strip() for port in match.group(2).split(",")]
            continue
        match = re.match(r"^(input|output|wire)\s*(?:\[(\d+):(\d+)\])?\s*(.+)$", statement)
        if match:
            width = None if match.group(2) is None else (int(match.group(2)), int(match.group(3)))
            if width and width[0] < width[1]:
                fail(f"ascending range in '{statement}'")
            for name in match.group(4).split(","):
                widths[name.strip()] = width
            continue
        match = re.match(r"^assign (.+?) = (.+)$", statement)
        if match:
            assigns.append((match.group(1).strip(), match.group(2).strip()))
            continue
        match = re.match(r"^(" + IDENT + r") (" + IDENT + r") \((.*)\)$", statement)
        if match:
            connections = {}
            for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", match.group(3)):
                connections[pin] = net
            instances.append((match.group(1), match.group(2), connections))
            continue
        fail(f"unparsed statement '{statement}'")

    return widths, header_ports, assigns, instances


def resolve(net, widths, where):
    """Full bit name of a one-bit net reference."""
    if CONSTANT.match(net):
        fail(f"constant {net} at {where}: tie it through a tie cell (hilomap)")
    match = NET.match(net)
    if not match:
        fail(f"unsupported net expression '{net}' at {where}")
    name, index = match.group(1), match.group(2)
    if name not in widths:
        fail(f"undeclared net '{name}' at {where}")
    width = widths[name]
    if index is None:
        if width is not None and width[0] != width[1]:
            fail(f"bus '{name}' used as one bit at {where}")
        return name if width is None else f"{name}[{width[0]}]"
    if width is None or not width[1] <= int(index) <= width[0]:
        fail(f"bit {net} out of range at {where}")
    return f"{name}[{index}]"


def spice_name(name):
    name = name.lstrip("\\")
    name = re.sub(r"[\[\]]", "_", name).strip("_")
    return re.sub(r"[^\w]", "_", name) or "net"


def main():
    if len(sys.argv) != 3:
        sys.exit("usage: vlog2spice.py NETLIST.v OUTPUT.spice")
    source, target = sys.argv[1], sys.argv[2]
    for path in (source, CELL_SPICE, CELL_LIBERTY):
        if not os.path.isfile(path):
            fail(f"{path} not found")

    # Read the kit's cell views
    pins = cell_pins(CELL_SPICE)
    outputs = cell_outputs(CELL_LIBERTY)
    print(f"vlog2spice: {len(pins)} cells in {CELL_SPICE}")

    # Read the netlist
    widths, header_ports, assigns, instances = parse(source)
    print(f"vlog2spice: {len(instances)} instances and {len(assigns)} assigns in {source}")
    expected = sorted({bit.split("[")[0] for bit, _ in PORTS})
    if sorted(header_ports) != expected:
        fail(f"module ports {header_ports}, expected {expected}")

    # Join nets tied by assign statements
    nets = Nets()
    for left, right in assigns:
        nets.join(resolve(left, widths, f"assign {left}"), resolve(right, widths, f"assign {left}"))

    # Name every net class, ports first
    names = {}
    taken = set()
    for bit, port in PORTS:
        if bit not in widths and bit.split("[")[0] not in widths:
            fail(f"port bit {bit} not declared")
        root = nets.find(bit)
        if root in names:
            fail(f"ports {names[root]} and {port} are shorted by an assign")
        names[root] = port
        taken.add(port.lower())
    for supply in SUPPLIES.values():
        taken.add(supply.lower())

    def net_name(bit):
        root = nets.find(bit)
        if root not in names:
            # A net name must not start with a digit, since "0" and "00" are ground
            base = spice_name(root)
            if base[0].isdigit():
                base = "n" + base
            name, count = base, 1
            while name.lower() in taken:
                name, count = f"{base}_{count}", count + 1
            names[root] = name
            taken.add(name.lower())
        return names[root]

    # Write one X line per cell
    lines = []
    used = set()
    for cell, instance, connections in instances:
        if cell not in pins:
            fail(f"cell {cell} of {instance} is not in the kit's SPICE library")
        label = spice_name(instance)
        nodes = []
        for pin in pins[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif connections.get(pin):
                bit = resolve(connections[pin], widths, f"{instance}.{pin}")
                nodes.append(net_name(bit))
                used.add(nets.find(bit))
            elif pin in outputs.get(cell, set()):
                nodes.append(f"{label}_{pin.lower()}_open")
            else:
                fail(f"input {instance}.{pin} of {cell} is not connected")
        extra = set(connections) - set(pins[cell])
        if extra:
            fail(f"{instance} connects pins {sorted(extra)} that {cell} does not have")
        lines.append(f"X{label} {' '.join(nodes)} {cell}")

    # Check that every port reaches a cell
    for bit, port in PORTS:
        if nets.find(bit) not in used:
            fail(f"port {port} ({bit}) reaches no cell")

    # Write the subcircuit
    ports = " ".join([port for _, port in PORTS] + ["VDDD", "VSS"])
    os.makedirs(os.path.dirname(os.path.abspath(target)), exist_ok=True)
    with open(target, "w") as handle:
        handle.write(f"* Generated by scripts/vlog2spice.py from {source}\n")
        handle.write(f".subckt {MODULE} {ports}\n")
        handle.write("\n".join(lines) + "\n")
        handle.write(f".ends {MODULE}\n")
    print(f"vlog2spice: wrote {len(lines)} cells to {target}")


if __name__ == "__main__":
    main()
