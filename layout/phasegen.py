"""Phase generator layout"""

import math
import os
import statistics
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
from draw import BUS, LEVEL, Device, bar_vias, box, gate_bar, label, pcell, start, via, write  # noqa: E402
from merge_fingers import MODELS, flatten  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
SCHEMATIC = ROOT / "cells" / "phasegen.spice"
OUTPUT = Path(os.environ.get("PHASEGEN_GDS", ROOT / "build" / "layout" / "phasegen.gds"))

# Widest finger of each row
FINGER = {"sg13_hv_nmos": 4.0, "sg13_hv_pmos": 6.0}
KIND = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}

RAIL = 2.0
TAP = 1.0
EDGE = 3.0
DEVICE_GAP = 0.6
STACK_GAP = 0.8
GROUP_GAP = 1.6
# NWell space between the VDDD and VDD wells, which sit at different potentials
WELL_SPACE = 2.4
WELL_MARGIN = 0.62
COLUMN = 0.5
COLUMN_PITCH = 1.0
# Space between the ends of two tracks on one level, centre to centre of the end vias
TRACK_SPACE = 1.0
# A gate stub and its pad are 0.29 um wide, so stubs closer than this collide
STUB_CLEARANCE = 0.5

RAILS = ("VSS", "VDD", "VDDD")
INPUTS = ["SHR", "P1R", "P2R", "HOLDR"]
# Channel whose track carries each output to the right edge
OUTPUTS = {"SH": "low", "SHB": "high", "P1": "low", "P1B": "high", "P2": "low", "P2B": "high",
           "EN": "low", "ENB": "high"}

# Floorplan, left to right. Each group is a list of stacks, an NMOS list under a PMOS list.
SHIFTERS = ["XLSHD", "XLSSH", "XLSP1", "XLSP2"]


def inverter(path):
    return [f"{path}_XMN"], [f"{path}_XMP"]


def nand(path):
    return [([f"{path}_XMN3"], [f"{path}_XMP1"]), ([f"{path}_XMN2"], [f"{path}_XMP2"]),
            ([f"{path}_XMN1"], [f"{path}_XMP3"])]


def driver(path, mirrored=False):
    stacks = [inverter(f"{path}_{stage}") for stage in ("XA1", "XA2", "XP", "XC", "XPB")]
    return stacks[::-1] if mirrored else stacks


# The P1 driver is drawn mirrored, so that the two drivers meet at their inputs
GROUPS = [
    ("input inverters", [([f"{name}_XMIN"], [f"{name}_XMIP"]) for name in SHIFTERS]),
    *[(f"level shifter {name}", [([f"{name}_XM1"], [f"{name}_XM3"]), ([f"{name}_XM2"], [f"{name}_XM4"]),
                                 inverter(f"{name}_XOUT")]) for name in SHIFTERS],
    ("NAND latch", nand("XNSH") + nand("XNP1") + nand("XNP2")),
    ("SH driver", driver("XDSH")),
    ("P1 driver", driver("XDP1", mirrored=True)),
    ("P2 driver", driver("XDP2")),
    ("enable inputs", [inverter("XINS"), inverter("XIHDB"), inverter("XIHD")]),
    ("enable gate", [(["XMEN1"], ["XMEP1"]), (["XMEN2"], ["XMEP2"]), (["XMEN3"], ["XMEP3"]),
                     (["XMEN4"], ["XMEP4"])]),
    ("enable drivers", [inverter("XE1"), inverter("XENB"), (["XMEN6"], ["XMEN7"]), (["XMEN5"], ["XMEN8"])]),
]


# Schematic

