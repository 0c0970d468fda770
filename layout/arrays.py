"""Capacitor array and sample-and-hold layout"""

import math
import os
import sys
from dataclasses import dataclass
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from draw import Device, Row, alternate, bar_vias, box, label, pcell, snap, start, via, write  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
OUTPUT = Path(os.environ.get("ARRAYS_DIR", ROOT / "build" / "layout"))
CELLS = os.environ.get("ARRAYS_CELLS", "sh biquad1 biquad2").split()

# Inner grid of each array (columns, rows), inside its ring of dummies
GRID = {"sh": (6, 5), "biquad1": (10, 6), "biquad2": (10, 6)}

UNIT = 8.11
PITCH_X = UNIT + 2.0
TRACK = 0.5
# Tracks of a channel run side by side across the array, so they stand 0.9 um apart
TRACK_PITCH = 1.4
TAP = 1.0
WIDTH = {"VSS": 1.0, "VDD": 1.0, "VCM": 2.0}
COLUMN_SPACE = 1.0
# Virtual grounds and the hold node, whose tracks and columns run between VSS shields
QUIET = ("X1", "X2", "HOLD", "ar", "cr", "gr")
# A's top plate goes from VSS to X2 every period, so any load to a fixed node carries a
# charge of VCM into X2. Its tracks and column lie between X2 guards in place of shields.
GUARD = {"ar": "X2"}
SCALE = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}


@dataclass
class Capacitor:
    name: str
    top: str
    bottom: str
    width: float
    length: float

    @property
    def unit(self):
        return abs(self.width - UNIT) < 1e-6 and abs(self.length - UNIT) < 1e-6


@dataclass
class Transistor:
    name: str
    drain: str
    gate: str
    source: str
    kind: str
    width: float
    length: float


def microns(text):
    number, suffix = (text[:-1], text[-1]) if text[-1] in SCALE else (text, "")
    return float(number) * SCALE[suffix] * 1e6


def read_cell(name):
    """Ports, capacitors and transistors of a cell's schematic."""
    ports, capacitors, transistors = None, [], []
    for line in (ROOT / "cells" / f"{name}.spice").read_text().splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0].lower() == ".subckt":
            ports = fields[2:]
            continue
        parameters = dict(field.split("=", 1) for field in fields if "=" in field)
        if "cap_cmim" in fields:
            capacitors.append(Capacitor(fields[0], fields[1], fields[2],
                                        microns(parameters["w"]), microns(parameters["l"])))
        elif fields[0].upper().startswith("XM"):
            kind = {"sg13_hv_nmos": "nmosHV", "sg13_hv_pmos": "pmosHV"}[fields[5]]
            transistors.append(Transistor(fields[0], fields[1], fields[2], fields[3], kind,
                                          microns(parameters["w"]), microns(parameters["l"])))
        elif fields[0].upper().startswith("X"):
            raise ValueError(f"{name}: no layout for {line}")
    return ports, capacitors, transistors


# Placement of the units

def mirror(slot, columns, rows):
    return columns - 1 - slot[0], rows - 1 - slot[1]


def by_distance(slots, columns, rows):
    centre = ((columns - 1) / 2, (rows - 1) / 2)

    def key(slot):
        dx, dy = slot[0] - centre[0], slot[1] - centre[1]
        return round(math.hypot(dx, dy), 6), round(math.atan2(dy, dx), 6)
    return sorted(slots, key=key)


