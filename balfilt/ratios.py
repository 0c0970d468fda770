"""Branch ratios of the biquad arrays

Usage:
  python3 -m balfilt.ratios [LOG] [--swing V]

LOG is the output of benches/model/branches.sp (default run.log, taken from
$SIGNOFF_DIR when that is set). The deck holds every virtual ground of both
sections at VCM and prints, for each level and each of its two periods,

  charge NODE level L period P = Q fC

with NODE x11, x12, x21 or x22 (the VCM sources cm1 and cm2 are printed too and not read), L from 0 to 6 and P 0 (the period that holds
the level's step) or 1. Levels 1 and 2 put IN at +swing and -swing, 3 and 4
O1, 5 and 6 O2. Each capacitor is read as charge per volt:

  D, E    step charge into X1 at the O1 and O2 steps of levels 4 and 6
  B, I    step charge into X2 at the O2 and IN steps of levels 6 and 2
  G, C    switched charge into X1 per period, levels 1 and 2, 5 and 6
  A       switched charge into X2 per period, levels 3 and 4

A step charge is the first period less the second, over the step of -2 swing.
Each branch is divided by D of its section and compared with the ratio that
scripts/gen_biquad.py draws. A is non-inverting, so its target is negative.
Prints ratio_<branch><section> and error_<branch><section>_pct for every
branch, and ratio_error<section>_pct, the largest absolute error of the
section. Any missing, repeated or failed charge gives a message and exit 1.
"""

import argparse
import importlib.util
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
NODES = ("x11", "x12", "x21", "x22")
LEVELS = range(7)
LINE = re.compile(r"^charge (\w+) level (\d+) period (\d+) = (\S+) fC\s*$", re.MULTILINE)

# A meas that fails leaves the deck's preset of 1 C, which prints as -1e15 fC
LARGEST_FC = 1e6


class RatioError(Exception):
    pass


def report(message):
    print(f"ratios: {message}", file=sys.stderr)


def targets():
    """Drawn ratio of each branch to D, by section, from the biquad generator."""
    spec = importlib.util.spec_from_file_location("gen_biquad", ROOT / "scripts" / "gen_biquad.py")
    generator = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(generator)
    result = {}
    for section in (1, 2):
        values, _ = generator.branch_values(section)
        ratios = {name: value / values["D"] for name, value in values.items() if name != "D"}
        ratios["A"] = -ratios["A"]
        result[section] = ratios
    return result


def read_charges(text):
    charges = {}
    for node, level, period, value in LINE.findall(text):
        key = (node, int(level), int(period))
        if key in charges:
            raise RatioError(f"charge of {node} level {level} period {period} printed twice")
        try:
            number = float(value)
        except ValueError:
            raise RatioError(f"unreadable charge {value!r} of {node} level {level}") from None
        if not abs(number) < LARGEST_FC:
            raise RatioError(f"charge of {node} level {level} period {period} failed ({value} fC)")
        charges[key] = number * 1e-15
    expected = {(node, level, period) for node in NODES for level in LEVELS for period in (0, 1)}
    missing = expected - set(charges)
    if missing:
        node, level, period = sorted(missing)[0]
        raise RatioError(f"{len(missing)} charges missing, the first {node} level {level} period {period}")
    return charges


def capacitances(charges, swing):
    """Charge per volt (F) of every branch of both sections."""
    def step(node, level):
        return (charges[(node, level, 0)] - charges[(node, level, 1)]) / (-2.0 * swing)

    def switched(node, up, down):
        return (charges[(node, up, 1)] - charges[(node, down, 1)]) / (2.0 * swing)

    result = {}
    for section in (1, 2):
        x1, x2 = f"x{section}1", f"x{section}2"
        result[section] = {
            "D": step(x1, 4), "E": step(x1, 6), "B": step(x2, 6), "I": step(x2, 2),
            "G": switched(x1, 1, 2), "C": switched(x1, 5, 6), "A": switched(x2, 3, 4),
        }
    return result


def ratios(charges, swing, drawn):
    figures = []
    for section, values in capacitances(charges, swing).items():
        if values["D"] == 0.0:
            raise RatioError(f"section {section} shows no charge on D")
        worst = 0.0
        for name, target in sorted(drawn[section].items()):
            ratio = values[name] / values["D"]
            error = 100.0 * (ratio / target - 1.0)
            worst = max(worst, abs(error))
            figures.append((f"ratio_{name.lower()}{section}", ratio))
            figures.append((f"error_{name.lower()}{section}_pct", error))
        figures.append((f"ratio_error{section}_pct", worst))
    return figures


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m balfilt.ratios")
    parser.add_argument("log", nargs="?", default="run.log")
    parser.add_argument("--swing", type=float, default=0.3, help="level step about VCM in volts")
    arguments = parser.parse_args(argv)

    path = Path(arguments.log)
    if not path.is_absolute() and os.environ.get("SIGNOFF_DIR"):
        path = Path(os.environ["SIGNOFF_DIR"]) / path
    try:
        report(f"reading {path}")
        charges = read_charges(path.read_text())
        figures = ratios(charges, arguments.swing, targets())
    except (RatioError, OSError) as error:
        print(f"ratios: error: {error}", file=sys.stderr)
        return 1
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
