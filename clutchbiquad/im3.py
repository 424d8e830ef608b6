#-------------------------------------------------------------------------------
# im3.py  two-tone IM3 of the small-signal model
#-------------------------------------------------------------------------------
"""Two-tone IM3 by a third-order Volterra calculation on the model.

The linear model gives each tone's phasor at the gm_cell input (V_in1 - V_out)
and at z. The gm_cell's cubic term a3 v^3 and the dda's cubic term b3 v_z^3
give at 2 f1 - f2 the phasors

    I_3 = 3/4 a3 G1^2 conj(G2)   injected into z
    W_3 = 3/4 b3 Z1^2 conj(Z2)   acting as W_3 / R1 into out

which the model's transfers carry to out. Second-order products are left out,
because both blocks are differential and their even terms are small.
"""

import argparse
import csv
import sys
from dataclasses import dataclass

import numpy as np

from . import extract, model, model_bench, sim, spectrum, trim
from .model_noise import stamp, table

TARGETS = {"high": 10e6, "low": 2.5e6}
IN_BAND_SPACING = 1.05          # f2 / f1 of the in-band pair
IN_BAND_OUT = 100e-3            # Vpp per tone at out, in band
LEVEL_STEPS_DB = (-12, -6, 0, 6)


@dataclass(frozen=True)
class Cubic:
    """Odd polynomial coefficients of the blocks' DC transfers."""
    gm_a1: float        # A/V, gm_cell z current against differential input
    gm_a3: float        # A/V^3
    gm_ib: float        # I_B of that sweep, A
    dda_b1: float       # V/V, W against z with n and p on in3
    dda_b3: float       # V/V^3


def cubic_from_figures(figures):
    def take(bench, name, scale=1.0):
        try:
            value = float(figures[bench][name])
        except (KeyError, TypeError, ValueError):
            raise model.ModelError(f"block bench {bench} gave no number {name}") from None
        if not np.isfinite(value):
            raise model.ModelError(f"figure {bench}.{name} is {value}")
        return value * scale

    return Cubic(take("gm_cell", "gm_fit_a1_us", 1e-6), take("gm_cell", "gm_fit_a3_ua_v3", 1e-6),
                 take("gm_cell", "ib_ua_code32", 1e-6),
                 take("dda", "w_fit_a1"), take("dda", "w_fit_a3_v2"))


# ------------------------------------------------------------------------------
# Linear phasors
# ------------------------------------------------------------------------------

def node_phasors(params, code, range_name, freq, v_in):
    """Phasors of out, the gm_cell input and z for an input phasor v_in at freq."""
    out = v_in * model.response(params, code, range_name, freq)
    return out, v_in - out, v_in * model.z_response(params, code, range_name, freq)


def im3(params, cubic, code, range_name, f1, f2, v_in):
    """IM3 at 2 f1 - f2 in dBc of the f1 tone at out, with v_in peak per tone."""
    out1, drive1, z1 = node_phasors(params, code, range_name, f1, v_in)
    _, drive2, z2 = node_phasors(params, code, range_name, f2, v_in)
    f_im = 2 * f1 - f2
    if f_im <= 0:
        raise model.ModelError("2 f1 - f2 must be positive")

    scale = model.bias_current(params, code) / cubic.gm_ib
    current = 0.75 * cubic.gm_a3 * scale * drive1 ** 2 * np.conj(drive2)
    voltage = 0.75 * cubic.dda_b3 * z1 ** 2 * np.conj(z2)
    product = (current * model.current_to_out(params, code, range_name, f_im, "z")
               + voltage / params.r1 * model.current_to_out(params, code, range_name, f_im, "x"))
    if product == 0:
        return -np.inf, float(np.abs(out1))
    return float(20 * np.log10(np.abs(product) / np.abs(out1))), float(np.abs(out1))


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def cases(range_name):
    """(case, f1, f2) of the in-band pair and the blockers, f1 the lower tone."""
    f0 = TARGETS[range_name]
    return [("in_band", f0 / 5, f0 / 5 * IN_BAND_SPACING),
            ("blockers", 1.5 * f0, 2 * f0)]


