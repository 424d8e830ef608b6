#-------------------------------------------------------------------------------
# extract.py  f0 and Q of a low-pass pole pair
#-------------------------------------------------------------------------------
"""f0 and Q of the dominant pole pair behind a measured low-pass response.

The response is fitted over f0/10 to 30 f0 (or the whole sweep, where it is
shorter) by a rational function

    H(s) = d + sum_k r_k / (s - a_k)

by vector fitting with relative weights.  The order rises until the misfit
stops falling and the pole pair holds from one order to the next, so the
loop's parasitic poles, right-half-plane zeros and feedthrough each get
their own terms instead of bending the pair.  A pole with a zero close
beside it (a doublet) is left out, and the pair is the section with the
largest weight over the passband: a complex pair, or the two leading real
poles where Q is under 0.5.

The -3 dB frequency and the peaking are read from the response itself.
"""

from dataclasses import dataclass

import numpy as np


class ExtractionError(ValueError):
    """The input is missing, garbled or no second-order low-pass."""


@dataclass(frozen=True)
class PolePair:
    f0: float               # natural frequency of the pair, Hz
    q: float                # pole quality factor
    gain: float             # DC gain K
    delay: float            # phase lag at f0 of all but the pair, as a delay, s
    residual: float         # rms relative misfit over the band
    order: int = 2          # poles of the rational fit
    f3db: float = np.nan    # -3 dB frequency of the response, Hz
    peaking_db: float = 0.0 # peak above the DC gain, dB, 0 if none

    @property
    def lag_at_f0(self):
        """Phase lag at f0 of all but the pair, in rad."""
        return 2 * np.pi * self.f0 * self.delay


# ------------------------------------------------------------------------------
# Settings
# ------------------------------------------------------------------------------

BAND_BELOW = 10.0           # fit from f0 / BAND_BELOW
BAND_ABOVE = 30.0           # to BAND_ABOVE * f0
MAX_ORDER = 10
ITERATIONS = 40
DOUBLET = 0.05              # pole and zero closer than this, relative to the pole
FAR = 1e4                   # poles beyond this multiple of the top frequency are dropped
MISFIT_FLOOR = 1e-5         # misfit below which a higher order gains nothing
MISFIT_MARGIN = 1.25        # an order within this factor of the best misfit will do
PAIR_AGREEMENT = 0.002      # f0 and Q of adjacent orders agree within this
HELD_MISFIT = 2e-3          # misfit of a low order that is taken where it holds
HELD_AGREEMENT = 0.005      # and agreement of its pair with the next order's
CLUSTER = 3.0               # a split pair is read from the poles and zeros under this multiple
CLUSTER_DOUBLET = 0.1       # a zero this close to a pole there, relative to the pole,
CLEAR = 3.0                 # and this many times closer to it than to any other, drops both
MIN_Q = 0.25                # below this two real poles are no pair
MIN_WEIGHT = 0.05           # weight of the lesser real pole of a pair, of K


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
# Rational fit
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Rational:
    """d + sum r_k / (s - a_k) in s normalised to scale (rad/s); pairs held once."""
    poles: np.ndarray       # real poles and the upper member of each pair
    residues: np.ndarray    # residue of each held pole
    feed: float             # feedthrough d
    scale: float

    def __call__(self, omega):
        s = 1j * np.asarray(omega, dtype=float) / self.scale
        value = np.full(s.shape, self.feed, dtype=complex)
        for pole, residue in zip(self.poles, self.residues):
            value += _term(s, pole, residue)
        return value

    def all_poles(self):
        return np.concatenate([self.poles, np.conj(self.poles[self.poles.imag > 0])])

    def zeros(self):
        poles = self.all_poles()
        numerator = self.feed * np.poly(poles)
        for pole, residue in zip(self.poles, self.residues):
            pairs = [(pole, residue)] if pole.imag == 0 else [(pole, residue),
                                                              (np.conj(pole), np.conj(residue))]
            for member, value in pairs:
                others = np.delete(poles, np.argmin(np.abs(poles - member)))
                numerator = numerator + np.concatenate([[0], value * np.poly(others)])
        numerator = np.real_if_close(numerator, tol=1e6).real
        peak = np.abs(numerator).max()
        leading = np.nonzero(np.abs(numerator) > 1e-12 * peak)[0]
        if leading.size == 0:
            return np.array([], dtype=complex)
        return np.roots(numerator[leading[0]:])


def _term(s, pole, residue):
    if pole.imag == 0:
        return residue.real / (s - pole.real)
    return residue / (s - pole) + np.conj(residue) / (s - np.conj(pole))


def _basis(s, poles):
    """Real basis: 1/(s-a) for a real pole, and two columns for each pair."""
    columns = []
    for pole in poles:
        if pole.imag == 0:
            columns.append(1 / (s - pole.real))
        else:
            first, second = 1 / (s - pole), 1 / (s - np.conj(pole))
            columns += [first + second, 1j * first - 1j * second]
    return np.stack(columns, axis=1)


