"""Analog core layout"""

import os
import sys
from pathlib import Path

import klayout.db as db

sys.path.insert(0, str(Path(__file__).resolve().parent))
import draw  # noqa: E402
from draw import box, label, snap, start, via, write  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
BUILD = ROOT / "build" / "layout"
OUTPUT = Path(os.environ.get("CORE_GDS", BUILD / "balfilt_core.gds"))

PORT_TEXT = (30, 25)
PITCH = 1.0
SIGNAL = 0.5

start("balfilt_core")


class Block:
    """A drawn cell placed in the core by the lower left corner of its outline, with its port
    labels in core coordinates."""

    cells = {}

    @classmethod
    def cell(cls, name):
        if name not in cls.cells:
            part = db.Layout()
            part.read(str(BUILD / f"{name}.gds"))
            cell = draw.layout.create_cell(name)
            cell.copy_tree(part.top_cell())
            cls.cells[name] = cell
        return cls.cells[name]

    def __init__(self, name, left, bottom, mirror=False):
        cell = Block.cell(name)
        outline = cell.dbbox().transformed(db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0))
        self.trans = db.DTrans(db.DTrans.M90 if mirror else db.DTrans.R0,
                               db.DVector(left - outline.left, bottom - outline.bottom))
        draw.top.insert(db.DCellInstArray(cell.cell_index(), self.trans))
        self.box = cell.dbbox().transformed(self.trans)
        self.ports = {}
        for shape in cell.shapes(draw.layout.layer(*PORT_TEXT)).each():
            text = shape.dtext
            self.ports[text.string] = self.trans * db.DPoint(text.x, text.y)

    def port(self, net):
        point = self.ports[net]
        return point.x, point.y

    def local(self, x, y):
        point = self.trans * db.DPoint(x, y)
        return point.x, point.y


# Wires

def hwire(layer, x1, x2, y, width=SIGNAL):
    box(layer, min(x1, x2) - width / 2, y - width / 2, max(x1, x2) + width / 2, y + width / 2)


def vwire(layer, x, y1, y2, width=SIGNAL):
    box(layer, x - width / 2, min(y1, y2) - width / 2, x + width / 2, max(y1, y2) + width / 2)


def vias(layer, x, y, width, height, pitch=0.5):
    """An array of vias filling a width x height landing."""
    across = max(1, int((width - 0.3) / pitch) + 1)
    up = max(1, int((height - 0.3) / pitch) + 1)
    for i in range(across):
        for j in range(up):
            via(layer, x + (i - (across - 1) / 2) * pitch, y + (j - (up - 1) / 2) * pitch)


def stack(x, y, lower, upper, width=SIGNAL, height=SIGNAL):
    """Landings and vias from one metal up to another."""
    first, last = draw.METALS.index(lower), draw.METALS.index(upper)
    for level in range(first, last + 1):
        box(draw.METALS[level], x - width / 2, y - height / 2, x + width / 2, y + height / 2)
        if level < last:
            vias(f"Via{level + 1}", x, y, width, height)


# Channel below the sections: one Metal4 track a net, reached by Metal3 drops from the
# arrays' ports and Metal5 columns from the op-amps

