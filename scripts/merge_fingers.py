#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist."""

import ast
import math
import operator
import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")

# SPICE numbers inside a parameter expression, with the scale suffixes that ngspice reads
SUFFIXES = {"t": 12, "g": 9, "meg": 6, "k": 3, "m": -3, "u": -6, "n": -9, "p": -12, "f": -15}
SPICE_NUMBER = re.compile(r"(?<![\w.])(\d+\.?\d*|\.\d+)(?:[eE]([-+]?\d+))?(meg|[tgkmunpf])?[a-z]*(?![\w.])",
                          re.IGNORECASE)
OPERATORS = {ast.Add: operator.add, ast.Sub: operator.sub, ast.Mult: operator.mul,
             ast.Div: operator.truediv, ast.Pow: operator.pow, ast.USub: operator.neg,
             ast.UAdd: operator.pos}
FUNCTIONS = {"sqrt": math.sqrt, "abs": abs, "min": min, "max": max, "exp": math.exp, "log": math.log}


class MergeError(ValueError):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise MergeError(f"not a number: {text}")
    return float(match.group(1)) * SCALE[match.group(2)]


def parse_device(line):
    """Terminals, model and parameters of one MOS line, or None for any other line."""
    fields = line.split()
    if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MODELS:
        return None
    try:
        parameters = dict(field.split("=", 1) for field in fields[6:])
    except ValueError:
        raise MergeError(f"unreadable device line: {line.strip()}")
    for name in ("w", "l", "ad", "as", "pd", "ps"):
        if name not in parameters:
            raise MergeError(f"device line without {name}: {line.strip()}")
    return fields[1:5], fields[5], parameters


def device_key(terminals, model, parameters):
    drain, gate, source, bulk = terminals
    return model, gate, bulk, round(value(parameters["l"]) * 1e9), frozenset((drain, source))


# Hierarchical schematics

def evaluate(text, scope):
    """A parameter value (number, {expression} or 'expression') in the given parameters."""
    text = text.strip()
    if text[:1] in "{'" and text[-1:] in "}'":
        text = text[1:-1]

    # scale by the exponent, so that 10u reads as exactly 1e-05
    def number(match):
        exponent = int(match.group(2) or 0) + SUFFIXES.get((match.group(3) or "").lower(), 0)
        return repr(float(f"{match.group(1)}e{exponent}"))

    expression = SPICE_NUMBER.sub(number, text)

    def walk(node):
        if isinstance(node, ast.Expression):
            return walk(node.body)
        if isinstance(node, ast.Constant) and isinstance(node.value, (int, float)):
            return float(node.value)
        if isinstance(node, ast.Name):
            if node.id.lower() not in scope:
                raise MergeError(f"unknown parameter {node.id} in {text}")
            return scope[node.id.lower()]
        if isinstance(node, ast.BinOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.left), walk(node.right))
        if isinstance(node, ast.UnaryOp) and type(node.op) in OPERATORS:
            return OPERATORS[type(node.op)](walk(node.operand))
        if (isinstance(node, ast.Call) and isinstance(node.func, ast.Name)
                and node.func.id.lower() in FUNCTIONS and not node.keywords):
            return float(FUNCTIONS[node.func.id.lower()](*(walk(argument) for argument in node.args)))
        raise MergeError(f"unreadable parameter value: {text}")

    try:
        return walk(ast.parse(expression.replace("^", "**"), mode="eval"))
    except (SyntaxError, ZeroDivisionError, ValueError, OverflowError) as error:
        raise MergeError(f"unreadable parameter value: {text} ({error})")


def statements(lines):
    """Lines with continuations joined, comments and blank lines dropped."""
    joined = []
    for line in lines:
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise MergeError(f"continuation with no line before it: {stripped}")
            joined[-1] += " " + stripped[1:]
        else:
            joined.append(stripped.split(" $ ")[0].split(";")[0])
    return joined


def split_parameters(fields):
    """Positional fields and the name=value pairs after them, with spaces around = closed."""
    text = re.sub(r"\s*=\s*", "=", " ".join(fields))
    words = text.split()
    positional = [word for word in words if "=" not in word]
    pairs = dict(word.split("=", 1) for word in words if "=" in word)
    return positional, {name.lower(): value for name, value in pairs.items()}


