# ==============================================================================
# sinefit.py -- four-parameter sine fit, SNDR and SFDR
# ==============================================================================

from dataclasses import dataclass

import numpy as np

from geode_probe import RecordError


@dataclass(frozen=True)
class SineFit:
    amplitude: float
    phase: float
    offset: float
    frequency: float
    residual: np.ndarray

    def at(self, times):
        return self.amplitude * np.cos(2 * np.pi * self.frequency * times + self.phase) + self.offset


def _three_parameter(times, samples, frequency):
    omega = 2 * np.pi * frequency
    basis = np.column_stack([np.cos(omega * times), np.sin(omega * times), np.ones_like(times)])
    solution, *_ = np.linalg.lstsq(basis, samples, rcond=None)
    return solution, basis


def fit_sine(times, samples, frequency, iterations=20):
    """Least-squares fit of A cos(2 pi f t + phi) + C, frequency refined.

    Follows the four-parameter fit of IEEE Std 1241 (Terminology and Test
    Methods for Analog-to-Digital Converters), started from a three-parameter
    fit at the nominal frequency.
    """
    times = np.asarray(times, dtype=float)
    samples = np.asarray(samples, dtype=float)
    if times.shape != samples.shape or times.ndim != 1:
        raise RecordError("times and samples must be one-dimensional and of equal length")
    if samples.size < 8:
        raise RecordError(f"a sine fit needs at least 8 samples, got {samples.size}")
    if not (np.all(np.isfinite(times)) and np.all(np.isfinite(samples))):
        raise RecordError("record holds a value that is not finite")

    (a, b, c), _ = _three_parameter(times, samples, frequency)
    omega = 2 * np.pi * frequency
    for _ in range(iterations):
        basis = np.column_stack([
            np.cos(omega * times), np.sin(omega * times), np.ones_like(times),
            -a * times * np.sin(omega * times) + b * times * np.cos(omega * times),
        ])
        (a, b, c, delta), *_ = np.linalg.lstsq(basis, samples, rcond=None)
        omega += delta
        if abs(delta) < 1e-12 * omega:
            break

    amplitude = float(np.hypot(a, b))
    if amplitude == 0.0:
        raise RecordError("record holds no sine")
    phase = float(np.arctan2(-b, a))
    fit = SineFit(amplitude, phase, float(c), omega / (2 * np.pi), np.zeros(0))
    return SineFit(fit.amplitude, fit.phase, fit.offset, fit.frequency, samples - fit.at(times))


def sndr_db(fit):
    noise = np.sqrt(np.mean(fit.residual ** 2))
    if noise == 0.0:
        return float("inf")
    return float(20 * np.log10(fit.amplitude / np.sqrt(2) / noise))


def sfdr_db(samples):
    """SFDR of a record that holds exactly one period, equally spaced."""
    samples = np.asarray(samples, dtype=float)
    if samples.size < 8:
        raise RecordError(f"SFDR needs at least 8 samples, got {samples.size}")
    spectrum = np.abs(np.fft.rfft(samples - samples.mean()))
    fundamental = spectrum[1]
    spur = spectrum[2:].max()
    if fundamental == 0.0:
        raise RecordError("record holds no fundamental")
    if spur == 0.0:
        return float("inf")
    return float(20 * np.log10(fundamental / spur))