class Channel:
    def __init__(self, top, order, widths):
        self.y, self.width = {}, widths
        y = top
        for net in order:
            width = widths.get(net, SIGNAL)
            y -= width / 2
            self.y[net] = snap(y)
            y -= width / 2 + (1.0 if width > SIGNAL else PITCH - SIGNAL)
        self.bottom = y
        self.reach = {}

    def extend(self, net, x):
        low, high = self.reach.get(net, (x, x))
        self.reach[net] = (min(low, x), max(high, x))

    def drop(self, net, x, y, width=SIGNAL):
        """A Metal3 drop from a port's column at (x, y) to the net's track."""
        track = self.y[net]
        vwire("Metal3", x, y, track, width)
        height = min(width, self.width.get(net, SIGNAL))
        stack(x, track, "Metal3", "Metal4", width, height)
        self.extend(net, x)

    def column(self, net, x, y, width=SIGNAL):
        """A Metal5 column from (x, y) down to the net's track."""
        track = self.y[net]
        vwire("Metal5", x, y, track, width)
        stack(x, track, "Metal4", "Metal5", width, min(width, self.width.get(net, SIGNAL)))
        self.extend(net, x)

    def pin(self, net, x):
        """A Metal3 pin at the track's end, at x."""
        y = self.y[net]
        stack(x, y, "Metal3", "Metal4")
        label(net, x, y, 0.5, 0.5)
        self.extend(net, x)

    def draw(self):
        for net, (low, high) in self.reach.items():
            width = self.width.get(net, SIGNAL)
            box("Metal4", low - width / 2, self.y[net] - width / 2, high + width / 2, self.y[net] + width / 2)


# Floorplan, left to right: S/H, section 1 with its op-amps stacked to its right, then
# section 2. Each op-amp is mirrored so that its capacitors face its array and its ports
# other than INN face the escape columns on the far side.

GAP = 8.0
OPAMP_STEP = 182.0
ESCAPE = 30.0
BOTTOM = -1.75

sh = Block("sh", 0.0, BOTTOM)
sections = []
x = sh.box.right + GAP
for name, outputs in (("biquad1", ("o11", "o12")), ("biquad2", ("o21", "VOUT"))):
    array = Block(name, x, BOTTOM)
    opamps = [Block("opamp", array.box.right + GAP, BOTTOM + index * OPAMP_STEP, mirror=True)
              for index in range(2)]
    sections.append((array, opamps, outputs))
    x = opamps[0].box.right + ESCAPE

CHANNEL_ORDER = ["VSS", "VDD", "VCM", "o11", "o12", "o21", "VOUT", "VIN",
                 "vbn", "vbnc", "vbp", "vbpc", "en", "enb", "sh", "shb", "p1", "p1b", "p2", "p2b"]
channel = Channel(-4.0, CHANNEL_ORDER, {"VSS": 4.0, "VDD": 4.0, "VCM": 3.0})
SUPPLY = {"VSS": 1.0, "VDD": 1.0, "VCM": 2.0}


# S/H: its ports drop to the channel, and the hold node runs on Metal5 to section 1's input
# over a VSS shield on Metal4, under which section 1's port drops pass

for port, net in (("VIN", "VIN"), ("SH", "sh"), ("SHB", "shb"), ("VDD", "VDD"), ("VSS", "VSS")):
    channel.drop(net, *sh.port(port), SUPPLY.get(net, SIGNAL))

HOLD_Y = 11.2
first = sections[0][0]
hold_x, _ = sh.port("HOLD")
input_x, _ = first.port("IN")
stack(hold_x, HOLD_Y, "Metal3", "Metal5")
stack(input_x, HOLD_Y, "Metal3", "Metal5")
hwire("Metal5", hold_x, input_x, HOLD_Y)
box("Metal4", hold_x + 0.6, HOLD_Y - 1.2, input_x - 0.6, HOLD_Y + 1.2)
vias("Via3", first.port("VSS")[0], HOLD_Y, 1.0, 2.4)


# Sections

OPAMP_PORTS = [("VSS", None), ("VBN", None), ("EN", None), ("VBNC", None), ("INP", 80.3),
               ("VBPC", None), ("OUT", None), ("VBP", None), ("ENB", None), ("VDD", None)]
OPAMP_NETS = {"VSS": "VSS", "VDD": "VDD", "INP": "VCM", "EN": "en", "ENB": "enb",
              "VBN": "vbn", "VBNC": "vbnc", "VBP": "vbp", "VBPC": "vbpc"}
INN_Y = 78.4

