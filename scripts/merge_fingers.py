#!/usr/bin/env python3
"""Merge the parallel fingers of an extracted netlist."""

import re
import sys
from pathlib import Path

SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
NUMBER = re.compile(r"^([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)([fpnum]?)$")
MODELS = ("sg13_hv_nmos", "sg13_hv_pmos")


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


def schematic_names(lines):
    """Instance names and drains of the schematic MOS, by their model, gate, bulk, length and
    diffusion nets. Repeated instances share one key."""
    names = {}
    for line in lines:
        fields = line.split()
        if len(fields) < 6 or not fields[0].upper().startswith("X") or fields[5] not in MODELS:
            continue
        parameters = dict(field.split("=", 1) for field in fields[6:] if "=" in field)
        names.setdefault(device_key(fields[1:5], fields[5], parameters), []).append((fields[0], fields[1]))
    return names


def merge(lines, names):
    """Lines of the netlist with each set of parallel fingers as the schematic's devices, named
    as in the schematic."""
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
    if len(arguments) != 3:
        sys.exit("usage: merge_fingers.py EXTRACTED SCHEMATIC MERGED")
    source, schematic, target = (Path(argument) for argument in arguments)
    try:
        names = schematic_names(schematic.read_text().splitlines())
        lines = merge(source.read_text().splitlines(keepends=True), names)
    except (OSError, MergeError) as error:
        sys.exit(f"merge_fingers: error: {error}")
    header = f"* written by scripts/merge_fingers.py from {source}, parallel fingers merged\n"
    target.write_text(header + "".join(lines))
    count = sum(" ng=" in line for line in lines)
    print(f"merge_fingers: {count} devices written to {target}")


if __name__ == "__main__":
    main(sys.argv[1:])
