#-------------------------------------------------------------------------------
# noise.py  output noise of the LP response at its own trimmed code
#-------------------------------------------------------------------------------
"""Noise bench: python3 -m clutchbiquad.noise.

Finds the high-range trimmed code by its own trim search, since benches
share no results, then integrates the .noise output density at out from
10 kHz to 10 MHz.
"""

import sys

from . import sim, trim

BAND = (10e3, 10e6)


def body(code):
    return "\n".join([
        "Vsupply vdd 0 {vdd}",
        "Vin1 in1_src 0 dc {agnd} ac 1",
        f".param code={code} range=0 range_end=0 t_range=1 r_pin=1k",
        ".include netlist/vddda.spice",
        ".include bench/fixture.spice",
        "* KLU breaks .noise, so the older Sparse solver is selected",
        ".options sparse",
        ".control",
        "set num_threads=1",
        f"noise v(out) vin1 dec 40 {BAND[0]:g} {BAND[1]:g}",
        "let out_uvrms = onoise_total * 1e6",
        'echo "out_uvrms = $&out_uvrms"',
        ".endc",
    ])


def main():
    corner_info = sim.corner()
    folder = sim.work_folder("noise")
    try:
        fits = trim.sweep(corner_info, folder, ranges=("high",))
        code, _ = trim.best_code([fit.f0 for fit in fits["high"]], trim.RANGES["high"][1])
        log = sim.run(sim.deck("LP output noise", corner_info, body(code)), folder, "noise")
        values = sim.read_values(log, ["out_uvrms"])
    except sim.SimulationError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1
    if values["out_uvrms"] <= 0:
        print("noise: integrated noise is not positive", file=sys.stderr)
        return 1
    print(f"noise_code = {code}")
    print(f"out_uvrms = {values['out_uvrms']:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
