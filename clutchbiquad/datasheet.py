#-------------------------------------------------------------------------------
# datasheet.py  transistor runs behind the datasheet plots
#-------------------------------------------------------------------------------
"""Datasheet runs on the schematic netlists: python3 -m clutchbiquad.datasheet runs.

make datasheet-runs writes the CSV files in build/datasheet/, which
scripts/plot_datasheet.py draws, and the record doc/datasheet_runs.rst.
"""

import argparse
import csv
import datetime
import re
import shutil
import subprocess
import sys
import time
import tomllib
from pathlib import Path

import numpy as np

from . import noise, post, sim, spectrum, trim
from .crossings import paragraph, table, title

BUILD = sim.ROOT / "build" / "datasheet"
WORK  = BUILD / "work"
DOC   = sim.ROOT / "doc" / "datasheet_runs.rst"

LP_CODES        = (0, 32, 63)
LP_SWEEP        = (10e3, 1e9, 40)                 # start, stop, points a decade
STOP_MULTIPLES  = (2, 4, 10)
TEMPERATURES    = (-40, -15, 10, 27, 50, 85)
NOISE_SWEEP     = (10e3, 100e6, 20)
NOISE_BAND      = (10e3, 10e6)
PSRR_POINTS     = {"high": (100e3, 1e6, 10e6, 100e6), "low": (100e3, 1e6, 2.5e6, 100e6)}
RANGESTEP_SPAN  = (8e-6, 20e-6)
WAVEFORM_POINTS = 2000
THD_CORNERS     = ("tt", "slow")
THD_SCALES      = (1, 1.25, 1.5, 2, 2.5, 3)       # as make linearity sweeps out_scale


class DatasheetError(RuntimeError):
    """A run or a CSV file that the record needs is missing or garbled."""


# ------------------------------------------------------------------------------
# Files
# ------------------------------------------------------------------------------

def write_csv(name, header, rows):
    BUILD.mkdir(parents=True, exist_ok=True)
    with open(BUILD / name, "w", newline="") as handle:
        writer = csv.writer(handle)
        writer.writerow(header)
        for row in rows:
            writer.writerow([f"{value:.6g}" if isinstance(value, float) else value
                             for value in row])


def read_csv(name, header):
    """Rows of a CSV in build/datasheet as dicts, numbers as floats."""
    path = BUILD / name
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make datasheet-runs")
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames != list(header):
            raise DatasheetError(f"{path} has columns {reader.fieldnames}, not {list(header)}")
        rows = []
        for row in reader:
            parsed = {}
            for key, text in row.items():
                try:
                    parsed[key] = float(text)
                except (TypeError, ValueError):
                    parsed[key] = text
            rows.append(parsed)
    if not rows:
        raise DatasheetError(f"{path} holds no rows")
    return rows


def folder(name):
    """An empty run folder, so that no stale data file stands in for a run."""
    path = WORK / name
    shutil.rmtree(path, ignore_errors=True)
    path.mkdir(parents=True)
    return path


def bench_text(name):
    return re.sub(r"(?im)^\s*\.end\s*$", "", (sim.ROOT / "bench" / f"{name}.sp").read_text())


def insert_before_endc(text, lines):
    head, marker, tail = text.rpartition(".endc")
    if not marker:
        raise DatasheetError("bench deck has no .endc")
    return head + "\n".join(lines) + "\n" + marker + tail


def downsample(columns, points=WAVEFORM_POINTS):
    """Every column at no more than points samples, first and last kept."""
    count = len(columns[0])
    if count <= points:
        return columns
    keep = np.unique(np.linspace(0, count - 1, points).round().astype(int))
    return [column[keep] for column in columns]


def corner_names():
    with open(sim.LIMITS, "rb") as handle:
        return [entry["name"] for entry in tomllib.load(handle)["corner"]]


