#-------------------------------------------------------------------------------
# test_model.py  small-signal model of the LP biquad
#-------------------------------------------------------------------------------
import copy
import importlib.util
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from clutchbiquad import model
from clutchbiquad.model_bench import printed_figures

ROOT = Path(__file__).resolve().parent.parent
spec = importlib.util.spec_from_file_location("model_figures", ROOT / "tests" / "cases" / "model_figures_in3.py")
cases = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cases)


@pytest.fixture
def params():
    return model.Parameters.from_figures(cases.FIGURES, cases.TEMPERATURE_C)


# ------------------------------------------------------------------------------
# Ideal parts give the analytic biquad
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("range_name", model.RANGES)
@pytest.mark.parametrize("code", [0, 17, 32, 63])
def test_ideal_model_is_the_analytic_biquad(params, code, range_name):
    ideal = model.ideal(params)
    if range_name == "low":
        ideal = replace(ideal, r_switch1=0.0, r_switch2=0.0)
    c1 = ideal.c1_high if range_name == "high" else ideal.c1_low
    c2 = ideal.c2_high if range_name == "high" else ideal.c2_low
    gm = model.transconductance(ideal, model.bias_current(ideal, code))
    freq = np.logspace(4, 9, 51)
    s = 2j * np.pi * freq
    k = gm / (ideal.r1 * c1 * c2)
    analytic = k / (s**2 + s * (1 / ideal.r1 + 1 / ideal.r2) / c1 + k)
    assert np.allclose(model.response(ideal, code, range_name, freq), analytic, rtol=1e-12, atol=0)


def test_ideal_pole_pair_has_the_analytic_f0_and_q(params):
    ideal = model.ideal(params)
    gm = model.transconductance(ideal, model.bias_current(ideal, 32))
    c1, c2 = ideal.c1_high, ideal.c2_high
    omega0 = np.sqrt(gm / (ideal.r1 * c1 * c2))
    q = omega0 * c1 * ideal.r1 * ideal.r2 / (ideal.r1 + ideal.r2)
    fit = model.pole_pair(ideal, 32, "high")
    assert fit.f0 == pytest.approx(omega0 / (2 * np.pi), rel=1e-6)
    assert fit.q == pytest.approx(q, rel=1e-6)
    assert fit.delay == pytest.approx(0, abs=1e-13)


@pytest.mark.parametrize("use_ideal", [True, False])
def test_doubled_gm_moves_f0_by_root_two(params, use_ideal):
    base = model.ideal(params) if use_ideal else params
    doubled = replace(base, gm=tuple((i, 2 * g) for i, g in base.gm))
    ratio = model.pole_pair(doubled, 32, "high").f0 / model.pole_pair(base, 32, "high").f0
    if use_ideal:
        assert ratio == pytest.approx(np.sqrt(2), rel=1e-6)
    else:
        # g_z and the lags of the real parts bend it a little
        assert ratio == pytest.approx(np.sqrt(2), rel=0.03)


# ------------------------------------------------------------------------------
# The real parts
# ------------------------------------------------------------------------------

def test_dc_gain_matches_the_response(params):
    no_feed = replace(params, c_couple=0.0)
    for code in (0, 32, 63):
        low = model.response(no_feed, code, "high", np.array([1.0]))[0]
        assert abs(low) == pytest.approx(model.dc_gain(params, code), rel=1e-6)
        assert model.dc_gain(params, code) < 1


def test_bias_current_meets_its_three_figures_and_rises(params):
    assert [model.bias_current(params, c) for c in (0, 32, 63)] == pytest.approx(list(params.ib))
    currents = [model.bias_current(params, c) for c in range(model.CODES)]
    assert np.all(np.diff(currents) > 0)


def test_f0_rises_over_every_code(params):
    for range_name in model.RANGES:
        f0 = [model.pole_pair(params, code, range_name).f0 for code in range(model.CODES)]
        assert np.all(np.diff(f0) > 0)


def test_low_range_is_near_a_quarter_of_the_high(params):
    ratio = model.pole_pair(params, 32, "low").f0 / model.pole_pair(params, 32, "high").f0
    assert 0.2 < ratio < 0.3


