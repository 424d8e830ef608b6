#-------------------------------------------------------------------------------
# test_model_noise.py  output noise of the model
#-------------------------------------------------------------------------------
import importlib.util
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from clutchbiquad import model, model_noise

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_figures", ROOT / "tests" / "cases" / "model_figures_in3.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)

FREQ = np.logspace(4, 7, 31)


@pytest.fixture
def params():
    return model.Parameters.from_figures(cases.FIGURES, cases.TEMPERATURE_C)


@pytest.fixture
def noise():
    return model_noise.BlockNoise(gm_white=7e-12, gm_corner=300e3, gm_ib=36.75e-6,
                                  dda_white=18e-9, dda_corner=1e6)


def test_flicker_fit_returns_white_level_and_corner():
    density = 5e-9 * np.sqrt(1 + 2e5 / np.array(model_noise.BENCH_FREQUENCIES))
    white, corner = model_noise.flicker_fit(model_noise.BENCH_FREQUENCIES, density)
    assert white == pytest.approx(5e-9, rel=1e-6)
    assert corner == pytest.approx(2e5, rel=1e-6)


def test_flicker_fit_refuses_non_positive_densities():
    with pytest.raises(model.ModelError):
        model_noise.flicker_fit([1e4, 1e5], [1e-9, 0.0])


def test_total_is_root_sum_of_squares(params, noise):
    parts = model_noise.densities(params, noise, 32, "high", FREQ)
    power = sum(parts[name] ** 2 for name in model_noise.SOURCES)
    assert np.allclose(parts["total"], np.sqrt(power))


def test_noiseless_blocks_leave_the_resistors(params, noise):
    quiet = replace(noise, gm_white=0.0, dda_white=0.0)
    parts = model_noise.densities(params, quiet, 32, "high", FREQ, source_resistance=0.0)
    assert not np.any(parts["gm_cell"]) and not np.any(parts["dda"])
    assert np.allclose(parts["total"], np.hypot(parts["r1"], parts["r2"]))


def test_resistor_noise_scales_with_kt(params, noise):
    cold = model_noise.densities(params, noise, 32, "high", FREQ)
    hot = model_noise.densities(replace(params, temperature=2 * params.temperature),
                                noise, 32, "high", FREQ)
    # transconductance falls as 1/T, so the transfer is taken at each temperature
    to_x = np.abs(model.current_to_out(replace(params, temperature=2 * params.temperature),
                                       32, "high", FREQ, "x"))
    expected = np.sqrt(4 * model.BOLTZMANN * 2 * params.temperature / params.r1) * to_x
    assert np.allclose(hot["r1"], expected)
    assert np.all(hot["r1"] > cold["r1"])


def test_integral_of_a_flat_density():
    freq = model_noise.band_grid()
    rms = model_noise.integrate(freq, np.full(freq.size, 10e-9))
    assert rms == pytest.approx(10e-9 * np.sqrt(10e6 - 10e3), rel=1e-9)