def in_band_input(params, code, range_name, out_vpp=IN_BAND_OUT):
    """Peak input per tone that gives out_vpp per tone at out in band."""
    f1 = TARGETS[range_name] / 5
    return out_vpp / 2 / abs(model.response(params, code, range_name, f1))


def model_table(params, cubic, codes):
    rows = []
    for range_name, code in codes.items():
        base = in_band_input(params, code, range_name)
        for case, f1, f2 in cases(range_name):
            for step in LEVEL_STEPS_DB:
                v_in = base * 10 ** (step / 20)
                value, out_peak = im3(params, cubic, code, range_name, f1, f2, v_in)
                rows.append({"range": range_name, "code": code, "case": case, "f1": f1, "f2": f2,
                             "in_mvpp": 2e3 * v_in, "out_mvpp": 2e3 * out_peak, "im3_dbc": value})
    return rows


# ------------------------------------------------------------------------------
# Transistor run
# ------------------------------------------------------------------------------

def transistor_body(code, v_in, f1, f2, folder, stop, start, step):
    return "\n".join([
        "Vsupply vdd 0 {vdd}",
        f"Vtone1 in1_src tone2 dc {{agnd}} sin({{agnd}} {v_in:.6g} {f1:.6g})",
        f"Vtone2 tone2 0 dc 0 sin(0 {v_in:.6g} {f2:.6g})",
        f".param code={code} range=0 range_end=0 t_range=1 r_pin=1k",
        ".include netlist/vddda.spice",
        ".include bench/fixture.spice",
        ".options method=gear reltol=1e-4",
        ".control",
        "set num_threads=1",
        "save v(out)",
        f"tran {step:g} {stop:g} {start:g} {step:g}",
        "linearize v(out)",
        f"wrdata {folder}/out.dat v(out)",
        ".endc",
    ])


def transistor_im3(corner_info, code, f1, f2, v_in, folder):
    """IM3 of the transistor filter in dBc of the f1 tone, and that tone in Vpp."""
    folder.mkdir(parents=True, exist_ok=True)
    spacing = f2 - f1
    start = 2e-6
    window = 2 / spacing
    step = 1 / (f2 * 40)
    sim.run(sim.deck("LP two-tone IM3", corner_info,
                     transistor_body(code, v_in, f1, f2, folder, start + window, start, step)),
            folder, "im3")
    time, (value,) = spectrum.read_columns(folder / "out.dat")
    amplitudes = spectrum.tones(time, value, [f1, f2, 2 * f1 - f2, 2 * f2 - f1])
    return float(20 * np.log10(amplitudes[2] / amplitudes[0])), float(2 * amplitudes[0])


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def record(corner_name="tt"):
    corner_info = sim.corner(corner_name)
    folder = sim.ROOT / "build" / "im3" / corner_name
    figures = model_bench.block_figures(corner_info, folder / "blocks")
    params = model.Parameters.from_figures(figures, corner_info["temp"])
    cubic = cubic_from_figures(figures)
    fits = trim.sweep(corner_info, folder / "trim")
    codes = {name: trim.best_code([fit.f0 for fit in fits[name]], target)[0]
             for name, (_, target, _, _) in trim.RANGES.items()}
    rows = model_table(params, cubic, codes)

    code = codes["high"]
    base = in_band_input(params, code, "high")
    comparisons = []
    for case, f1, f2 in cases("high"):
        value, out_vpp = transistor_im3(corner_info, code, f1, f2, base, folder / case)
        model_value, model_peak = im3(params, cubic, code, "high", f1, f2, base)
        comparisons.append({"case": case, "f1": f1, "f2": f2, "in_mvpp": 2e3 * base,
                            "out_mvpp": 1e3 * out_vpp, "im3_dbc": value,
                            "model_out_mvpp": 2e3 * model_peak, "model_dbc": model_value})

    path = sim.ROOT / "build" / "datasheet" / "im3.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["case", "tone_mhz", "out_mvpp", "im3_dbc", "source"])
        for row in rows:
            writer.writerow([f"{row['case']}_{row['range']}", f"{row['f1'] / 1e6:.4g}",
                             f"{row['out_mvpp']:.4g}", f"{row['im3_dbc']:.2f}", "model"])
        for row in comparisons:
            writer.writerow([f"{row['case']}_high", f"{row['f1'] / 1e6:.4g}",
                             f"{row['out_mvpp']:.4g}", f"{row['im3_dbc']:.2f}", "transistor"])
    (sim.ROOT / "doc" / "im3.rst").write_text(document(rows, comparisons, cubic, codes, corner_info))
    return rows, comparisons