def test_gm_falls_as_temperature_rises(params):
    current = model.bias_current(params, 32)
    hot = model.transconductance(params, current, params.temperature * 1.1)
    assert hot == pytest.approx(model.transconductance(params, current) / 1.1)


def test_gz_raises_the_damping(params):
    without = replace(params, gz=tuple((i, 0.0) for i, _ in params.gz))
    assert model.pole_pair(params, 32, "high").q < model.pole_pair(without, 32, "high").q


# ------------------------------------------------------------------------------
# Loads written in the netlists
# ------------------------------------------------------------------------------

def spice_value(text):
    scale = {"p": 1e-12, "f": 1e-15}
    return float(text[:-1]) * scale[text[-1]]


def test_loads_are_those_of_the_netlists():
    fixture = (ROOT / "bench" / "fixture.spice").read_text()
    top = (ROOT / "netlist" / "clutch_biquad.spice").read_text()
    load = re.search(r"^Cload\s+out\s+0\s+(\S+)", fixture, re.M).group(1)
    wire_out = re.search(r"^Cw_out\s+out\s+vss\s+(\S+)", top, re.M).group(1)
    wire_z = re.search(r"^Cw_z\s+z\s+vss\s+(\S+)", top, re.M).group(1)
    assert model.LOAD_OUT == pytest.approx(spice_value(load))
    assert model.WIRE_OUT == pytest.approx(spice_value(wire_out))
    assert model.WIRE_Z == pytest.approx(spice_value(wire_z))


# ------------------------------------------------------------------------------
# Missing and garbled figures
# ------------------------------------------------------------------------------

def test_missing_figure_is_named():
    figures = copy.deepcopy(cases.FIGURES)
    del figures["dda"]["beta_n"]
    with pytest.raises(model.ModelError, match=r"dda gave no figure beta_n"):
        model.Parameters.from_figures(figures, 27)


def test_missing_bench_is_named():
    figures = copy.deepcopy(cases.FIGURES)
    del figures["range_bank"]
    with pytest.raises(model.ModelError, match=r"range_bank gave no figure"):
        model.Parameters.from_figures(figures, 27)


@pytest.mark.parametrize("value", ["1.2.3", "nan", "inf", None, "-"])
def test_garbled_figure_is_named(value):
    figures = copy.deepcopy(cases.FIGURES)
    figures["gm_cell"]["gm_us_code32"] = value
    with pytest.raises(model.ModelError, match=r"gm_cell\.gm_us_code32"):
        model.Parameters.from_figures(figures, 27)


def test_figures_out_of_their_range_fail():
    figures = copy.deepcopy(cases.FIGURES)
    figures["range_bank"]["c1_low_pf"] = 1.0
    with pytest.raises(model.ModelError, match="low range"):
        model.Parameters.from_figures(figures, 27)
    figures = copy.deepcopy(cases.FIGURES)
    figures["bias_dac"]["ib_ua_code63"] = 20.0
    with pytest.raises(model.ModelError, match="I_B at codes"):
        model.Parameters.from_figures(figures, 27)
    figures = copy.deepcopy(cases.FIGURES)
    figures["resistors"]["r1_ohm"] = -4e3
    with pytest.raises(model.ModelError, match="r1"):
        model.Parameters.from_figures(figures, 27)


def test_bad_code_and_range_fail(params):
    with pytest.raises(model.ModelError, match="code"):
        model.response(params, 64, "high", np.array([1e6]))
    with pytest.raises(model.ModelError, match="range"):
        model.response(params, 32, "middle", np.array([1e6]))


def test_printed_figures_read_the_last_value_as_text():
    log = "gm_us_code0 = 81.5\nnote: x = 1\ngm_us_code0 = 82.5\n  indented = 3\nbeta_z = 1.2.3\n"
    found = printed_figures(log)
    assert found["gm_us_code0"] == "82.5"
    assert "indented" not in found
    with pytest.raises(model.ModelError, match="beta_z"):
        figures = copy.deepcopy(cases.FIGURES)
        figures["dda"]["beta_z"] = found["beta_z"]
        model.Parameters.from_figures(figures, 27)
