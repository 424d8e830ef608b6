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
    figures["dda"].update(follower_figures(corner_info, folder / "dda_follower"))
    figures["range_hold"] = hold_figures(corner_info, folder / "range_hold")
    return figures


# ------------------------------------------------------------------------------
# W/Z of the dda as wired in the filter
# ------------------------------------------------------------------------------

# The dda block bench takes its delay and its odd fit with n on w. In the
# filter n and p both sit on in3, which halves the loop's feedback, so W/Z is
# taken here as wired.
FOLLOWER = """Xdut z agnd agnd w w ib vdd 0 dda

Vsupply vdd  0  {vdd}
Iib     vdd  ib {ibias}
Rib     vdd  ib 10Meg

Vagnd   agnd  0     {agnd}
Vz      z_src agnd  dc 0 ac 1
Rz      z_src z_r   1k
Viz     z_r   z     0

XR1     w   c1   0   rppd     w=2u    l=31.45u b=0
XC1     c1  agnd     cap_cmim w=44.7u l=44.7u
Cload   w   0    0.5p

.control
set num_threads=1
ac dec 40 100k 3G
let response = v(w) / v(z)
let response_db = db(response)
let response_rad = cph(response)
let corner_db = response_db[0] - 3.0103
let f3 = -1
let phase_10m = 1
let cz_10m = -1
meas ac f3 when response_db=corner_db fall=1
meas ac phase_10m find response_rad at=10Meg
let cz_in = imag(i(viz) / v(z)) / (2 * pi * frequency) * 1e15
meas ac cz_10m find cz_in at=10Meg
if f3 > 0 & phase_10m < 0 & cz_10m > 0
  let delay_ns = -(phase_10m + atan(10Meg / f3)) / (2 * pi * 10Meg) * 1e9
  let f3_mhz = f3 / 1e6
  echo "f3_mhz = $&f3_mhz"
  echo "delay_ns = $&delay_ns"
  echo "cz_ff = $&cz_10m"
else
  echo "error: a measure of the dda follower did not run"
end

* w = b0 + b1 vz + b3 vz^3 + b5 vz^5 by least squares over |vz| up to 150 mV
dc vz -200m 200m 1m
let fit_span = 0.15
let vz = v(z) - v(agnd)
let u = vz / fit_span
let inside = abs(u) le 1.0001
let uw = u * inside
let yw = (v(w) - mean(v(w))) * inside
let s2 = mean(uw^2)
let s4 = mean(uw^4)
let s6 = mean(uw^6)
let s8 = mean(uw^8)
let s10 = mean(uw^10)
let r1 = mean(uw * yw)
let r3 = mean(uw^3 * yw)
let r5 = mean(uw^5 * yw)
let det = s2 * (s6 * s10 - s8 * s8) - s4 * (s4 * s10 - s8 * s6) + s6 * (s4 * s8 - s6 * s6)
let c1 = (r1 * (s6 * s10 - s8 * s8) - s4 * (r3 * s10 - s8 * r5) + s6 * (r3 * s8 - s6 * r5)) / det
let c3 = (s2 * (r3 * s10 - r5 * s8) - r1 * (s4 * s10 - s8 * s6) + s6 * (s4 * r5 - r3 * s6)) / det
let w_fit_a1 = c1 / fit_span
let w_fit_a3_v2 = c3 / fit_span^3
echo "w_fit_a1 = $&w_fit_a1"
echo "w_fit_a3_v2 = $&w_fit_a3_v2"
.endc
"""


def follower_figures(corner_info, folder):
    """f3, excess delay, z capacitance and odd fit of W/Z with n and p on the analog ground."""
    log = sim.run(sim.deck("dda W/Z with n and p on in3", corner_info, FOLLOWER),
                  folder, "dda_follower")
    if re.search(r"^error:", log, re.M | re.I):
        raise sim.SimulationError("the dda follower run reported an error")
    values = sim.read_values(log, ("f3_mhz", "delay_ns", "cz_ff", "w_fit_a1", "w_fit_a3_v2"))
    return {name: str(value) for name, value in values.items()}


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


# ------------------------------------------------------------------------------
# Hold branch of the range bank in the high range
# ------------------------------------------------------------------------------