def assign(capacitors, columns, rows):
    """Slot of every capacitor in the inner grid: each branch's odd unit nearest the centre,
    its other units in mirrored pairs about the centre, then trimmed units and decoupling."""
    branches, trimmed, decoupling = {}, [], []
    for capacitor in capacitors:
        if capacitor.top == capacitor.bottom:
            continue
        if capacitor.top == "VCM":
            decoupling.append(capacitor)
        elif capacitor.unit:
            branches.setdefault((capacitor.top, capacitor.bottom), []).append(capacitor)
        else:
            trimmed.append(capacitor)
    order = by_distance([(i, j) for i in range(columns) for j in range(rows)], columns, rows)

    # odd units first, on the innermost slots
    placed = {}
    singles = [units[-1] for units in branches.values() if len(units) % 2]
    for capacitor, slot in zip(singles, order):
        placed[capacitor.name] = slot

    # deal mirrored pairs to the branches in proportion to their counts
    taken = set(placed.values())
    pairs = [slot for slot in order if slot < mirror(slot, columns, rows)
             and slot not in taken and mirror(slot, columns, rows) not in taken]
    wanted = {key: len(units) // 2 for key, units in branches.items()}
    total = sum(wanted.values())
    if total > len(pairs):
        raise ValueError(f"{total} pairs of units for {len(pairs)} pairs of slots")
    given = {key: 0 for key in branches}
    for index, slot in enumerate(pairs[:total]):
        key = max((key for key in branches if given[key] < wanted[key]),
                  key=lambda key: (wanted[key] * (index + 1) / total - given[key], wanted[key]))
        units = branches[key]
        placed[units[2 * given[key]].name] = slot
        placed[units[2 * given[key] + 1].name] = mirror(slot, columns, rows)
        given[key] += 1

    # the rest outward from the centre
    free = [slot for slot in order if slot not in placed.values()]
    rest = trimmed + decoupling
    if len(rest) > len(free):
        raise ValueError(f"{len(rest)} capacitors left for {len(free)} slots")
    for capacitor, slot in zip(rest, free):
        placed[capacitor.name] = slot
    return placed, free[len(rest):]


# Drawing

class Cell:
    def __init__(self, name):
        self.name = name
        self.ports, self.capacitors, self.transistors = read_cell(name)
        # Shields sit at VCM where the cell has it, so that a top plate's load to them
        # carries no charge as the supply moves
        self.shield = "VCM" if "VCM" in self.ports else "VSS"
        self.columns = {}
        self.reach = {}

    def plan_columns(self, left, right):
        """Metal3 columns: top-plate nets right of the array, every other net left of it."""
        tops = {c.top for c in self.capacitors if c.top != "VSS"}
        nets = set(self.ports) | {c.bottom for c in self.capacitors}
        nets |= {net for t in self.transistors for net in (t.drain, t.gate, t.source)}
        right_nets = ["VSS"] if self.shield == "VSS" else ["VSS", self.shield]
        for net in sorted(tops, key=lambda net: (net not in QUIET, net)):
            if net not in GUARD:
                right_nets += [net, self.shield] if net in QUIET else [net]
                continue
            # beside the guard net's own column, that column is the first guard
            if right_nets[-2:] == [GUARD[net], self.shield]:
                right_nets.pop()
            else:
                right_nets.append(GUARD[net])
            right_nets += [net, GUARD[net], self.shield]
        left_nets = sorted(nets - tops - {"VSS", "VDD"}) + ["VDD", "VSS"]
        x = left
        for net in left_nets:
            width = WIDTH.get(net, 0.5)
            x -= width / 2
            self.columns.setdefault(net, []).append((x, width))
            x -= width / 2 + COLUMN_SPACE
        x = right
        for net in right_nets:
            width = WIDTH.get(net, 0.5)
            x += width / 2
            self.columns.setdefault(net, []).append((x, width))
            x += width / 2 + COLUMN_SPACE

    def column(self, net, x):
        return min(self.columns[net], key=lambda column: abs(column[0] - x))[0]

    def touch(self, net, x, y):
        low, high = self.reach.get((net, x), (y, y))
        self.reach[(net, x)] = (min(low, y), max(high, y))

    def connect(self, net, y, left, right, height, every=False):
        """Metal2 bus at y out to the net's nearest column, or to all of them, with Via2."""
        columns = [x for x, _ in self.columns[net]] if every else [self.column(net, (left + right) / 2)]
        low = min([left] + [x - 0.25 for x in columns])
        high = max([right] + [x + 0.25 for x in columns])
        box("Metal2", low, y - height / 2, high, y + height / 2)
        for column in columns:
            via("Via2", column, y)
            self.touch(net, column, y)

    def tap(self, kind, y, net, left, right, every=False):
        pcell(kind, left, y, w=f"{right - left:g}u", l=f"{TAP:g}u")
        middle = y + TAP / 2
        for x in bar_vias(left + 0.3, right - 0.3):
            via("Via1", x, middle)
        self.connect(net, middle, left + 0.1, right - 0.1, 0.7, every)

    # Switches

    def row(self, kind, x, pmos):
        devices, gates, buses = [], [], []
        for transistor in self.transistors:
            if transistor.kind != kind:
                continue
            fingers = 1 if transistor.width <= 8.0 else 2
            strips = alternate(transistor.source, transistor.drain, fingers)
            devices.append(Device(kind, transistor.width, transistor.length, fingers, transistor.gate, strips,
                                  gap=0.8))
            gates += [transistor.gate] if transistor.gate not in gates else []
            buses += [net for net in strips if net not in buses]
        assert len(gates) <= 2, (self.name, gates)
        return Row(kind, devices, gates, buses, x=x, pmos=pmos)

    def switches(self):
        """NMOS row over a substrate tie, PMOS row in its well, ties between and above."""
        nmos, pmos = self.row("nmosHV", 0.0, False), self.row("pmosHV", 0.0, True)
        y = 0.0
        nmos.place(y + TAP + 0.8 + nmos.depth)
        pmos_y = None
        right = max(d.active.right for d in nmos.devices)
        left, right = -0.5, right + 0.5
        # The lowest tie joins the VSS columns on both sides of the array
        self.tap("ptap1", y, "VSS", left, right, every=True)
        for connection in nmos.connections():
            self.connect(*connection)
        y = nmos.top + 0.8
        self.tap("ptap1", y, "VSS", left, right)
        well_bottom = y + TAP + 1.0
        y = well_bottom + 0.5
        pmos_y = y + TAP + 0.8 + pmos.depth
        pmos.place(pmos_y)
        right_p = max(d.active.right for d in pmos.devices) + 0.5
        well_right = max(right, right_p)
        self.tap("ntap1", y, "VDD", left, well_right)
        for connection in pmos.connections():
            self.connect(*connection)
        y = pmos.top + 0.8
        self.tap("ntap1", y, "VDD", left, well_right)
        well_top = y + TAP + 0.5
        box("NWell", left - 1.0, well_bottom, well_right + 1.0, well_top)
        return well_top, max(right, well_right)

    # Capacitors

    def array(self, bottom):
        columns, rows = GRID[self.name]
        placed, spare = assign(self.capacitors, columns, rows)
        named = {c.name: c for c in self.capacitors}
        grid = {}
        for name, (i, j) in placed.items():
            grid[(i + 1, j + 1)] = named[name]
        ring = [(i, j) for i in range(columns + 2) for j in range(rows + 2) if (i, j) not in grid]
        dummies = [c for c in self.capacitors if c.top == c.bottom == "VSS"]
        if dummies and len(dummies) != len(ring):
            raise ValueError(f"{self.name}: {len(dummies)} dummies in the schematic, {len(ring)} in the array")
        for index, slot in enumerate(ring):
            grid[slot] = dummies[index] if dummies else Capacitor(f"dummy{index}", "VSS", "VSS", UNIT, UNIT)
        print(f"{self.name}: {len(placed)} capacitors and {len(ring)} dummies in "
              f"{columns + 2} x {rows + 2} slots, {len(spare)} spare")

        y = bottom
        middle = (columns + 2) * PITCH_X / 2
        for j in range(rows + 2):
            units = [(i * PITCH_X, grid[(i, j)]) for i in range(columns + 2)]
            y = self.array_row(units, y, middle)
        return (columns + 2) * PITCH_X - 2.0, y

    def array_row(self, units, y, middle):
        """One row of units, tops level at y + UNIT, and the Metal4 tracks of its channel above."""
        edge = snap(y + UNIT)

        # vias of each plate, and the interval that its net's track must cover
        stubs = []
        for x, capacitor in units:
            dummy = capacitor.top == capacitor.bottom
            stubs.append((capacitor.top, x + 1.3, x, capacitor, "island" if not dummy else "dummy"))
            if not dummy:
                tab = max(x + capacitor.width - 1.5, x + 2.72)
                stubs.append((capacitor.bottom, tab + 0.5, x, capacitor, "tab"))
        intervals = {}
        for net, via_x, *_ in stubs:
            column = self.column(net, via_x if net == "VSS" else middle)
            key = (net, column)
            low, high = intervals.get(key, (column, column))
            intervals[key] = (min(low, via_x), max(high, via_x))

        # pack the intervals into as few tracks as they allow
        tracks = []
        for key, (low, high) in sorted(intervals.items(), key=lambda item: item[1]):
            if key[0] in QUIET:
                continue
            for track in tracks:
                if track["end"] + 1.5 < low:
                    break
            else:
                track = {"end": -1e9, "nets": []}
                tracks.append(track)
            track["nets"].append((key, low, high))
            track["end"] = high

        # quiet tracks on top, each between two shields or guards that span the array
        def spanning(net, x):
            column = self.column(net, x)
            return (net, column), 0.0, column

        quiet = sorted(key for key in intervals if key[0] in QUIET)
        sequence = []
        for key in quiet:
            guard = GUARD.get(key[0])
            if guard is None:
                sequence += [spanning(self.shield, key[1]), (key, *intervals[key])]
                continue
            if not sequence or sequence[-1][0][0] != guard:
                sequence += [spanning(self.shield, key[1]), spanning(guard, middle)]
            sequence += [(key, *intervals[key]), spanning(guard, middle)]
        if quiet:
            sequence.append(spanning(self.shield, quiet[-1][1]))
        tracks += [{"nets": [entry]} for entry in sequence]

        track_y = {}
        for index, track in enumerate(tracks):
            level = edge + 3.5 + index * TRACK_PITCH
            for (net, column), low, high in track["nets"]:
                box("Metal4", low - 0.25, level - TRACK / 2, high + 0.25, level + TRACK / 2)
                via("Via3", column, level)
                self.touch(net, column, level)
                track_y.setdefault((net, column), level)

        # units, their straps and stubs up to their tracks
        for net, via_x, x, capacitor, kind in stubs:
            level = track_y[(net, self.column(net, via_x if net == "VSS" else middle))]
            if kind == "tab":
                box("Metal5", via_x - 0.3, edge + 0.5, via_x + 0.3, level + 0.3)
                via("Via4", via_x, level)
                continue
            pcell("cmim", x, edge - capacitor.length, w=f"{capacitor.width:g}u", l=f"{capacitor.length:g}u")
            low = edge + 0.5 if kind == "dummy" else edge + 1.2
            box("Metal5", x + 0.48, low, x + 2.12, edge + 3.0)
            box("TopMetal1", x + 0.48, edge - capacitor.length / 2, x + 2.12, edge + 3.0)
            via("TopVia1", x + 1.3, edge + 2.1, 0.42)
            box("Metal5", via_x - 0.3, edge + 2.5, via_x + 0.3, level + 0.3)
            via("Via4", via_x, level)
        last = edge + 3.5 + (len(tracks) - 1) * TRACK_PITCH
        return snap(max(edge + 4.7, last + 1.5))

    # Columns and ports

    def finish(self):
        ends = {}
        for net in self.ports:
            x = self.columns[net][0][0]
            low, high = self.reach[(net, x)]
            self.touch(net, x, low - 2.0)
            ends[net] = (x, low - 1.0)
        for (net, x), (low, high) in self.reach.items():
            width = dict(self.columns[net])[x]
            box("Metal3", x - width / 2, low - 0.25, x + width / 2, high + 0.25)
        for net, (x, y) in ends.items():
            label(net, x, y)

    def draw(self):
        start(self.name)
        columns, rows = GRID[self.name]
        width = (columns + 2) * PITCH_X - 2.0
        self.plan_columns(-3.0, width + 3.0)
        well_top, _ = self.switches()
        width, top = self.array(well_top + 3.0)

        # join the shield and guard columns above the array
        if self.shield != "VSS":
            self.connect(self.shield, top + 1.0, 0.0, width, 1.0, every=True)
        for index, guard in enumerate(sorted(set(GUARD.values()) & set(self.columns))):
            self.connect(guard, top + 2.5 + 1.5 * index, 0.0, width, 1.0, every=True)
        self.finish()
        write(OUTPUT / f"{self.name}.gds")


for cell in CELLS:
    Cell(cell).draw()
