"""Bias generator layout"""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Device, Row, alternate, bar_vias, box, label, pcell, stack, start, via, write  # noqa: E402

OUTPUT = Path(__file__).resolve().parents[1] / "build" / "layout" / "biasgen.gds"

PORTS = ["VCM", "VBN", "VBNC", "VBP", "VBPC"]
RAILS = ["VSS", "VDD"]
RAIL = 4.0
PITCH = 1.5
TAP = 1.0

# Decoupling units of the schematic, five to a row; a unit and its gap take 58.5 um
UNIT = (400, 2.5, 20)
DECOUPLING = {"VBN": 5, "VBNC": 10, "VBP": 17, "VBPC": 13}
PER_ROW = 5
LEFT, RIGHT = -0.5, PER_ROW * 58.5 + 0.5

start("biasgen")


def nmos(width, length, fingers, gate, strips, **options):
    return Device("nmosHV", width, length, fingers, gate, strips, **options)


def pmos(width, length, fingers, gate, strips, **options):
    return Device("pmosHV", width, length, fingers, gate, strips, **options)


def row(name, devices, pmos=False):
    """A row whose gate buses and strip buses follow its devices' order."""
    gates = list(dict.fromkeys(device.gate for device in devices if not device.dummy))
    buses = list(dict.fromkeys(net for device in devices for net in device.strips))
    return Row(name, devices, gates, buses, pmos=pmos)


def interdigitated(kind, width, length, fingers, gate, rail, members, pattern):
    """Matched units in the pattern's order, the second half mirrored, a dummy at each end."""
    units = [Device(kind, width, length, fingers, rail, [rail] * (fingers + 1))]
    for index, letter in enumerate(pattern):
        strips = alternate(members[letter][1], members[letter][0], fingers)
        mirrored = 2 * index >= len(pattern)
        units.append(Device(kind, width, length, fingers, gate, strips[::-1] if mirrored else strips))
    units.append(Device(kind, width, length, fingers, rail, [rail] * (fingers + 1)))
    return units


def line_branches(kind, rail, switch_gate, copy_gate, lines):
    """Each line's diode and its switch, then their boost copies of ten times the width."""
    diodes, switches = [], []
    for line, node, width, length, switch_width, switch_length in lines:
        diodes += [Device(kind, width, length, 1, line, [f"switch_{node}", line]),
                   Device(kind, 10 * width, length, 10, line, alternate(f"boost_switch_{node}", line, 10))]
        switches += [Device(kind, switch_width, switch_length, 1, switch_gate, [rail, f"switch_{node}"],
                            dummy=False),
                     Device(kind, 10 * switch_width, switch_length, 10, copy_gate,
                            alternate(rail, f"boost_switch_{node}", 10))]
    return diodes + switches


def decoupling(kind, rail, lines):
    units = [line for line in lines for _ in range(DECOUPLING[line])]
    return [row(f"{rail} decoupling", [Device(kind, *UNIT, line, [rail] * (UNIT[2] + 1))
                                       for line in units[first:first + PER_ROW]], pmos=kind == "pmosHV")
            for first in range(0, len(units), PER_ROW)]


# The timer's inverters (input, output, NMOS and PMOS width). The first is long for little
# crossover current on the slow timer edge.
INVERTERS = [("timer", "timer_a", 1, 1), ("timer_a", "boost", 1, 2), ("boost", "boost_b", 1, 2),
             ("boost_b", "boost_late", 2, 4), ("boost_late", "boost_late_b", 2, 4)]

# Transistor rows, bottom to top, sized as in the schematic. Small devices sit at the left, next
# to the columns, so that their buses stay short and off the long buses of the large devices.
# The line branches lie on both sides of the VBP well with their keepers, because every femtofarad
# on a copy's switch node is charge that a keeper hands to its line when the boost ends.

