#-------------------------------------------------------------------------------
# model_noise.py  output noise of the small-signal model
#-------------------------------------------------------------------------------
"""Output noise of the model: python3 -m clutchbiquad.model_noise record.

Each source is carried to out by its own transfer, and the densities add in
power:

    gm_cell   i_gm(f)       |V_out / I_z|
    dda       e_dda(f)      |beta(f) / R1| |V_out / I_x|
    R1, R2    sqrt(4kT/R)   |V_out / I_x|
    source    sqrt(4kT R_s) |V_out / V_in1|

R1 and R2 carry no DC current in the filter, so the flicker noise of rppd is
left out for them.
"""

import argparse
import csv
import datetime
import subprocess
import sys
from dataclasses import dataclass

import numpy as np

from . import extract, model, model_bench, sim, trim

BAND = (10e3, 10e6)
SOURCE_RESISTANCE = 1e3        # Rin1 of the bench fixture
BENCH_FREQUENCIES = (10e3, 100e3, 1e6, 10e6)
BENCH_TAGS = ("10k", "100k", "1m", "10m")
RECORD_FREQUENCIES = (10e3, 100e3, 1e6, 3e6, 10e6, 30e6)
SOURCES = ("gm_cell", "dda", "r1", "r2", "source")


# ------------------------------------------------------------------------------
# Block noise
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class BlockNoise:
    """White level and flicker corner of the gm_cell and the dda."""
    gm_white: float        # A/rtHz at z, code 32
    gm_corner: float       # Hz
    gm_ib: float           # I_B of the gm_cell bench at code 32, A
    dda_white: float       # V/rtHz referred to z
    dda_corner: float      # Hz