def _state_space(poles):
    """A and b of the real basis, so that sigma(s) = d + c^T (sI - A)^-1 b."""
    blocks, inputs = [], []
    for pole in poles:
        if pole.imag == 0:
            blocks.append(np.array([[pole.real]]))
            inputs.append([1.0])
        else:
            blocks.append(np.array([[pole.real, pole.imag], [-pole.imag, pole.real]]))
            inputs.append([2.0, 0.0])
    size = sum(block.shape[0] for block in blocks)
    a = np.zeros((size, size))
    k = 0
    for block in blocks:
        n = block.shape[0]
        a[k:k + n, k:k + n] = block
        k += n
    return a, np.concatenate(inputs)


def _held(poles):
    """Real poles and the upper member of each pair, stable, sorted by size."""
    poles = np.asarray(poles, dtype=complex)
    poles = np.where(poles.real > 0, -np.conj(poles), poles)
    poles = np.where(np.abs(poles) < 1e-6, -1e-6 + 0j, poles)
    tiny = 1e-9 * max(np.abs(poles).max(), 1.0)
    real = poles[np.abs(poles.imag) <= tiny].real
    upper = poles[poles.imag > tiny]
    held = np.concatenate([real.astype(complex), upper])
    return held[np.argsort(np.abs(held))]


def _lstsq(rows, target):
    scale = np.linalg.norm(rows, axis=0)
    scale[scale == 0] = 1
    solution, *_ = np.linalg.lstsq(rows / scale, target, rcond=None)
    return solution / scale


def _stack(matrix):
    return np.concatenate([matrix.real, matrix.imag])


def _start_poles(order, low, high):
    """Lightly damped pairs spread over the band, and a real pole for an odd order."""
    pairs = order // 2
    imag = np.geomspace(low, high, pairs) if pairs > 1 else np.array([np.sqrt(low * high)])
    poles = list(-imag / 100 + 1j * imag)
    if order % 2:
        poles.append(-np.sqrt(low * high) + 0j)
    return np.array(poles, dtype=complex)


def _relocate(s, data, weight, poles):
    """One relaxed vector-fitting step: the zeros of sigma become the new poles."""
    basis = _basis(s, poles)
    count = basis.shape[1]
    ones = np.ones((s.size, 1))
    rows = np.concatenate([basis, ones, -data[:, None] * basis, -data[:, None]], axis=1)
    rows = _stack(rows * weight[:, None])
    # the relaxation row keeps sigma away from the trivial zero solution
    relax = np.zeros(rows.shape[1])
    relax[count + 1:] = np.concatenate([basis.real.sum(axis=0), [s.size]])
    level = np.linalg.norm(weight * data) / s.size
    rows = np.vstack([rows, level * relax])
    target = np.zeros(rows.shape[0])
    target[-1] = level * s.size
    solution = _lstsq(rows, target)
    c_sigma, d_sigma = solution[count + 1:2 * count + 1], solution[-1]
    if abs(d_sigma) < 1e-8:
        d_sigma = 1e-8 if d_sigma >= 0 else -1e-8
    a, b = _state_space(poles)
    return _held(np.linalg.eigvals(a - np.outer(b, c_sigma) / d_sigma))


def _residues(s, data, weight, poles):
    basis = _basis(s, poles)
    rows = _stack(np.concatenate([basis, np.ones((s.size, 1))], axis=1) * weight[:, None])
    solution = _lstsq(rows, _stack(data * weight))
    coefficients, feed = solution[:-1], solution[-1]
    residues, k = [], 0
    for pole in poles:
        if pole.imag == 0:
            residues.append(coefficients[k] + 0j)
            k += 1
        else:
            residues.append(coefficients[k] + 1j * coefficients[k + 1])
            k += 2
    return np.array(residues), float(feed)


def fit_rational(omega, response, order, scale):
    """Vector fit of the given order with relative weights; returns (Rational, misfit)."""
    s = 1j * omega / scale
    weight = 1 / np.abs(response)
    poles = _start_poles(order, omega[0] / scale, omega[-1] / scale)
    for _ in range(ITERATIONS):
        moved = _relocate(s, response, weight, poles)
        settled = (moved.size == poles.size
                   and np.max(np.abs(moved - poles) / np.abs(moved)) < 1e-10)
        poles = moved
        if settled:
            break
    # a pole far above the band acts as feedthrough and spoils the zeros
    poles = poles[np.abs(poles) < FAR * omega[-1] / scale]
    residues, feed = _residues(s, response, weight, poles)
    fit = Rational(poles, residues, feed, scale)
    misfit = float(np.sqrt(np.mean(np.abs(fit(omega) / response - 1) ** 2)))
    return fit, misfit


