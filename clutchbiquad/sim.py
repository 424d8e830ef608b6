#-------------------------------------------------------------------------------
# sim.py  ngspice decks and runs for the command benches
#-------------------------------------------------------------------------------
"""Deck assembly and ngspice runs.

Inside signoff the corner header and the leaf cells come from
$SIGNOFF_HEADER and $SIGNOFF_NETLIST.  Outside it (make filter) the header
is built here from the corner table of the locked limits, and the leaf cells
are read from netlist/.
"""

import os
import re
import subprocess
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "clutch_biquad.limits.toml"
LEAF_CELLS = ("gm_cell", "dda", "bias_dac", "range_bank")
MODELS = "$PDK_ROOT/ihp-sg13g2/libs.tech/ngspice"
OSDI = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")


class SimulationError(RuntimeError):
    """ngspice failed, or left out a result that the bench needs."""


# ------------------------------------------------------------------------------
# Corner
# ------------------------------------------------------------------------------

def corner(name=None):
    """The corner as a dict, from signoff's environment or the limits file."""
    if name is None and os.environ.get("SIGNOFF_CORNER"):
        return {
            "name": os.environ["SIGNOFF_CORNER"],
            "vdd": float(os.environ["SIGNOFF_VDD"]),
            "temp": float(os.environ["SIGNOFF_TEMP"]),
            "agnd": float(os.environ["SIGNOFF_AGND"]),
            "ibias": float(os.environ["SIGNOFF_IBIAS"]),
            "header": Path(os.environ["SIGNOFF_HEADER"]).read_text(),
            "cells": Path(os.environ["SIGNOFF_NETLIST"]).read_text(),
        }

    name = name or "tt"
    with open(LIMITS, "rb") as handle:
        table = {c["name"]: c for c in tomllib.load(handle)["corner"]}
    if name not in table:
        raise SimulationError(f"no corner {name!r} in {LIMITS.name}")
    entry = table[name]
    models = os.path.expandvars(MODELS) + "/models"
    header = "\n".join([
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{entry['process']}",
        f".lib {models}/cornerRES.lib res_{entry.get('res', 'typ')}",
        f".lib {models}/cornerCAP.lib cap_{entry.get('cap', 'typ')}",
        f".temp {entry['temp']}",
        f".param vdd={entry['vdd']}",
        *(f".param {key}={value}" for key, value in entry["params"].items()),
    ])
    cells = "\n".join((ROOT / "netlist" / f"{cell}.spice").read_text() for cell in LEAF_CELLS)
    return {"name": name, "vdd": entry["vdd"], "temp": entry["temp"],
            "agnd": entry["params"]["agnd"], "ibias": entry["params"]["ibias"],
            "header": header, "cells": cells}


def header(name, process, vdd, temp, res, cap, params):
    """Corner header for any crossing of process, supply, temperature and passives."""
    models = os.path.expandvars(MODELS) + "/models"
    return "\n".join([
        f"* {name}",
        f".lib {models}/cornerMOSlv.lib mos_{process}",
        f".lib {models}/cornerRES.lib res_{res}",
        f".lib {models}/cornerCAP.lib cap_{cap}",
        f".temp {temp}",
        f".param vdd={vdd}",
        *(f".param {key}={value}" for key, value in params.items()),
    ])


# ------------------------------------------------------------------------------
# Deck and run
# ------------------------------------------------------------------------------

def deck(title, corner_info, body):
    """A whole deck: header, leaf cells and the bench body."""
    return "\n".join([f"* {title}", corner_info["header"], corner_info["cells"], body, ".end", ""])


def spiceinit():
    osdi = os.path.expandvars(MODELS) + "/osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    lines += [f"osdi {osdi}/{name}" for name in OSDI]
    lines.append(f"setcs sourcepath = ( $sourcepath {ROOT} )")
    return "\n".join(lines) + "\n"


def run(text, folder, name="run"):
    """Run one deck in folder; return its log.  Raises on any failure."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder,
                            capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    # singular-matrix warnings during gmin stepping are not failures; a
    # failed analysis leaves its data out, which the readers catch
    bad = [line for line in log.splitlines()
           if re.match(r"\s*error\b", line, re.I) or re.search(r"timestep too small|aborted", line, re.I)]
    if result.returncode != 0 or bad:
        detail = "; ".join(bad[:5]) or f"exit code {result.returncode}"
        raise SimulationError(f"ngspice failed in {path}: {detail}")
    return log


def read_complex(path):
    """Read a wrdata file of one complex vector: frequency, real, imaginary."""
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise SimulationError(f"ngspice wrote no data to {path}")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] < 3 or not np.all(np.isfinite(data)):
        raise SimulationError(f"{path} is not a finite complex sweep")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def read_values(log, names):
    """Read 'name = number' lines of a log; every name must be there."""
    found = {}
    for name in names:
        match = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", log, re.M)
        if not match:
            raise SimulationError(f"ngspice printed no value for {name}")
        value = float(match[-1])
        if not np.isfinite(value):
            raise SimulationError(f"{name} is {value}")
        found[name] = value
    return found


def work_folder(default):
    return Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / default)