def temperature_corner(temp):
    """tt process, supply and passives at another temperature."""
    with open(sim.LIMITS, "rb") as handle:
        entry = next(c for c in tomllib.load(handle)["corner"] if c["name"] == "tt")
    name = f"tt_{temp}c".replace("-", "m")
    typical = sim.corner("tt")
    return {**typical, "name": name, "temp": temp,
            "header": sim.header(name, entry["process"], entry["vdd"], temp,
                                 entry.get("res", "typ"), entry.get("cap", "typ"),
                                 entry["params"])}


# ------------------------------------------------------------------------------
# Trim over the corners
# ------------------------------------------------------------------------------

TRIM_COLUMNS = ("corner", "range", "code", "f0_hz", "q")


def run_trim():
    rows = []
    for name in corner_names():
        fits = trim.sweep(sim.corner(name), folder(f"trim/{name}"))
        for range_name in trim.RANGES:
            rows += [[name, range_name, code, fit.f0, fit.q]
                     for code, fit in enumerate(fits[range_name])]
        print(f"datasheet: trim sweep at {name} done", flush=True)
    write_csv("f0_code.csv", TRIM_COLUMNS, rows)


def trimmed(corner="tt"):
    """{range: (code, f0, Q)} at a corner, from f0_code.csv."""
    rows = read_csv("f0_code.csv", TRIM_COLUMNS)
    found = {}
    for range_name, (_, target, _, _) in trim.RANGES.items():
        entries = sorted((row for row in rows if row["corner"] == corner
                          and row["range"] == range_name), key=lambda row: row["code"])
        if len(entries) != trim.CODES:
            raise DatasheetError(f"f0_code.csv holds {len(entries)} codes for {corner}, "
                                 f"{range_name} range, not {trim.CODES}")
        code, _ = trim.best_code([row["f0_hz"] for row in entries], target)
        found[range_name] = (code, entries[code]["f0_hz"], entries[code]["q"])
    return found


# ------------------------------------------------------------------------------
# LP response to 1 GHz
# ------------------------------------------------------------------------------

LP_COLUMNS = ("range", "code", "freq_hz", "mag_db", "phase_deg")


def ac_body(plan, sweep, run_folder, vdd):
    start, stop, points = sweep
    lines = [
        "Vsupply vdd 0 {vdd}",
        "Vin1 in1_src 0 dc {agnd} ac 1",
        ".param code=0 range=0 range_end=0 t_range=1 r_pin=1k",
        ".include netlist/vddda.spice",
        ".include bench/fixture.spice",
        ".control",
        "set num_threads=1",
    ]
    for range_name, codes in plan.items():
        for code in codes:
            lines += trim.pin_lines(code, trim.RANGES[range_name][0], vdd)
            lines += [f"ac dec {points} {start:g} {stop:g}",
                      "let h = v(out) / v(in1_src)",
                      f"wrdata {run_folder}/h_{range_name}_{code:02d}.dat h",
                      "destroy all"]
    lines.append(".endc")
    return "\n".join(lines)


def run_lowpass():
    codes = trimmed("tt")
    plan = {name: sorted({*LP_CODES, codes[name][0]}) for name in trim.RANGES}
    corner_info = sim.corner("tt")
    run_folder = folder("lowpass")
    sim.run(sim.deck("LP AC response to 1 GHz", corner_info,
                     ac_body(plan, LP_SWEEP, run_folder, corner_info["vdd"])),
            run_folder, "lowpass")
    rows = []
    for range_name, range_codes in plan.items():
        for code in range_codes:
            freq, response = sim.read_complex(run_folder / f"h_{range_name}_{code:02d}.dat")
            magnitude = 20 * np.log10(np.abs(response))
            phase = np.degrees(np.unwrap(np.angle(response)))
            rows += [[range_name, code, float(f), float(m), float(p)]
                     for f, m, p in zip(freq, magnitude, phase)]
    write_csv("lp_filter.csv", LP_COLUMNS, rows)