NMOS_ROWS = [
    # XSS and XTS, then XNA, XNB, XNM1 and XNM2 interdigitated
    row("core mirror", [
        nmos(8, 1, 2, "core_n", ["VSS", "startup", "VSS"]),
        nmos(2, 16, 1, "core_n", ["VSS", "timer"]),
    ] + interdigitated("nmosHV", 10, 2, 2, "core_n", "VSS", {
        "A": ("core_n", "VSS"), "B": ("core_p", "degen"), "1": ("VBP", "VSS"), "2": ("VBPC", "VSS"),
    }, "1B2BAB2B1")),
    # boost copies of XNM1 and XNM2
    row("nmos copies", [
        nmos(200, 2, 40, "boost_gate_n", alternate("VSS", "boost_drain_p", 40)),
        nmos(200, 2, 40, "boost_gate_n", alternate("VSS", "boost_drain_pc", 40)),
    ]),
    # start-up injector and the timer's inverters
    row("nmos timer", [nmos(1, 0.6, 1, "startup", ["VSS", "core_p"])] + [
        nmos(width, 2 if index == 0 else 0.6, 1, gate, ["VSS", output])
        for index, (gate, output, width, _) in enumerate(INVERTERS)
    ]),
    # keepers, line diodes with their switches, boost diode copies and the NMOS drain switches
    row("nmos line branches", [
        nmos(1, 0.6, 1, "boost_late_b", ["VBN", "boost_switch_n"]),
        nmos(1, 0.6, 1, "boost_late_b", ["VBNC", "boost_switch_nc"]),
    ] + line_branches("nmosHV", "VSS", "VDD", "boost_late", [
        ("VBN", "n", 2.6, 0.6, 0.6, 0.6), ("VBNC", "nc", 0.8, 1.8, 0.6, 0.6),
    ]) + [
        nmos(8, 0.6, 2, "boost_late", ["VBN", "boost_drain_n", "VBN"]),
        nmos(24, 0.6, 4, "boost_late", alternate("VBPC", "boost_drain_pc", 4)),
    ]),
    # keepers of the PMOS side, copy gate pull-off and gate cuts
    row("keepers", [nmos(1, 0.6, 1, "boost_late_b", [source, drain]) for source, drain in (
        ("VBP", "boost_switch_p"), ("VBPC", "boost_switch_pc"),
        ("VSS", "boost_drain_p"), ("VSS", "boost_drain_pc"),
    )] + [
        nmos(1, 2, 1, "boost_late_b", ["VSS", "boost_gate_n"]),
        nmos(1, 0.6, 1, "boost", ["boost_gate_p", "core_p"]),
        nmos(1, 0.6, 1, "boost", ["boost_gate_n", "core_n"]),
    ]),
]

# XBSP, in a well of its own on VBP
VBP_ROW = row("vbp switch", [pmos(16, 0.5, 4, "boost_late_b", alternate("VBP", "boost_drain_p", 4))],
              pmos=True)

PMOS_ROWS = [
    # line diodes with their switches, boost diode copies and the VBNC drain switch
    row("pmos line branches", line_branches("pmosHV", "VDD", "VSS", "boost_late_b", [
        ("VBP", "p", 1.8, 0.5, 1.2, 0.5), ("VBPC", "pc", 1.2, 1.4, 1.2, 0.5),
    ]) + [
        pmos(16, 0.5, 4, "boost_late_b", alternate("VBNC", "boost_drain_nc", 4)),
    ], pmos=True),
    # XSL, then XPA, XPB, XPM1 and XPM2 interdigitated by finger
    row("core mirror", [pmos(0.5, 20, 1, "VSS", ["VDD", "startup"], dummy=False)] + interdigitated(
        "pmosHV", 4, 2, 1, "core_p", "VDD", {
            "A": ("core_n", "VDD"), "B": ("core_p", "VDD"), "1": ("VBN", "VDD"), "2": ("VBNC", "VDD"),
        }, "12AB1221BA21"), pmos=True),
    # keepers and gate cuts of the boost copies of XPM1 and XPM2, then the copies
    row("pmos copies", [
        pmos(1, 2, 1, "boost_late", ["VDD", "boost_gate_p"]),
        pmos(1, 0.5, 1, "boost_late", ["VDD", "boost_drain_n"]),
        pmos(1, 0.5, 1, "boost_late", ["VDD", "boost_drain_nc"]),
        pmos(1, 0.5, 1, "boost_b", ["boost_gate_p", "core_p"]),
        pmos(1, 0.5, 1, "boost_b", ["boost_gate_n", "core_n"]),
        pmos(160, 2, 40, "boost_gate_p", alternate("VDD", "boost_drain_n", 40)),
        pmos(160, 2, 40, "boost_gate_p", alternate("VDD", "boost_drain_nc", 40)),
    ], pmos=True),
    row("pmos timer", [
        pmos(width, 2 if index == 0 else 0.5, 1, gate, ["VDD", output])
        for index, (gate, output, _, width) in enumerate(INVERTERS)
    ], pmos=True),
] + decoupling("pmosHV", "VDD", ["VBP", "VBPC"])