for array, opamps, outputs in sections:
    nets = {"O1": outputs[0], "O2": outputs[1], "VCM": "VCM", "P1": "p1", "P1B": "p1b", "P2": "p2",
            "P2B": "p2b", "VDD": "VDD", "VSS": "VSS"}
    if array is not first:
        nets["IN"] = "o12"
    for port, net in nets.items():
        channel.drop(net, *array.port(port), SUPPLY.get(net, SIGNAL))

    # Virtual grounds: X1 to the lower op-amp, X2 to the upper one, each on Metal5 up the gap
    for index, (port, start_y, offset) in enumerate((("X1", 12.2, 5.5), ("X2", 22.0, 1.5))):
        x, _ = array.port(port)
        riser = array.box.right + offset
        end_x, end_y = opamps[index].local(39.0, INN_Y)
        stack(x, start_y, "Metal3", "Metal5")
        hwire("Metal5", x, riser, start_y)
        vwire("Metal5", riser, start_y, end_y)
        hwire("Metal5", riser, end_x, end_y)
        stack(end_x, end_y, "Metal3", "Metal5")

    # Escape columns on the far side, the lower op-amp's nearest, each port's in order of height
    column_x = opamps[0].box.right + 1.5
    for opamp, output in zip(opamps, outputs):
        for port, access in OPAMP_PORTS:
            net = output if port == "OUT" else OPAMP_NETS[port]
            width = SUPPLY.get(port, SIGNAL)
            x, y = opamp.port(port)
            if access is not None:
                y = opamp.trans.disp.y + access
            column_x += width / 2
            stack(x, y, "Metal3", "Metal5", width, width)
            hwire("Metal5", x, column_x, y, width)
            channel.column(net, column_x, y, width)
            column_x += width / 2 + 0.6


# Phase generator below the channel: its outputs turn right on Metal4 and rise on Metal5 to
# their tracks, its rails rise on wide Metal5 columns, and its requests and VDDD are pins

phases = Block("phasegen", 0.0, channel.bottom - 4.0 - Block.cell("phasegen").dbbox().height())
PHASE_OUTPUTS = {"P1": "p1", "P2": "p2", "SH": "sh", "EN": "en", "P2B": "p2b", "P1B": "p1b",
                 "SHB": "shb", "ENB": "enb"}
column_x = phases.box.right + 1.5
for port, net in PHASE_OUTPUTS.items():
    x, y = phases.port(port)
    stack(x, y, "Metal3", "Metal4")
    hwire("Metal4", x, column_x, y)
    stack(column_x, y, "Metal4", "Metal5")
    channel.column(net, column_x, y)
    column_x += PITCH
for port, offset in (("VSS", 0.0), ("VDD", 4.0)):
    _, y = phases.port(port)
    for x in (20.0 + offset, 120.0 + offset, 220.0 + offset):
        stack(x, y, "Metal3", "Metal5", 1.5, 1.5)
        channel.column(port, x, y, 1.5)
for port in ("P1R", "P2R", "SHR", "HOLDR", "VDDD"):
    label(port, *phases.port(port), 0.3, 0.3)


# Bias generator below the channel, right of the phase generator: its ports rise on Metal3
# from its top edge to their tracks

bias = Block("biasgen", column_x + 12.0, channel.bottom - 4.0 - Block.cell("biasgen").dbbox().height())
for port, net in (("VCM", "VCM"), ("VBN", "vbn"), ("VBNC", "vbnc"), ("VBP", "vbp"), ("VBPC", "vbpc"),
                  ("VSS", "VSS"), ("VDD", "VDD")):
    width = 4.0 if port in ("VSS", "VDD") else 1.0
    channel.drop(net, *bias.port(port), width)

# Pins of the analog ports and supplies at the channel's left end
for net in ("VIN", "VOUT", "VCM", "VDD", "VSS"):
    channel.pin(net, -1.0)

channel.draw()
write(OUTPUT)