def read_subcircuits(lines):
    """Ports, parameter defaults and body of each subcircuit by lower-case name, the global
    parameters, and the names in file order."""
    cells, order, globals_, current = {}, [], {}, None
    for statement in statements(lines):
        fields = statement.split()
        keyword = fields[0].lower()
        if keyword == ".subckt":
            positional, defaults = split_parameters(fields[2:])
            if positional and positional[-1].lower() == "params:":
                positional = positional[:-1]
            current = fields[1].lower()
            cells[current] = {"ports": positional, "defaults": defaults, "body": []}
            order.append(current)
        elif keyword == ".ends":
            current = None
        elif keyword == ".param":
            _, pairs = split_parameters(fields[1:])
            scope = globals_ if current is None else cells[current]["defaults"]
            for name, text in pairs.items():
                scope[name] = evaluate(text, globals_) if current is None else text
        elif current is not None:
            cells[current]["body"].append(statement)
    return cells, order, globals_


def flatten(lines, top=None):
    """Leaf devices of a schematic's top cell as (name, nodes, model, parameters), with each
    subcircuit instance expanded. Nets are named as signoff extract names them: the top
    cell's ports as written, every other net in lower case, and x1/n becomes x1_n. Devices
    inside an instance are named the same way. Parameters are evaluated to numbers."""
    cells, order, globals_ = read_subcircuits(lines)
    if not cells:
        raise MergeError("schematic has no subcircuit")
    if top is None:
        used = {split_parameters(statement.split()[1:])[0][-1].lower()
                for cell in cells.values() for statement in cell["body"]
                if statement[0].upper() == "X" and len(statement.split()) > 1}
        tops = [name for name in order if name not in used]
        top = (tops or order)[-1]
    if top.lower() not in cells:
        raise MergeError(f"schematic has no subcircuit {top}")

    devices = []

    def expand(name, nets, scope, prefix, depth):
        if depth > 20:
            raise MergeError(f"subcircuit {name} nests too deep")
        cell = cells[name]
        local = dict(globals_)
        for key, text in cell["defaults"].items():
            local[key] = scope[key] if key in scope else evaluate(text, {**globals_, **scope, **local})
        for key, value in scope.items():
            local[key] = value

        def net(node):
            if node.lower() in nets:
                return nets[node.lower()]
            return f"{prefix}{node}".lower()

        def named(instance):
            return f"{prefix}{instance}".lower() if prefix else instance

        for statement in cell["body"]:
            fields = statement.split()
            if fields[0].startswith("."):
                continue
            positional, pairs = split_parameters(fields[1:])
            if fields[0][0].upper() != "X":
                devices.append((named(fields[0]), [net(node) for node in positional[:-1]],
                                positional[-1] if len(positional) > 1 else "",
                                {key: evaluate(text, local) for key, text in pairs.items()}))
                continue
            model = positional[-1]
            nodes = [net(node) for node in positional[:-1]]
            values = {key: evaluate(text, local) for key, text in pairs.items()}
            child = model.lower()
            if child not in cells:
                devices.append((named(fields[0]), nodes, model, values))
                continue
            ports = cells[child]["ports"]
            if len(ports) != len(nodes):
                raise MergeError(f"{fields[0]} has {len(nodes)} nodes, {model} has {len(ports)} ports")
            unknown = sorted(set(values) - set(cells[child]["defaults"]))
            if unknown:
                raise MergeError(f"{fields[0]} sets {', '.join(unknown)}, which {model} does not take")
            expand(child, {port.lower(): node for port, node in zip(ports, nodes)}, values,
                   f"{prefix}{fields[0]}_".lower(), depth + 1)

    top_ports = cells[top.lower()]["ports"]
    expand(top.lower(), {port.lower(): port for port in top_ports}, {}, "", 0)
    return devices


