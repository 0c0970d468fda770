"""Ideal H(z)"""

import numpy as np
import pytest
from scipy.signal import freqz

from balfilt import ideal


def test_dc_gain_is_unity_and_non_inverting():
    assert abs(ideal.dc_gain_db()) < 0.01
    assert ideal.dc_gain() > 0

    # check that each section inverts on its own
    for numerator, denominator in ideal.sections():
        assert sum(numerator) / sum(denominator) < 0


@pytest.mark.parametrize(
    "frequency, expected, tolerance",
    [(2e6, -3.0, 0.1), (4e6, -32.8, 0.2), (5e6, -49.6, 0.2)],
)
def test_cutoff_and_stopband_figures(frequency, expected, tolerance):
    assert ideal.magnitude_db(frequency) == pytest.approx(expected, abs=tolerance)


def test_agrees_with_freqz():
    numerator = np.convolve(*[pair[0] for pair in ideal.sections()])
    denominator = np.convolve(*[pair[1] for pair in ideal.sections()])
    frequencies = np.array([0.0, 0.5e6, 1e6, 2e6, 4e6, 5e6, 7e6])
    _, expected = freqz(numerator, denominator, worN=frequencies, fs=ideal.SAMPLE_RATE)
    assert np.allclose(ideal.response(frequencies), expected, rtol=1e-9, atol=0)


def test_scalar_and_array_inputs():
    assert isinstance(ideal.response(1e6), complex)
    assert ideal.magnitude_db(np.array([1e6, 2e6])).shape == (2,)
    assert ideal.magnitude_db(1e6) > ideal.magnitude_db(2e6)
