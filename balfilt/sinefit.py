"""Sine fit of sampled records"""

from dataclasses import dataclass

import numpy as np

# A worse condition number means harmonics alias onto each other, onto DC or
# onto half the sampling rate, and the fitted amplitudes are not to be trusted.
CONDITION_LIMIT = 1e6


class FitError(ValueError):
    pass


@dataclass(frozen=True)
class SineFit:
    """Fit of y = dc + sum over h of amplitudes[h-1] * cos(2 pi h f t + phases[h-1])."""

    frequency: float
    dc: float
    amplitudes: np.ndarray
    phases: np.ndarray
    residual_rms: float
    samples: int

    @property
    def amplitude(self):
        return float(self.amplitudes[0])

    @property
    def phase(self):
        return float(self.phases[0])

    @property
    def thd_dbc(self):
        if len(self.amplitudes) < 2:
            raise FitError("THD needs at least the 2nd harmonic in the fit")
        distortion = float(np.sum(self.amplitudes[1:] ** 2))
        return 10.0 * np.log10(distortion / self.amplitude**2)


PERIOD_ALLOWANCE = 0.01


def fit_sine(times, values, frequency, harmonics=5):
    """Least-squares fit of DC, the tone at frequency (Hz) and its harmonics 2..harmonics."""
    times = np.asarray(times, dtype=float)
    values = np.asarray(values, dtype=float)

    # check the record
    if times.ndim != 1 or times.shape != values.shape:
        raise FitError(f"times and values differ in shape: {times.shape} and {values.shape}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(values))):
        raise FitError("record holds a value that is not finite")
    if not (np.isfinite(frequency) and frequency > 0):
        raise FitError(f"tone frequency must be positive, got {frequency}")
    if int(harmonics) != harmonics or harmonics < 1:
        raise FitError(f"harmonics must be a whole number of at least 1, got {harmonics}")
    harmonics = int(harmonics)
    unknowns = 2 * harmonics + 1
    if times.size <= unknowns:
        raise FitError(
            f"{times.size} samples for {unknowns} unknowns, at least {unknowns + 1} needed"
        )
    # Each sample stands for one sample interval, so N samples of a coherent
    # record of one cycle cover exactly one period. Sample instants taken from a
    # simulation are a few ps off, hence the 1% allowance; a record one sample
    # short of a cycle of up to 100 samples still fails.
    covered = float(times.max() - times.min()) * times.size / (times.size - 1)
    if covered * frequency < 1.0 - PERIOD_ALLOWANCE:
        raise FitError(
            f"record covers {covered * frequency:.3g} periods of {frequency:.6g} Hz, "
            "at least one needed"
        )

    # build the design matrix
    orders = np.arange(1, harmonics + 1)
    angles = 2.0 * np.pi * frequency * np.outer(times, orders)
    columns = np.empty((times.size, unknowns))
    columns[:, 0] = 1.0
    columns[:, 1::2] = np.cos(angles)
    columns[:, 2::2] = np.sin(angles)

    # solve
    solution, _, rank, singular = np.linalg.lstsq(columns, values, rcond=None)
    if rank < unknowns or singular[0] > CONDITION_LIMIT * singular[-1]:
        raise FitError(
            f"fit of {harmonics} harmonics at {frequency:.6g} Hz is ill-conditioned; "
            "a harmonic aliases onto another, onto DC or onto half the sampling rate"
        )
    residual = values - columns @ solution

    cosine = solution[1::2]
    sine = solution[2::2]
    return SineFit(
        frequency=float(frequency),
        dc=float(solution[0]),
        amplitudes=np.hypot(cosine, sine),
        phases=np.arctan2(-sine, cosine),
        residual_rms=float(np.sqrt(np.mean(residual**2))),
        samples=int(times.size),
    )