def schematic_names(lines, top=None):
    """Instance names and drains of the schematic MOS, by their model, gate, bulk, length and
    diffusion nets, in the flattened top cell. Repeated instances in parallel share one key."""
    names, widths = {}, {}
    for name, nodes, model, parameters in flatten(lines, top):
        if model not in MODELS:
            continue
        if len(nodes) != 4 or "l" not in parameters:
            raise MergeError(f"schematic device {name} needs four nodes and l")
        key = device_key(nodes, model, {"l": repr(parameters["l"])})
        size = (parameters.get("w"), parameters.get("ng", 1.0))
        if key in names and widths[key] != size:
            raise MergeError(f"schematic devices {names[key][0][0]} and {name} lie in parallel with "
                             f"different sizes, so their fingers cannot be told apart")
        names.setdefault(key, []).append((name, nodes[0]))
        widths[key] = size
    return names


def subcircuit_name(lines):
    """Name of the one subcircuit of an extracted netlist."""
    found = [line.split()[1] for line in lines if line.lower().startswith(".subckt") and len(line.split()) > 1]
    if len(found) != 1:
        raise MergeError("needs one subcircuit with MOS devices")
    return found[0]


def merge(lines, names):
    """Lines of the netlist with each set of parallel fingers as one device of ng fingers,
    named as in the schematic."""
    groups, others = {}, []
    for line in lines:
        device = parse_device(line)
        if device is None:
            others.append(line)
            continue
        (drain, gate, source, bulk), model, parameters = device

        # Drop dummies, whose every terminal is on one rail
        if drain == gate == source == bulk:
            continue

        # Group by gate, bulk, length and the unordered pair of diffusion nets
        key = device_key((drain, gate, source, bulk), model, parameters)
        group = groups.setdefault(key, {"drain": drain, "source": source, "width": 0.0, "fingers": 0,
                                        "area": {}, "perimeter": {}})
        group["width"] += value(parameters["w"])
        group["fingers"] += 1
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            group["area"][net] = group["area"].get(net, 0.0) + value(parameters[area])
            group["perimeter"][net] = group["perimeter"].get(net, 0.0) + value(parameters[perimeter])

    # Write the schematic's devices of each group after the subcircuit line. Repeated instances
    # stay apart with equal shares of the fingers, because the kit's model puts a fixed gate
    # resistance (rgo) on every device, and one merged device would see it only once.
    starts = [index for index, line in enumerate(others) if line.lower().startswith(".subckt")]
    if len(starts) != 1 or not groups:
        raise MergeError("needs one subcircuit with MOS devices")
    devices = []
    for key, group in groups.items():
        model, gate, bulk, length, _ = key
        if key not in names:
            raise MergeError(f"no schematic device has gate {gate} and diffusion {group['drain']} "
                             f"and {group['source']} at l={length} nm")
        count = len(names[key])
        if group["fingers"] % count:
            raise MergeError(f"{group['fingers']} fingers with gate {gate} do not split into {count} devices")
        for name, drain in names[key]:
            source = group["source"] if drain == group["drain"] else group["drain"]
            devices.append(
                f"{name} {drain} {gate} {source} {bulk} {model} w={group['width'] / count * 1e6:.6g}u l={length}n "
                f"ng={group['fingers'] // count} ad={group['area'][drain] / count * 1e12:.6g}p "
                f"as={group['area'][source] / count * 1e12:.6g}p pd={group['perimeter'][drain] / count * 1e6:.6g}u "
                f"ps={group['perimeter'][source] / count * 1e6:.6g}u pre_layout=0\n")
    start = starts[0] + 1
    return others[:start] + devices + others[start:]


def main(arguments):
    if len(arguments) < 3:
        sys.exit("usage: merge_fingers.py EXTRACTED SCHEMATIC [SCHEMATIC ...] MERGED")
    source, *schematics, target = (Path(argument) for argument in arguments)
    try:
        lines = source.read_text().splitlines(keepends=True)
        # a parent's schematic comes first, its blocks' files after it
        text = "\n".join(schematic.read_text() for schematic in schematics)
        names = schematic_names(text.splitlines(), subcircuit_name(lines))
        lines = merge(lines, names)
    except (OSError, MergeError) as error:
        sys.exit(f"merge_fingers: error: {error}")
    header = f"* written by scripts/merge_fingers.py from {source}, parallel fingers merged\n"
    target.write_text(header + "".join(lines))
    count = sum(" ng=" in line for line in lines)
    print(f"merge_fingers: {count} devices written to {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
