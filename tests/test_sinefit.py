"""Sine fit"""

import math

import numpy as np
import pytest

from balfilt.sinefit import FitError, fit_sine

RATE = 14.3e6
FREQUENCY = 1.1e6
AMPLITUDE = 0.3
PHASE = 0.7
DC = 1.65


def tone(times, harmonics, amplitude=AMPLITUDE, phase=PHASE, dc=DC, frequency=FREQUENCY):
    """DC plus a tone plus harmonics given as {order: (amplitude, phase)}."""
    values = dc + amplitude * np.cos(2 * np.pi * frequency * times + phase)
    for order, (level, angle) in harmonics.items():
        values = values + level * np.cos(2 * np.pi * order * frequency * times + angle)
    return values


def record(count=200, start=3.7e-6):
    return start + np.arange(count) / RATE


def wrapped(angle):
    return math.remainder(angle, 2 * math.pi)


@pytest.mark.parametrize(
    "harmonics",
    [{2: (3e-3, 0.2), 3: (1e-3, -1.1)}, {2: (1e-3, 0.2), 3: (3e-3, -1.1)}],
    ids=["second_larger", "third_larger"],
)
def test_known_tone(harmonics):
    times = record()
    fit = fit_sine(times, tone(times, harmonics), FREQUENCY, harmonics=5)

    assert fit.amplitude == pytest.approx(AMPLITUDE, rel=1e-6)
    assert fit.phase == pytest.approx(PHASE, rel=1e-6)
    assert fit.dc == pytest.approx(DC, rel=1e-6)
    for order, (level, angle) in harmonics.items():
        assert fit.amplitudes[order - 1] == pytest.approx(level, rel=1e-6)
        assert fit.phases[order - 1] == pytest.approx(angle, rel=1e-6)
    assert np.all(fit.amplitudes[3:] < 1e-10)

    expected = 10 * math.log10((3e-3**2 + 1e-3**2) / AMPLITUDE**2)
    assert fit.thd_dbc == pytest.approx(expected, abs=0.01)
    assert fit.samples == 200
    assert fit.residual_rms < 1e-12


def test_inverted_tone_shifts_phase_by_pi():
    times = record()
    harmonics = {2: (3e-3, 0.2), 3: (1e-3, -1.1)}
    upright = fit_sine(times, tone(times, harmonics), FREQUENCY)
    inverted = fit_sine(times, -tone(times, harmonics), FREQUENCY)

    assert inverted.amplitude == pytest.approx(upright.amplitude, rel=1e-9)
    assert wrapped(inverted.phase - upright.phase - math.pi) == pytest.approx(0, abs=1e-9)
    assert inverted.dc == pytest.approx(-DC, rel=1e-9)
    assert inverted.thd_dbc == pytest.approx(upright.thd_dbc, abs=1e-9)


def test_factor_of_two_is_six_db():
    times = record()
    single = fit_sine(times, tone(times, {}), FREQUENCY)
    double = fit_sine(times, tone(times, {}, amplitude=2 * AMPLITUDE), FREQUENCY)
    ratio_db = 20 * math.log10(double.amplitude / single.amplitude)
    assert ratio_db == pytest.approx(20 * math.log10(2), abs=1e-6)


def test_coherent_record_agrees_with_dft():
    count = 256
    bin_number = 23
    frequency = bin_number * RATE / count
    times = np.arange(count) / RATE
    values = tone(times, {2: (4e-3, 0.4), 3: (2e-3, 1.3), 5: (1e-3, -0.5)}, frequency=frequency)
    fit = fit_sine(times, values, frequency, harmonics=5)

    spectrum = np.fft.rfft(values) / count
    levels = 2 * np.abs(spectrum[bin_number * np.arange(1, 6)])
    assert np.allclose(fit.amplitudes, levels, rtol=1e-9, atol=1e-12)
    dft_thd = 10 * math.log10(np.sum(levels[1:] ** 2) / levels[0] ** 2)
    assert fit.thd_dbc == pytest.approx(dft_thd, abs=0.01)
    assert fit.dc == pytest.approx(spectrum[0].real, rel=1e-9)


def test_less_than_one_period_fails():
    period_samples = RATE / FREQUENCY
    times = record(count=math.ceil(period_samples) - 1)
    with pytest.raises(FitError, match="periods"):
        fit_sine(times, tone(times, {}), FREQUENCY, harmonics=1)


def test_one_period_is_enough():
    times = record(count=math.ceil(RATE / FREQUENCY) + 1)
    fit = fit_sine(times, tone(times, {}), FREQUENCY, harmonics=1)
    assert fit.amplitude == pytest.approx(AMPLITUDE, rel=1e-9)


@pytest.mark.parametrize("count", [5, 11])
def test_too_few_samples_for_the_unknowns_fails(count):
    # a slow record so that the period check passes and the count check must act
    times = np.arange(count) * 1e-6
    with pytest.raises(FitError, match="unknowns"):
        fit_sine(times, tone(times, {}), FREQUENCY, harmonics=5)


@pytest.mark.parametrize("frequency, harmonics", [(RATE / 4, 2), (RATE / 3, 3)])
def test_aliased_harmonic_fails(frequency, harmonics):
    times = record()
    values = tone(times, {}, frequency=frequency)
    with pytest.raises(FitError, match="alias"):
        fit_sine(times, values, frequency, harmonics=harmonics)


@pytest.mark.parametrize(
    "change",
    ["shape", "nan", "zero_frequency", "no_harmonics"],
)
def test_bad_arguments_fail(change):
    times = record()
    values = tone(times, {})
    frequency = FREQUENCY
    harmonics = 5
    if change == "shape":
        values = values[:-1]
    elif change == "nan":
        values[7] = np.nan
    elif change == "zero_frequency":
        frequency = 0.0
    else:
        harmonics = 0
    with pytest.raises(FitError):
        fit_sine(times, values, frequency, harmonics=harmonics)


def test_thd_needs_harmonics():
    times = record()
    fit = fit_sine(times, tone(times, {}), FREQUENCY, harmonics=1)
    with pytest.raises(FitError):
        fit.thd_dbc


def test_fit_error_is_a_value_error():
    assert issubclass(FitError, ValueError)


def test_one_coherent_cycle_is_enough():
    times = record(count=14)
    frequency = RATE / 14
    fit = fit_sine(times, tone(times, {}, frequency=frequency), frequency, harmonics=3)
    assert fit.amplitude == pytest.approx(AMPLITUDE, rel=1e-9)


def test_one_sample_short_of_a_cycle_fails():
    times = record(count=13)
    frequency = RATE / 14
    with pytest.raises(FitError, match="periods"):
        fit_sine(times, tone(times, {}, frequency=frequency), frequency, harmonics=3)


def test_cycle_with_simulated_timing_is_enough():
    frequency = RATE / 14
    times = record(count=14) * (1 - 2e-5)
    fit = fit_sine(times, tone(times, {}, frequency=frequency), frequency, harmonics=3)
    assert fit.amplitude == pytest.approx(AMPLITUDE, rel=1e-3)
