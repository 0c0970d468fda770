"""Op-amp layout"""

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import BUS, Device, Row, alternate, bar_vias, box, label, pcell, stack, start, via, write  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = Path(os.environ.get("OPAMP_GDS", ROOT / "build" / "layout" / "opamp.gds"))

COLUMN = 0.5
SUPPLY_COLUMN = 1.0
TAP = 1.0

start("opamp")


def pair(kind, width, length, gate_a, gate_b, drain_a, drain_b, source, rail, pattern="ABBAABBA"):
    """Two matched devices in two-finger units, in the given order, with a dummy at each end."""
    dummy = Device(kind, width, length, 2, rail, [rail] * 3)
    units = [dummy]
    for letter in pattern:
        gate, drain = (gate_a, drain_a) if letter == "A" else (gate_b, drain_b)
        units.append(Device(kind, width, length, 2, gate, [source, drain, source]))
    units.append(Device(kind, width, length, 2, rail, [rail] * 3))
    return units


# Floorplan, bottom to top. The sizes are those of cells/opamp.spice, and each device keeps
# the schematic's finger width, with the schematic's drain on its inner strips.

ROWS = [
    # XSN, XST and XMT
    Row("switches", [
        Device("nmosHV", 40, 0.6, 4, "EN", alternate("VSS", "source_n", 4)),
        Device("nmosHV", 24, 0.6, 4, "EN", alternate("VSS", "tail_switch", 4)),
        Device("nmosHV", 150, 0.6, 8, "VBN", alternate("tail_switch", "tail", 8)),
    ], gates=["EN", "VBN"], buses=["source_n", "tail_switch", "tail", "VSS"], x=4.0),
    # XN1 and XN2
    Row("sinks", pair("nmosHV", 30, 1.0, "mirror", "mirror", "cascode_a", "cascode_b", "source_n", "VSS"),
        gates=["mirror"], buses=["cascode_a", "cascode_b", "source_n", "VSS"], x=2.0),
    # XNC1 and XNC2
    Row("nmos cascodes", [
        Device("nmosHV", 80, 0.6, 4, "VBNC", alternate("mirror", "cascode_a", 4), gap=2.0),
        Device("nmosHV", 160, 1.2, 8, "VBNC", alternate("OUT", "cascode_b", 8)),
    ], gates=["VBNC"], buses=["cascode_a", "cascode_b", "mirror", "OUT"], x=12.0),
    # XM1 and XM2, common centroid
    Row("input pair", pair("nmosHV", 50, 0.6, "INP", "INN", "fold_a", "fold_b", "tail", "VSS"),
        gates=["INP", "INN"], buses=["fold_a", "fold_b", "tail", "VSS"], x=8.0),
    # XPC1 and XPC2
    Row("pmos cascodes", [
        Device("pmosHV", 240, 0.8, 16, "VBPC", alternate("mirror", "fold_a", 16), gap=2.0),
        Device("pmosHV", 240, 0.8, 16, "VBPC", alternate("OUT", "fold_b", 16)),
    ], gates=["VBPC"], buses=["fold_a", "fold_b", "mirror", "OUT"], x=3.0, pmos=True),
    # XP1 and XP2
    Row("top sources", pair("pmosHV", 25, 0.5, "VBP", "VBP", "fold_a", "fold_b", "source_p", "VDD"),
        gates=["VBP"], buses=["fold_a", "fold_b", "source_p", "VDD"], x=9.0, pmos=True),
    # XSP
    Row("top switch", [
        Device("pmosHV", 120, 0.5, 8, "ENB", alternate("VDD", "source_p", 8)),
    ], gates=["ENB"], buses=["source_p", "VDD"], x=19.0, pmos=True),
]

# Column x of each net on Metal3; supplies have one at each side
LEFT, RIGHT = -3.0, 49.0
COLUMNS = {
    "VSS": [LEFT, RIGHT], "VDD": [LEFT, RIGHT],
    "source_n": [15.0], "tail_switch": [17.0], "tail": [23.0], "EN": [1.0], "VBN": [45.0],
    "cascode_a": [13.0], "cascode_b": [33.0], "mirror": [11.0], "VBNC": [43.0], "OUT": [35.0],
    "INP": [7.0], "INN": [39.0], "fold_a": [19.0], "fold_b": [27.0],
    "VBPC": [45.0], "VBP": [43.0], "source_p": [23.0], "ENB": [1.0],
}
PORTS = ["INP", "INN", "OUT", "EN", "ENB", "VBN", "VBNC", "VBP", "VBPC", "VDD", "VSS"]

reach = {}


def touch(net, x, y):
    """Record that a net's column must reach y at column x."""
    low, high = reach.get((net, x), (y, y))
    reach[(net, x)] = (min(low, y), max(high, y))


def nearest(net, x):
    return min(COLUMNS[net], key=lambda column: abs(column - x))


