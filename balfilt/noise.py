"""Output noise estimate of the filter"""

import argparse
import math
import os
import sys
from dataclasses import dataclass

import numpy as np

from balfilt import ideal
from balfilt.measure import quantity, resolve
from balfilt.samples import read_text

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15
PICO = 1e-12

BAND = 2e6
HOLD_CAPACITANCE = 3e-12
GRID_POINTS = 4001

# switch openings and op-amp settling phases per period
OPENINGS = 2
SETTLING_PHASES = 2

DESCRIPTION = """\
Estimate the filter's output noise in a band from the .noise output of
benches/noise.sp and kT/C. FILE is that bench's noise1 plot, written by
`wrdata FILE all` with wr_vecnames set. A relative FILE is taken from
$SIGNOFF_DIR when that is set. The temperature is --temp, else $SIGNOFF_TEMP
(both in C).

Prints ktc_uvrms, opamp_uvrms and out_uvrms (their root-sum-square), in uV rms
from 0 to --band. Any input that fails gives a message and exit status 1.
"""

ESTIMATE_LINE = (
    "out_uvrms is an estimate from .noise of one op-amp in closed loop plus kT/C through a "
    "charge model, not a periodic noise analysis"
)


class NoiseError(ValueError):
    pass


@dataclass(frozen=True)
class Section:
    """Capacitors of one E-type biquad, in farads (G and I effective)."""

    a: float
    b: float
    c: float
    d: float
    e: float
    g: float
    i: float


SECTIONS = (
    Section(a=1.0 * PICO, b=1.0 * PICO, c=0.42291 * PICO, d=1.0 * PICO,
            e=0.83131 * PICO, g=0.42292 * PICO, i=0.10573 * PICO),
    Section(a=1.0 * PICO, b=1.0 * PICO, c=0.55902 * PICO, d=1.0 * PICO,
            e=0.45516 * PICO, g=0.55904 * PICO, i=0.13976 * PICO),
)

NODES = ("X11", "X12", "X21", "X22")


def balances(delay, sections=SECTIONS):
    """Charge balance at each virtual ground over one period, as coefficient rows.

    delay is z^-1, one value or an array. Each row holds the coefficients of
    v11, v12, v21, v22 and the hold voltage, all at the end of P2 of the same
    period, and equals the charge injected at that node in the period.
    """
    delay = np.asarray(delay, dtype=complex)[..., np.newaxis]
    unit = np.eye(5)
    source = unit[4]
    rows = []
    for index, s in enumerate(sections):
        v1 = unit[2 * index]
        v2 = unit[2 * index + 1]

        # X1, integrator 1
        rows.append(
            - s.d * (v1 - delay * v1)             # D, feedback
            - s.e * (v2 - delay * v2)             # E, unswitched from O2
            - s.g * source                        # G, reset in P1, reads the input in P2
            - s.c * v2                            # C, reset in P1, reads O2 in P2
        )

        # X2, integrator 2
        rows.append(
            - s.b * (v2 - delay * v2)             # B, feedback
            - s.i * (source - delay * source)     # I, unswitched from the input
            + s.a * delay * v1                    # A, samples O1 in P2, delivers in the next P1
        )

        # section 2 reads O12 where section 1 reads the hold node
        source = v2
    return np.stack(np.broadcast_arrays(*rows), axis=-2)


def transfers(frequency, sample_rate=ideal.SAMPLE_RATE, sections=SECTIONS):
    """Transfers to VOUT at the given frequencies (Hz).

    Returns (charge, hold): charge[..., k] in V/C from a charge at NODES[k],
    hold in V/V from the sampled hold voltage.
    """
    frequency = np.asarray(frequency, dtype=float)
    delay = np.exp(-2j * np.pi * frequency / sample_rate)
    rows = balances(delay, sections)
    inverse = np.linalg.inv(rows[..., :4])
    charge = inverse[..., 3, :]
    hold = -np.einsum("...j,...j->...", inverse[..., 3, :], rows[..., 4])
    return charge, hold


def band_gain(transfer, band=BAND, sample_rate=ideal.SAMPLE_RATE, points=GRID_POINTS):
    """Output variance in 0 to band for a white input of unit variance a sample.

    transfer is a function of frequency (Hz). The one-sided density of a
    white sequence of variance s^2 is 2 s^2 / fs from 0 to fs/2.
    """
    if not 0 < band <= sample_rate / 2:
        raise NoiseError(f"band {band:g} Hz is outside 0 to fs/2 = {sample_rate / 2:g} Hz")
    grid = np.linspace(0.0, band, points)
    power = np.abs(transfer(grid)) ** 2
    return 2.0 / sample_rate * float(np.trapezoid(power, grid))