def lp_curve(rows, range_name, code):
    curve = [row for row in rows if row["range"] == range_name and row["code"] == code]
    if len(curve) < 2:
        raise DatasheetError(f"lp_filter.csv has no curve for the {range_name} range, code {code}")
    return (np.array([row["freq_hz"] for row in curve]),
            np.array([row["mag_db"] for row in curve]))


def attenuation(freq, magnitude, at):
    """Attenuation below the 10 kHz gain at frequency at, in dB."""
    if not freq[0] <= at <= freq[-1]:
        raise DatasheetError(f"{at:.3g} Hz lies outside the LP sweep")
    return float(magnitude[0] - np.interp(np.log(at), np.log(freq), magnitude))


# ------------------------------------------------------------------------------
# f0 over temperature
# ------------------------------------------------------------------------------

TEMPERATURE_COLUMNS = ("range", "temp_c", "f0_hz", "q")


def run_temperature():
    codes = {name: entry[0] for name, entry in trimmed("tt").items()}
    order = sorted(set(codes.values()))
    rows = []
    for temp in TEMPERATURES:
        corner_info = temperature_corner(temp)
        fits = trim.sweep(corner_info, folder(f"temperature/{corner_info['name']}"), codes=order)
        for range_name, code in codes.items():
            fit = fits[range_name][order.index(code)]
            rows.append([range_name, temp, fit.f0, fit.q])
    write_csv("f0_temperature.csv", TEMPERATURE_COLUMNS, rows)


def drift(rows, range_name):
    """Least-squares f0 slope in ppm/K of f0 at 27 C, and the f0 span in percent."""
    entries = sorted((row for row in rows if row["range"] == range_name),
                     key=lambda row: row["temp_c"])
    temps = np.array([row["temp_c"] for row in entries])
    f0 = np.array([row["f0_hz"] for row in entries])
    if 27 not in temps or temps.size < 2:
        raise DatasheetError(f"f0_temperature.csv lacks 27 C or a second temperature, "
                             f"{range_name} range")
    reference = f0[list(temps).index(27)]
    slope = np.polyfit(temps, f0, 1)[0]
    return entries, float(slope / reference * 1e6), float(np.ptp(f0) / reference * 100)


# ------------------------------------------------------------------------------
# Supply rejection
# ------------------------------------------------------------------------------

PSRR_COLUMNS = ("range", "freq_hz", "psrr_db")
PSRR_FIGURES = [f"psrr_{name}_{point}_db" for name in ("high", "low")
                for point in ("100k", "1m", "f0", "100m")]


def run_psrr():
    run_folder = folder("psrr")
    log = sim.run(sim.deck("supply rejection", sim.corner("tt"), bench_text("psrr")),
                  run_folder, "psrr")
    figures = sim.read_values(log, PSRR_FIGURES)
    rows = []
    for range_name in trim.RANGES:
        freq, response = sim.read_complex(run_folder / f"psrr_{range_name}.dat")
        rows += [[range_name, float(f), float(20 * np.log10(abs(h)))]
                 for f, h in zip(freq, response)]
    write_csv("psrr.csv", PSRR_COLUMNS, rows)
    write_csv("psrr_figures.csv", ("name", "value"), figures.items())


# ------------------------------------------------------------------------------
# Output noise density
# ------------------------------------------------------------------------------

NOISE_COLUMNS = ("range", "freq_hz", "vn_nv_rthz")


def noise_body(code, range_name):
    """The noise bench's deck at any range, writing the output density."""
    level = trim.RANGES[range_name][0]
    start, stop, points = NOISE_SWEEP
    lines = noise.body(code).splitlines()
    changed = 0
    for index, line in enumerate(lines):
        if line.startswith(".param code="):
            lines[index] = (f".param code={code} range={level} range_end={level} "
                            "t_range=1 r_pin=1k")
            changed += 1
        elif line.startswith("noise "):
            lines[index] = f"noise v(out) vin1 dec {points} {start:g} {stop:g}"
            changed += 1
    if changed != 2 or lines[-1] != ".endc":
        raise DatasheetError("the noise bench's deck no longer has the lines that are replaced")
    return "\n".join(lines[:-1] + ["setplot noise1", f"wrdata noise_{range_name}.dat onoise_spectrum",
                                   ".endc"])


