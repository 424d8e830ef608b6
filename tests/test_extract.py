#-------------------------------------------------------------------------------
# test_extract.py  f0 and Q extraction on analytic responses
#-------------------------------------------------------------------------------
import tomllib
from pathlib import Path

import numpy as np
import pytest

from clutchbiquad.extract import ExtractionError, _phase_crossing, corner_and_peaking, pole_pair

CASES = tomllib.loads((Path(__file__).parent / "cases" / "biquads.toml").read_text())["case"]
PAIRS = tomllib.loads((Path(__file__).parent / "cases" / "pole_pairs.toml").read_text())
SWEPT = [{"name": f"q{q}_poles_{'_'.join(str(p) for p in poles)}", "q": q, "poles": poles}
         for q in PAIRS["sweep"]["q"] for poles in PAIRS["sweep"]["poles"]]
PAIR_TOLERANCE = 0.003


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


def composed(case):
    """The response of a pole_pairs.toml case on its own sweep."""
    f0 = case.get("f0", 10e6)
    freq = sweep(f0, case.get("points_per_decade", 20))
    s = 2j * np.pi * freq / (2 * np.pi * f0)
    response = biquad(freq, f0, case["q"])
    for pole in case.get("poles", []):
        response = response / (1 + s / pole)
    if "rhp_zero" in case:
        zero = case["rhp_zero"]
        response = response * ((s / zero) ** 2 - s / (zero * case.get("rhp_q", 1.0)) + 1)
    if "doublet" in case:
        pole = case["doublet"]
        response = response * (1 + s / (pole * (1 + case["doublet_gap"]))) / (1 + s / pole)
    if "feed_db" in case:
        response = response + 10 ** (case["feed_db"] / 20)
    if "noise" in case:
        draw = np.random.default_rng(case["seed"])
        error = draw.standard_normal(freq.size) + 1j * draw.standard_normal(freq.size)
        response = response * (1 + case["noise"] * error / np.sqrt(2))
    return freq, response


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


def _expected(case):
    marks = []
    if "miss" in case:
        marks.append(pytest.mark.xfail(reason=case["miss"], strict=False))
    return pytest.param(case, id=case["name"], marks=marks)


@pytest.mark.parametrize("case", [_expected(c) for c in SWEPT + PAIRS["case"]])
def test_dominant_pair_beside_parasitics(case):
    freq, response = composed(case)
    fit = pole_pair(freq, response)
    assert fit.f0 == pytest.approx(case.get("f0", 10e6), rel=PAIR_TOLERANCE)
    assert fit.q == pytest.approx(case["q"], rel=PAIR_TOLERANCE)


def test_old_delay_fit_misread_the_pole_at_5_f0():
    # a free delay stands in for the pole and reads f0 about 3% low
    case = {"name": "pole_at_5", "q": 0.707, "poles": [5]}
    freq, response = composed(case)
    assert _phase_crossing(freq, response, -90.0) < 0.95 * 10e6
    assert pole_pair(freq, response).f0 == pytest.approx(10e6, rel=1e-4)


# ------------------------------------------------------------------------------
# -3 dB frequency and peaking
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("q", [0.5, 0.707, 0.9, 1.4])
def test_corner_and_peaking_of_a_bare_pair(q):
    freq = sweep(10e6)
    fit = pole_pair(freq, biquad(freq, 10e6, q))
    x = 1 - 1 / (2 * q**2)
    f3db = 10e6 * np.sqrt(x + np.sqrt(x**2 + 1))
    peaking = 20 * np.log10(q / np.sqrt(1 - 1 / (4 * q**2))) if q > 1 / np.sqrt(2) else 0.0
    assert fit.f3db == pytest.approx(f3db, rel=1e-6)
    assert fit.peaking_db == pytest.approx(peaking, abs=1e-6)


def test_corner_from_the_samples_alone():
    freq = sweep(10e6, 200)
    f3db, peaking = corner_and_peaking(freq, biquad(freq, 10e6, 1 / np.sqrt(2)))
    assert f3db == pytest.approx(10e6, rel=1e-3)
    assert peaking == 0.0


def test_corner_of_the_response_not_of_the_pair():
    case = {"name": "pole_at_5", "q": 0.707, "poles": [5]}
    freq, response = composed(case)
    fit = pole_pair(freq, response)
    assert fit.f3db < 0.99 * 10e6
    assert abs(response[np.argmin(np.abs(freq - fit.f3db))]) == pytest.approx(
        1 / np.sqrt(2), rel=0.02)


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
