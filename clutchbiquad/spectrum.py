#-------------------------------------------------------------------------------
# spectrum.py  tone amplitudes and THD of transient waveforms
#-------------------------------------------------------------------------------
"""Tone amplitudes by a least-squares fit of sines over a window.

The fit takes any sampling, so a window need not hold whole periods of
every tone, though whole periods of the lowest tone keep it exact.
"""

from pathlib import Path

import numpy as np


class WaveformError(ValueError):
    """The waveform is missing, garbled or too short for the tones asked."""


def _check(time, value, frequencies):
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    if time.ndim != 1 or value.shape != time.shape:
        raise WaveformError("time and value must be 1-D and of equal length")
    if time.size < 16:
        raise WaveformError(f"only {time.size} samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(value))):
        raise WaveformError("waveform holds NaN or infinite values")
    if np.any(np.diff(time) <= 0):
        raise WaveformError("time must be strictly increasing")
    span = time[-1] - time[0]
    step = np.max(np.diff(time))
    for frequency in frequencies:
        if frequency <= 0:
            raise WaveformError("tone frequencies must be positive")
        if frequency * span < 1 - 1e-6:
            raise WaveformError(f"window of {span:.3g} s holds no whole period of {frequency:.3g} Hz")
        if frequency * step > 0.25:
            raise WaveformError(f"samples {step:.3g} s apart are too sparse for {frequency:.3g} Hz")
    return time, value


def tones(time, value, frequencies):
    """Amplitude (peak) of each tone, fitted together with a DC term."""
    time, value = _check(time, value, frequencies)
    columns = [np.ones_like(time)]
    for frequency in frequencies:
        phase = 2 * np.pi * frequency * (time - time[0])
        columns += [np.cos(phase), np.sin(phase)]
    coeffs, *_ = np.linalg.lstsq(np.stack(columns, axis=1), value, rcond=None)
    pairs = coeffs[1:].reshape(-1, 2)
    return np.hypot(pairs[:, 0], pairs[:, 1])


def thd_db(time, value, fundamental, harmonics=5):
    """Total harmonic distortion, in dB below the fundamental."""
    amplitudes = tones(time, value, [k * fundamental for k in range(1, harmonics + 1)])
    if amplitudes[0] == 0:
        raise WaveformError("no fundamental in the waveform")
    return float(20 * np.log10(np.sqrt(np.sum(amplitudes[1:] ** 2)) / amplitudes[0]))


def read_columns(path):
    """A wrdata file as time and one array per vector."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise WaveformError(f"no waveform in {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise WaveformError(f"{path} is garbled: {error}") from None
    if data.shape[1] < 2 or data.shape[1] % 2:
        raise WaveformError(f"{path} does not hold time and value column pairs")
    return data[:, 0], [data[:, k] for k in range(1, data.shape[1], 2)]