def run_noise():
    corner_info = sim.corner("tt")
    rows = []
    for range_name, (code, _, _) in trimmed("tt").items():
        run_folder = folder(f"noise/{range_name}")
        sim.run(sim.deck("LP output noise density", corner_info, noise_body(code, range_name)),
                run_folder, "noise")
        freq, (density,) = spectrum.read_columns(run_folder / f"noise_{range_name}.dat")
        if not np.all(density > 0):
            raise DatasheetError(f"noise density of the {range_name} range is not positive")
        rows += [[range_name, float(f), float(v * 1e9)] for f, v in zip(freq, density)]
    write_csv("noise_filter.csv", NOISE_COLUMNS, rows)


def integrated_uv(rows, range_name, band=NOISE_BAND):
    entries = [row for row in rows if row["range"] == range_name
               and band[0] <= row["freq_hz"] <= band[1] * (1 + 1e-9)]
    freq = np.array([row["freq_hz"] for row in entries])
    density = np.array([row["vn_nv_rthz"] for row in entries]) * 1e-9
    return float(np.sqrt(np.trapezoid(density ** 2, freq)) * 1e6)


# ------------------------------------------------------------------------------
# Range change and power-up
# ------------------------------------------------------------------------------

RANGESTEP_FIGURES = ["step_mv", "settle_us"]
STARTUP_FIGURES = ["startup_us", "supply_ua", "driven_mv", "recover_ns", "shift_mv"]


def run_transients():
    corner_info = sim.corner("tt")

    run_folder = folder("rangestep")
    text = insert_before_endc(bench_text("rangestep"), ["wrdata rangestep.dat v(out)"])
    log = sim.run(sim.deck("range change", corner_info, text), run_folder, "rangestep")
    figures = sim.read_values(log, RANGESTEP_FIGURES)
    time_s, (out,) = spectrum.read_columns(run_folder / "rangestep.dat")
    window = (time_s >= RANGESTEP_SPAN[0]) & (time_s <= RANGESTEP_SPAN[1])
    time_s, out = downsample([time_s[window], out[window]])
    write_csv("rangestep.csv", ("time_us", "out_mv"),
              [[float(t * 1e6), float(v * 1e3)] for t, v in zip(time_s, out)])

    # v(vdd) is saved beside the deck's own vectors, so its figures stay as they are
    run_folder = folder("startup")
    text = re.sub(r"(?m)^(save .*)$", r"\1\nsave v(vdd)", bench_text("startup"), count=1)
    text = insert_before_endc(text, ["wrdata startup.dat v(vdd) v(out)"])
    log = sim.run(sim.deck("power-up", corner_info, text), run_folder, "startup")
    figures.update(sim.read_values(log, STARTUP_FIGURES))
    time_s, (vdd, out) = spectrum.read_columns(run_folder / "startup.dat")
    time_s, vdd, out = downsample([time_s, vdd, out])
    write_csv("startup.csv", ("time_us", "vdd_v", "out_mv"),
              [[float(t * 1e6), float(s), float(v * 1e3)] for t, s, v in zip(time_s, vdd, out)])
    write_csv("transient_figures.csv", ("name", "value"), figures.items())


# ------------------------------------------------------------------------------
# THD against output amplitude
# ------------------------------------------------------------------------------

THD_COLUMNS = ("corner", "out_mvpp", "thd_dbc")


