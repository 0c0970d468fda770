"""Ideal response of H(z)"""

import numpy as np

SAMPLE_RATE = 14.3e6

# section gains and denominators (1, b1, b2) of the specification
GAINS = (-0.10573, -0.13976)
DENOMINATORS = (
    (1.0, -0.74578, 0.16869),
    (1.0, -0.98582, 0.54484),
)


def sections():
    """Return the (numerator, denominator) pair of each section in powers of z^-1."""
    pairs = []
    for gain, denominator in zip(GAINS, DENOMINATORS):
        numerator = tuple(gain * weight for weight in (1.0, 2.0, 1.0))
        pairs.append((numerator, denominator))
    return tuple(pairs)


def response(frequency, sample_rate=SAMPLE_RATE):
    """Complex H at the given frequency or frequencies (Hz)."""
    zinv = np.exp(-2j * np.pi * np.asarray(frequency, dtype=float) / sample_rate)
    total = np.ones_like(zinv)
    for numerator, denominator in sections():
        total = total * np.polyval(numerator[::-1], zinv) / np.polyval(denominator[::-1], zinv)
    return total if total.ndim else complex(total)


def magnitude_db(frequency, sample_rate=SAMPLE_RATE):
    """|H| in dB at the given frequency or frequencies (Hz)."""
    return 20.0 * np.log10(np.abs(response(frequency, sample_rate)))


def dc_gain():
    """H(1), real and positive because both sections invert."""
    return float(np.real(response(0.0)))


def dc_gain_db():
    return float(20.0 * np.log10(abs(dc_gain())))