NMOS_DECOUPLING = decoupling("nmosHV", "VSS", ["VBN", "VBNC"])

# Resistors left of the rails (bottom head, top head, width, length), a dummy strip each side of
# the divider and of XRC with both heads on VSS
RESISTORS = [
    ("VSS", "VSS", 0.5, 150), ("VCM", "VDD", 0.5, 150), ("VCM", "VSS", 0.5, 150), ("VSS", "VSS", 0.5, 150),
    ("VSS", "VSS", 1, 40), ("VSS", "degen", 1, 40), ("VSS", "VSS", 1, 40),
]

# VCM's capacitors over the decoupling array in two rows, left to right (top plate, bottom plate,
# side), and the timer's over the NMOS rows, next to its column
CAPACITORS = [
    [("VCM", "VDD", 70), ("VCM", "VDD", 60.83), ("VCM", "VSS", 70)],
    [("VCM", "VSS", 70), ("VCM", "VSS", 34.64)],
]
TIMER = (3.0, 60.0, "VDD", "timer", 16)


# Metal3 columns: nets that join rows or passives nearest the rows, then ports, then rails

users = {}
for index, group in enumerate(NMOS_ROWS + [VBP_ROW] + PMOS_ROWS + NMOS_DECOUPLING):
    # in device order, so that the columns come out the same on every run
    nets = [d.gate for d in group.devices if not d.dummy] + [n for d in group.devices for n in d.strips]
    for net in dict.fromkeys(nets):
        users.setdefault(net, set()).add(index)
for net in ("timer", "degen"):
    users[net].add("passives")
internal = [net for net in users if len(users[net]) > 1 and net not in PORTS + RAILS]

columns = {}
x = -2.0
for net in internal + PORTS[::-1]:
    columns[net] = x
    x -= PITCH
columns["VDD"] = x - RAIL / 2
columns["VSS"] = x - 1.5 * RAIL - 1.0
reach = {}


def touch(net, y):
    low, high = reach.get(net, (y, y))
    reach[net] = (min(low, y), max(high, y))


def connect(net, y, left, right, height):
    """Metal2 bus at y, stretched to its net's column with Via2 where the net has one."""
    column = columns.get(net)
    if column is None:
        box("Metal2", left, y - height / 2, right, y + height / 2)
        return
    box("Metal2", min(left, column - 0.25), y - height / 2, max(right, column + 0.25), y + height / 2)
    via("Via2", column, y)
    touch(net, y)


def link(net, x, y):
    """Metal4 run from (x, y) to the net's column, and Via3 down to it."""
    column = columns[net]
    box("Metal4", min(x, column) - 0.25, y - 0.25, max(x, column) + 0.25, y + 0.25)
    via("Via3", column, y)
    touch(net, y)


def tap(kind, y, net):
    pcell(kind, LEFT, y, w=f"{RIGHT - LEFT:g}u", l=f"{TAP:g}u")
    for x in bar_vias(LEFT + 0.3, RIGHT - 0.3):
        via("Via1", x, y + TAP / 2)
    connect(net, y + TAP / 2, LEFT + 0.1, RIGHT - 0.1, 0.7)
    return y + TAP


