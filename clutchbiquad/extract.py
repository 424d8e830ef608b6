#-------------------------------------------------------------------------------
# extract.py  f0 and Q of a low-pass pole pair
#-------------------------------------------------------------------------------
"""f0 and Q of the pole pair behind a measured low-pass response.

The response is fitted over a band around f0 to

    H(jw) = K w0^2 exp(-j w tau) / (w0^2 - w^2 + j w w0 / Q)

with a free delay tau.  The delay takes up the loop's excess phase in the
forward path, so f0 and Q are those of the poles and not the -90 degree
point, which an excess phase of 0.1 rad would move by about 6%.
"""

from dataclasses import dataclass

import numpy as np


class ExtractionError(ValueError):
    """The input is missing, garbled or no second-order low-pass."""


@dataclass(frozen=True)
class PolePair:
    f0: float           # natural frequency, Hz
    q: float            # pole quality factor
    gain: float         # DC gain K
    delay: float        # forward-path delay tau, s
    residual: float     # rms relative misfit over the band

    @property
    def lag_at_f0(self):
        """Forward-path phase lag at f0, in rad."""
        return 2 * np.pi * self.f0 * self.delay


# ------------------------------------------------------------------------------
# Input checks
# ------------------------------------------------------------------------------

def _clean(freq, response):
    try:
        freq = np.asarray(freq, dtype=float)
        response = np.asarray(response, dtype=complex)
    except (TypeError, ValueError) as error:
        raise ExtractionError(f"response is not numeric: {error}") from None
    if freq.ndim != 1 or response.shape != freq.shape:
        raise ExtractionError("frequency and response must be 1-D and of equal length")
    if freq.size < 12:
        raise ExtractionError(f"only {freq.size} points; at least 12 are needed")
    if not (np.all(np.isfinite(freq)) and np.all(np.isfinite(response))):
        raise ExtractionError("response holds NaN or infinite values")
    if freq[0] <= 0 or np.any(np.diff(freq) <= 0):
        raise ExtractionError("frequencies must be positive and strictly increasing")
    if np.any(response == 0):
        raise ExtractionError("response is exactly zero at some frequency")
    return freq, response


def _check_lowpass(freq, response):
    phase_low = np.angle(response[0], deg=True)
    if abs(phase_low) > 30:
        raise ExtractionError(
            f"phase at {freq[0]:.3g} Hz is {phase_low:.0f} deg: "
            "not a non-inverting low-pass")
    magnitude = np.abs(response)
    if magnitude[-1] > magnitude[0] / 10:
        raise ExtractionError(
            "response does not fall 20 dB below its low-frequency gain: "
            "not a low-pass, or the sweep stops short")
    if magnitude[0] < 0.3 * magnitude.max() or np.argmax(magnitude) > 0.8 * freq.size:
        raise ExtractionError("response rises with frequency: not a low-pass")


def _phase_crossing(freq, response, degrees):
    phase = np.unwrap(np.angle(response)) * 180 / np.pi
    below = np.nonzero(phase <= degrees)[0]
    if below.size == 0 or below[0] == 0:
        raise ExtractionError(f"phase never crosses {degrees} deg in the sweep")
    k = below[0]
    t = (degrees - phase[k - 1]) / (phase[k] - phase[k - 1])
    return float(np.exp(np.log(freq[k - 1]) + t * np.log(freq[k] / freq[k - 1])))


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def _solve(omega, response, tau):
    """Linear fit of 1/H' = a - b w^2 + j c w, with H' = H exp(j w tau)."""
    inverse = 1.0 / (response * np.exp(1j * omega * tau))
    weight = np.abs(response)
    rows = np.concatenate([
        np.stack([np.ones_like(omega), -omega**2, np.zeros_like(omega)], axis=1),
        np.stack([np.zeros_like(omega), np.zeros_like(omega), omega], axis=1),
    ]) * np.concatenate([weight, weight])[:, None]
    target = np.concatenate([inverse.real, inverse.imag]) * np.concatenate([weight, weight])
    scale = np.abs(rows).max(axis=0)
    coeffs, *_ = np.linalg.lstsq(rows / scale, target, rcond=None)
    coeffs = coeffs / scale
    model = coeffs[0] - coeffs[1] * omega**2 + 1j * coeffs[2] * omega
    residual = float(np.sqrt(np.mean(np.abs((inverse - model) * weight) ** 2)))
    return coeffs, residual


def _best_delay(omega, response, omega0):
    span = 1.0 / omega0
    grid = np.linspace(-0.5 * span, 1.0 * span, 61)
    costs = [_solve(omega, response, tau)[1] for tau in grid]
    k = int(np.argmin(costs))
    low, high = grid[max(k - 1, 0)], grid[min(k + 1, grid.size - 1)]

    golden = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        left = high - golden * (high - low)
        right = low + golden * (high - low)
        if _solve(omega, response, left)[1] < _solve(omega, response, right)[1]:
            high = right
        else:
            low = left
    return 0.5 * (low + high)


def pole_pair(freq, response, max_residual=0.05):
    """Fit the pole pair of a low-pass response sampled at freq (Hz)."""
    freq, response = _clean(freq, response)
    _check_lowpass(freq, response)

    f_guess = _phase_crossing(freq, response, -90.0)
    for _ in range(3):
        band = (freq >= f_guess / 4) & (freq <= f_guess * 2.5)
        if np.count_nonzero(band) < 8:
            raise ExtractionError(
                f"fewer than 8 points between {f_guess / 4:.3g} and "
                f"{f_guess * 2.5:.3g} Hz: the sweep is too coarse or misses f0")
        omega = 2 * np.pi * freq[band]
        tau = _best_delay(omega, response[band], 2 * np.pi * f_guess)
        (a, b, c), residual = _solve(omega, response[band], tau)
        if a <= 0 or b <= 0 or c <= 0:
            raise ExtractionError("fit gives no stable low-pass pole pair")
        omega0 = np.sqrt(a / b)
        f_guess = omega0 / (2 * np.pi)

    if residual > max_residual:
        raise ExtractionError(
            f"misfit {residual:.3f} exceeds {max_residual}: not a second-order low-pass")
    return PolePair(f0=float(f_guess), q=float(a / (c * omega0)), gain=float(1 / a),
                    delay=float(tau), residual=residual)
