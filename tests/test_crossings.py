#-------------------------------------------------------------------------------
# test_crossings.py  crossing list, header, worst cases and flags
#-------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from clutchbiquad import crossings, sim
from clutchbiquad.crossings import Crossing, Row, Run


def test_forty_distinct_crossings():
    every = crossings.crossings()
    assert len(every) == 40
    assert len(set(every)) == 40
    assert len({crossing.name for crossing in every}) == 40
    assert {crossing.process for crossing in every} == {"tt", "ss", "ff", "sf", "fs"}
    assert {crossing.passives for crossing in every} == {"wcs", "bcs"}


def test_trim_ends_are_crossings():
    for crossing in crossings.TRIM_ENDS.values():
        assert crossing in crossings.crossings()


def test_header_of_one_crossing():
    crossing = Crossing("sf", 1.08, -40, "bcs")
    lines = sim.header(crossing.name, crossing.process, crossing.vdd, crossing.temp,
                       crossing.passives, crossing.passives, crossings.PARAMS).splitlines()
    assert any(line.startswith(".lib ") and line.endswith("/cornerMOSlv.lib mos_sf") for line in lines)
    assert any(line.startswith(".lib ") and line.endswith("/cornerRES.lib res_bcs") for line in lines)
    assert any(line.startswith(".lib ") and line.endswith("/cornerCAP.lib cap_bcs") for line in lines)
    assert ".temp -40" in lines
    assert ".param vdd=1.08" in lines
    assert ".param agnd=0.75" in lines
    assert float(next(line for line in lines if line.startswith(".param ibias=")).split("=")[1]) == 10e-6


# ------------------------------------------------------------------------------
# Worst cases
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_worst_against_a_maximum(order):
    values = dict(list({"a": 4.0, "b": 5.9, "c": 5.2}.items())[::order])
    assert crossings.worst(values, Row("step", "x", high=6.0)) == ("b", 5.9)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_against_a_minimum(order):
    values = dict(list({"a": 160.0, "b": 143.0, "c": 150.0}.items())[::order])
    assert crossings.worst(values, Row("gm", "x", low=142.0)) == ("b", 143.0)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_between_two_limits(order):
    values = dict(list({"low_side": 165.0, "high_side": 290.0, "centre": 220.0}.items())[::order])
    assert crossings.worst(values, Row("gm", "x", low=142.0, high=300.0)) == ("high_side", 290.0)
    values["low_side"] = 148.0
    assert crossings.worst(values, Row("gm", "x", low=142.0, high=300.0)) == ("low_side", 148.0)


@pytest.mark.parametrize("order", [1, -1])
def test_extremes_in_both_orders(order):
    values = dict(list({"a": 2.0, "b": -1.0, "c": math.nan, "d": 7.5}.items())[::order])
    assert crossings.extremes(values) == (("b", -1.0), ("d", 7.5))


def test_extremes_of_nothing_finite():
    assert crossings.extremes({"a": math.nan}) == (None, None)


# ------------------------------------------------------------------------------
# Trim reach
# ------------------------------------------------------------------------------

def test_reach_of_a_known_table():
    f0 = np.linspace(8e6, 16e6, 64)
    assert crossings.reach(f0, 10e6, "fast") == pytest.approx(20.0)
    assert crossings.reach(f0, 10e6, "slow") == pytest.approx(60.0)


def test_reach_is_negative_out_of_range():
    f0 = np.linspace(10.5e6, 21e6, 64)
    assert crossings.reach(f0, 10e6, "fast") == pytest.approx(-5.0)
    assert crossings.reach(f0[::-1] / 2.5, 10e6, "slow") == pytest.approx(-58.0)


@pytest.mark.parametrize("bad", [[], [1e6], [1e6, np.nan], [1e6, -1e6]])
def test_reach_rejects_garbled_input(bad):
    with pytest.raises(ValueError):
        crossings.reach(bad, 10e6, "fast")


def test_reach_needs_a_known_end():
    with pytest.raises(ValueError):
        crossings.reach([1e6, 2e6], 10e6, "typical")


# ------------------------------------------------------------------------------
# Missing and garbled figures
# ------------------------------------------------------------------------------

LOG = """Doing analysis at TEMP = 85.000000 and TNOM = 27.000000
ib_ua_code0 = 12.6521
ib_step_max_pct = 5.55297
ib_span = garbage
idda_ua = nan
"""


def test_read_figures():
    figures = crossings.read_figures(LOG)
    assert figures["ib_ua_code0"] == pytest.approx(12.6521)
    assert figures["ib_step_max_pct"] == pytest.approx(5.55297)
    assert math.isnan(figures["ib_span"]) and math.isnan(figures["idda_ua"])
    assert "TEMP" not in figures and "Doing" not in figures


def test_missing_and_garbled_figures_are_flagged():
    figures = crossings.read_figures(LOG)
    expected = ["ib_ua_code0", "ib_step_max_pct", "ib_span", "idda_ua", "ib_monotonic"]
    found = dict(crossings.flags(figures, expected, []))
    assert set(found) == {"ib_span", "idda_ua", "ib_monotonic"}
    assert "missing" in found["ib_monotonic"]


def test_figure_outside_its_row_is_flagged():
    row = Row("ib_step", "ib_step_max_pct", high=6.0, unit="%")
    assert crossings.flags({"ib_step_max_pct": 5.9}, ["ib_step_max_pct"], [row]) == []
    found = crossings.flags({"ib_step_max_pct": 6.1}, ["ib_step_max_pct"], [row])
    assert len(found) == 1 and "ib_step" in found[0][1]


def test_rows_of_the_bias_dac():
    rows = crossings.load_rows("bias_dac")
    assert [(row.name, row.figure, row.high) for row in rows] == [("ib_step", "ib_step_max_pct", 6.0)]
    assert crossings.load_rows("nokit") == []


def test_judge_counts_failures_and_missing_figures():
    row = Row("ib_step", "ib_step_max_pct", high=6.0)
    every = crossings.crossings()
    runs = [Run("bias_dac", every[0], {"ib_step_max_pct": 5.0, "ib_span": 4.5}),
            Run("bias_dac", every[1], {"ib_span": 4.4}),
            Run("bias_dac", every[2], {"ib_step_max_pct": 7.0, "ib_span": 4.3}),
            Run("bias_dac", every[3], failure="ngspice failed")]
    result = crossings.judge(runs, {"bias_dac": [row]})["bias_dac"]
    verdict = result["verdicts"][0]
    assert verdict["missed"] == 1 and verdict["unjudged"] == 2 and not verdict["met"]
    assert verdict["worst"] == (every[2].label, 7.0)
    reasons = [reason for _, reason in result["problems"]]
    assert "ngspice failed" in reasons
    assert any("missing" in reason for reason in reasons)
    assert result["failed"] == 1


def test_missing_bench_is_a_failure(tmp_path):
    assert crossings.bench_body("dda", tmp_path) is None
    run = crossings.run_block("dda", crossings.crossings()[0], None, tmp_path)
    assert run.failure == "bench/dda.sp is missing" and not run.figures
