#-------------------------------------------------------------------------------
# model_bench.py  model against the transistor filter
#-------------------------------------------------------------------------------
"""Model bench: python3 -m clutchbiquad.model_bench.

Runs the block benches at signoff's corner, builds the model from their
figures alone, and compares its pole pairs with those of the transistor
filter at codes 0, 32 and 63 in both ranges.
"""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

from . import extract, model, sim, trim

BLOCK_BENCHES = ("gm_cell", "dda", "bias_dac", "range_bank", "resistors")
CODES = (0, 32, 63)


# ------------------------------------------------------------------------------
# Block benches
# ------------------------------------------------------------------------------

def printed_figures(log):
    """Every 'name = value' line that a bench printed, as text; the last one wins.

    The model turns the figures it takes into numbers, so a garbled value is
    reported there by name.
    """
    return dict(re.findall(r"^([A-Za-z_]\w*)\s*=\s*(\S+)\s*$", log, re.M))


def bench_body(name):
    """A block bench deck without its title line and .end card."""
    lines = (sim.ROOT / "bench" / f"{name}.sp").read_text().splitlines()[1:]
    while lines and lines[-1].strip().lower() in ("", ".end"):
        lines.pop()
    return "\n".join(lines)


def block_figures(corner_info, folder):
    """{bench: {figure: value}} of the block benches at the corner."""
    figures = {}
    for name in BLOCK_BENCHES:
        log = sim.run(sim.deck(f"{name} block bench", corner_info, bench_body(name)),
                      folder / name, name)
        if re.search(r"^error:", log, re.M | re.I):
            raise sim.SimulationError(f"block bench {name} reported an error")
        figures[name] = printed_figures(log)
    return figures


# ------------------------------------------------------------------------------
# Comparison
# ------------------------------------------------------------------------------

def compare(params, fits):
    """Model and filter pole pairs and the largest f0 error, as printed figures."""
    values = {}
    worst_f0 = worst_q = 0.0
    for range_name in model.RANGES:
        for index, code in enumerate(CODES):
            filter_fit = fits[range_name][index]
            model_fit = model.pole_pair(params, code, range_name)
            f0_error = abs(model_fit.f0 / filter_fit.f0 - 1) * 100
            q_error = abs(model_fit.q / filter_fit.q - 1) * 100
            worst_f0 = max(worst_f0, f0_error)
            worst_q = max(worst_q, q_error)
            tag = f"{range_name}_{code}"
            values[f"f0_model_{tag}_mhz"] = model_fit.f0 / 1e6
            values[f"f0_filter_{tag}_mhz"] = filter_fit.f0 / 1e6
            values[f"q_model_{tag}"] = model_fit.q
            values[f"q_filter_{tag}"] = filter_fit.q
    values["q_err_pct"] = worst_q
    values["f0_err_pct"] = worst_f0
    return values


def write_lp(params, path):
    """Model LP response at codes 0, 32 and 63 of both ranges, 10 kHz to 1 GHz."""
    freq = 10e3 * 10 ** (np.arange(101) / 20)
    lines = ["range,code,freq_hz,mag_db,phase_deg"]
    for range_name in model.RANGES:
        for code in CODES:
            response = model.response(params, code, range_name, freq)
            phase = np.degrees(np.unwrap(np.angle(response)))
            lines += [f"{range_name},{code},{f:.6g},{20 * np.log10(abs(h)):.6g},{p:.6g}"
                      for f, h, p in zip(freq, response, phase)]
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="corner of the limits file, outside signoff")
    parser.add_argument("--lp-csv", help="write the model LP response here and stop")
    args = parser.parse_args(argv)

    corner_info = sim.corner(args.corner)
    folder = sim.work_folder(f"model/{corner_info['name']}")
    try:
        figures = block_figures(corner_info, folder)
        params = model.Parameters.from_figures(figures, corner_info["temp"])
        if args.lp_csv:
            write_lp(params, args.lp_csv)
            return 0
        fits = trim.sweep(corner_info, folder / "filter", codes=CODES)
        values = compare(params, fits)
    except (sim.SimulationError, model.ModelError, extract.ExtractionError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
