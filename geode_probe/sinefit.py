# ==============================================================================
# sinefit.py -- sine fit at a known frequency, SNDR and SFDR
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from geode_probe import RecordError

HARMONICS = 5
CONDITION_LIMIT = 1e6


@dataclass(frozen=True)
class SineFit:
    amplitude: float
    phase: float
    offset: float
    frequency: float
    residual: np.ndarray

    def at(self, times):
        return self.amplitude * np.cos(2 * np.pi * self.frequency * times + self.phase) + self.offset


def _harmonic_fit(times, samples, frequency, harmonics):
    """Least-squares offset, fundamental and harmonics at their known frequencies."""
    times = np.asarray(times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if times.ndim != 1 or times.shape != samples.shape:
        raise RecordError("times and samples must be one-dimensional and of equal length")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(samples))):
        raise RecordError("record holds a value that is not finite")
    if not (np.isfinite(frequency) and frequency > 0):
        raise RecordError(f"frequency {frequency} is not a positive number")
    columns = 1 + 2 * harmonics
    if samples.size <= columns:
        raise RecordError(f"a fit of {columns} terms needs more than {columns} samples, "
                          f"got {samples.size}")

    phases = 2 * np.pi * frequency * times
    basis = np.column_stack([np.ones_like(phases)] + [
        term(order * phases) for order in range(1, harmonics + 1) for term in (np.cos, np.sin)])

    # Phases that coincide but for rounding leave the fit as good as rank
    # deficient, so an ill-conditioned design is refused with the singular one.
    if np.linalg.cond(basis) > CONDITION_LIMIT:
        raise RecordError("design matrix is rank deficient: the sample phases "
                          f"cannot separate {columns} terms")
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    if np.hypot(solution[1], solution[2]) <= 1e-9 * np.max(np.abs(samples)):
        raise RecordError("record holds no sine")
    return solution, samples - basis @ solution


def fit_sine(times, samples, frequency):
    """Three-parameter least-squares fit of A cos(2 pi f t + phi) + C.

    Follows the three-parameter fit of IEEE Std 1241 (Terminology and Test
    Methods for Analog-to-Digital Converters) at the bench frequency. The
    frequency is never refined, because on a short record a free frequency
    takes up distortion and noise and reads high.
    """
    (offset, cosine, sine), residual = _harmonic_fit(times, samples, frequency, 1)
    return SineFit(float(np.hypot(cosine, sine)), float(np.arctan2(-sine, cosine)),
                   float(offset), float(frequency), residual)


def sndr_db(fit):
    """SNDR in dB of a three-parameter fit.

    Signal power is A^2 / 2. Noise and distortion power is the sum of the
    squared residuals divided by N - 3, the degrees of freedom left after
    the fit, which keeps a short record from reading high.
    """
    noise = np.sum(fit.residual ** 2) / (fit.residual.size - 3)
    if noise == 0.0:
        return float("inf")
    return float(10 * np.log10(fit.amplitude ** 2 / 2 / noise))


def sfdr_db(times, samples, frequency, harmonics=HARMONICS):
    """SFDR in dB, fundamental over the largest of harmonics 2 to harmonics.

    Offset, fundamental and harmonics are fitted together by least squares
    at their known frequencies on the given sample times, so the record
    needs no equal spacing. Content between the harmonics is not seen.
    """
    if harmonics < 2:
        raise ValueError("SFDR needs at least the second harmonic")
    solution, _ = _harmonic_fit(times, samples, frequency, harmonics)
    amplitudes = np.hypot(solution[1::2], solution[2::2])
    spur = amplitudes[1:].max()
    if spur == 0.0:
        return float("inf")
    return float(20 * np.log10(amplitudes[0] / spur))