# ------------------------------------------------------------------------------
# The dominant pair
# ------------------------------------------------------------------------------

def _weights(fit, omega, gain):
    s = 1j * omega / fit.scale
    return np.array([np.abs(_term(s, pole, residue)).max()
                     for pole, residue in zip(fit.poles, fit.residues)]) / abs(gain)


def _sections(fit, omega, gain):
    """Sections left once each doublet's pole is dropped: [(poles, weight), ...].

    Poles and zeros are matched one to one, closest first.  A pair that
    loses one member to a real zero is left as one real pole.
    """
    members = [(pole, k) for k, pole in enumerate(fit.poles)]
    members += [(np.conj(pole), k) for k, pole in enumerate(fit.poles) if pole.imag > 0]
    zeros = fit.zeros()
    distance = [(abs(zero - pole) / abs(pole), m, j)
                for m, (pole, _) in enumerate(members) for j, zero in enumerate(zeros)]
    used_members, used_zeros = set(), set()
    for gap, m, j in sorted(distance):
        if gap >= DOUBLET:
            break
        if m not in used_members and j not in used_zeros:
            used_members.add(m)
            used_zeros.add(j)

    weights = _weights(fit, omega, gain)
    sections = []
    for k, pole in enumerate(fit.poles):
        left = sum(1 for m, (_, owner) in enumerate(members)
                   if owner == k and m not in used_members)
        if pole.imag > 0 and left == 2:
            sections.append(((pole, np.conj(pole)), weights[k]))
        elif left >= 1:
            sections.append(((complex(pole.real),), weights[k]))
    return sections


def _dominant(fit, omega, gain):
    """Natural frequency (normalised) and Q of the section with the largest weight."""
    sections = sorted(_sections(fit, omega, gain), key=lambda section: -section[1])
    if not sections:
        return None
    poles, _ = sections[0]
    if len(poles) == 1:
        others = [section for section in sections[1:]
                  if len(section[0]) == 1 and section[1] >= MIN_WEIGHT]
        if not others:
            return _cluster(fit, abs(poles[0]))
        poles = poles + others[0][0]
    a, b = poles
    product = (a * b).real
    return np.sqrt(product), np.sqrt(product) / -(a + b).real


def _cluster(fit, omega):
    """Natural frequency and Q of all poles and zeros under CLUSTER times omega.

    A real pole with a complex pair and a zero beside it is a near-critical
    pair that the fit has split with a doublet.  The product of the poles over
    that of the zeros, and their sums, do not depend on how the doublet is
    split.  None unless the poles outnumber the zeros by exactly two.
    """
    poles = [p for p in fit.all_poles() if abs(p) < CLUSTER * omega]
    zeros = [z for z in fit.zeros() if abs(z) < CLUSTER * omega]
    for zero in list(zeros):
        gaps = sorted((abs(zero - p) / abs(p), k) for k, p in enumerate(poles))
        if len(gaps) > 2 and gaps[0][0] < CLUSTER_DOUBLET and gaps[1][0] >= CLEAR * gaps[0][0]:
            poles.pop(gaps[0][1])
            zeros.remove(zero)
    poles, zeros = -np.array(poles), -np.array(zeros)
    if poles.size - zeros.size != 2:
        return None
    square = np.real(np.prod(poles) / np.prod(zeros))
    damping = np.real(np.sum(poles) - np.sum(zeros))
    if square <= 0 or damping <= 0:
        return None
    return np.sqrt(square), np.sqrt(square) / damping


def _fits(omega, response, scale):
    """Fits of rising order, each with its misfit and dominant pair."""
    equations = 2 * omega.size
    results = []
    for order in range(2, MAX_ORDER + 1):
        if 2 * order + 2 > equations // 2:
            break
        fit, misfit = fit_rational(omega, response, order, scale)
        gain = fit(np.array([0.0]))[0].real
        pair = _dominant(fit, omega, gain) if gain > 0 else None
        results.append((order, fit, misfit, pair))
        # two good fits in a row that agree on the pair settle it
        if (len(results) > 1 and pair is not None and misfit <= MISFIT_FLOOR
                and results[-2][2] <= MISFIT_FLOOR and _agree(pair, results[-2][3])):
            break
    if not results:
        raise ExtractionError(f"{omega.size} points in the band are too few for a rational fit")
    return results


def _agree(pair, other, within=PAIR_AGREEMENT):
    return (other is not None and abs(pair[0] / other[0] - 1) < within
            and abs(pair[1] / other[1] - 1) < within)


