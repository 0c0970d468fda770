"""Layout rule checks"""

import math
import random
import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

from balfilt import rules

ROOT = Path(__file__).resolve().parents[1]

# PDK layer numbers, written out here so that a wrong number in the script is caught
ACTIV = (1, 0)
CONT = (6, 0)
NSD = (7, 0)
NSD_BLOCK = (7, 21)
PSD = (14, 0)
NWELL = (31, 0)
PWELL_BLOCK = (46, 21)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
METAL4 = (50, 0)
METAL5 = (67, 0)
TOPMETAL2 = (134, 0)
MIM = (36, 0)

GRID = 0.001
LINE = re.compile(r"^([a-z0-9_]+) = (?:([0-9.]+) at \((-?[0-9.]+), (-?[0-9.]+)\)|([a-z].*?)) "
                  r"limit ([0-9.]+)$")

# figure, layer, width above, run above, space at least (um)
WIDE_CASES = [
    ("wide_space_metal1_um", METAL1, 0.3, 1.0, 0.22),
    ("wide_space_metal2_um", METAL2, 0.39, 1.0, 0.24),
    ("wide_space_metal3_um", METAL3, 0.39, 1.0, 0.24),
    ("wide_space_metal4_um", METAL4, 0.39, 1.0, 0.24),
    ("wide_space_metal5_um", METAL5, 0.39, 1.0, 0.24),
    ("wide10_space_metal1_um", METAL1, 10.0, 10.0, 0.6),
    ("wide10_space_metal2_um", METAL2, 10.0, 10.0, 0.6),
    ("wide10_space_metal3_um", METAL3, 10.0, 10.0, 0.6),
    ("wide10_space_metal4_um", METAL4, 10.0, 10.0, 0.6),
    ("wide10_space_metal5_um", METAL5, 10.0, 10.0, 0.6),
    ("wide_space_topmetal2_um", TOPMETAL2, 5.0, 50.0, 5.0),
]
LAYER_OF = {name: layer for name, layer, *_ in WIDE_CASES}
LAYER_OF["lu_b_worst_um"] = ACTIV


def write_layout(path, shapes):
    """GDS with one top cell holding (layer, (x1, y1, x2, y2)) boxes in um, in that order."""
    layout = db.Layout()
    layout.dbu = GRID
    top = layout.create_cell("TOP")
    for layer, box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def tie(x1, y1, x2, y2):
    """Contacted p+ active."""
    x, y = (x1 + x2) / 2, (y1 + y2) / 2
    return [(ACTIV, (x1, y1, x2, y2)), (PSD, (x1, y1, x2, y2)),
            (CONT, (x - 0.08, y - 0.08, x + 0.08, y + 0.08))]


def wide_pair(layer, width, space, run, x=0.0, y=0.0, length=None):
    """A line of the width and, above it, a 0.2 um line at the space over the run (centred)."""
    length = length or run + 2.0
    left = x + (length - run) / 2
    return [(layer, (x, y, x + length, y + width)),
            (layer, (left, y + width + space, left + run, y + width + space + 0.2))]


def figures_of(path):
    return {figure.name: figure for figure in rules.check(path)}


def run(arguments, capsys):
    status = rules.main([str(argument) for argument in arguments])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


# LU.b

@pytest.mark.parametrize("distance, met", [(20.0, True), (20.001, False)])
def test_lu_b_straight(tmp_path, distance, met):
    # tie edge at x = 0, far edge of the N+ area at x = distance
    shapes = tie(-2.0, -1.0, 0.0, 2.0) + [(ACTIV, (0.5, 0.0, distance, 1.0))]
    figure = figures_of(write_layout(tmp_path / "lu.gds", shapes))["lu_b_worst_um"]
    assert figure.value == pytest.approx(distance, abs=GRID / 2)
    assert figure.place[0] == pytest.approx(distance, abs=GRID / 2)
    assert 0.0 <= figure.place[1] <= 1.0
    assert figure.met is met


@pytest.mark.parametrize("corner, met", [((12.0, 16.0), True), ((12.0, 16.002), False)])
def test_lu_b_diagonal(tmp_path, corner, met):
    # tie corner at the origin, so the far N+ corner lies at the hypotenuse
    shapes = tie(-1.0, -1.0, 0.0, 0.0) + [(ACTIV, (0.3, 0.3, *corner))]
    figure = figures_of(write_layout(tmp_path / "lu.gds", shapes))["lu_b_worst_um"]
    assert figure.value == pytest.approx(math.hypot(*corner), abs=GRID / 2)
    assert figure.place == pytest.approx(corner, abs=GRID / 2)
    assert figure.met is met