def read_devices():
    """Terminals, model, width and length (um) of each transistor of the flattened schematic."""
    devices = {}
    for name, nodes, model, parameters in flatten(SCHEMATIC.read_text().splitlines(), "phasegen"):
        if model not in MODELS:
            raise ValueError(f"phasegen: no layout for {name} ({model})")
        devices[name.lower()] = nodes, model, round(parameters["w"] * 1e6, 4), round(parameters["l"] * 1e6, 4)
    placed = [name.lower() for _, stacks in GROUPS for bottom, top in stacks for name in bottom + top]
    missing = sorted(set(devices) - set(placed))
    unknown = sorted(set(placed) - set(devices))
    if missing or unknown or len(placed) != len(set(placed)):
        raise ValueError(f"phasegen: floorplan misses {missing}, names unknown {unknown}")
    return devices


def fingers(width, model):
    """Fewest fingers no wider than the row's finger, each a whole number of 10 nm."""
    count = math.ceil(width / FINGER[model] - 1e-9)
    while abs(width * 100 / count - round(width * 100 / count)) > 1e-6:
        count += 1
    return count


def make_device(name, devices):
    """A Device with a rail on its outer strips where it has one."""
    (drain, gate, source, _), model, width, length = devices[name.lower()]
    outer, inner = (drain, source) if drain in RAILS else (source, drain)
    count = fingers(width, model)
    strips = [outer if index % 2 == 0 else inner for index in range(count + 1)]
    device = Device(KIND[model], width, length, count, gate, strips, gap=DEVICE_GAP)
    device.name = name
    return device


def place(devices, nmos_top, pmos_bottom):
    """Every device at its place: NMOS with their tops at nmos_top, PMOS with their bottoms at
    pmos_bottom. Returns the devices, the x range of each group and the cell's width."""
    placed, groups = [], {}
    x = EDGE
    for group, stacks in GROUPS:
        left = x
        for bottom, top in stacks:
            right = x
            for names, nmos in ((bottom, True), (top, False)):
                position = x
                for name in names:
                    device = make_device(name, devices)
                    finger = device.width / device.fingers
                    y = nmos_top - finger if nmos else pmos_bottom
                    position = device.place(position, y) + DEVICE_GAP
                    device.nmos = nmos
                    placed.append(device)
                right = max(right, position - DEVICE_GAP)
            x = right + STACK_GAP
        groups[group] = (left, x - STACK_GAP)
        x += GROUP_GAP - STACK_GAP
        # Leave the well space after the VDDD well
        if group == "input inverters":
            x += WELL_SPACE + 2 * WELL_MARGIN - GROUP_GAP
    return placed, groups, x - GROUP_GAP + EDGE


# Channel plan

def stubs(placed):
    """x of each device's gate stub: the middle of its gate, or halfway to the stub of the same
    net across the channel where the two would otherwise overlap."""
    middle = {device.name: (device.gate_left + device.gate_right) / 2 for device in placed}
    at = dict(middle)
    for nmos in (device for device in placed if device.nmos):
        for pmos in (device for device in placed if not device.nmos):
            if nmos.gate == pmos.gate and 0 < abs(middle[nmos.name] - middle[pmos.name]) < STUB_CLEARANCE:
                at[nmos.name] = at[pmos.name] = (middle[nmos.name] + middle[pmos.name]) / 2
    return at


def pins(placed, at):
    """(net, channel, x, row) of every strip and gate that is not on a rail."""
    found = []
    for device in placed:
        row = "nmos" if device.nmos else "pmos"
        for center, net in zip(device.centers, device.strips):
            if net not in RAILS:
                found.append((net, "low" if device.nmos else "high", center, row))
        found.append((device.gate, "mid", at[device.name], row))
    return found


def choose_columns(found, width):
    """x of the Metal3 column of each net with tracks in more than one channel."""
    channels, places = {}, {}
    for net, channel, x, _ in found:
        channels.setdefault(net, set()).add(channel)
        places.setdefault(net, []).append(x)
    for net in OUTPUTS:
        channels[net].add(OUTPUTS[net])
    wanted = sorted((statistics.median(places[net]), net) for net in channels if len(channels[net]) > 1)
    columns, last = {}, EDGE - COLUMN_PITCH
    for x, net in wanted:
        x = max(x, last + COLUMN_PITCH)
        columns[net] = last = x
    if last > width - EDGE:
        raise ValueError(f"phasegen: columns run out at x = {last:.2f}")
    return columns


