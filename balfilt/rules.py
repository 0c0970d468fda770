"""Latch-up and wide-metal spacing checks"""

import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db
import numpy as np

# GDS layer and datatype, as in the PDK layer properties (sg13g2.lyp)
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "nSD.block": (7, 21),
    "pSD": (14, 0),
    "NWell": (31, 0),
    "PWell.block": (46, 21),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "Metal3": (30, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

MIM = (36, 0)

# LU.b reach of a substrate tie (um)
TIE_DISTANCE = 20.0

# A line is wide where it is more than the width across, found by opening the layer by half
# that width. The run is the overlap of the two facing edges projected onto each other.
# figure name, kit rule, layer, width above, run above, space at least (all in um)
WIDE_RULES = (
    ("wide_space_metal1_um", "M1.e", "Metal1", 0.3, 1.0, 0.22),
    ("wide_space_metal2_um", "M2.e", "Metal2", 0.39, 1.0, 0.24),
    ("wide_space_metal3_um", "M3.e", "Metal3", 0.39, 1.0, 0.24),
    ("wide_space_metal4_um", "M4.e", "Metal4", 0.39, 1.0, 0.24),
    ("wide_space_metal5_um", "M5.e", "Metal5", 0.39, 1.0, 0.24),
    ("wide10_space_metal1_um", "M1.f", "Metal1", 10.0, 10.0, 0.6),
    ("wide10_space_metal2_um", "M2.f", "Metal2", 10.0, 10.0, 0.6),
    ("wide10_space_metal3_um", "M3.f", "Metal3", 10.0, 10.0, 0.6),
    ("wide10_space_metal4_um", "M4.f", "Metal4", 10.0, 10.0, 0.6),
    ("wide10_space_metal5_um", "M5.f", "Metal5", 10.0, 10.0, 0.6),
    ("wide_space_topmetal2_um", "TM2.bR", "TopMetal2", 5.0, 50.0, 5.0),
)

# Grow each convex piece of the ties with square corners (mode 5 never cuts a corner), then
# round them. A circle of 1024 points falls short of the true reach by under 0.1 nm at 20 um.
SIZE_MODE = 5
ARC_POINTS = 1024

# Spaces are searched out to this multiple of the limit, so a figure shows the margin.
SEARCH_SPAN = 2.0

DESCRIPTION = """\
Check a GDS (or any layout KLayout reads) against LU.b and the wide-line
spacing rules of the PDK, over its single top cell flattened.

LU.b takes N+ active (Activ not under pSD or nSD:block) outside NWell and
PWell:block, and substrate ties (Activ under pSD, outside those wells, with a
Cont). lu_b_worst_um is the largest distance from any point of that N+ to the
nearest tie, and must not exceed 20 um.

Each wide-line figure is the smallest space beside a line wider than the
rule's width where the facing run is longer than its run, searched out to
twice the limit. It must be at least the limit.

A rule with nothing to measure (no N+ area for LU.b, no line wider than the
rule's width) is not judged, and is neither met nor missed. A layout on which
no rule is judged cannot be checked.

The first line of standard output, mim_um2 = A, gives the drawn MIM area
(um2), which no rule judges.

One `name = value at (x, y) limit L` line per figure goes to standard output
(coordinates in um, or the reason in place of the value), then rules_met =
yes or no over the judged rules. Progress goes to standard error. The exit
status is 0 when every judged rule is met, 1 on a violation and 2 when the
layout cannot be checked.
"""


class RulesError(ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    name: str
    rule: str
    limit: float
    met: bool
    value: float | None = None
    place: tuple[float, float] | None = None
    note: str = ""
    judged: bool = True

    def line(self):
        if self.value is None:
            return f"{self.name} = {self.note} limit {self.limit:g}"
        x, y = self.place
        return f"{self.name} = {self.value:.3f} at ({x:.3f}, {y:.3f}) limit {self.limit:g}"


def report(message):
    print(f"rules: {message}", file=sys.stderr, flush=True)


def read_layout(path):
    path = Path(path)
    if not path.is_file():
        raise RulesError(f"{path}: no such file")
    layout = db.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RulesError(f"{path}: not a readable layout ({error})")
    tops = layout.top_cells()
    if len(tops) != 1:
        names = ", ".join(cell.name for cell in tops) or "none"
        raise RulesError(f"{path}: needs exactly one top cell, found {names}")
    return layout, tops[0]


def flat_regions(layout, cell):
    regions = {}
    for name, (number, datatype) in LAYERS.items():
        index = layout.find_layer(number, datatype)
        region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index))
        regions[name] = region.merged()
    return regions


