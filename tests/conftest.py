"""Synthetic filter waveforms"""

import types

import numpy as np
import pytest
from scipy.signal import lfilter

from balfilt import ideal

SAMPLE_RATE = ideal.SAMPLE_RATE
PERIOD = 1.0 / SAMPLE_RATE
SLOT = PERIOD / 8
VDD = 3.3
VCM = VDD / 2
EDGE = 0.2e-9


def filter_output(inputs):
    """Ideal H(z) applied to input samples about VCM."""
    outputs = np.asarray(inputs, dtype=float) - VCM
    for numerator, denominator in ideal.sections():
        outputs = lfilter(numerator, denominator, outputs)
    return outputs + VCM


def clock_waveform(outputs, floating=None, low=0.0, high=VDD):
    """Time, VOUT and P2 of a filter whose output is outputs[n] at the end of P2 in period n.

    P2 is high in slots 2 and 3 and falls through its middle 0.1 ns before the
    end of slot 3. VOUT settles from floating[n - 1] to outputs[n] early in P2
    and drifts to floating[n] while the op-amps are off, so VOUT at the rising
    edge of P2 differs from the sample.
    """
    outputs = np.asarray(outputs, dtype=float)
    if floating is None:
        floating = 0.5 * (outputs - VCM) + VCM + 0.2
    previous = np.concatenate(([floating[0]], floating[:-1]))
    times = []
    vout = []
    p2 = []
    for n, (held, before, after) in enumerate(zip(outputs, previous, floating)):
        start = n * PERIOD
        points = (
            (0.0, before, low),
            (2 * SLOT - EDGE / 2, before, low),
            (2 * SLOT + EDGE / 2, before, high),
            (2 * SLOT + 2e-9, held, high),
            (4 * SLOT - EDGE, held, high),
            (4 * SLOT, held, low),
            (4 * SLOT + 1e-9, held, low),
            (7.9 * SLOT, after, low),
        )
        for offset, level, clock in points:
            times.append(start + offset)
            vout.append(level)
            p2.append(clock)
    return np.array(times), np.array(vout), np.array(p2)


def sample_instants(count):
    """Where the picker must take VOUT: 0.1 ns guard before the 50% point of the fall."""
    return np.arange(count) * PERIOD + 4 * SLOT - EDGE / 2 - 0.1e-9


def format_waveform(time, vout, p2, layout="wrdata", header=False):
    """Text as ngspice wrdata writes it, or as three plain columns."""
    lines = []
    if layout == "wrdata":
        if header:
            lines.append(" time            v(vout)         time            v(xdut.p2)      ")
        for t, v, p in zip(time, vout, p2):
            lines.append(f" {t:.8e} {v: .8e}  {t:.8e} {p: .8e} ")
    else:
        if header:
            lines.append("time vout p2")
        for t, v, p in zip(time, vout, p2):
            lines.append(f"{t:.12e} {v:.12e} {p:.12e}")
    return "\n".join(lines) + "\n"


def write_waveform(path, time, vout, p2, layout="wrdata", header=False):
    path.write_text(format_waveform(time, vout, p2, layout, header))
    return path


def step_and_tone(frequency, amplitude, step=0.1, phase=0.3):
    """Input samples: VCM for 50 periods, VCM + step to period 150, then a tone to period 350."""
    n = np.arange(350)
    inputs = np.full(n.size, VCM)
    inputs[50:150] += step
    tone = n >= 150
    inputs[tone] += amplitude * np.sin(2 * np.pi * frequency * n[tone] * PERIOD + phase)
    return inputs


# windows of step_and_tone, in seconds of sample time
BEFORE = (20 * PERIOD, 49 * PERIOD)
AFTER = (100 * PERIOD, 149.5 * PERIOD)
WINDOW = (250 * PERIOD, 349.9 * PERIOD)


@pytest.fixture
def synthetic():
    return types.SimpleNamespace(
        SAMPLE_RATE=SAMPLE_RATE,
        PERIOD=PERIOD,
        SLOT=SLOT,
        VDD=VDD,
        VCM=VCM,
        BEFORE=BEFORE,
        AFTER=AFTER,
        WINDOW=WINDOW,
        filter_output=filter_output,
        clock_waveform=clock_waveform,
        sample_instants=sample_instants,
        format_waveform=format_waveform,
        write_waveform=write_waveform,
        step_and_tone=step_and_tone,
    )
