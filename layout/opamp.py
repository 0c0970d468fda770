"""Op-amp layout"""

import os
from pathlib import Path

import klayout.db as db

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = Path(os.environ.get("OPAMP_GDS", ROOT / "build" / "layout" / "opamp.gds"))

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# Wiring pitch: buses and columns are 0.5 um wide, so the wide-line space of 0.24 um applies
BUS = 0.5
LEVEL = 0.9
COLUMN = 0.5
SUPPLY_COLUMN = 1.0
TAP = 1.0

layout = db.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("opamp")
library = db.Library.library_by_name("SG13_dev")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYERS[layer])).insert(shape)


def pcell(name, x, y, **params):
    declaration = library.layout().pcell_declaration(name)
    variant = layout.add_pcell_variant(library, declaration.id(), {k: str(v) for k, v in params.items()})
    top.insert(db.DCellInstArray(variant, db.DTrans(x, y)))
    return layout.cell(variant)


def shapes_of(cell, layer):
    index = layout.layer(*LAYERS[layer])
    return [item.shape().dbbox().transformed(item.dtrans()) for item in cell.begin_shapes_rec(index)]


def via(layer, x, y, size=0.19):
    x, y = snap(x), snap(y)
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def stack(x, y, lower, upper, width=0.5, height=0.5):
    """Vias and landing pads from one metal up to another at (x, y)."""
    first, last = METALS.index(lower), METALS.index(upper)
    for level in range(first, last + 1):
        box(METALS[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        if level < last:
            via(f"Via{level + 1}", x, y)


# Devices

class Device:
    """One PCell transistor, with its strips named by net from left to right."""

    def __init__(self, kind, width, length, fingers, gate, strips, gap=0.6):
        self.kind, self.width, self.length, self.fingers = kind, width, length, fingers
        self.gate, self.strips, self.gap = gate, strips, gap
        assert len(strips) == fingers + 1, (kind, strips)

    @property
    def dummy(self):
        return self.gate in ("VSS", "VDD")

    def place(self, x, y):
        cell = pcell(self.kind, x, y, w=f"{self.width:g}u", l=f"{self.length:g}u", ng=self.fingers)
        self.active = db.DBox()
        for shape in shapes_of(cell, "Activ"):
            self.active += shape.moved(x, y)
        self.centers = sorted(b.center().x + x for b in shapes_of(cell, "Metal1") if b.height() > 1)
        gates = [b.moved(x, y) for b in shapes_of(cell, "GatPoly")]
        self.gate_left = min(b.left for b in gates)
        self.gate_right = max(b.right for b in gates)
        assert len(self.centers) == self.fingers + 1, (self.kind, self.centers)
        return self.active.right


def gate_bar(device, level_y):
    """Poly bar under the gate ends, its contacts, and Metal1 down to the gate bus."""
    y = device.active.bottom
    box("GatPoly", device.gate_left, y - 0.66, device.gate_right, y - 0.18)
    count = int((device.gate_right - device.gate_left - 0.14) / 0.36)
    start = (device.gate_left + device.gate_right) / 2 - (count - 1) * 0.18
    for index in range(count):
        via("Cont", start + index * 0.36, y - 0.42, 0.16)
    left = device.centers[0] - 0.08 if device.dummy else device.gate_left
    box("Metal1", left, y - 0.58, device.gate_right, y - 0.26)

    # Tie a dummy's gate to its first strip, the rail
    if device.dummy:
        box("Metal1", device.centers[0] - 0.08, y - 0.58, device.centers[0] + 0.08, y)
        return
    middle = (device.gate_left + device.gate_right) / 2
    if level_y is None:
        for x in bar_vias(device.gate_left, device.gate_right):
            via("Via1", x, y - 0.42)
    else:
        box("Metal1", middle - 0.145, level_y - BUS / 2, middle + 0.145, y - 0.26)
        via("Via1", middle, level_y)


def bar_vias(left, right, pitch=2.0):
    count = max(1, int((right - left - 0.3) / pitch) + 1)
    step = (right - left - 0.3) / max(count - 1, 1)
    return [left + 0.15 + index * step for index in range(count)] if count > 1 else [(left + right) / 2]


class Row:
    """Devices side by side, gate buses below them and strip buses above, on Metal2."""

    def __init__(self, name, devices, gates, buses, x=0.0, pmos=False):
        self.name, self.devices, self.gates, self.buses = name, devices, gates, buses
        self.x, self.pmos = x, pmos

    @property
    def depth(self):
        return 0.66 if len(self.gates) == 1 else 1.36

    def place(self, y):
        self.y = y
        x = self.x
        for device in self.devices:
            x = device.place(x, y) + device.gap
        finger_top = y + max(device.width / device.fingers for device in self.devices)
        self.gate_y = {net: y - 0.42 if index == 0 else y - 1.11 for index, net in enumerate(self.gates)}
        self.bus_y = {net: finger_top + 0.6 + index * LEVEL + BUS / 2 for index, net in enumerate(self.buses)}
        self.heights = {net: 0.32 if index == 0 else BUS for index, net in enumerate(self.gates)}
        self.top = finger_top + 0.6 + len(self.buses) * LEVEL - 0.4
        self.spans = {}

        for device in self.devices:
            level = None if device.dummy or device.gate == self.gates[0] else self.gate_y[device.gate]
            gate_bar(device, level)
            if not device.dummy:
                self.extend(device.gate, device.gate_left, device.gate_right)
            for center, net in zip(device.centers, device.strips):
                bus = self.bus_y[net]
                box("Metal1", center - 0.08, device.active.top, center + 0.08, bus)
                box("Metal1", center - 0.145, bus - BUS / 2, center + 0.145, bus + BUS / 2)
                via("Via1", center, bus)
                self.extend(net, center - 0.25, center + 0.25)

        # Wells and implants over the whole row
        left = min(device.active.left for device in self.devices)
        right = max(device.active.right for device in self.devices)
        box("ThickGateOx", left - 0.62, y - 0.62, right + 0.62, finger_top + 0.62)
        if self.pmos:
            box("pSD", left - 0.18, y - 0.4, right + 0.18, finger_top + 0.4)

    def extend(self, net, left, right):
        low, high = self.spans.get(net, (left, right))
        self.spans[net] = (min(low, left), max(high, right))

    def connections(self):
        for net, (left, right) in self.spans.items():
            if net in self.gate_y:
                yield net, self.gate_y[net], left, right, self.heights[net]
            else:
                yield net, self.bus_y[net], left, right, BUS


def pair(kind, width, length, gate_a, gate_b, drain_a, drain_b, source, rail, pattern="ABBAABBA"):
    """Two matched devices in two-finger units, in the given order, with a dummy at each end."""
    dummy = Device(kind, width, length, 2, rail, [rail] * 3)
    units = [dummy]
    for letter in pattern:
        gate, drain = (gate_a, drain_a) if letter == "A" else (gate_b, drain_b)
        units.append(Device(kind, width, length, 2, gate, [source, drain, source]))
    units.append(Device(kind, width, length, 2, rail, [rail] * 3))
    return units


def alternate(first, second, fingers):
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]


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
    box("Metal3.pin", column - 0.25, middle - 0.5, column + 0.25, middle + 0.5)
    text = db.DText(net, db.DTrans(column, middle))
    top.shapes(layout.layer(*LAYERS["Metal3.text"])).insert(text)

drawn = {}
for (net, x), (low, high) in sorted(reach.items(), key=lambda item: item[0][1]):
    width = SUPPLY_COLUMN if net in ("VSS", "VDD") else COLUMN
    for other, (other_low, other_high) in drawn.get(x, []):
        assert high + 1.0 < other_low or other_high + 1.0 < low, (net, other, x)
    drawn.setdefault(x, []).append((net, (low, high)))
    box("Metal3", x - width / 2, low - 0.25, x + width / 2, high + 0.25)

OUTPUT.parent.mkdir(parents=True, exist_ok=True)
layout.write(str(OUTPUT))
print(f"wrote {OUTPUT}")
