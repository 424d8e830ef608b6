#-------------------------------------------------------------------------------
# trim.py  trim search over the 6-bit bias code
#-------------------------------------------------------------------------------
"""Trim search: f0 and Q of the LP response at every code of both ranges.

As a command bench (python3 -m clutchbiquad.trim) it prints the trim
figures at signoff's corner; with --corner NAME, outside signoff, it prints
the trimmed code, f0 and Q of both ranges (make filter).
"""

import argparse
import sys

import numpy as np

from . import extract, sim

CODES = 64
MID_CODE = 32
RANGES = {
    # name: (range_low level, target f0 in Hz, AC start, AC stop)
    "high": (0, 10e6, 100e3, 300e6),
    "low":  (1, 2.5e6, 25e3, 75e6),
}


# ------------------------------------------------------------------------------
# Figures from f0 against code
# ------------------------------------------------------------------------------

def best_code(f0_by_code, target):
    """The code whose f0 lies nearest target, and its error in percent."""
    f0_by_code = np.asarray(f0_by_code, dtype=float)
    if f0_by_code.ndim != 1 or f0_by_code.size == 0 or not np.all(np.isfinite(f0_by_code)):
        raise ValueError("f0 by code must be a non-empty list of finite numbers")
    if target <= 0:
        raise ValueError("target f0 must be positive")
    error = np.abs(f0_by_code / target - 1) * 100
    code = int(np.argmin(error))
    return code, float(error[code])


def largest_step(f0_by_code):
    """Largest change of f0 between adjacent codes, in percent."""
    f0_by_code = np.asarray(f0_by_code, dtype=float)
    if f0_by_code.size < 2 or not np.all(np.isfinite(f0_by_code)) or np.any(f0_by_code <= 0):
        raise ValueError("need two or more positive, finite f0 values")
    return float(np.max(np.abs(f0_by_code[1:] / f0_by_code[:-1] - 1)) * 100)


def figures(fits, target, name):
    """The bench's figures for one range from its per-code pole pairs."""
    f0 = [fit.f0 for fit in fits]
    code, error = best_code(f0, target)
    return {
        f"f0_{name}_err_pct": error,
        f"q_{name}": fits[code].q,
        f"step_{name}_pct": largest_step(f0),
        f"f0_mid_{name}_err_pct": abs(f0[MID_CODE] / target - 1) * 100,
        f"code_{name}": code,
        f"f0_{name}_mhz": f0[code] / 1e6,
        f"f0_{name}_first_mhz": f0[0] / 1e6,
        f"f0_{name}_last_mhz": f0[-1] / 1e6,
        f"{name}_f3db_mhz": fits[code].f3db / 1e6,
        f"{name}_peaking_db": fits[code].peaking_db,
    }


# ------------------------------------------------------------------------------
# Simulation
# ------------------------------------------------------------------------------

def pin_lines(code, range_level, vdd):
    """Pin sources for a code and range, at full swing."""
    lines = [f"alter vrange dc = {range_level * vdd:g}"]
    for bit in range(6):
        lines.append(f"alter vtune{bit} dc = {((code >> bit) & 1) * vdd:g}")
    return lines


def control(codes, ranges, folder, vdd):
    lines = [".control", "set num_threads=1"]
    for name in ranges:
        range_level, _, start, stop = RANGES[name]
        for code in codes:
            lines += pin_lines(code, range_level, vdd)
            lines.append(f"ac dec 20 {start:g} {stop:g}")
            lines.append(f"let h = v(out) / v(in1_src)")
            lines.append(f"wrdata {folder}/h_{name}_{code:02d}.dat h")
            lines.append("destroy all")
    lines.append(".endc")
    return lines


def body(codes, ranges, folder, vdd):
    return "\n".join([
        "Vsupply vdd 0 {vdd}",
        "Vin1 in1_src 0 dc {agnd} ac 1",
        ".param code=0 range=0 range_end=0 t_range=1 r_pin=1k",
        ".include netlist/vddda.spice",
        ".include bench/fixture.spice",
        *control(codes, ranges, folder, vdd),
    ])


def sweep(corner_info, folder, codes=range(CODES), ranges=tuple(RANGES)):
    """Pole pairs at each code of each range: {range: [PolePair, ...]}."""
    text = sim.deck("LP AC response over the trim codes", corner_info,
                    body(codes, ranges, folder, corner_info["vdd"]))
    sim.run(text, folder, "trim")
    fits = {}
    for name in ranges:
        fits[name] = []
        for code in codes:
            freq, response = sim.read_complex(folder / f"h_{name}_{code:02d}.dat")
            try:
                fits[name].append(extract.pole_pair(freq, response))
            except extract.ExtractionError as error:
                raise sim.SimulationError(f"{name} range, code {code}: {error}") from None
    return fits


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="corner of the limits file, outside signoff")
    args = parser.parse_args(argv)

    corner_info = sim.corner(args.corner)
    folder = sim.work_folder(f"trim/{corner_info['name']}")
    try:
        fits = sweep(corner_info, folder)
    except sim.SimulationError as error:
        print(f"trim: {error}", file=sys.stderr)
        return 1

    for name, (_, target, _, _) in RANGES.items():
        values = figures(fits[name], target, name)
        if args.corner:
            code = values[f"code_{name}"]
            print(f"{name} range: code {code}, f0 {values[f'f0_{name}_mhz']:.3f} MHz "
                  f"({values[f'f0_{name}_err_pct']:.2f}% from {target / 1e6:g} MHz), "
                  f"Q {values[f'q_{name}']:.3f}, largest step {values[f'step_{name}_pct']:.2f}%, "
                  f"-3 dB at {values[f'{name}_f3db_mhz']:.3f} MHz, "
                  f"peaking {values[f'{name}_peaking_db']:.2f} dB, "
                  f"code 32 {values[f'f0_mid_{name}_err_pct']:.1f}% off, "
                  f"span {values[f'f0_{name}_first_mhz']:.3f} to "
                  f"{values[f'f0_{name}_last_mhz']:.3f} MHz")
        else:
            for key, value in values.items():
                print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
