"""Output samples at the end of P2"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

MIN_SWING = 1.0
MIN_CLOCK_SWING = 0.5

# P2 must still be this far up its swing at the sampling instant, or the
# instant lies inside the edge and the output is already being kicked.
SETTLED_FRACTION = 0.95

_NUMBER = r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?"
_NUMBER_TOKEN = re.compile(_NUMBER)
_NUMBER_LINE = re.compile(rf"\s*{_NUMBER}(?:\s+{_NUMBER})*\s*")


class WaveformError(ValueError):
    pass


@dataclass(frozen=True)
class Waveform:
    time: np.ndarray
    vout: np.ndarray
    p2: np.ndarray
    mclk: np.ndarray


def parse_waveform(text, source="waveform"):
    """Read time, VOUT, P2 and MCLK from wrdata text (time, vout, time, p2, time, mclk) or four columns."""
    lines = text.splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    if not lines:
        raise WaveformError(f"{source}: empty")

    # take a header of names (set wr_vecnames) from the first line only
    header = None
    first = 0
    tokens = lines[0].split()
    if tokens and not any(_NUMBER_TOKEN.fullmatch(token) for token in tokens):
        header = tokens
        first = 1
    if first == len(lines):
        raise WaveformError(f"{source}: a header and no data")

    rows = []
    for index in range(first, len(lines)):
        line = lines[index]
        if not _NUMBER_LINE.fullmatch(line):
            shown = line.strip()[:60] or "(blank)"
            raise WaveformError(f"{source}:{index + 1}: not a line of numbers: {shown!r}")
        row = [float(token) for token in line.split()]
        if rows and len(row) != len(rows[0]):
            raise WaveformError(
                f"{source}:{index + 1}: {len(row)} columns "
                f"where line {first + 1} has {len(rows[0])}"
            )
        rows.append(row)
    data = np.array(rows)
    width = data.shape[1]
    if header is not None and len(header) != width:
        raise WaveformError(f"{source}:1: header names {len(header)} columns, the data has {width}")

    # pick the columns
    if width == 4:
        time, vout, p2, mclk = data.T
    elif width == 6:
        time, vout, second_time, p2, third_time, mclk = data.T
        for other in (second_time, third_time):
            if not np.array_equal(time, other):
                line = first + 1 + int(np.flatnonzero(time != other)[0])
                raise WaveformError(f"{source}:{line}: the time columns differ")
    else:
        raise WaveformError(
            f"{source}: {width} columns, expected time, vout, p2, mclk "
            "or wrdata's time, vout, time, p2, time, mclk"
        )

    if len(time) < 2:
        raise WaveformError(f"{source}: only {len(time)} time point")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{source}: a value is not finite")
    steps = np.diff(time)
    if np.any(steps <= 0):
        line = first + 2 + int(np.flatnonzero(steps <= 0)[0])
        raise WaveformError(f"{source}:{line}: time does not increase")
    return Waveform(time=time, vout=vout, p2=p2, mclk=mclk)


def read_text(path, error_class):
    """Text of a file, or error_class naming the file and the reason."""
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise error_class(f"{path}: cannot read: {error.strerror or error}") from error


def read_waveform(path):
    return parse_waveform(read_text(path, WaveformError), source=str(path))


def crossings(time, signal, rising, min_swing, name):
    """Instants where signal crosses half its own swing in one direction, interpolated."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    low = float(signal.min())
    high = float(signal.max())
    swing = high - low
    if swing < min_swing:
        raise WaveformError(f"{name} swings {swing:.3g} V, less than the {min_swing:g} V of a clock")
    if rising:
        signal = high + low - signal
    middle = low + 0.5 * swing
    armed = low + 0.75 * swing

    # Count a crossing only after the signal has been beyond 75% since the
    # last one, so that ringing around the threshold gives no extra edge.
    found = np.flatnonzero((signal[:-1] >= middle) & (signal[1:] < middle))
    highs = np.cumsum(signal > armed)
    kept = []
    previous = None
    for index in found:
        seen = highs[index] - (highs[previous] if previous is not None else 0)
        if seen > 0:
            kept.append(index)
            previous = index
    kept = np.array(kept, dtype=int)

    # interpolate each crossing
    fraction = (signal[kept] - middle) / (signal[kept] - signal[kept + 1])
    return time[kept] + fraction * (time[kept + 1] - time[kept])


def falling_edges(time, p2, min_swing=MIN_SWING):
    """Instants where P2 falls through half its own swing, interpolated."""
    return crossings(time, p2, False, min_swing, "P2")


def sample_instants(time, p2, mclk, min_swing=MIN_SWING):
    """The MCLK rising edge that starts slot 4, one for each fall of P2.

    That is the last rising edge of MCLK before P2 falls, because P2's request
    drops on it. The chip reads VOUT there.
    """
    time = np.asarray(time, dtype=float)
    p2 = np.asarray(p2, dtype=float)
    falls = falling_edges(time, p2, min_swing)
    clock = crossings(time, mclk, True, MIN_CLOCK_SWING, "MCLK")
    if clock.size < 2:
        raise WaveformError(f"found {clock.size} rising edges of MCLK, at least 2 needed")
    clock_period = float(np.median(np.diff(clock)))

    # the last MCLK edge before each fall, within one MCLK period of it
    index = np.searchsorted(clock, falls) - 1
    known = index >= 0
    falls = falls[known]
    instants = clock[index[known]]
    late = falls - instants > clock_period
    if np.any(late):
        where = falls[np.flatnonzero(late)[0]]
        raise WaveformError(
            f"P2 falls at {where * 1e9:.4g} ns, more than one MCLK period "
            f"({clock_period * 1e9:.4g} ns) after the last MCLK edge"
        )

    # refuse an instant at which P2 has started to fall
    low = float(p2.min())
    swing = float(p2.max()) - low
    level = (np.interp(instants, time, p2) - low) / swing
    inside = level < SETTLED_FRACTION
    if np.any(inside):
        first = int(np.flatnonzero(inside)[0])
        raise WaveformError(
            f"the sampling instant at {instants[first] * 1e9:.4g} ns lies inside the P2 edge "
            f"(P2 at {level[first]:.0%} of its swing)"
        )
    return instants


def pick_samples(time, vout, p2, mclk, minimum=1, min_swing=MIN_SWING):
    """VOUT at the MCLK edge that ends each P2; returns (instants, values)."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    instants = sample_instants(time, p2, mclk, min_swing)
    if instants.size < minimum:
        raise WaveformError(f"found {instants.size} falls of P2, {minimum} needed")
    return instants, np.interp(instants, time, vout)