def connect(net, y, left, right, height, every=False):
    """Metal2 bus at y, stretched to its column (or to every column of the net), with Via2."""
    targets = COLUMNS[net] if every else [nearest(net, (left + right) / 2)]
    low = min([left] + [t - 0.25 for t in targets])
    high = max([right] + [t + 0.25 for t in targets])
    box("Metal2", low, y - height / 2, high, y + height / 2)
    for column in targets:
        via("Via2", column, y)
        touch(net, column, y)


def tap(kind, y, net, left=LEFT - 0.5, right=RIGHT + 0.5):
    """A substrate or well tie across the whole width, on its own bus."""
    pcell(kind, left, y, w=f"{right - left:g}u", l=f"{TAP:g}u")
    middle = y + TAP / 2
    for x in bar_vias(left + 0.3, right - 0.3):
        via("Via1", x, middle)
    connect(net, middle, left + 0.1, right - 0.1, 0.7, every=True)


y = 0.0
tap("ptap1", y, "VSS")
y += TAP
for row in ROWS:
    if row.name == "pmos cascodes":
        well_bottom = y + 1.0
        y = well_bottom + 0.5
        tap("ntap1", y, "VDD")
        y += TAP
    row.place(y + 0.8 + row.depth)
    for connection in row.connections():
        connect(*connection)
    y = row.top + 0.8
    tap("ntap1" if row.pmos else "ptap1", y, "VDD" if row.pmos else "VSS")
    y += TAP
    if row.name == "input pair":
        y += 0.5
well_top = y + 0.5
box("NWell", LEFT - 1.5, well_bottom, RIGHT + 1.5, well_top)


# Capacitors and the output zero, in a column to the right

def link(net, x, y):
    """Via4 at (x, y) and a Metal4 run to the net's column."""
    column = nearest(net, x)
    via("Via4", x, y)
    box("Metal4", min(x, column) - 0.25, y - 0.25, max(x, column) + 0.25, y + 0.25)
    via("Via3", column, y)
    touch(net, column, y)


def capacitor(x, y, side, top_net, bottom_net):
    """A cmim with a Metal5 tab on its bottom plate and a TopMetal1 strap to a Metal5 island."""
    pcell("cmim", x, y, w=f"{side:g}u", l=f"{side:g}u")
    box("Metal5", x - 2.6, y - 0.6, x - 0.6, y + 1.4)
    link(bottom_net, x - 1.6, y + 0.4)
    box("TopMetal1", x + 0.48, y + side / 2, x + 2.12, y + side + 4.2)
    box("Metal5", x + 0.48, y + side + 1.2, x + 2.12, y + side + 4.2)
    via("TopVia1", x + 1.3, y + side + 3.5, 0.42)
    if top_net:
        link(top_net, x + 1.3, y + side + 1.8)
    return x + 1.3, y + side + 1.8


CAPACITOR_X = 53.0
capacitor(CAPACITOR_X, ROWS[0].y, 3.1, "VBN", "EN")
capacitor(CAPACITOR_X, ROWS[1].y, 3.0, "VBNC", "EN")
capacitor(CAPACITOR_X, ROWS[4].y, 7.0, "VBPC", "ENB")
capacitor(CAPACITOR_X, ROWS[5].y + 6.0, 6.0, "VBP", "ENB")

# Output load: the resistor's lower head lands on the capacitor's island
island_x, island_y = capacitor(CAPACITOR_X, ROWS[2].y, 21.6, None, "VSS")
resistor_y = island_y + 0.28
pcell("rppd", island_x - 1.0, resistor_y, w="2u", l="2u", b=0)
stack(island_x, island_y, "Metal1", "Metal5", width=1.6, height=0.3)
stack(island_x, resistor_y + 2.28, "Metal1", "Metal4", width=1.6, height=0.3)
link_y = resistor_y + 2.28
box("Metal4", COLUMNS["OUT"][0] - 0.25, link_y - 0.25, island_x, link_y + 0.25)
via("Via3", COLUMNS["OUT"][0], link_y)
touch("OUT", COLUMNS["OUT"][0], link_y)

# Columns, with each port's pin at the top end, or the bottom end for VSS
for net in PORTS:
    column = COLUMNS[net][0]
    low, high = reach[(net, column)]
    end = low - 2.0 if net == "VSS" else high + 2.0
    touch(net, column, end)
    middle = (end + (low if net == "VSS" else high)) / 2
    label(net, column, middle)

drawn = {}
for (net, x), (low, high) in sorted(reach.items(), key=lambda item: item[0][1]):
    width = SUPPLY_COLUMN if net in ("VSS", "VDD") else COLUMN
    for other, (other_low, other_high) in drawn.get(x, []):
        assert high + 1.0 < other_low or other_high + 1.0 < low, (net, other, x)
    drawn.setdefault(x, []).append((net, (low, high)))
    box("Metal3", x - width / 2, low - 0.25, x + width / 2, high + 0.25)

write(OUTPUT)
