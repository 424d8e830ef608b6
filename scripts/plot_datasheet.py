#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_datasheet.py  datasheet plots from the recorded runs
# ------------------------------------------------------------------------------

import argparse
import csv
import io
import sys
import tomllib
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

ROOT      = Path(__file__).resolve().parent.parent
GENERATOR = "scripts/plot_datasheet.py"
LIMITS    = ROOT / "signoff" / "clutch_biquad.limits.toml"

TARGETS    = {"high": 10e6, "low": 2.5e6}
WINDOW_PCT = 3.0
LP_CODES   = (0, 32, 63)
SIZE       = (8.0, 4.5)                 # inches at 100 dpi
DPI        = 100
PALETTE    = 128
COLOURS    = plt.rcParams["axes.prop_cycle"].by_key()["color"]

TEXT_COLUMNS = {"range", "corner", "case", "source"}


class PlotError(RuntimeError):
    """A CSV file or the limits file is missing or garbled."""


# ------------------------------------------------------------------------------
# Input
# ------------------------------------------------------------------------------

def read(folder, name, columns):
    """A CSV as a list of row dicts, numeric columns as floats."""
    path = Path(folder) / name
    if not path.is_file():
        raise PlotError(f"{path}: file is missing")
    try:
        with open(path, newline="") as handle:
            lines = [line for line in handle if not line.startswith("#")]
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path}: cannot be read ({error})") from None
    reader = csv.DictReader(lines)
    if reader.fieldnames != list(columns):
        raise PlotError(f"{path}: columns are {reader.fieldnames}, expected {list(columns)}")
    rows = []
    for number, row in enumerate(reader, start=2):
        if None in row or None in row.values():
            raise PlotError(f"{path}: line {number} does not have {len(columns)} fields")
        parsed = {}
        for key, text in row.items():
            if key in TEXT_COLUMNS:
                if not text.strip():
                    raise PlotError(f"{path}: line {number} has an empty {key}")
                parsed[key] = text.strip()
                continue
            try:
                parsed[key] = float(text)
            except ValueError:
                raise PlotError(f"{path}: line {number}, {key} is not a number: {text!r}") from None
            if not np.isfinite(parsed[key]):
                raise PlotError(f"{path}: line {number}, {key} is not finite")
        rows.append(parsed)
    if not rows:
        raise PlotError(f"{path}: holds no data rows")
    return rows


def select(rows, name, **keys):
    """Columns of the rows that match keys, sorted by the first column asked."""
    chosen = [row for row in rows if all(row[key] == value for key, value in keys.items())]
    if not chosen:
        detail = ", ".join(f"{key} {value}" for key, value in keys.items())
        raise PlotError(f"{name}: no rows for {detail}")
    return chosen


def column(rows, key, order=None):
    if order:
        rows = sorted(rows, key=lambda row: row[order])
    return np.array([row[key] for row in rows])


def q_windows(path=LIMITS):
    try:
        with open(path, "rb") as handle:
            specs = {spec["name"]: spec for spec in tomllib.load(handle).get("spec", [])}
        return {name: (specs[f"q_{name}"]["min"], specs[f"q_{name}"]["max"]) for name in TARGETS}
    except (OSError, tomllib.TOMLDecodeError, KeyError) as error:
        raise PlotError(f"{path}: no Q window for both ranges ({error})") from None


def trimmed(rows, corner, range_name):
    """(code, f0, Q) nearest the range's target at a corner."""
    entries = sorted(select(rows, "f0_code.csv", corner=corner, range=range_name),
                     key=lambda row: row["code"])
    f0 = column(entries, "f0_hz")
    best = int(np.argmin(np.abs(f0 / TARGETS[range_name] - 1)))
    return int(entries[best]["code"]), f0[best], entries[best]["q"]


# ------------------------------------------------------------------------------
# Output
# ------------------------------------------------------------------------------

def figure(panels=1, stacked=False):
    rows, columns = (panels, 1) if stacked else (1, panels)
    fig, axes = plt.subplots(rows, columns, figsize=SIZE, dpi=DPI, sharex=stacked, squeeze=False)
    fig.patch.set_facecolor("white")
    return fig, list(axes.flat)