def thd_deck(scale):
    """The thd bench at one out_scale, cut after its 1 MHz tone."""
    # the tones sit in an include shared with the THD share benches
    tones = (sim.ROOT / "bench" / "thd_tones.spice").read_text()
    text = bench_text("thd").replace(".include bench/thd_tones.spice", tones)
    text, count = re.subn(r"(?m)^\.param out_scale=1 cm=0$", f".param out_scale={scale:g} cm=0",
                          text)
    head, marker, _ = text.partition("wrdata thd_dbc.dat v(out)")
    if count != 1 or not marker:
        raise DatasheetError("the thd bench no longer has its out_scale line or its 1 MHz run")
    return head + marker + "\n.endc\n"


def run_thd():
    tone = post.THD_TONES["thd_dbc"]
    rows = []
    for corner in THD_CORNERS:
        corner_info = sim.corner(corner)
        for scale in THD_SCALES:
            run_folder = folder(f"thd/{corner}_{scale:g}")
            sim.run(sim.deck("THD at 1 MHz", corner_info, thd_deck(scale)), run_folder, "thd")
            time_s, (out,) = spectrum.read_columns(run_folder / "thd_dbc.dat")
            rows.append([corner, 2e3 * float(spectrum.tones(time_s, out, [tone])[0]),
                         spectrum.thd_db(time_s, out, tone)])
    write_csv("thd_amplitude.csv", THD_COLUMNS, rows)


# ------------------------------------------------------------------------------
# Record
# ------------------------------------------------------------------------------

RUNS = {
    "trim":        run_trim,
    "lowpass":     run_lowpass,
    "temperature": run_temperature,
    "psrr":        run_psrr,
    "noise":       run_noise,
    "transients":  run_transients,
    "thd":         run_thd,
}


def provenance():
    commit = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=sim.ROOT,
                            capture_output=True, text=True, check=True).stdout.strip()
    local = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--",
                            ".", ":!doc/datasheet_runs.rst"],
                           cwd=sim.ROOT, capture_output=True, text=True, check=True).stdout
    date = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
    return {"date": date, "commit": commit + (" with local changes" if local.strip() else "")}


def figure_values(name):
    return {row["name"]: row["value"] for row in read_csv(name, ("name", "value"))}


def read_provenance():
    path = BUILD / "provenance.csv"
    if not path.is_file():
        raise DatasheetError(f"{path} is missing; run make datasheet-runs")
    with open(path, newline="") as handle:
        found = {row["name"]: row["value"] for row in csv.DictReader(handle)}
    if set(found) != {"date", "commit"}:
        raise DatasheetError(f"{path} does not name the date and the commit")
    return found


def trim_section():
    rows = []
    for corner in corner_names():
        for range_name, (code, f0, q) in trimmed(corner).items():
            target = trim.RANGES[range_name][1]
            rows.append([corner, range_name, code, f"{f0 / 1e6:.3f}",
                         f"{(f0 / target - 1) * 100:+.2f}", f"{q:.3f}"])
    return [*title("2 Trim over the corners"),
            *paragraph("All 64 codes were swept in both ranges at each corner of the "
                       "specification, and f0 and Q were fitted to the pole pair of each AC "
                       "response. The trimmed code is the one whose f0 lies nearest 10 MHz in the "
                       "high range and 2.5 MHz in the low range. The schematic's trimmed code, "
                       "its f0 and its Q at each corner are given in the following table."),
            *table(["corner", "range", "code", "f0 (MHz)", "error (%)", "Q"], rows)]