# In the high range each section hangs from its node through the hold PMOS,
# with its bottom plate to vss. The branch is a pole-zero doublet a few MHz
# below f0, which the bank bench's one reading at 10 MHz cannot show.
HOLD = """\
Xbank   x z in2 in3 range_pin vdd 0 range_bank

Vsupply vdd   0       {vdd}
Vrange  range_pin 0   0
Vagnd   agnd  0       {agnd}
Ri2     in2   agnd    20
Ri3     in3   agnd    20

Vx      x_src 0       dc {agnd} ac 1
Rx      x_src x_feed  100
Vix     x_feed x      0
Vz      z_src 0       dc {agnd} ac 0
Rz      z_src z_feed  100
Viz     z_feed z      0

.control
set num_threads=1
ac dec 20 100k 100Meg
let y = i(vix) / v(x)
wrdata y_x.dat y
destroy all
alter vx acmag=0
alter vz acmag=1
ac dec 20 100k 100Meg
let y = i(viz) / v(z)
wrdata y_z.dat y
.endc
"""


def doublet_fit(freq, admittance):
    """C(w) = Y / jw fitted by c_inf + r / (jw + a) - jw k: (r / a in F, a / 2 pi in Hz).

    The last term takes up the plates' series resistance (k = C^2 R).
    """
    omega = 2 * np.pi * np.asarray(freq, dtype=float)
    capacitance = np.asarray(admittance) / (1j * omega)

    def solve(a):
        rows = np.stack([np.ones_like(omega), 1 / (1j * omega + a), -1j * omega], axis=1)
        stacked = np.concatenate([rows.real, rows.imag])
        target = np.concatenate([capacitance.real, capacitance.imag])
        scale = np.linalg.norm(stacked, axis=0)
        solution, *_ = np.linalg.lstsq(stacked / scale, target, rcond=None)
        misfit = np.linalg.norm(stacked / scale @ solution - target)
        return misfit, solution[1] / scale[1]

    grid = np.geomspace(omega[0], omega[-1], 121)
    k = int(np.argmin([solve(a)[0] for a in grid]))
    if k in (0, grid.size - 1):
        raise sim.SimulationError("the hold branch shows no doublet inside the sweep")
    low, high = np.log(grid[k - 1]), np.log(grid[k + 1])
    golden = (np.sqrt(5) - 1) / 2
    for _ in range(60):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if solve(np.exp(left))[0] < solve(np.exp(right))[0]:
            high = right
        else:
            low = left
    a = np.exp(0.5 * (low + high))
    return solve(a)[1] / a, a / (2 * np.pi)


def hold_figures(corner_info, folder):
    """Extra capacitance below the doublet and its frequency at out (1) and z (2)."""
    sim.run(sim.deck("range bank hold branch, high range", corner_info, HOLD),
            folder, "range_hold")
    values = {}
    for index, node in ((1, "x"), (2, "z")):
        freq, admittance = sim.read_complex(folder / f"y_{node}.dat")
        extra, corner = doublet_fit(freq, admittance)
        values[f"hold{index}_ff"] = str(extra * 1e15)
        values[f"hold{index}_mhz"] = str(corner / 1e6)
    return values


# ------------------------------------------------------------------------------
# DC gain at the trimmed code
# ------------------------------------------------------------------------------

def dc_gain_rows(params, corner_info, folder):
    """Model and filter LP gain at the trimmed code of each range, in dB.

    The filter's gain is its response at the trim sweep's first point,
    f0/100, where the pole pair takes off less than 0.001 dB.
    """
    fits = trim.sweep(corner_info, folder)
    rows = []
    for range_name, (_, target, _, _) in trim.RANGES.items():
        code, _ = trim.best_code([fit.f0 for fit in fits[range_name]], target)
        freq, response = sim.read_complex(folder / f"h_{range_name}_{code:02d}.dat")
        model_db = 20 * np.log10(model.dc_gain(params, code))
        filter_db = 20 * np.log10(abs(response[0]))
        rows.append((corner_info["name"], range_name, code, freq[0], model_db, filter_db))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corner", help="corner of the limits file, outside signoff")
    parser.add_argument("--lp-csv", help="write the model LP response here and stop")
    parser.add_argument("--dc-gain", action="store_true",
                        help="print the LP DC gain of model and filter at the trimmed codes")
    args = parser.parse_args(argv)

    corner_info = sim.corner(args.corner)
    folder = sim.work_folder(f"model/{corner_info['name']}")
    try:
        figures = block_figures(corner_info, folder)
        params = model.Parameters.from_figures(figures, corner_info["temp"])
        if args.lp_csv:
            write_lp(params, args.lp_csv)
            return 0
        if args.dc_gain:
            for corner, range_name, code, first, model_db, filter_db in dc_gain_rows(
                    params, corner_info, folder / "trim"):
                print(f"{corner:<13} {range_name:<5} {code:>4} {first / 1e3:>9.0f} "
                      f"{model_db:>10.3f} {filter_db:>10.3f} {model_db - filter_db:>+10.3f}")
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