def flicker_fit(freq, density):
    """White level and corner of density^2 = white^2 (1 + corner / f), in relative error."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    if freq.size < 2 or not np.all(np.isfinite(power)) or np.any(power <= 0):
        raise model.ModelError("noise densities must be finite and positive")
    columns = np.stack([1 / power, 1 / (freq * power)], axis=1)
    (white, flicker), *_ = np.linalg.lstsq(columns, np.ones_like(freq), rcond=None)
    if white <= 0:
        raise model.ModelError("the noise densities give no positive white level")
    return float(np.sqrt(white)), float(max(flicker, 0.0) / white)


def block_noise(figures):
    def take(bench, name, scale):
        try:
            value = float(figures[bench][name])
        except (KeyError, TypeError, ValueError):
            raise model.ModelError(f"block bench {bench} gave no number {name}") from None
        if not np.isfinite(value) or value <= 0:
            raise model.ModelError(f"figure {bench}.{name} is {value}, not positive")
        return value * scale

    gm = [take("gm_cell", f"in_z_pa_{tag}", 1e-12) for tag in BENCH_TAGS]
    dda = [take("dda", f"vn_z_nv_{tag}", 1e-9) for tag in BENCH_TAGS]
    gm_white, gm_corner = flicker_fit(BENCH_FREQUENCIES, gm)
    dda_white, dda_corner = flicker_fit(BENCH_FREQUENCIES, dda)
    return BlockNoise(gm_white, gm_corner, take("gm_cell", "ib_ua_code32", 1e-6),
                      dda_white, dda_corner)


# ------------------------------------------------------------------------------
# Output density
# ------------------------------------------------------------------------------

def densities(params, noise, code, range_name, freq, source_resistance=SOURCE_RESISTANCE):
    """Output density of each source and their total, V/rtHz, at freq (Hz).

    The gm_cell's current noise is scaled with sqrt(I_B), as shot noise in
    weak inversion, from the bench's code 32.
    """
    freq = np.asarray(freq, dtype=float)
    s = 2j * np.pi * freq
    kt4 = 4 * model.BOLTZMANN * params.temperature
    to_x = np.abs(model.current_to_out(params, code, range_name, freq, "x"))
    to_z = np.abs(model.current_to_out(params, code, range_name, freq, "z"))
    through = np.abs(model.tracking_gain(params, s)) / params.r1

    bias = model.bias_current(params, code) / noise.gm_ib
    i_gm = noise.gm_white * np.sqrt(bias * (1 + noise.gm_corner / freq))
    e_dda = noise.dda_white * np.sqrt(1 + noise.dda_corner / freq)

    parts = {
        "gm_cell": i_gm * to_z,
        "dda": e_dda * through * to_x,
        "r1": np.sqrt(kt4 / params.r1) * to_x,
        "r2": np.sqrt(kt4 / params.r2) * to_x,
        "source": np.sqrt(kt4 * source_resistance)
                  * np.abs(model.response(params, code, range_name, freq)),
    }
    parts["total"] = np.sqrt(sum(value ** 2 for value in parts.values()))
    return parts


def integrate(freq, density):
    """rms of a density over its frequency grid, trapezoids in power."""
    freq = np.asarray(freq, dtype=float)
    power = np.asarray(density, dtype=float) ** 2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(freq))))


def band_grid(band=BAND, per_decade=200):
    points = int(round(np.log10(band[1] / band[0]) * per_decade)) + 1
    return np.logspace(np.log10(band[0]), np.log10(band[1]), points)


def band_noise(params, noise, code, range_name, band=BAND):
    """rms output noise of each source and the total over band, V."""
    freq = band_grid(band)
    return {name: integrate(freq, value)
            for name, value in densities(params, noise, code, range_name, freq).items()}


# ------------------------------------------------------------------------------
# Transistor filter
# ------------------------------------------------------------------------------

def filter_body(code, range_level, folder, start=10e3, stop=100e6):
    return "\n".join([
        "Vsupply vdd 0 {vdd}",
        "Vin1 in1_src 0 dc {agnd} ac 1",
        f".param code={code} range={range_level} range_end={range_level} t_range=1 r_pin=1k",
        ".include netlist/vddda.spice",
        ".include bench/fixture.spice",
        "* KLU breaks .noise, so the older Sparse solver is selected",
        ".options sparse",
        ".control",
        "set num_threads=1",
        f"noise v(out) vin1 dec 40 {start:g} {stop:g}",
        "setplot previous",
        f"wrdata {folder}/onoise.dat onoise_spectrum",
        ".endc",
    ])


def filter_density(corner_info, code, range_name, folder):
    """.noise output density of the transistor filter: freq, V/rtHz."""
    folder.mkdir(parents=True, exist_ok=True)
    text = sim.deck("LP output noise density", corner_info,
                    filter_body(code, trim.RANGES[range_name][0], folder))
    sim.run(text, folder, "noise")
    data = np.loadtxt(folder / "onoise.dat", ndmin=2)
    freq, density = data[:, 0], data[:, 1]
    if not (np.all(np.isfinite(density)) and np.all(density > 0)):
        raise sim.SimulationError(f"{range_name} range: .noise density is not finite and positive")
    return freq, density


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

def stamp():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=sim.ROOT,
                            capture_output=True, text=True).stdout.strip() or "unknown"
    today = datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d")
    return today, commit


def table(header, rows):
    cells = [header] + [[str(cell) for cell in row] for row in rows]
    widths = [max(len(row[k]) for row in cells) for k in range(len(header))]
    rule = "  ".join("=" * width for width in widths)
    lines = [rule, "  ".join(h.ljust(w) for h, w in zip(header, widths)).rstrip(), rule]
    lines += ["  ".join(c.ljust(w) for c, w in zip(row, widths)).rstrip() for row in cells[1:]]
    return lines + [rule, ""]


def write_csv(path, rows):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(["range", "freq_hz", "vn_nv_rthz"])
        writer.writerows(rows)


def record(corner_name="tt"):
    corner_info = sim.corner(corner_name)
    folder = sim.ROOT / "build" / "noise_model" / corner_name
    figures = model_bench.block_figures(corner_info, folder / "blocks")
    params = model.Parameters.from_figures(figures, corner_info["temp"])
    noise = block_noise(figures)
    fits = trim.sweep(corner_info, folder / "trim")

    results = {}
    model_rows, filter_rows = [], []
    for range_name, (_, target, _, _) in trim.RANGES.items():
        code, _ = trim.best_code([fit.f0 for fit in fits[range_name]], target)
        freq, density = filter_density(corner_info, code, range_name, folder / f"filter_{range_name}")
        parts = densities(params, noise, code, range_name, freq)
        inside = (freq >= BAND[0] * (1 - 1e-9)) & (freq <= BAND[1] * (1 + 1e-9))
        results[range_name] = {
            "code": code, "freq": freq, "filter": density, "parts": parts,
            "filter_rms": integrate(freq[inside], density[inside]),
            "model_rms": band_noise(params, noise, code, range_name),
        }
        model_rows += [[range_name, f"{f:.6g}", f"{v * 1e9:.5g}"] for f, v in zip(freq, parts["total"])]
        filter_rows += [[range_name, f"{f:.6g}", f"{v * 1e9:.5g}"] for f, v in zip(freq, density)]

    datasheet = sim.ROOT / "build" / "datasheet"
    write_csv(datasheet / "noise_model.csv", model_rows)
    write_csv(datasheet / "noise_filter.csv", filter_rows)
    text = document(results, noise, corner_info)
    (sim.ROOT / "doc" / "noise_model.rst").write_text(text)
    return results


def document(results, noise, corner_info):
    today, commit = stamp()
    lines = [
        ".. Generated by `make noise-record` (clutchbiquad/model_noise.py) on "
        f"{today} at commit {commit}.",
        "",
        "Output noise of the small-signal model",
        "======================================",
        "",
        "The model's output noise is the root of the sum of squares of the gm_cell's current",
        "noise at z, the dda's input noise referred to z and carried through W and R1, the",
        "thermal noise of R1 and R2, and the 1 kOhm source resistance of the bench fixture on",
        "in1. The block figures come from the gm_cell, dda, bias_dac, range_bank and",
        f"resistors benches, and the transistor filter from .noise, all from the schematics at",
        f"{corner_info['name']} ({corner_info['vdd']:g} V, {corner_info['temp']:g} C), each range",
        "at its own trimmed code.",
        "",
        "1 Block noise",
        "-------------",
        "",
        "The white levels and flicker corners fitted to the block benches' densities at",
        "10 kHz, 100 kHz, 1 MHz and 10 MHz are listed in the following table.",
        "",
    ]
    lines += table(["block", "white level", "flicker corner"], [
        ["gm_cell, current at z, code 32", f"{noise.gm_white * 1e12:.2f} pA/rtHz",
         f"{noise.gm_corner / 1e3:.0f} kHz"],
        ["dda, voltage referred to z", f"{noise.dda_white * 1e9:.2f} nV/rtHz",
         f"{noise.dda_corner / 1e3:.0f} kHz"],
    ])
    lines += [
        "2 Density at out",
        "----------------",
        "",
        "The model's output density is compared with the transistor filter's .noise in the",
        "following table.",
        "",
    ]
    rows = []
    for range_name, result in results.items():
        for target in RECORD_FREQUENCIES:
            k = int(np.argmin(np.abs(np.log(result["freq"] / target))))
            model_value = result["parts"]["total"][k] * 1e9
            filter_value = result["filter"][k] * 1e9
            rows.append([f"{range_name}, code {result['code']}", f"{result['freq'][k] / 1e6:.3g}",
                         f"{model_value:.2f}", f"{filter_value:.2f}",
                         f"{(model_value / filter_value - 1) * 100:+.1f}%"])
    lines += table(["range", "MHz", "model nV/rtHz", ".noise nV/rtHz", "model error"], rows)
    lines += [
        "3 Integrated noise",
        "------------------",
        "",
        "The output noise from 10 kHz to 10 MHz of both is listed in the following table.",
        "",
    ]
    rows = [[f"{name}, code {r['code']}", f"{r['model_rms']['total'] * 1e6:.1f}",
             f"{r['filter_rms'] * 1e6:.1f}",
             f"{(r['model_rms']['total'] / r['filter_rms'] - 1) * 100:+.1f}%"]
            for name, r in results.items()]
    lines += table(["range", "model uV rms", ".noise uV rms", "model error"], rows)
    lines += [
        "4 Share of each source",
        "----------------------",
        "",
        "The share of each source in the model's integrated output power is listed in the",
        "following table.",
        "",
    ]
    rows = []
    for name, r in results.items():
        total = r["model_rms"]["total"] ** 2
        rows.append([name] + [f"{r['model_rms'][source] ** 2 / total * 100:.1f}%"
                              for source in SOURCES])
    lines += table(["range", "gm_cell", "dda", "R1", "R2", "in1 source"], rows)
    lines += [
        "The densities from 10 kHz to 100 MHz, 40 points a decade, are written to",
        "build/datasheet/noise_model.csv (model) and build/datasheet/noise_filter.csv",
        "(.noise).",
        "",
    ]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("action", choices=["record"])
    parser.add_argument("--corner", default="tt")
    args = parser.parse_args(argv)
    try:
        results = record(args.corner)
    except (sim.SimulationError, model.ModelError, extract.ExtractionError) as error:
        print(f"model_noise: {error}", file=sys.stderr)
        return 1
    for name, r in results.items():
        print(f"{name} range, code {r['code']}: model {r['model_rms']['total'] * 1e6:.1f} uV rms, "
              f".noise {r['filter_rms'] * 1e6:.1f} uV rms, 10 kHz to 10 MHz")
    return 0


if __name__ == "__main__":
    sys.exit(main())
