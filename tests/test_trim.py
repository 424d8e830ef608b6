#-------------------------------------------------------------------------------
# test_trim.py  best code and largest step over the trim codes
#-------------------------------------------------------------------------------
import numpy as np
import pytest

from clutchbiquad.extract import PolePair
from clutchbiquad.trim import best_code, figures, largest_step


def test_best_code_picks_nearest():
    f0 = [8.0e6, 9.0e6, 9.9e6, 10.4e6, 11e6]
    assert best_code(f0, 10e6) == (2, pytest.approx(1.0))


def test_best_code_in_both_orders():
    f0 = [8.0e6, 9.0e6, 9.9e6, 10.4e6, 11e6]
    assert best_code(f0[::-1], 10e6)[0] == 2
    rising = [9.5e6, 10.2e6, 11e6]
    assert best_code(rising, 10e6)[0] == 1
    assert best_code(rising[::-1], 10e6)[0] == 1


def test_best_code_error_is_a_percentage():
    code, error = best_code([5e6, 20e6], 10e6)
    assert code == 0 and error == pytest.approx(50.0)


def test_largest_step_in_both_orders():
    f0 = [10e6, 10.5e6, 10.6e6, 10.7e6]
    assert largest_step(f0) == pytest.approx(5.0)
    assert largest_step(f0[::-1]) == pytest.approx(100 * (1 - 10 / 10.5))
    at_end = [10e6, 10.1e6, 10.2e6, 10.8e6]
    assert largest_step(at_end) == pytest.approx(100 * (10.8 / 10.2 - 1))


def test_largest_step_sees_a_doubling_and_a_drop():
    assert largest_step([1e6, 2e6]) == pytest.approx(100.0)
    assert largest_step([2e6, 1e6]) == pytest.approx(50.0)


@pytest.mark.parametrize("bad", [[], [1e6], [1e6, np.nan], [1e6, -2e6], [[1e6, 2e6]]])
def test_largest_step_rejects_garbled_input(bad):
    with pytest.raises(ValueError):
        largest_step(bad)


@pytest.mark.parametrize("bad", [[], [np.inf], [[1.0, 2.0]]])
def test_best_code_rejects_garbled_input(bad):
    with pytest.raises(ValueError):
        best_code(bad, 10e6)


def test_figures_of_one_range():
    f0 = 7.5e6 * (1 + np.arange(64) / 21) ** 0.5
    fits = [PolePair(f0=f, q=0.6 + code / 1000, gain=1.0, delay=0.0, residual=0.0,
                     f3db=0.9 * f, peaking_db=code / 100)
            for code, f in enumerate(f0)]
    values = figures(fits, 10e6, "high")
    code = values["code_high"]
    assert abs(f0[code] / 10e6 - 1) * 100 == pytest.approx(values["f0_high_err_pct"])
    assert values["q_high"] == pytest.approx(0.6 + code / 1000)
    assert values["step_high_pct"] == pytest.approx(100 * (np.sqrt(22 / 21) - 1))
    assert values["f0_mid_high_err_pct"] == pytest.approx(abs(f0[32] / 10e6 - 1) * 100)
    assert values["high_f3db_mhz"] == pytest.approx(0.9 * f0[code] / 1e6)
    assert values["high_peaking_db"] == pytest.approx(code / 100)
