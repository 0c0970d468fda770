"""Layout drawing helpers"""

import klayout.db as db

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal2": (10, 0),
    "pSD": (14, 0), "Via1": (19, 0), "Via2": (29, 0), "Metal3": (30, 0), "NWell": (31, 0),
    "ThickGateOx": (44, 0), "Via3": (49, 0), "Metal4": (50, 0), "Via4": (66, 0),
    "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "Metal3.pin": (30, 2), "Metal3.text": (30, 25),
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5"]

# Wiring pitch: buses are 0.5 um wide, so the wide-line space of 0.24 um applies
BUS = 0.5
LEVEL = 0.9

layout = None
top = None
library = None


def start(name):
    """Open a new layout whose top cell the helpers below draw into."""
    global layout, top, library
    layout = db.Layout()
    layout.dbu = 0.001
    layout.technology_name = "sg13g2"
    top = layout.create_cell(name)
    library = db.Library.library_by_name("SG13_dev")
    return top


def write(path):
    path.parent.mkdir(parents=True, exist_ok=True)
    layout.write(str(path))
    print(f"wrote {path}")


def snap(value):
    return round(value / 0.005) * 0.005


def box(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = (snap(value) for value in (x1, y1, x2, y2))
    shape = db.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))
    top.shapes(layout.layer(*LAYERS[layer])).insert(shape)


def label(net, x, y, width=0.5, height=1.0):
    """Metal3 pin and text of a port at (x, y)."""
    box("Metal3.pin", x - width / 2, y - height / 2, x + width / 2, y + height / 2)
    top.shapes(layout.layer(*LAYERS["Metal3.text"])).insert(db.DText(net, db.DTrans(x, y)))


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


def bar_vias(left, right, pitch=2.0):
    count = max(1, int((right - left - 0.3) / pitch) + 1)
    step = (right - left - 0.3) / max(count - 1, 1)
    return [left + 0.15 + index * step for index in range(count)] if count > 1 else [(left + right) / 2]


# Transistor rows

class Device:
    """One PCell transistor, with its strips named by net from left to right."""

    def __init__(self, kind, width, length, fingers, gate, strips, gap=0.6, dummy=None):
        self.kind, self.width, self.length, self.fingers = kind, width, length, fingers
        self.gate, self.strips, self.gap = gate, strips, gap
        # A gate on a rail marks a dummy, unless the caller says otherwise
        self.dummy = gate in ("VSS", "VDD") if dummy is None else dummy
        assert len(strips) == fingers + 1, (kind, strips)

    def place(self, x, y):
        cell = pcell(self.kind, x, y, w=f"{self.width:g}u", l=f"{self.length:g}u", ng=self.fingers)
        self.active = db.DBox()
        for shape in shapes_of(cell, "Activ"):
            self.active += shape.moved(x, y)
        strip = min(1.0, self.width / self.fingers) - 0.01
        self.centers = sorted(b.center().x + x for b in shapes_of(cell, "Metal1") if b.height() > strip)
        gates = [b.moved(x, y) for b in shapes_of(cell, "GatPoly")]
        self.gate_left = min(b.left for b in gates)
        self.gate_right = max(b.right for b in gates)
        assert len(self.centers) == self.fingers + 1, (self.kind, self.centers)
        return self.active.right


def gate_bar(device, level_y, above=False, at=None):
    """Poly bar under the gate ends (or over them), its contacts, and Metal1 to the gate bus,
    from the middle of the bar or from x = at."""
    # Offsets from the active edge count outward, down below the device or up above it
    side = 1 if above else -1
    y = device.active.top if above else device.active.bottom
    box("GatPoly", device.gate_left, y + side * 0.66, device.gate_right, y + side * 0.18)
    # A single 0.5 um gate rounds just below one contact pitch, so it gets its one contact here
    count = max(1, int((device.gate_right - device.gate_left - 0.14) / 0.36))
    start = (device.gate_left + device.gate_right) / 2 - (count - 1) * 0.18
    for index in range(count):
        via("Cont", start + index * 0.36, y + side * 0.42, 0.16)
    left = device.centers[0] - 0.08 if device.dummy else device.gate_left
    box("Metal1", left, y + side * 0.58, device.gate_right, y + side * 0.26)

    # Tie a dummy's gate to its first strip, the rail
    if device.dummy:
        box("Metal1", device.centers[0] - 0.08, y + side * 0.58, device.centers[0] + 0.08, y)
        return
    middle = (device.gate_left + device.gate_right) / 2 if at is None else at
    if level_y is None:
        for x in bar_vias(device.gate_left, device.gate_right):
            via("Via1", x, y + side * 0.42)
    else:
        box("Metal1", middle - 0.145, level_y + side * BUS / 2, middle + 0.145, y + side * 0.26)
        via("Via1", middle, level_y)


class Row:
    """Devices side by side, gate buses below them and strip buses above, on Metal2."""

    def __init__(self, name, devices, gates, buses, x=0.0, pmos=False):
        self.name, self.devices, self.gates, self.buses = name, devices, gates, buses
        self.x, self.pmos = x, pmos

    @property
    def depth(self):
        return 0.66 if len(self.gates) == 1 else 1.36 + LEVEL * (len(self.gates) - 2)

    def place(self, y):
        self.y = y
        x = self.x
        for device in self.devices:
            x = device.place(x, y) + device.gap
        finger_top = y + max(device.width / device.fingers for device in self.devices)
        self.gate_y = {net: y - 0.42 if index == 0 else y - 1.11 - LEVEL * (index - 1)
                       for index, net in enumerate(self.gates)}
        self.bus_y = {net: finger_top + 0.6 + index * LEVEL + BUS / 2 for index, net in enumerate(self.buses)}
        self.heights = {net: 0.32 if index == 0 else BUS for index, net in enumerate(self.gates)}
        self.top = finger_top + 0.6 + len(self.buses) * LEVEL - 0.4
        # A diode's net is both a gate and a strip, so gate and strip buses are kept apart
        self.gate_spans, self.spans = {}, {}

        for device in self.devices:
            level = None if device.dummy or device.gate == self.gates[0] else self.gate_y[device.gate]
            gate_bar(device, level)
            if not device.dummy:
                self.extend(self.gate_spans, device.gate, device.gate_left, device.gate_right)
            for center, net in zip(device.centers, device.strips):
                bus = self.bus_y[net]
                box("Metal1", center - 0.08, device.active.top, center + 0.08, bus)
                box("Metal1", center - 0.145, bus - BUS / 2, center + 0.145, bus + BUS / 2)
                via("Via1", center, bus)
                self.extend(self.spans, net, center - 0.25, center + 0.25)

        # Wells and implants over the whole row
        left = min(device.active.left for device in self.devices)
        right = max(device.active.right for device in self.devices)
        box("ThickGateOx", left - 0.62, y - 0.62, right + 0.62, finger_top + 0.62)
        if self.pmos:
            box("pSD", left - 0.18, y - 0.4, right + 0.18, finger_top + 0.4)

    @staticmethod
    def extend(spans, net, left, right):
        low, high = spans.get(net, (left, right))
        spans[net] = (min(low, left), max(high, right))

    def connections(self):
        for net, (left, right) in self.gate_spans.items():
            yield net, self.gate_y[net], left, right, self.heights[net]
        for net, (left, right) in self.spans.items():
            yield net, self.bus_y[net], left, right, BUS


def alternate(first, second, fingers):
    return [first if index % 2 == 0 else second for index in range(fingers + 1)]