def save(fig, out, name, sources):
    """Write the PNG with a tEXt comment naming the script and its CSV files."""
    for axes in fig.axes:
        axes.grid(True, which="major", color="#d0d0d0", linewidth=0.6)
    fig.tight_layout()
    path = Path(out) / name
    path.parent.mkdir(parents=True, exist_ok=True)
    buffer = io.BytesIO()
    fig.savefig(buffer, format="png", dpi=DPI, facecolor="white")
    plt.close(fig)

    # a palette keeps each picture well under 80 kB
    image = Image.open(buffer).convert("RGB").quantize(PALETTE)
    info = PngImagePlugin.PngInfo()
    info.add_text("Comment", f"generated by {GENERATOR} from {', '.join(sources)}")
    image.save(path, pnginfo=info, optimize=True)
    return path


# ------------------------------------------------------------------------------
# Plots
# ------------------------------------------------------------------------------

LP_COLUMNS = ("range", "code", "freq_hz", "mag_db", "phase_deg")


def plot_lp_response(data, out):
    filter_rows = read(data, "lp_filter.csv", LP_COLUMNS)
    model_rows = read(data, "lp_model.csv", LP_COLUMNS)
    fig, axes = figure(2)
    for ax, range_name in zip(axes, TARGETS):
        for colour, code in zip(COLOURS, LP_CODES):
            for rows, name, style, source in ((filter_rows, "lp_filter.csv", "-", "transistors"),
                                              (model_rows, "lp_model.csv", "--", "model")):
                entries = select(rows, name, range=range_name, code=code)
                ax.semilogx(column(entries, "freq_hz", "freq_hz"),
                            column(entries, "mag_db", "freq_hz"), style, color=colour,
                            linewidth=1.2, label=f"code {code}, {source}")
        ax.set_title(f"{range_name} range, tt (schematic)")
        ax.set_xlabel("frequency (Hz)")
        ax.set_ylim(bottom=max(ax.get_ylim()[0], -100), top=10)
    axes[0].set_ylabel("gain (dB)")
    axes[0].legend(fontsize=7, loc="lower left")
    return save(fig, out, "plot_lp_response.png", ["lp_filter.csv", "lp_model.csv"])


def plot_f0_code(data, out):
    rows = read(data, "f0_code.csv", ("corner", "range", "code", "f0_hz", "q"))
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    fig, axes = figure(2)
    for ax, (range_name, target) in zip(axes, TARGETS.items()):
        ax.axhspan(target * (1 - WINDOW_PCT / 100) / 1e6, target * (1 + WINDOW_PCT / 100) / 1e6,
                   color="#c8e6c9", label=f"{target / 1e6:g} MHz within {WINDOW_PCT:g}%")
        for colour, corner in zip(COLOURS, corners):
            entries = select(rows, "f0_code.csv", corner=corner, range=range_name)
            ax.plot(column(entries, "code", "code"), column(entries, "f0_hz", "code") / 1e6,
                    color=colour, linewidth=1.2, label=corner)
        ax.set_title(f"{range_name} range (schematic)")
        ax.set_xlabel("code")
        ax.set_ylabel("f0 (MHz)")
    axes[0].legend(fontsize=7)
    return save(fig, out, "plot_f0_code.png", ["f0_code.csv"])


