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
MCLK_HIGH = 1.2
# MCLK edge to the middle of P2's edge (sequencer, buffer, level shifter, NAND and driver),
# 4.1 ns in the function bench at tt
PHASE_DELAY = 4.1e-9


def filter_output(inputs):
    """Ideal H(z) applied to input samples about VCM."""
    outputs = np.asarray(inputs, dtype=float) - VCM
    for numerator, denominator in ideal.sections():
        outputs = lfilter(numerator, denominator, outputs)
    return outputs + VCM


def clock_waveform(outputs, floating=None, low=0.0, high=VDD, delay=PHASE_DELAY):
    """Time, VOUT, P2 and MCLK of a filter whose output is outputs[n] at the end of P2 in period n.

    MCLK rises through its middle at the start of every slot. P2 follows the
    edges that start slots 2 and 4 by delay, and VOUT settles from
    floating[n - 1] to outputs[n] early in P2, holds until EN falls 1 ns after
    P2 and then drifts to floating[n] while the op-amps are off. VOUT at the
    rising edge of P2 or after the fall therefore differs from the sample.
    """
    outputs = np.asarray(outputs, dtype=float)
    if floating is None:
        floating = 0.5 * (outputs - VCM) + VCM + 0.2
    previous = np.concatenate(([floating[0]], floating[:-1]))
    rise = 2 * SLOT + delay
    fall = 4 * SLOT + delay

    # one period of each signal as corner points
    clock_points = [(0.0, 0.5 * MCLK_HIGH)]
    for slot in range(8):
        start = slot * SLOT
        if slot:
            clock_points.append((start - EDGE / 2, 0.0))
        clock_points += [(start + EDGE / 2, MCLK_HIGH), (start + SLOT / 2 - EDGE / 2, MCLK_HIGH),
                         (start + SLOT / 2 + EDGE / 2, 0.0)]
    clock_points += [(PERIOD - EDGE / 2, 0.0), (PERIOD, 0.5 * MCLK_HIGH)]
    p2_points = [(0.0, low), (rise - EDGE / 2, low), (rise + EDGE / 2, high),
                 (fall - EDGE / 2, high), (fall + EDGE / 2, low), (PERIOD, low)]
    offsets = {offset for offset, _ in clock_points + p2_points}
    offsets |= {rise + 2e-9, fall + 1e-9, 7.9 * SLOT}
    offsets = np.array(sorted(offsets - {PERIOD}))
    clock = np.interp(offsets, *zip(*clock_points))
    p2_period = np.interp(offsets, *zip(*p2_points))

    times = []
    vout = []
    p2 = []
    mclk = []
    for n, (held, before, after) in enumerate(zip(outputs, previous, floating)):
        level_points = [(0.0, before), (rise + EDGE / 2, before), (rise + 2e-9, held),
                        (fall + 1e-9, held), (7.9 * SLOT, after), (PERIOD, after)]
        times.append(n * PERIOD + offsets)
        vout.append(np.interp(offsets, *zip(*level_points)))
        p2.append(p2_period)
        mclk.append(clock)
    return np.concatenate(times), np.concatenate(vout), np.concatenate(p2), np.concatenate(mclk)


def sample_instants(count):
    """Where the picker must take VOUT: the MCLK edge that starts slot 4."""
    return np.arange(count) * PERIOD + 4 * SLOT


def format_waveform(time, vout, p2, mclk, layout="wrdata", header=False):
    """Text as ngspice wrdata writes it, or as four plain columns."""
    lines = []
    if layout == "wrdata":
        if header:
            lines.append(" time            v(vout)         time            v(xdut.p2)      "
                         " time            v(mclk)         ")
        for t, v, p, m in zip(time, vout, p2, mclk):
            lines.append(f" {t:.8e} {v: .8e}  {t:.8e} {p: .8e}  {t:.8e} {m: .8e} ")
    else:
        if header:
            lines.append("time vout p2 mclk")
        for t, v, p, m in zip(time, vout, p2, mclk):
            lines.append(f"{t:.12e} {v:.12e} {p:.12e} {m:.12e}")
    return "\n".join(lines) + "\n"


def write_waveform(path, time, vout, p2, mclk, layout="wrdata", header=False):
    path.write_text(format_waveform(time, vout, p2, mclk, layout, header))
    return path


def step_and_tone(frequency, amplitude, step=0.1, phase=0.3):
    """Input samples: VCM for 50 periods, VCM + step to period 150, then a tone to period 350."""
    n = np.arange(350)
    inputs = np.full(n.size, VCM)
    inputs[50:150] += step
    tone = n >= 150
    inputs[tone] += amplitude * np.sin(2 * np.pi * frequency * n[tone] * PERIOD + phase)
    return inputs


def points_per_period():
    return clock_waveform(np.full(2, VCM))[0].size // 2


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
        EDGE=EDGE,
        BEFORE=BEFORE,
        AFTER=AFTER,
        WINDOW=WINDOW,
        filter_output=filter_output,
        clock_waveform=clock_waveform,
        points_per_period=points_per_period,
        sample_instants=sample_instants,
        format_waveform=format_waveform,
        write_waveform=write_waveform,
        step_and_tone=step_and_tone,
    )