def segment_distances(points, segments):
    """Distance from each point to the nearest of the segments (x1, y1, x2, y2)."""
    start = segments[:, :2]
    direction = segments[:, 2:] - start
    length_squared = np.sum(direction**2, axis=1)
    result = np.empty(len(points))
    chunk = max(1, 2_000_000 // len(segments))
    for first in range(0, len(points), chunk):
        offset = points[first:first + chunk, np.newaxis, :] - start
        along = np.clip(np.sum(offset * direction, axis=2) / length_squared, 0.0, 1.0)
        gap = offset - along[..., np.newaxis] * direction
        result[first:first + chunk] = np.sqrt(np.min(np.sum(gap**2, axis=2), axis=1))
    return result


def grown(pieces, distance):
    """Every point within distance of the convex pieces, in database units."""
    size = round(distance)
    return db.Region([piece.sized(size, SIZE_MODE).round_corners(0, size, ARC_POINTS)
                      for piece in pieces.each()]).merged()


def farthest_point(area, ties):
    """Point of area farthest from ties and its distance, in database units."""
    segments = np.array([(edge.p1.x, edge.p1.y, edge.p2.x, edge.p2.y)
                         for edge in ties.edges()], dtype=float)
    pieces = ties.decompose_convex_to_region()

    # Take bounding-box centres as well, because a worst point on the ridge midway between
    # two ties is seldom a vertex of what is left uncovered.
    def farthest_candidate(region):
        points = []
        for polygon in region.each():
            points += [(point.x, point.y) for point in polygon.each_point_hull()]
            centre = polygon.bbox().center()
            if polygon.inside(centre):
                points.append((centre.x, centre.y))
        points = np.array(points, dtype=float)
        distances = segment_distances(points, segments)
        best = int(np.argmax(distances))
        return distances[best], points[best]

    # try the vertices of the area first, where the worst point usually lies
    distance, place = farthest_candidate(area)
    if (area - grown(pieces, distance + 1)).is_empty():
        return distance, place

    # bisect on the reach of the ties for a worst point inside the area
    low = distance + 1
    high = distance + max(polygon.bbox().perimeter() for polygon in area.each()) / 2
    while high - low > 1:
        middle = (low + high) / 2
        if (area - grown(pieces, middle)).is_empty():
            high = middle
        else:
            low = middle
    remainder = area - grown(pieces, low)
    if not remainder.is_empty():
        distance, place = max(farthest_candidate(remainder), (distance, place),
                              key=lambda candidate: candidate[0])
    return distance, place


def check_latchup(regions, dbu):
    # derive N+ and ties outside the wells
    wells = regions["NWell"] + regions["PWell.block"]
    nplus = regions["Activ"] - regions["pSD"] - regions["nSD.block"] - wells
    ties = ((regions["Activ"] & regions["pSD"]) - wells).overlapping(regions["Cont"])
    report(f"LU.b: {nplus.count()} N+ areas outside NWell, {ties.count()} substrate ties")

    figure = dict(name="lu_b_worst_um", rule="LU.b", limit=TIE_DISTANCE)
    if nplus.is_empty():
        return Figure(**figure, met=False, judged=False,
                      note="not judged, no N+ active outside NWell")
    if ties.is_empty():
        return Figure(**figure, met=False, note="no substrate tie")
    distance, place = farthest_point(nplus, ties)
    met = bool(distance <= TIE_DISTANCE / dbu + 0.5)
    return Figure(**figure, met=met, value=float(distance * dbu),
                  place=(float(place[0] * dbu), float(place[1] * dbu)))


def check_wide_space(regions, dbu, name, rule, layer, width, run, limit):
    # open the layer to keep the wide parts
    metal = regions[layer]
    half = round(width / 2 / dbu)
    wide = metal.sized(-half).sized(half)
    search = round(SEARCH_SPAN * limit / dbu)
    pairs = metal.separation_check(wide, search, False, db.Metrics.Projection, None,
                                   round(run / dbu) + 1, None)
    report(f"{rule}: {wide.count()} wide {layer} shapes of {metal.count()}, "
           f"{pairs.count()} edge pairs closer than {SEARCH_SPAN * limit:g} um")

    figure = dict(name=name, rule=rule, limit=limit)
    if wide.is_empty():
        return Figure(**figure, met=False, judged=False,
                      note=f"not judged, no {layer} line wider than {width:g} um")
    if pairs.is_empty():
        return Figure(**figure, met=True, note=f"none found within {SEARCH_SPAN * limit:g} um "
                                               f"of {wide.count()} wide {layer} lines")
    closest = min(pairs.each(), key=lambda pair: pair.distance())
    centre = closest.bbox().center()
    return Figure(**figure, met=closest.distance() >= round(limit / dbu),
                  value=closest.distance() * dbu, place=(centre.x * dbu, centre.y * dbu))


def mim_area(path):
    """Drawn MIM area (um2) of the layout's top cell, flattened."""
    layout, cell = read_layout(path)
    index = layout.find_layer(*MIM)
    region = db.Region() if index is None else db.Region(cell.begin_shapes_rec(index)).merged()
    return region.area() * layout.dbu**2


def check(path):
    """Figures of every rule for the layout at path."""
    layout, cell = read_layout(path)
    dbu = layout.dbu
    regions = flat_regions(layout, cell)
    if all(region.is_empty() for region in regions.values()):
        raise RulesError(f"{path}: top cell {cell.name} has none of the layers checked")
    report(f"{path}: top cell {cell.name}, grid {dbu * 1000:g} nm")

    # measure each rule
    figures = [check_latchup(regions, dbu)]
    for rule in WIDE_RULES:
        figures.append(check_wide_space(regions, dbu, *rule))
    return figures


def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m balfilt.rules",
        description=DESCRIPTION,
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    top.add_argument("file", help="layout to check (GDS)")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    try:
        figures = check(arguments.file)
    except RulesError as error:
        print(f"rules: error: {error}", file=sys.stderr)
        return 2

    # Refuse a layout on which no rule found anything, so that it never reads as met.
    if not any(figure.judged for figure in figures):
        print(f"rules: error: {arguments.file}: no rule found anything to measure",
              file=sys.stderr)
        return 2

    print(f"mim_um2 = {mim_area(arguments.file):.1f}")
    for figure in figures:
        print(figure.line())
    missed = [figure.name for figure in figures if figure.judged and not figure.met]
    if missed:
        print(f"rules_met = no ({', '.join(missed)})")
        return 1
    print("rules_met = yes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