@pytest.mark.parametrize("reach, met", [(14.0, True), (14.2, False)])
def test_lu_b_worst_point_inside_the_area(tmp_path, reach, met):
    # Four ties with inner corners at (+-reach, +-reach) leave the origin farthest from them,
    # at reach * sqrt(2). The N+ area runs on between the upper ties, so neither a vertex nor
    # the middle of the area comes close to that.
    shapes = []
    for x in (-1, 1):
        for y in (-1, 1):
            shapes += tie(min(x * reach, x * (reach + 1)), min(y * reach, y * (reach + 1)),
                          max(x * reach, x * (reach + 1)), max(y * reach, y * (reach + 1)))
    shapes.append((ACTIV, (-reach + 0.5, -reach + 0.5, reach - 0.5, reach + 5.0)))
    figure = figures_of(write_layout(tmp_path / "lu.gds", shapes))["lu_b_worst_um"]
    assert figure.value == pytest.approx(reach * math.sqrt(2), abs=GRID)
    assert figure.place == pytest.approx((0.0, 0.0), abs=2 * GRID)
    assert figure.met is met


@pytest.mark.parametrize("far_side", ["left", "right"])
@pytest.mark.parametrize("order", ["left first", "right first"])
def test_lu_b_reports_the_worse_area(tmp_path, far_side, order):
    # N+ at 25 um on one side of the tie and 30 um on the other
    near, far = 25.0, 30.0
    left_reach, right_reach = (far, near) if far_side == "left" else (near, far)
    left = (ACTIV, (-left_reach - 1.0, 0.0, -2.0, 1.0))
    right = (ACTIV, (2.0, 0.0, right_reach + 1.0, 1.0))
    areas = [left, right] if order == "left first" else [right, left]
    figure = figures_of(write_layout(tmp_path / "lu.gds", tie(-1.0, 0.0, 1.0, 1.0) + areas))
    figure = figure["lu_b_worst_um"]
    assert figure.value == pytest.approx(far, abs=GRID / 2)
    expected_x = -far - 1.0 if far_side == "left" else far + 1.0
    assert figure.place[0] == pytest.approx(expected_x, abs=GRID / 2)
    assert not figure.met


@pytest.mark.parametrize("tie_shapes", [
    pytest.param([(ACTIV, (-2, 0, -1, 1)), (PSD, (-2, 0, -1, 1))], id="no contact"),
    pytest.param(tie(-2, 0, -1, 1) + [(NWELL, (-3, -1, -0.5, 2))], id="tie in nwell"),
    pytest.param([(ACTIV, (-2, 0, -1, 1)), (NSD, (-2, 0, -1, 1)), (CONT, (-1.6, 0.4, -1.4, 0.6))],
                 id="nsd in place of psd"),
    pytest.param([], id="nothing"),
])
def test_lu_b_without_a_tie_fails(tmp_path, tie_shapes):
    shapes = tie_shapes + [(ACTIV, (0.0, 0.0, 1.0, 1.0))]
    figure = figures_of(write_layout(tmp_path / "lu.gds", shapes))["lu_b_worst_um"]
    assert figure.value is None
    assert figure.note == "no substrate tie"
    assert not figure.met


@pytest.mark.parametrize("cover", [
    pytest.param(NWELL, id="nwell"),
    pytest.param(PWELL_BLOCK, id="pwell block"),
    pytest.param(PSD, id="psd"),
    pytest.param(NSD_BLOCK, id="nsd block"),
])
def test_lu_b_skips_active_that_is_not_nplus_in_pwell(tmp_path, cover):
    shapes = [(ACTIV, (0.0, 0.0, 1.0, 1.0)), (cover, (-0.5, -0.5, 1.5, 1.5))]
    figure = figures_of(write_layout(tmp_path / "lu.gds", shapes))["lu_b_worst_um"]
    assert figure.value is None
    assert figure.note == "not judged, no N+ active outside NWell"
    assert not figure.judged
    assert not figure.met


# wide-line spacing

@pytest.mark.parametrize("name, layer, width, run_above, limit", WIDE_CASES,
                         ids=[case[0] for case in WIDE_CASES])