def _choose(results):
    """The lowest well-fitting order whose pair holds at the next order, else the best fits."""
    # Beside a near-critical pair the fits of highest order can split a
    # doublet either way, so the lowest order that fits well enough and whose
    # pair holds at the next order that gives one comes first
    paired = [result for result in results if result[3] is not None]
    for result, above in zip(paired, paired[1:]):
        if result[2] <= HELD_MISFIT and _agree(result[3], above[3], HELD_AGREEMENT):
            return result
    best = min(misfit for _, _, misfit, _ in results)
    good = [k for k, (_, _, misfit, pair) in enumerate(results)
            if pair is not None and misfit <= MISFIT_MARGIN * best + MISFIT_FLOOR]
    for k in good:
        neighbours = [results[j][3] for j in (k + 1, k - 1) if 0 <= j < len(results)]
        if any(_agree(results[k][3], other) for other in neighbours):
            return results[k]
    if good:
        return results[good[0]]
    raise ExtractionError("no rational fit gives a stable low-pass pole pair")


# ------------------------------------------------------------------------------
# Response figures
# ------------------------------------------------------------------------------

def _bisect(function, low, high):
    for _ in range(60):
        middle = np.sqrt(low * high)
        if function(middle) > 0:
            low = middle
        else:
            high = middle
    return np.sqrt(low * high)


def corner_and_peaking(freq, response, fit=None):
    """-3 dB frequency (Hz) and peaking (dB above DC gain, 0 if none) of a response.

    The samples locate the crossing.  With a rational fit, which passes
    through the samples within its misfit, the crossing and the peak are
    placed between samples and the DC gain is the fit's own.
    """
    freq, response = _clean(freq, response)
    magnitude = np.abs(response)
    if fit is None:
        reference = magnitude[0]
    else:
        reference = abs(fit(np.array([0.0]))[0])
    level = reference / np.sqrt(2)

    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise ExtractionError("response never falls 3 dB below its DC gain in the sweep")
    k = below[0]
    if fit is None:
        t = np.log(magnitude[k - 1] / level) / np.log(magnitude[k - 1] / magnitude[k])
        f3db = freq[k - 1] * (freq[k] / freq[k - 1]) ** t
        peak = magnitude[:k].max()
    else:
        smooth = lambda f: np.abs(fit(2 * np.pi * np.asarray(f)))
        f3db = _bisect(lambda f: smooth(f) - level, freq[k - 1], freq[k])
        dense = np.geomspace(freq[0], f3db, 400)
        top = int(np.argmax(smooth(dense)))
        low, high = dense[max(top - 1, 0)], dense[min(top + 1, dense.size - 1)]
        peak = smooth(_bisect(lambda f: smooth(f * 1.000001) - smooth(f), low, high))
        peak = max(peak, smooth(dense[top]))
    return float(f3db), float(max(0.0, 20 * np.log10(peak / reference)))


# ------------------------------------------------------------------------------
# Pole pair
# ------------------------------------------------------------------------------

def pole_pair(freq, response, max_residual=0.05):
    """The dominant pole pair of a low-pass response sampled at freq (Hz)."""
    freq, response = _clean(freq, response)
    _check_lowpass(freq, response)

    f_guess = _phase_crossing(freq, response, -90.0)
    for _ in range(2):
        band = (freq >= f_guess / BAND_BELOW) & (freq <= f_guess * BAND_ABOVE)
        points = np.count_nonzero((freq >= f_guess / 4) & (freq <= f_guess * 2.5))
        if points < 8:
            raise ExtractionError(
                f"fewer than 8 points between {f_guess / 4:.3g} and "
                f"{f_guess * 2.5:.3g} Hz: the sweep is too coarse or misses f0")
        omega = 2 * np.pi * freq[band]
        scale = 2 * np.pi * f_guess
        order, fit, misfit, (omega0, q) = _choose(_fits(omega, response[band], scale))
        f_guess = omega0 * scale / (2 * np.pi)

    if misfit > max_residual:
        raise ExtractionError(
            f"misfit {misfit:.3f} exceeds {max_residual}: no rational low-pass fits")
    if q < MIN_Q:
        raise ExtractionError(
            f"Q of {q:.3f} under {MIN_Q}: two separate real poles, no second-order low-pass")
    if not freq[0] < f_guess < freq[-1]:
        raise ExtractionError(f"pole pair at {f_guess:.3g} Hz lies outside the sweep")

    gain = float(fit(np.array([0.0]))[0].real)
    omega_pair = 2 * np.pi * f_guess
    pair = omega_pair**2 / ((1j * omega_pair)**2 + 1j * omega_pair**2 / q + omega_pair**2)
    lag = -np.angle(fit(np.array([omega_pair]))[0] / (gain * pair))
    f3db, peaking = corner_and_peaking(freq, response, fit)
    return PolePair(f0=float(f_guess), q=float(q), gain=gain, delay=float(lag / omega_pair),
                    residual=misfit, order=order, f3db=f3db, peaking_db=peaking)