def document(rows, comparisons, cubic, codes, corner_info):
    today, commit = stamp()
    lines = [
        ".. Generated by `make im3-record` (clutchbiquad/im3.py) on "
        f"{today} at commit {commit}.",
        "",
        "Two-tone IM3",
        "============",
        "",
        "IM3 is computed on the small-signal model from the third-order coefficients of the",
        "gm_cell and dda DC transfers, each carried to out by the model's transfers, and is",
        "given in dBc of the lower tone at out. The figures come from the schematics at",
        f"{corner_info['name']} ({corner_info['vdd']:g} V, {corner_info['temp']:g} C), each range",
        f"at its trimmed code (high {codes['high']}, low {codes['low']}).",
        "",
        "1 Block coefficients",
        "--------------------",
        "",
        "The odd least-squares fits of the block benches (gm_cell over 100 mV of differential",
        "input at code 32, dda over 150 mV of z) are listed in the following table.",
        "",
    ]
    lines += table(["block", "first order", "third order"], [
        ["gm_cell, z current", f"{cubic.gm_a1 * 1e6:.1f} uS", f"{cubic.gm_a3 * 1e6:.0f} uA/V3"],
        ["dda, W against z", f"{cubic.dda_b1:.4f}", f"{cubic.dda_b3:.4f} /V2"],
    ])
    lines += [
        "2 Model",
        "-------",
        "",
        "In band the tones lie at f0/5 and 1.05 f0/5, and the 0 dB level gives 100 mVpp per",
        "tone at out. The blockers lie at 1.5 f0 and 2 f0, with the same input level as the in-band",
        "tones, so their product falls at f0. The model's IM3 is listed in the following table.",
        "",
    ]
    lines += table(["range", "case", "f1 MHz", "in1 mVpp", "out mVpp", "IM3 dBc"], [
        [r["range"], r["case"].replace("_", " "), f"{r['f1'] / 1e6:.3g}", f"{r['in_mvpp']:.1f}",
         f"{r['out_mvpp']:.1f}", f"{r['im3_dbc']:.1f}"] for r in rows])
    lines += [
        "3 Transistor filter",
        "-------------------",
        "",
        "One transient run of the transistor filter per case, high range, at the 0 dB level,",
        "is compared with the model in the following table. Tone amplitudes are fitted by",
        "least squares over two periods of the tone spacing, after 2 us.",
        "",
    ]
    lines += table(["case", "f1 MHz", "out mVpp", "transistor dBc", "model dBc"], [
        [c["case"].replace("_", " "), f"{c['f1'] / 1e6:.3g}", f"{c['out_mvpp']:.1f}",
         f"{c['im3_dbc']:.1f}", f"{c['model_dbc']:.1f}"] for c in comparisons])
    lines += ["Every point is written to build/datasheet/im3.csv.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("action", choices=["record"])
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        rows, comparisons = record(args.corner)
    except (sim.SimulationError, model.ModelError, extract.ExtractionError,
            spectrum.WaveformError) as error:
        print(f"im3: {error}", file=sys.stderr)
        return 1
    for row in rows:
        print(f"model {row['range']} {row['case']} out {row['out_mvpp']:.1f} mVpp: {row['im3_dbc']:.1f} dBc")
    for row in comparisons:
        print(f"transistor high {row['case']} out {row['out_mvpp']:.1f} mVpp: {row['im3_dbc']:.1f} dBc"
              f" (model {row['model_dbc']:.1f} dBc)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