@pytest.mark.parametrize("below", [False, True], ids=["at limit", "one grid below"])
def test_wide_space_limit(tmp_path, name, layer, width, run_above, limit, below):
    space = round(limit - GRID, 3) if below else limit
    shapes = wide_pair(layer, width + GRID, space, run_above + GRID, x=3.0, y=5.0)
    figures = figures_of(write_layout(tmp_path / "wide.gds", shapes))
    figure = figures[name]
    assert figure.value == pytest.approx(space, abs=1e-9)
    middle_x = 3.0 + (run_above + 2.0) / 2
    assert figure.place == pytest.approx((middle_x, 5.0 + width + GRID + space / 2), abs=GRID)
    assert figure.met is not below

    # no figure on another layer
    for other, value in figures.items():
        if LAYER_OF[other] != layer:
            assert value.value is None, other


@pytest.mark.parametrize("name, layer, width, run_above, limit", WIDE_CASES,
                         ids=[case[0] for case in WIDE_CASES])
@pytest.mark.parametrize("short", ["width", "run"])
def test_wide_space_needs_both_width_and_run(tmp_path, name, layer, width, run_above, limit,
                                             short):
    # A narrow space is judged once the width and the run exceed their thresholds, and not
    # at the thresholds themselves.
    space = round(limit / 2, 3)
    at_width = width if short == "width" else width + GRID
    at_run = run_above if short == "run" else run_above + GRID
    judged = figures_of(write_layout(tmp_path / "judged.gds",
                                     wide_pair(layer, width + GRID, space, run_above + GRID)))
    skipped = figures_of(write_layout(tmp_path / "skipped.gds",
                                      wide_pair(layer, at_width, space, at_run)))
    assert judged[name].value == pytest.approx(space, abs=1e-9)
    assert not judged[name].met
    assert skipped[name].value is None

    # A wide line with no long facing run is measured and met, and no wide line is not judged.
    if short == "run":
        assert skipped[name].note.startswith(f"none found within {2 * limit:g} um of 1 wide")
        assert skipped[name].judged
        assert skipped[name].met
    else:
        assert skipped[name].note.startswith("not judged, no ")
        assert not skipped[name].judged
        assert not skipped[name].met


@pytest.mark.parametrize("worse_at", ["first", "second"])
@pytest.mark.parametrize("order", ["first drawn first", "second drawn first"])
def test_wide_space_reports_the_closer_pair(tmp_path, worse_at, order):
    spaces = (0.20, 0.23) if worse_at == "first" else (0.23, 0.20)
    first = wide_pair(METAL2, 0.5, spaces[0], 2.0, x=0.0, y=0.0)
    second = wide_pair(METAL2, 0.5, spaces[1], 2.0, x=100.0, y=50.0)
    shapes = first + second if order == "first drawn first" else second + first
    figure = figures_of(write_layout(tmp_path / "wide.gds", shapes))["wide_space_metal2_um"]
    assert figure.value == pytest.approx(0.20, abs=1e-9)
    expected = (2.0, 0.6) if worse_at == "first" else (102.0, 50.6)
    assert figure.place == pytest.approx(expected, abs=GRID)
    assert not figure.met


# command line

def test_every_rule_is_printed(tmp_path, capsys):
    shapes = (tie(-2.0, -1.0, 0.0, 2.0) + [(ACTIV, (0.5, 0.0, 10.0, 1.0))]
              + wide_pair(METAL3, 0.5, 0.3, 2.0, y=20.0))
    status, out, err = run([write_layout(tmp_path / "pass.gds", shapes)], capsys)
    assert status == 0, err
    lines = out.splitlines()
    assert lines[0] == "mim_um2 = 0.0"
    assert lines[-1] == "rules_met = yes"
    parsed = [LINE.match(line) for line in lines[1:-1]]
    assert all(parsed), lines
    names = [match.group(1) for match in parsed]
    assert names == ["lu_b_worst_um"] + [case[0] for case in WIDE_CASES]
    values = {match.group(1): match for match in parsed}
    assert float(values["lu_b_worst_um"].group(2)) == pytest.approx(10.0, abs=GRID / 2)
    assert float(values["wide_space_metal3_um"].group(2)) == pytest.approx(0.3, abs=GRID / 2)
    assert values["wide_space_metal3_um"].group(6) == "0.24"
    assert values["wide_space_metal1_um"].group(5) == "not judged, no Metal1 line wider than 0.3 um"
    assert "LU.b" in err and "TM2.bR" in err


