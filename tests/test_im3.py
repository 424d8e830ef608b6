#-------------------------------------------------------------------------------
# test_im3.py  two-tone IM3 of the model
#-------------------------------------------------------------------------------
import importlib.util
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from clutchbiquad import im3, model

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_figures", ROOT / "tests" / "cases" / "model_figures_in3.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


@pytest.fixture
def params():
    return model.Parameters.from_figures(cases.FIGURES, cases.TEMPERATURE_C)


@pytest.fixture
def cubic():
    return im3.Cubic(gm_a1=196e-6, gm_a3=-1.5e-3, gm_ib=36.75e-6, dda_b1=0.5, dda_b3=-0.05)


@pytest.mark.parametrize("range_name", model.RANGES)
@pytest.mark.parametrize("case", [0, 1])
def test_im3_grows_two_db_per_db(params, cubic, range_name, case):
    _, f1, f2 = im3.cases(range_name)[case]
    low, _ = im3.im3(params, cubic, 32, range_name, f1, f2, 10e-3)
    high, _ = im3.im3(params, cubic, 32, range_name, f1, f2, 20e-3)
    assert high - low == pytest.approx(20 * np.log10(4), abs=1e-6)


def test_linear_blocks_give_no_product(params, cubic):
    linear = replace(cubic, gm_a3=0.0, dda_b3=0.0)
    _, f1, f2 = im3.cases("high")[0]
    value, _ = im3.im3(params, linear, 32, "high", f1, f2, 50e-3)
    assert value == -np.inf


def test_blocker_product_falls_at_f0():
    for range_name, f0 in im3.TARGETS.items():
        _, f1, f2 = im3.cases(range_name)[1]
        assert 2 * f1 - f2 == pytest.approx(f0)


def test_in_band_level_gives_100_mvpp(params):
    v_in = im3.in_band_input(params, 32, "high")
    out, _, _ = im3.node_phasors(params, 32, "high", 2e6, v_in)
    assert 2 * abs(out) == pytest.approx(0.1, rel=1e-9)