def rows(group, y, kind, net):
    """Rows over ties of their own, from the tie at y up to the tie above the last row."""
    y = tap(kind, y, net)
    for each in group:
        each.place(y + 0.8 + each.depth)
        assert max(device.active.right for device in each.devices) < RIGHT, each.name
        for connection in each.connections():
            connect(*connection)
        y = tap(kind, each.top + 0.8, net)
    return y


def well(group, y, net):
    bottom = y + 1.0
    y = rows(group, bottom + 0.5, "ntap1", net)
    box("NWell", LEFT - 1.0, bottom, RIGHT + 1.0, y + 0.5)
    return y + 1.5


# Place the rows, with a substrate tie between the two wells

y = rows(NMOS_ROWS, 0.0, "ptap1", "VSS")
y = well([VBP_ROW], y, "VBP")
y = tap("ptap1", y, "VSS")
y = well(PMOS_ROWS, y, "VDD")
top = rows(NMOS_DECOUPLING, y, "ptap1", "VSS") + 2.0

def capacitor(x, y, top_net, bottom_net, side):
    """A cmim whose bottom plate links at a level of its net and whose top plate links above it."""
    tab = y + {"VDD": 0.4, "VSS": 3.0, "timer": 5.6}[bottom_net]
    pcell("cmim", x, y, w=f"{side:g}u", l=f"{side:g}u")
    box("Metal5", x - 2.6, tab - 1.0, x - 0.5, tab + 1.0)
    via("Via4", x - 1.6, tab)
    link(bottom_net, x - 1.6, tab)
    box("TopMetal1", x + 0.48, y + side / 2, x + 2.12, y + side + 4.2)
    box("Metal5", x + 0.48, y + side + 1.2, x + 2.12, y + side + 4.2)
    via("TopVia1", x + 1.3, y + side + 3.5, 0.42)
    via("Via4", x + 1.3, y + side + 1.8)
    link(top_net, x + 1.3, y + side + 1.8)


# Draw the capacitors over the rows, which hold no wiring above Metal3
bottom = min(each.y for each in NMOS_DECOUPLING + PMOS_ROWS if "decoupling" in each.name)
for capacitors in CAPACITORS:
    x = 3.0
    for top_net, bottom_net, side in capacitors:
        capacitor(x, bottom, top_net, bottom_net, side)
        x += side + 6.0
    bottom += max(side for *_, side in capacitors) + 10.0
    assert bottom < top and x < RIGHT
capacitor(*TIMER)

# Draw the resistors, each head stacked to Metal3 and run to its column on Metal4 at a level of
# its own
x = columns["VSS"] - RAIL / 2 - 3.0
for index, (bottom_net, top_net, width, length) in enumerate(RESISTORS[::-1]):
    x -= width
    pcell("rppd", x, 3.0, w=f"{width:g}u", l=f"{length:g}u", b=0)
    middle = x + width / 2
    for net, head, level in ((bottom_net, 2.72, 1.0 - index), (top_net, length + 3.28, length + 5.0 + index)):
        stack(middle, head, "Metal1", "Metal3")
        box("Metal3", middle - 0.25, min(head, level) - 0.25, middle + 0.25, max(head, level) + 0.25)
        via("Via3", middle, level)
        link(net, middle, level)
    x -= 1.0

# Draw the columns and rails, with the ports at the top edge
floor = min(low for low, _ in reach.values()) - 1.0
for net, column in columns.items():
    low, high = (floor, top) if net in RAILS else (reach[net][0], top) if net in PORTS else reach[net]
    width = RAIL if net in RAILS else 1.0 if net in PORTS else 0.5
    box("Metal3", column - width / 2, low - 0.25, column + width / 2, high + 0.25)
for net in PORTS + RAILS:
    label(net, columns[net], top - 0.5, width=RAIL if net in RAILS else 1.0)

write(OUTPUT)