def spans(found, columns, width):
    """Left and right end of each net's track in each channel."""
    reach = {}

    def extend(channel, net, x):
        low, high = reach.get((channel, net), (x, x))
        reach[(channel, net)] = (min(low, x), max(high, x))

    for net, channel, x, _ in found:
        extend(channel, net, x)
    for (channel, net) in list(reach):
        if net in columns:
            extend(channel, net, columns[net])
    for net in INPUTS:
        extend("mid", net, COLUMN / 2)
    for net, channel in OUTPUTS.items():
        extend(channel, net, width - COLUMN / 2)
        if net in columns:
            extend(channel, net, columns[net])
    return reach


def stub_order(found):
    """Pairs (a, b) of gate nets where an NMOS stub of a lies under a PMOS stub of b, so that
    a's track must lie below b's."""
    gates = [(net, x, row) for net, channel, x, row in found if channel == "mid"]
    return {(a, b) for a, x, row in gates if row == "nmos" for b, other, side in gates
            if side == "pmos" and a != b and abs(x - other) < STUB_CLEARANCE}


def levels(reach, channel, below=()):
    """Level of each net's track in a channel, lowest first, by left edge."""
    remaining = sorted((net for kind, net in reach if kind == channel), key=lambda net: reach[(channel, net)])
    level_of, level = {}, 0
    while remaining:
        end = -math.inf
        for net in remaining:
            if any(b == net and level_of.get(a, level) >= level for a, b in below):
                continue
            left, right = reach[(channel, net)]
            if left >= end + TRACK_SPACE:
                level_of[net] = level
                end = right
        if all(net not in level_of for net in remaining):
            raise ValueError(f"phasegen: the stubs of {channel} order {remaining} in a cycle")
        remaining = [net for net in remaining if net not in level_of]
        level += 1
    return level_of, level


# Drawing

def strip(x, start_y, end_y, pad):
    """Metal1 from a strip's end to a track or rail, with a Via1 on the track."""
    box("Metal1", x - 0.08, start_y, x + 0.08, end_y)
    if pad:
        box("Metal1", x - 0.145, end_y - BUS / 2, x + 0.145, end_y + BUS / 2)
        via("Via1", x, end_y)


def rail(left, right, bottom, tap):
    """A supply rail on Metal1 to Metal3 over a substrate or well tie."""
    pcell(tap, left + 0.6, bottom + (RAIL - TAP) / 2, w=f"{right - left - 1.2:g}u", l=f"{TAP:g}u")
    for layer in ("Metal1", "Metal2", "Metal3"):
        box(layer, left, bottom, right, bottom + RAIL)
    for x in bar_vias(left + 0.5, right - 0.5):
        via("Via1", x, bottom + RAIL / 2)
    for x in bar_vias(left + 1.5, right - 1.5):
        via("Via2", x, bottom + RAIL / 2)


def port(net, x, y):
    box("Metal3", x - COLUMN / 2, y - BUS / 2, x + COLUMN / 2, y + BUS / 2)
    via("Via2", x, y)
    label(net, x, y, COLUMN, BUS)


def height(count):
    return count * LEVEL - (LEVEL - BUS) if count else 0.0