def plot_q_corners(data, out, limits):
    rows = read(data, "f0_code.csv", ("corner", "range", "code", "f0_hz", "q"))
    windows = q_windows(limits)
    corners = list(dict.fromkeys(row["corner"] for row in rows))
    fig, axes = figure()
    ax = axes[0]
    positions = np.arange(len(corners))
    if windows["high"] == windows["low"]:
        ax.axhspan(*windows["high"], color="#c8e6c9", label="specification, both ranges")
    else:
        for colour, (range_name, window) in zip(("#c8e6c9", "#ffe0b2"), windows.items()):
            ax.axhspan(*window, color=colour, alpha=0.6, label=f"specification, {range_name} range")
    for offset, marker, range_name in ((-0.1, "o", "high"), (0.1, "s", "low")):
        q = [trimmed(rows, corner, range_name)[2] for corner in corners]
        ax.plot(positions + offset, q, marker, markersize=7, label=f"{range_name} range")
    ax.set_xticks(positions, corners)
    ax.set_xlim(-0.6, len(corners) - 0.4)
    ax.set_ylabel("Q at the trimmed code")
    ax.set_title("Q at the trimmed code per corner (schematic)")
    ax.legend(fontsize=8)
    return save(fig, out, "plot_q_corners.png", ["f0_code.csv", Path(limits).name])


def plot_noise(data, out):
    columns = ("range", "freq_hz", "vn_nv_rthz")
    filter_rows = read(data, "noise_filter.csv", columns)
    model_rows = read(data, "noise_model.csv", columns)
    fig, axes = figure()
    ax = axes[0]
    for colour, range_name in zip(COLOURS, TARGETS):
        for rows, name, style, source in ((filter_rows, "noise_filter.csv", "-", "transistors"),
                                          (model_rows, "noise_model.csv", "--", "model")):
            entries = select(rows, name, range=range_name)
            ax.loglog(column(entries, "freq_hz", "freq_hz"), column(entries, "vn_nv_rthz", "freq_hz"),
                      style, color=colour, linewidth=1.2, label=f"{range_name} range, {source}")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("output noise (nV/rtHz)")
    ax.set_title("Output noise density at the trimmed code, tt (schematic)")
    ax.legend(fontsize=8)
    return save(fig, out, "plot_noise.png", ["noise_filter.csv", "noise_model.csv"])


def plot_thd_amplitude(data, out):
    rows = read(data, "thd_amplitude.csv", ("corner", "out_mvpp", "thd_dbc"))
    fig, axes = figure()
    ax = axes[0]
    for corner in dict.fromkeys(row["corner"] for row in rows):
        entries = select(rows, "thd_amplitude.csv", corner=corner)
        ax.plot(column(entries, "out_mvpp", "out_mvpp"), column(entries, "thd_dbc", "out_mvpp"),
                "o-", markersize=4, label=corner)
    ax.set_xlabel("output amplitude (mVpp)")
    ax.set_ylabel("THD (dBc)")
    ax.set_title("THD at 1 MHz, high range, code 32 (schematic)")
    ax.legend(fontsize=8)
    return save(fig, out, "plot_thd_amplitude.png", ["thd_amplitude.csv"])


def plot_im3(data, out):
    rows = read(data, "im3.csv", ("case", "tone_mhz", "out_mvpp", "im3_dbc", "source"))
    cases = list(dict.fromkeys(row["case"] for row in rows))
    fig, axes = figure()
    ax = axes[0]
    for colour, case in zip(COLOURS, cases):
        for source in dict.fromkeys(row["source"] for row in rows if row["case"] == case):
            if source not in ("model", "transistor"):
                raise PlotError(f"im3.csv: source {source!r} is neither model nor transistor")
            entries = select(rows, "im3.csv", case=case, source=source)
            tones = ", ".join(f"{tone:g}" for tone in dict.fromkeys(column(entries, "tone_mhz")))
            ax.plot(column(entries, "out_mvpp", "out_mvpp"), column(entries, "im3_dbc", "out_mvpp"),
                    "--" if source == "model" else "-", marker="o", markersize=3, color=colour,
                    label=f"{case} ({tones} MHz), {source}")
    ax.set_xlabel("output amplitude (mVpp)")
    ax.set_ylabel("IM3 (dBc)")
    ax.set_title("Two-tone IM3")
    ax.legend(fontsize=7)
    return save(fig, out, "plot_im3.png", ["im3.csv"])