def lowpass_section():
    rows_csv = read_csv("lp_filter.csv", LP_COLUMNS)
    rows = []
    for range_name, (code, f0, _) in trimmed("tt").items():
        freq, magnitude = lp_curve(rows_csv, range_name, code)
        stop = [attenuation(freq, magnitude, k * f0) for k in STOP_MULTIPLES]
        beyond = freq >= STOP_MULTIPLES[-1] * f0
        least = float(magnitude[0] - magnitude[beyond].max())
        at = freq[beyond][np.argmax(magnitude[beyond])]
        rows.append([range_name, code, f"{f0 / 1e6:.3f}", *(f"{value:.1f}" for value in stop),
                     f"{least:.1f} at {at / 1e6:.0f} MHz"])
    return [*title("3 LP response and stopband"),
            *paragraph("The AC response from in1_src to out was run at tt from 10 kHz to 1 GHz "
                       "at codes 0, 32 and 63 and at the trimmed code of each range, on the "
                       "schematic. Attenuation is taken below the gain at 10 kHz, at multiples of "
                       "the f0 fitted at the trimmed code. The stopband at the trimmed tt code "
                       "of each range is given in the following table."),
            *table(["range", "code", "f0 (MHz)", "at 2 f0 (dB)", "at 4 f0 (dB)",
                    "at 10 f0 (dB)", "least, 10 f0 to 1 GHz (dB)"], rows)]


def temperature_section():
    rows_csv = read_csv("f0_temperature.csv", TEMPERATURE_COLUMNS)
    codes = trimmed("tt")
    rows = []
    for range_name in trim.RANGES:
        entries, slope, span = drift(rows_csv, range_name)
        by_temp = {row["temp_c"]: row for row in entries}
        rows.append([range_name, codes[range_name][0],
                     *(f"{by_temp[temp]['f0_hz'] / 1e6:.3f}" for temp in TEMPERATURES),
                     f"{slope:+.0f}", f"{span:.2f}"])
    return [*title("4 f0 over temperature"),
            *paragraph("f0 was fitted at the trimmed tt code of each range with tt devices, "
                       "typical passives and a 1.2 V supply, at six temperatures, on the "
                       "schematic. The drift is the least-squares slope of f0 against "
                       "temperature, relative to f0 at 27 C, and the span is the spread of f0 "
                       "over the whole range. Both are given with f0 at each temperature in the "
                       "following table."),
            *table(["range", "code", *(f"{temp} C (MHz)" for temp in TEMPERATURES),
                    "drift (ppm/K)", "span (%)"], rows)]


def psrr_section():
    values = figure_values("psrr_figures.csv")
    rows = []
    for range_name in trim.RANGES:
        rows.append([range_name, *(f"{values[f'psrr_{range_name}_{point}_db']:.1f}"
                                   for point in ("100k", "1m", "f0", "100m"))])
    return [*title("5 Supply rejection"),
            *paragraph("bench/psrr.sp drives the supply with a unit AC source while in1 is held "
                       "at the analog ground through its 1 kOhm source, at code 32 and tt. The "
                       "ratio v(out)/v(vdd) of the schematic, in dB, is given in the following "
                       "table, at the nominal f0 of each range (10 MHz and 2.5 MHz)."),
            *table(["range", "100 kHz (dB)", "1 MHz (dB)", "f0 (dB)", "100 MHz (dB)"], rows)]


def noise_section():
    rows_csv = read_csv("noise_filter.csv", NOISE_COLUMNS)
    rows = []
    for range_name, (code, f0, _) in trimmed("tt").items():
        entries = [row for row in rows_csv if row["range"] == range_name]
        freq = np.array([row["freq_hz"] for row in entries])
        density = np.array([row["vn_nv_rthz"] for row in entries])
        points = [float(np.interp(np.log(at), np.log(freq), density)) for at in (100e3, 1e6, f0)]
        rows.append([range_name, code, *(f"{value:.0f}" for value in points),
                     f"{integrated_uv(rows_csv, range_name):.0f}"])
    return [*title("6 Output noise"),
            *paragraph("The output noise density at out was taken from .noise at tt, at the "
                       "trimmed code of each range, from 10 kHz to 100 MHz on the schematic. The "
                       "density at three frequencies and its integral from 10 kHz to 10 MHz are "
                       "given in the following table."),
            *table(["range", "code", "100 kHz (nV/rtHz)", "1 MHz (nV/rtHz)", "f0 (nV/rtHz)",
                    "10 kHz to 10 MHz (uV rms)"], rows)]