def ktc_sources(temperature, hold_capacitance=HOLD_CAPACITANCE, sections=SECTIONS):
    """kT/C sources as (name, node, variance a period): charge in C^2, the hold in V^2.

    G, C and A leave kT*C of charge each time a switch opens, twice a period,
    at the node where they deliver. The hold capacitor leaves kT/Ch once, as
    the sampled voltage. The effective G and I of the table are used.
    """
    energy = BOLTZMANN * temperature
    sources = []
    for index, s in enumerate(sections, start=1):
        x1, x2 = NODES[2 * index - 2], NODES[2 * index - 1]
        sources.append((f"G{index}", x1, OPENINGS * energy * s.g))
        sources.append((f"C{index}", x1, OPENINGS * energy * s.c))
        sources.append((f"A{index}", x2, OPENINGS * energy * s.a))
    sources.append(("hold", "hold", energy / hold_capacitance))
    return sources


def opamp_sources(variance, sections=SECTIONS):
    """Sampled op-amp noise as (name, node, charge variance a period) at each virtual ground.

    variance is the integrated output noise v^2 of one op-amp in closed loop,
    all of which folds into a sample. It is taken as if held in the feedback
    capacitor, a charge of v^2 * Cf^2 at the virtual ground, once for each
    phase in which the op-amp settles a transfer. That carries each sample
    into the integrator state, which reads higher than counting only the
    charge that each opening switch takes away.
    """
    sources = []
    for index, s in enumerate(sections, start=1):
        x1, x2 = NODES[2 * index - 2], NODES[2 * index - 1]
        sources.append((f"opamp{index}1", x1, SETTLING_PHASES * variance * s.d**2))
        sources.append((f"opamp{index}2", x2, SETTLING_PHASES * variance * s.b**2))
    return sources


def node_gains(band=BAND, sample_rate=ideal.SAMPLE_RATE, sections=SECTIONS):
    """band_gain of every node of NODES and of the hold node, by name."""
    gains = {}
    for k, node in enumerate(NODES):
        gains[node] = band_gain(
            lambda f, k=k: transfers(f, sample_rate, sections)[0][..., k], band, sample_rate
        )
    gains["hold"] = band_gain(lambda f: transfers(f, sample_rate, sections)[1], band, sample_rate)
    return gains


def output_variance(sources, gains):
    """Sum of each source's variance times the band gain of its node (V^2)."""
    return sum(variance * gains[node] for _, node, variance in sources)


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


def temperature_kelvin(option):
    if option is not None:
        celsius = option
    else:
        text = os.environ.get("SIGNOFF_TEMP")
        if text is None:
            raise NoiseError("no temperature: give --temp or set SIGNOFF_TEMP")
        try:
            celsius = float(text)
        except ValueError:
            raise NoiseError(f"SIGNOFF_TEMP is not a number: {text!r}")
    kelvin = celsius + ZERO_CELSIUS
    if not (math.isfinite(kelvin) and kelvin > 0):
        raise NoiseError(f"temperature {celsius} C is not physical")
    return kelvin


def report(message):
    print(f"noise: {message}", file=sys.stderr, flush=True)


def parser():
    top = argparse.ArgumentParser(
        prog="python3 -m balfilt.noise",
        description=DESCRIPTION,
        formatter_class=argparse.RawDescriptionHelpFormatter,
    )
    top.add_argument("file", help="noise1 plot of benches/noise.sp, written by wrdata")
    top.add_argument("--temp", type=quantity, default=None,
                     help="temperature in C (default $SIGNOFF_TEMP)")
    top.add_argument("--band", type=quantity, default=BAND,
                     help="upper edge of the band (default 2meg)")
    top.add_argument("--hold-cap", type=quantity, default=HOLD_CAPACITANCE,
                     help="hold capacitance for its kT/C (default 3p)")
    return top


def main(argv=None):
    arguments = parser().parse_args(argv)
    path = resolve(arguments.file)
    try:
        temperature = temperature_kelvin(arguments.temp)
        if not arguments.hold_cap > 0:
            raise NoiseError(f"hold capacitance must be positive, got {arguments.hold_cap}")

        # op-amp noise from .noise
        frequency, vectors = read_spectra(path)
        report(f"{path}: {len(vectors)} vectors, {frequency[0]:g} to {frequency[-1]:g} Hz")
        opamp_variance = integrated_output(frequency, vectors)
        report(f"op-amp output noise {math.sqrt(opamp_variance) * 1e6:.4g} uV rms in closed loop")

        # fold each source into the band
        corner = os.environ.get("SIGNOFF_CORNER", "no corner given")
        report(f"charge model at {temperature:.2f} K ({corner}), "
               f"band 0 to {arguments.band / 1e6:g} MHz")
        gains = node_gains(arguments.band)
        ktc = output_variance(ktc_sources(temperature, arguments.hold_cap), gains)
        opamp = output_variance(opamp_sources(opamp_variance), gains)
        figures = [
            ("ktc_uvrms", math.sqrt(ktc) * 1e6),
            ("opamp_uvrms", math.sqrt(opamp) * 1e6),
            ("out_uvrms", math.sqrt(ktc + opamp) * 1e6),
        ]
        for name, value in figures:
            if not math.isfinite(value):
                raise NoiseError(f"{name} is not finite ({value})")
    except NoiseError as error:
        print(f"noise: error: {error}", file=sys.stderr)
        return 1

    print(ESTIMATE_LINE)
    for name, value in figures:
        print(f"{name} = {value:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
