#-------------------------------------------------------------------------------
# test_extract.py  f0 and Q extraction on analytic responses
#-------------------------------------------------------------------------------
import tomllib
from pathlib import Path

import numpy as np
import pytest

from clutchbiquad.extract import ExtractionError, _phase_crossing, pole_pair

CASES = tomllib.loads((Path(__file__).parent / "cases" / "biquads.toml").read_text())["case"]


def biquad(freq, f0, q, gain=1.0, lag=0.0, pole=0.0, kind="lp"):
    s = 2j * np.pi * freq
    w0 = 2 * np.pi * f0
    numerator = {"lp": gain * w0**2, "hp": gain * s**2, "bp": gain * s * w0 / q}[kind]
    response = numerator / (s**2 + s * w0 / q + w0**2)
    response = response * np.exp(-s * lag / w0)
    if pole:
        response = response / (1 + s / (pole * w0))
    return response


def sweep(f0, points_per_decade=20):
    return np.logspace(np.log10(f0 / 100), np.log10(f0 * 30), int(3.5 * points_per_decade) + 1)


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("case", CASES, ids=[c["name"] for c in CASES])
def test_recovers_pole_pair(case):
    freq = sweep(case["f0"])
    response = biquad(freq, case["f0"], case["q"], case["gain"],
                      case.get("lag", 0.0), case.get("pole", 0.0))
    fit = pole_pair(freq, response)
    tolerance = case.get("tolerance_pct", 0.2) / 100
    assert fit.f0 == pytest.approx(case["f0"], rel=tolerance)
    assert fit.q == pytest.approx(case["q"], rel=2 * tolerance)
    assert fit.gain == pytest.approx(case["gain"], rel=tolerance)


def test_lag_case_would_fool_a_minus_90_reading():
    freq = sweep(10e6, 200)
    response = biquad(freq, 10e6, 0.70, lag=0.1)
    crossing = _phase_crossing(freq, response, -90.0)
    assert crossing < 0.96 * 10e6
    fit = pole_pair(freq, response)
    assert fit.f0 == pytest.approx(10e6, rel=0.002)
    assert fit.lag_at_f0 == pytest.approx(0.1, rel=0.02)


def test_factor_of_two_in_f0_is_seen():
    freq = sweep(10e6)
    assert pole_pair(freq, biquad(freq, 5e6, 0.7)).f0 == pytest.approx(5e6, rel=0.002)
    assert pole_pair(freq, biquad(freq, 10e6, 0.7)).f0 == pytest.approx(10e6, rel=0.002)


def test_factor_of_two_in_q_is_seen():
    freq = sweep(10e6)
    assert pole_pair(freq, biquad(freq, 10e6, 0.35)).q == pytest.approx(0.35, rel=0.004)
    assert pole_pair(freq, biquad(freq, 10e6, 1.4)).q == pytest.approx(1.4, rel=0.004)


# ------------------------------------------------------------------------------
# Wrong kinds of response
# ------------------------------------------------------------------------------

def test_inverted_lowpass_fails():
    freq = sweep(10e6)
    with pytest.raises(ExtractionError, match="non-inverting"):
        pole_pair(freq, -biquad(freq, 10e6, 0.7))


@pytest.mark.parametrize("kind", ["hp", "bp"])
def test_other_responses_fail(kind):
    freq = sweep(10e6)
    with pytest.raises(ExtractionError):
        pole_pair(freq, biquad(freq, 10e6, 0.7, kind=kind))


def test_first_order_lowpass_fails():
    freq = sweep(10e6)
    with pytest.raises(ExtractionError):
        pole_pair(freq, 1 / (1 + 1j * freq / 10e6))


def test_sweep_that_stops_short_fails():
    freq = np.logspace(5, 6.5, 40)
    with pytest.raises(ExtractionError, match="20 dB"):
        pole_pair(freq, biquad(freq, 10e6, 0.7))


# ------------------------------------------------------------------------------
# Missing or garbled input
# ------------------------------------------------------------------------------

def test_empty_input_fails():
    with pytest.raises(ExtractionError):
        pole_pair([], [])


def test_nan_fails():
    freq = sweep(10e6)
    response = biquad(freq, 10e6, 0.7)
    response[30] = np.nan
    with pytest.raises(ExtractionError, match="NaN"):
        pole_pair(freq, response)


def test_unequal_lengths_fail():
    freq = sweep(10e6)
    with pytest.raises(ExtractionError, match="equal length"):
        pole_pair(freq, biquad(freq, 10e6, 0.7)[:-1])


def test_frequencies_out_of_order_fail():
    freq = sweep(10e6)
    with pytest.raises(ExtractionError, match="increasing"):
        pole_pair(freq[::-1], biquad(freq, 10e6, 0.7)[::-1])


def test_text_fails():
    with pytest.raises(ExtractionError, match="numeric"):
        pole_pair(["1e6", "garbled"], [1, 2])


def test_coarse_sweep_fails():
    freq = np.logspace(5, 8.5, 14)
    with pytest.raises(ExtractionError):
        pole_pair(freq, biquad(freq, 10e6, 0.7))