def plot_rangestep(data, out):
    rows = read(data, "rangestep.csv", ("time_us", "out_mv"))
    fig, axes = figure()
    ax = axes[0]
    ax.plot(column(rows, "time_us", "time_us"), column(rows, "out_mv", "time_us"), linewidth=1.0)
    ax.set_xlabel("time (us)")
    ax.set_ylabel("out (mV)")
    ax.set_title("Change from the high to the low range, code 32, tt (schematic)")
    return save(fig, out, "plot_rangestep.png", ["rangestep.csv"])


def plot_startup(data, out):
    rows = read(data, "startup.csv", ("time_us", "vdd_v", "out_mv"))
    fig, axes = figure(2, stacked=True)
    time = column(rows, "time_us", "time_us")
    axes[0].plot(time, column(rows, "vdd_v", "time_us"), color=COLOURS[1], linewidth=1.0)
    axes[0].set_ylabel("vdd (V)")
    axes[0].set_title("Power-up and in1 overdrive, code 32, tt (schematic)")
    axes[1].plot(time, column(rows, "out_mv", "time_us"), linewidth=1.0)
    axes[1].set_ylabel("out (mV)")
    axes[1].set_xlabel("time (us)")
    return save(fig, out, "plot_startup.png", ["startup.csv"])


def plot_f0_temperature(data, out):
    rows = read(data, "f0_temperature.csv", ("range", "temp_c", "f0_hz", "q"))
    fig, axes = figure()
    ax = axes[0]
    for range_name in TARGETS:
        entries = select(rows, "f0_temperature.csv", range=range_name)
        temps = column(entries, "temp_c", "temp_c")
        f0 = column(entries, "f0_hz", "temp_c")
        if 27 not in temps:
            raise PlotError(f"f0_temperature.csv: no 27 C row for the {range_name} range")
        reference = f0[list(temps).index(27)]
        ax.plot(temps, (f0 / reference - 1) * 100, "o-", markersize=4,
                label=f"{range_name} range, {reference / 1e6:.3f} MHz at 27 C")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("f0 change from 27 C (%)")
    ax.set_title("f0 at the trimmed tt code, tt, 1.2 V (schematic)")
    ax.legend(fontsize=8)
    return save(fig, out, "plot_f0_temperature.png", ["f0_temperature.csv"])


def plot_psrr(data, out):
    rows = read(data, "psrr.csv", ("range", "freq_hz", "psrr_db"))
    fig, axes = figure()
    ax = axes[0]
    for range_name in TARGETS:
        entries = select(rows, "psrr.csv", range=range_name)
        ax.semilogx(column(entries, "freq_hz", "freq_hz"), column(entries, "psrr_db", "freq_hz"),
                    linewidth=1.2, label=f"{range_name} range")
    ax.set_xlabel("frequency (Hz)")
    ax.set_ylabel("v(out) / v(vdd) (dB)")
    ax.set_title("Supply to output gain, code 32, tt (schematic)")
    ax.legend(fontsize=8)
    return save(fig, out, "plot_psrr.png", ["psrr.csv"])


PLOTS = (plot_lp_response, plot_f0_code, plot_q_corners, plot_noise, plot_thd_amplitude,
         plot_im3, plot_rangestep, plot_startup, plot_f0_temperature, plot_psrr)


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Datasheet plots from the recorded runs.")
    parser.add_argument("--data", type=Path, default=ROOT / "build" / "datasheet",
                        help="folder of the CSV files")
    parser.add_argument("--out", type=Path, default=ROOT / "doc", help="folder for the PNGs")
    parser.add_argument("--limits", type=Path, default=LIMITS, help="limits file with the Q window")
    args = parser.parse_args(argv)

    # every plot is tried, so that one run names every bad file
    failures = []
    for plot in PLOTS:
        try:
            if plot is plot_q_corners:
                path = plot(args.data, args.out, args.limits)
            else:
                path = plot(args.data, args.out)
            print(f"plot_datasheet: wrote {path}")
        except PlotError as error:
            plt.close("all")
            failures.append(str(error))
            print(f"plot_datasheet: {plot.__name__[5:]}.png not drawn: {error}", file=sys.stderr)
    if failures:
        print(f"plot_datasheet: {len(failures)} of {len(PLOTS)} plots failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