def test_rule_with_nothing_to_measure_is_not_met(tmp_path, capsys):
    # N+ with no tie fails LU.b, while Metal1 has no wide line to judge
    shapes = [(ACTIV, (0.0, 0.0, 1.0, 1.0)), (METAL1, (0.0, 5.0, 5.0, 5.2))]
    status, out, _ = run([write_layout(tmp_path / "fail.gds", shapes)], capsys)
    assert status == 1
    assert "wide_space_metal1_um = not judged, no Metal1 line wider than 0.3 um limit 0.22" in out
    assert out.splitlines()[-1] == "rules_met = no (lu_b_worst_um)"


def test_layout_with_nothing_to_measure_fails(tmp_path, capsys):
    shapes = [(METAL1, (0.0, 0.0, 5.0, 0.2)), (METAL2, (0.0, 1.0, 5.0, 1.2)),
              (ACTIV, (0.0, 3.0, 1.0, 4.0)), (NWELL, (-1.0, 2.0, 2.0, 5.0))]
    status, out, err = run([write_layout(tmp_path / "narrow.gds", shapes)], capsys)
    assert status == 2
    assert "no rule found anything to measure" in err
    assert "rules_met" not in out


def test_mim_area_is_printed(tmp_path, capsys):
    # a unit of 8.11 um, a 10 x 20 um plate drawn twice, and a tie with N+ for LU.b
    shapes = (tie(-2.0, -1.0, 0.0, 2.0) + [(ACTIV, (0.5, 0.0, 10.0, 1.0))]
              + [(MIM, (0.0, 10.0, 8.11, 18.11)), (MIM, (20.0, 10.0, 30.0, 30.0)),
                 (MIM, (20.0, 10.0, 30.0, 30.0))])
    status, out, err = run([write_layout(tmp_path / "mim.gds", shapes)], capsys)
    assert status == 0, err
    assert out.splitlines()[0] == "mim_um2 = 265.8"
    assert rules.mim_area(tmp_path / "mim.gds") == pytest.approx(8.11**2 + 200.0, abs=1e-6)


def test_violation_is_named_on_the_last_line(tmp_path, capsys):
    shapes = wide_pair(METAL5, 0.5, 0.2, 2.0)
    status, out, _ = run([write_layout(tmp_path / "fail.gds", shapes)], capsys)
    assert status == 1
    assert out.splitlines()[-1] == "rules_met = no (wide_space_metal5_um)"


def test_command_line(tmp_path):
    passing = write_layout(tmp_path / "pass.gds", wide_pair(METAL1, 0.5, 0.22, 2.0))
    failing = write_layout(tmp_path / "fail.gds", wide_pair(METAL1, 0.5, 0.218, 2.0))
    command = [sys.executable, "-m", "balfilt.rules"]
    result = subprocess.run(command + [str(passing)], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stderr
    assert "wide_space_metal1_um = 0.220 at (2.000, 0.610) limit 0.22" in result.stdout
    result = subprocess.run(command + [str(failing)], cwd=ROOT, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 1, result.stderr
    assert "wide_space_metal1_um = 0.218 at (2.000, 0.609) limit 0.22" in result.stdout
    result = subprocess.run(command + [str(tmp_path / "missing.gds")], cwd=ROOT,
                            capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert result.stdout == ""


# files that cannot be checked

def garbled(path):
    generator = random.Random(7)
    path.write_bytes(bytes(generator.randrange(256) for _ in range(4096)))
    return path


def empty(path):
    path.write_bytes(b"")
    return path


def truncated(path):
    write_layout(path, wide_pair(METAL1, 0.5, 0.3, 2.0))
    path.write_bytes(path.read_bytes()[:100])
    return path


def no_top_cell(path):
    db.Layout().write(str(path))
    return path


def unchecked_layers(path):
    return write_layout(path, [((99, 0), (0.0, 0.0, 1.0, 1.0))])


def two_top_cells(path):
    layout = db.Layout()
    for name in ("A", "B"):
        layout.create_cell(name).shapes(layout.layer(*METAL1)).insert(db.Box(0, 0, 100, 100))
    layout.write(str(path))
    return path


@pytest.mark.parametrize("make, message", [
    (lambda path: path, "no such file"),
    (garbled, "not a readable layout"),
    (empty, "not a readable layout"),
    (truncated, "not a readable layout"),
    (no_top_cell, "top cell"),
    (two_top_cells, "top cell"),
    (unchecked_layers, "none of the layers"),
], ids=["missing", "garbled", "empty", "truncated", "no top cell", "two top cells",
        "no checked layer"])
def test_unreadable_layout_fails(tmp_path, capsys, make, message):
    path = make(tmp_path / "layout.gds")
    status, out, err = run([path], capsys)
    assert status == 2
    assert message in err
    assert "rules_met" not in out
