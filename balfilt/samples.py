"""Output samples at the end of P2"""

import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

GUARD = 0.1e-9
MIN_SWING = 1.0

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


def parse_waveform(text, source="waveform"):
    """Read time, v(vout) and P2 from wrdata text (time, vout, time, p2) or from three columns."""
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
    if width == 3:
        time, vout, p2 = data.T
    elif width == 4:
        time, vout, second_time, p2 = data.T
        if not np.array_equal(time, second_time):
            line = first + 1 + int(np.flatnonzero(time != second_time)[0])
            raise WaveformError(f"{source}:{line}: the two time columns differ")
    else:
        raise WaveformError(
            f"{source}: {width} columns, expected time, vout, p2 or wrdata's time, vout, time, p2"
        )

    if len(time) < 2:
        raise WaveformError(f"{source}: only {len(time)} time point")
    if not np.all(np.isfinite(data)):
        raise WaveformError(f"{source}: a value is not finite")
    steps = np.diff(time)
    if np.any(steps <= 0):
        line = first + 2 + int(np.flatnonzero(steps <= 0)[0])
        raise WaveformError(f"{source}:{line}: time does not increase")
    return Waveform(time=time, vout=vout, p2=p2)


def read_text(path, error_class):
    """Text of a file, or error_class naming the file and the reason."""
    path = Path(path)
    try:
        return path.read_text()
    except OSError as error:
        raise error_class(f"{path}: cannot read: {error.strerror or error}") from error


def read_waveform(path):
    return parse_waveform(read_text(path, WaveformError), source=str(path))


def falling_edges(time, p2, min_swing=MIN_SWING):
    """Instants where P2 falls through half its own swing, interpolated."""
    time = np.asarray(time, dtype=float)
    p2 = np.asarray(p2, dtype=float)
    low = float(p2.min())
    high = float(p2.max())
    swing = high - low
    if swing < min_swing:
        raise WaveformError(f"P2 swings {swing:.3g} V, less than the {min_swing:g} V of a clock")
    middle = low + 0.5 * swing
    armed = low + 0.75 * swing

    # Count a crossing only after P2 has been above 75% since the last one, so
    # that ringing around the threshold gives no extra edge.
    crossings = np.flatnonzero((p2[:-1] >= middle) & (p2[1:] < middle))
    highs = np.cumsum(p2 > armed)
    kept = []
    previous = None
    for index in crossings:
        seen = highs[index] - (highs[previous] if previous is not None else 0)
        if seen > 0:
            kept.append(index)
            previous = index
    kept = np.array(kept, dtype=int)

    # interpolate each crossing
    fraction = (p2[kept] - middle) / (p2[kept] - p2[kept + 1])
    return time[kept] + fraction * (time[kept + 1] - time[kept])


def pick_samples(time, vout, p2, guard=GUARD, minimum=1, min_swing=MIN_SWING):
    """VOUT at each falling edge of P2 less guard seconds; returns (instants, values)."""
    time = np.asarray(time, dtype=float)
    vout = np.asarray(vout, dtype=float)
    if guard < 0:
        raise WaveformError(f"guard must not be negative, got {guard}")
    edges = falling_edges(time, p2, min_swing)

    # Drop an edge closer to the start than the guard, because VOUT before the
    # record is unknown.
    instants = edges - guard
    instants = instants[instants >= time[0]]
    if instants.size < minimum:
        raise WaveformError(f"found {instants.size} falling edges of P2, {minimum} needed")
    return instants, np.interp(instants, time, vout)