def main():
    devices = read_devices()

    # Place once to learn the x plan, which no y changes
    start("phasegen")
    placed, groups, width = place(devices, 0.0, 0.0)
    at = stubs(placed)
    found = pins(placed, at)
    columns = choose_columns(found, width)
    reach = spans(found, columns, width)
    plan = {"low": levels(reach, "low"), "mid": levels(reach, "mid", stub_order(found)),
            "high": levels(reach, "high")}
    print("phasegen: levels " + ", ".join(f"{channel} {count}" for channel, (_, count) in plan.items())
          + f", {len(columns)} columns, width {width:.2f} um")

    # Heights, bottom to top
    nmos_finger = max(device.width / device.fingers for device in placed if device.nmos)
    pmos_finger = max(device.width / device.fingers for device in placed if not device.nmos)
    base = {"low": RAIL + 0.4}
    nmos_top = base["low"] + height(plan["low"][1]) + 0.6 + nmos_finger
    base["mid"] = nmos_top + 0.9
    pmos_bottom = base["mid"] + height(plan["mid"][1]) + 0.9
    base["high"] = pmos_bottom + pmos_finger + 0.6
    top_rail = base["high"] + height(plan["high"][1]) + 0.4

    def track_y(channel, net):
        return base[channel] + BUS / 2 + plan[channel][0][net] * LEVEL

    # Draw for real at those heights
    start("phasegen")
    placed, groups, width = place(devices, nmos_top, pmos_bottom)

    # Gates, strips and rails of every device
    for device in placed:
        gate_bar(device, track_y("mid", device.gate), above=device.nmos, at=at[device.name])
        for center, net in zip(device.centers, device.strips):
            if device.nmos:
                end = RAIL if net in RAILS else track_y("low", net)
                strip(center, device.active.bottom, end, net not in RAILS)
            else:
                end = top_rail if net in RAILS else track_y("high", net)
                strip(center, device.active.top, end, net not in RAILS)

    # Tracks and columns
    for (channel, net), (left, right) in reach.items():
        y = track_y(channel, net)
        box("Metal2", left - BUS / 2, y - BUS / 2, right + BUS / 2, y + BUS / 2)
    for net, x in columns.items():
        ys = [track_y(channel, net) for channel in ("low", "mid", "high") if (channel, net) in reach]
        box("Metal3", x - COLUMN / 2, min(ys) - BUS / 2, x + COLUMN / 2, max(ys) + BUS / 2)
        for y in ys:
            via("Via2", x, y)

    # Ports: requests at the left edge, phases and enables at the right edge
    for net in INPUTS:
        port(net, COLUMN / 2, track_y("mid", net))
    for net, channel in OUTPUTS.items():
        port(net, width - COLUMN / 2, track_y(channel, net))

    # Rails: VSS below, VDDD over the input inverters' well and VDD over the rest
    _, inputs_right = groups["input inverters"]
    split = inputs_right + WELL_MARGIN + WELL_SPACE / 2
    rail(0.0, width, 0.0, "ptap1")
    rail(0.0, split - WELL_SPACE / 2, top_rail, "ntap1")
    rail(split + WELL_SPACE / 2, width, top_rail, "ntap1")
    label("VSS", 1.0, RAIL / 2, 1.0, 1.0)
    label("VDDD", 1.0, top_rail + RAIL / 2, 1.0, 1.0)
    label("VDD", width - 1.0, top_rail + RAIL / 2, 1.0, 1.0)

    # Wells, thick oxide and implant over the rows
    well_bottom = pmos_bottom - 1.0
    box("NWell", 0.25, well_bottom, split - WELL_SPACE / 2, top_rail + RAIL)
    box("NWell", split + WELL_SPACE / 2, well_bottom, width - 0.25, top_rail + RAIL)
    nmos = [device.active for device in placed if device.nmos]
    pmos = [device.active for device in placed if not device.nmos]
    left = min(active.left for active in nmos + pmos)
    right = max(active.right for active in nmos + pmos)
    box("ThickGateOx", left - 0.62, min(active.bottom for active in nmos) - 0.62, right + 0.62, nmos_top + 0.62)
    box("ThickGateOx", left - 0.62, pmos_bottom - 0.62, right + 0.62, pmos_bottom + pmos_finger + 0.62)
    for wells in (lambda x: x < split, lambda x: x > split):
        actives = [active for active in pmos if wells(active.center().x)]
        box("pSD", min(active.left for active in actives) - 0.18, pmos_bottom - 0.4,
            max(active.right for active in actives) + 0.18, pmos_bottom + pmos_finger + 0.4)

    write(OUTPUT)


main()