def transient_section():
    values = figure_values("transient_figures.csv")
    rows = [
        ["range change", "step at out", f"{values['step_mv']:.0f} mV"],
        ["range change", "settling to 1 mV", f"{values['settle_us']:.2f} us"],
        ["power-up", "settling to 1 mV from the ramp start", f"{values['startup_us']:.2f} us"],
        ["power-up", "supply current", f"{values['supply_ua']:.0f} uA"],
        ["overdrive", "out while in1 is driven", f"{values['driven_mv']:+.0f} mV"],
        ["overdrive", "recovery to 1 mV", f"{values['recover_ns']:.0f} ns"],
        ["overdrive", "idle shift after recovery", f"{values['shift_mv']:+.2f} mV"],
    ]
    return [*title("7 Range change and power-up"),
            *paragraph("The rangestep and startup benches were run at tt and code 32 on the "
                       "schematic, with their waveforms written beside the figures that they "
                       "print. The range changes from high to low at 10 us. The supply ramps "
                       "from zero over 10 us, and in1 is driven 0.4 V above the analog ground "
                       "from 20 us to 22 us. The figures are given in the following table."),
            *table(["run", "figure", "value"], rows)]


def thd_section():
    rows_csv = read_csv("thd_amplitude.csv", THD_COLUMNS)
    rows = [[row["corner"], f"{row['out_mvpp']:.0f}", f"{row['thd_dbc']:.1f}"] for row in rows_csv]
    return [*title("8 THD against output amplitude"),
            *paragraph("The thd bench sizes in1 for 100 mVpp at out by an AC run, and its 1 MHz "
                       "tone in the high range at code 32 was run with that drive scaled by 1 to "
                       "3 (out_scale), at tt and slow on the schematic. THD over five harmonics "
                       "is given in the following table."),
            *table(["corner", "out (mVpp)", "THD (dBc)"], rows)]


def document(origin):
    banner = "clutch-biquad datasheet runs"
    lines = [
        ".. Generated by make datasheet-runs (python3 -m clutchbiquad.datasheet runs)",
        f".. on {origin['date']}, commit {origin['commit']}; edits are lost on the next run.",
        "",
        "=" * len(banner),
        banner,
        "=" * len(banner),
        "",
        *title("1 Runs"),
        *paragraph("The datasheet's plots and the tables below come from transistor runs of the "
                   "filter outside signoff, on the schematic netlists in netlist/ with their "
                   "estimated wire loads, so no figure here is from an extracted layout. Every "
                   "run used one ngspice thread, and no run draws random numbers. The curves "
                   "are kept in build/datasheet/ and drawn by make plots."),
        *trim_section(),
        *lowpass_section(),
        *temperature_section(),
        *psrr_section(),
        *noise_section(),
        *transient_section(),
        *thd_section(),
    ]
    return "\n".join(lines).rstrip() + "\n"


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("action", choices=("runs", "record"),
                        help="runs: simulate, then write the record; record: the record alone")
    parser.add_argument("--only", nargs="+", choices=tuple(RUNS), default=tuple(RUNS),
                        help="runs to make (the rest are read from build/datasheet)")
    args = parser.parse_args(argv)

    try:
        if args.action == "runs":
            write_csv("provenance.csv", ("name", "value"), provenance().items())
            for name in args.only:
                start = time.monotonic()
                RUNS[name]()
                print(f"datasheet: {name} in {(time.monotonic() - start) / 60:.1f} min", flush=True)
        origin = read_provenance()
        DOC.write_text(document(origin))
    except (DatasheetError, sim.SimulationError, spectrum.WaveformError, ValueError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {DOC.relative_to(sim.ROOT)} and {BUILD.relative_to(sim.ROOT)}/*.csv")
    return 0


if __name__ == "__main__":
    sys.exit(main())
