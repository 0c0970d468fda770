"""Op-amp noise from the .noise bench"""

import argparse
import math
import sys

import numpy as np

from balfilt.measure import resolve
from balfilt.samples import read_text

DESCRIPTION = """\
Integrate the closed-loop output noise of one op-amp from the .noise output of
benches/noise.sp. FILE is that bench's noise1 plot, written by `wrdata FILE
all` with wr_vecnames set; a relative FILE is taken from $SIGNOFF_DIR when that
is set. Every contribution is checked for a negative or undefined density.
The error and noise model (python3 -m balfilt.model) folds this noise and
kT/C into the filter's output.

Prints closed_loop_uvrms. Any input that fails gives a message and exit status 1.
"""


class NoiseError(ValueError):
    pass


# Reading the .noise output

def parse_spectra(text, source="spectra"):
    """Frequency and a list of (name, values) from a wrdata file of (frequency, vector) pairs.

    Names can repeat (ngspice writes some flicker entries twice), so a list is kept.
    """
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) < 3:
        raise NoiseError(f"{source}: {len(lines)} lines, a header and at least 2 rows needed")

    # Names follow each "frequency" of the header and may hold spaces. The
    # scale itself comes first, as "frequency frequency".
    tokens = lines[0].split()
    if tokens[:2] == ["frequency", "frequency"]:
        tokens = tokens[2:]
        skip = 1
    else:
        skip = 0
    names = []
    for token in tokens:
        if token == "frequency":
            names.append([])
        elif not names:
            raise NoiseError(f"{source}:1: header does not start with frequency")
        else:
            names[-1].append(token)
    names = [" ".join(name) for name in names]
    if not names or any(not name for name in names):
        raise NoiseError(f"{source}:1: not a header of frequency and vector names")

    # read the pairs
    rows = []
    for index, line in enumerate(lines[1:], start=2):
        try:
            row = [float(token) for token in line.split()]
        except ValueError:
            raise NoiseError(f"{source}:{index}: not a line of numbers: {line.strip()[:60]!r}")
        if len(row) != 2 * (len(names) + skip):
            raise NoiseError(
                f"{source}:{index}: {len(row)} columns, the header names {len(names) + skip} pairs"
            )
        rows.append(row)
    data = np.array(rows)[:, 2 * skip:]
    frequency = data[:, 0]
    if not np.all(data[:, 0::2] == frequency[:, np.newaxis]):
        raise NoiseError(f"{source}: the frequency columns differ")
    if not np.all(np.isfinite(frequency)) or np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise NoiseError(f"{source}: frequency is not positive and increasing")
    return frequency, list(zip(names, data[:, 1::2].T))


def power_law_integral(x, y):
    """Integral of y over x, taken as a power law between points, as ngspice does for .noise."""
    x1, x2, y1, y2 = x[:-1], x[1:], y[:-1], y[1:]
    trapezoid = 0.5 * (y1 + y2) * (x2 - x1)

    # a segment with a zero end is taken as a trapezoid
    positive = (y1 > 0) & (y2 > 0)
    ratio = x2 / x1
    with np.errstate(divide="ignore", invalid="ignore"):
        exponent = np.log(y2 / y1) / np.log(ratio) + 1.0
        flat = np.abs(exponent) < 1e-9
        law = np.where(flat, y1 * x1 * np.log(ratio),
                       y1 * x1 * (ratio**exponent - 1.0) / np.where(flat, 1.0, exponent))
    return float(np.sum(np.where(positive, law, trapezoid)))


def read_spectra(path):
    return parse_spectra(read_text(path, NoiseError), source=str(path))


def integrated_output(frequency, vectors):
    """Integrated output noise (V^2) of onoise_spectrum, after checking every contribution.

    A density that is negative or not finite would make the total read low,
    so it is an error, and every such contribution is named.
    """
    totals = [values for name, values in vectors if name == "onoise_spectrum"]
    if len(totals) != 1:
        raise NoiseError(f"{len(totals)} vectors named onoise_spectrum, exactly 1 needed")
    wrong = [name for name, values in vectors
             if not np.all(np.isfinite(values)) or np.any(values < 0)]
    if wrong:
        shown = ", ".join(wrong[:10]) + (" and more" if len(wrong) > 10 else "")
        raise NoiseError(f"{len(wrong)} noise densities are negative or not finite: {shown}")

    variance = power_law_integral(frequency, totals[0] ** 2)
    if not variance > 0:
        raise NoiseError("integrated output noise is zero")
    return variance


def report(message):
    print(f"noise: {message}", file=sys.stderr, flush=True)


def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m balfilt.noise",
        description=DESCRIPTION,
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    top.add_argument("file", help="noise1 plot of benches/noise.sp, written by wrdata")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    path = resolve(arguments.file)
    try:
        frequency, vectors = read_spectra(path)
        report(f"{path}: {len(vectors)} vectors, {frequency[0]:g} to {frequency[-1]:g} Hz")
        variance = integrated_output(frequency, vectors)
    except NoiseError as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1
    print(f"closed_loop_uvrms = {math.sqrt(variance) * 1e6:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
