#-------------------------------------------------------------------------------
# post.py  figures from the waveforms that the benches write
#-------------------------------------------------------------------------------
"""Post-processing of bench runs: python3 -m clutchbiquad.post BENCH.

Reads the files that the deck wrote in its run folder and prints
'name = number' lines.  Exits non-zero when a file is missing or garbled.
"""

import os
import sys
from pathlib import Path

import numpy as np

from . import extract, sim, spectrum

# range: (pass tone, stop tone) in Hz, as the lowpass deck drives them
LOWPASS_TONES = {"high": (1e6, 60e6), "low": (250e3, 15e6)}
THD_TONES = {"thd_dbc": 1e6, "thd_f0_dbc": 10e6, "thd_f0_low_dbc": 2.5e6}


def db(ratio):
    return float(20 * np.log10(ratio))


def lowpass(folder):
    values = {}
    for name, (pass_tone, stop_tone) in LOWPASS_TONES.items():
        time, (source, out) = spectrum.read_columns(folder / f"lowpass_{name}.dat")
        gain_in = spectrum.tones(time, source, [pass_tone, stop_tone])
        gain_out = spectrum.tones(time, out, [pass_tone, stop_tone])
        values[f"pass_{name}_db"] = db(gain_out[0] / gain_in[0])
        values[f"stop_{name}_db"] = -db(gain_out[1] / gain_in[1])
    return values


def thd(folder):
    values = {}
    for name, tone in THD_TONES.items():
        time, (out,) = spectrum.read_columns(folder / f"{name}.dat")
        values[name] = spectrum.thd_db(time, out, tone)
        values[name.replace("dbc", "out_mvpp")] = 2e3 * spectrum.tones(time, out, [tone])[0]
    return values


# wrdata columns of the headroom deck, after time and out
HEADROOM_COLUMNS = {
    "tail": ["gm_tail1", "gm_tail2", "gm_tail3",
             "dda_tail_z", "dda_tail_n", "dda_tail_p", "dda_tail_w"],
    "pair": ["gm_a1", "gm_a2", "gm_a3", "gm_b1", "gm_b2", "gm_b3",
             "dda_z", "dda_n", "dda_p", "dda_w"],
    "mirror": ["gm_source_a", "gm_source_b"],
    "sink": ["gm_sink_out"],
    "cascode": ["gm_casc_out"],
    "drive": ["dda_drive"],
    "dda_sink": ["dda_sink"],
    "dda_cascode": ["dda_sink_casc"],
}
HEADROOM_CASES = 4


def headroom(folder):
    names = [name for group in HEADROOM_COLUMNS.values() for name in group]
    least = {group: np.inf for group in HEADROOM_COLUMNS}
    swing = np.inf
    for case in range(1, HEADROOM_CASES + 1):
        time, columns = spectrum.read_columns(folder / f"headroom_{case}.dat")
        if len(columns) != len(names) + 1:
            raise spectrum.WaveformError(
                f"headroom_{case}.dat holds {len(columns)} vectors, not {len(names) + 1}")
        swing = min(swing, float(np.ptp(columns[0])))
        by_name = dict(zip(names, columns[1:]))
        for group, members in HEADROOM_COLUMNS.items():
            least[group] = min(least[group], min(float(np.min(by_name[name])) for name in members))
    return {
        "tail_vds_mv": 1e3 * least["tail"],
        "pair_vds_mv": 1e3 * least["pair"],
        "mirror_vsd_mv": 1e3 * least["mirror"],
        "drive_vsd_mv": 1e3 * least["drive"],
        "gm_sink_vds_mv": 1e3 * least["sink"],
        "gm_casc_vds_mv": 1e3 * least["cascode"],
        "sink_vds_mv": 1e3 * least["dda_sink"],
        "sink_casc_vds_mv": 1e3 * least["dda_cascode"],
        "out_mvpp": 1e3 * swing,
    }


def pins(folder):
    freq, response = sim.read_complex(folder / "pins_ac.dat")
    fit = extract.pole_pair(freq, response)
    return {"f0_default_mhz": fit.f0 / 1e6, "q_default": fit.q}


BENCHES = {"lowpass": lowpass, "thd": thd, "headroom": headroom, "pins": pins}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: python3 -m clutchbiquad.post {{{','.join(BENCHES)}}}", file=sys.stderr)
        return 2
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        values = BENCHES[argv[0]](folder)
    except (spectrum.WaveformError, extract.ExtractionError, sim.SimulationError) as error:
        print(f"post {argv[0]}: {error}", file=sys.stderr)
        return 1
    for key, value in values.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
