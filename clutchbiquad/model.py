#-------------------------------------------------------------------------------
# model.py  small-signal model of the LP biquad
#-------------------------------------------------------------------------------
"""Small-signal model of the LP biquad, built from block bench figures.

N and P of the dda both sit on in3, so its tracking gains give
V_W = beta_z V_Z + (beta_p - beta_n) V_in3.  With V_in on in1 the nodes obey

    out:  (Y1 + s C_x + G1 + G2) V_x - G1 V_w - G2 V_in3 = s C_couple V_in + Y1 V_in2
    z:    gm (V_in - V_x) = (Y2 + g_z + s C_z) V_z - Y2 V_in3
    w:    V_w = beta V_z + (beta_p - beta_n) V_in3,
          beta = beta_z exp(-s tau) / (1 + s / w3)

where gm carries the gm_cell's own lag, exp(-s tau_gm) / (1 + s T_gm), Y1 and
Y2 are the range bank's admittances, C_x and C_z gather the gate, wiring,
resistor and load capacitance of each node, and C_couple is the part of the
gm_cell's inn capacitance that returns through inp.  In the LP wiring in2
and in3 sit at the analog ground, so V_in2 = V_in3 = 0 and

    D     = (Y1 + s C_x + G1 + G2)(Y2 + g_z + s C_z) + G1 gm beta
    H_LP  = [s C_couple (Y2 + g_z + s C_z) + G1 gm beta] / D

At DC this gives 1 / (1 + g_z (G1 + G2) / (G1 gm beta_z)).  With ideal parts
(unit tracking gains, no g_z, no lag and no parasitics) it is

    H = [gm / (R1 C1 C2)] / (s^2 + s (G1 + G2) / C1 + gm / (R1 C1 C2))
"""

from dataclasses import dataclass, fields, replace

import numpy as np

from . import extract

CODES = 64
RANGES = ("high", "low")
BOLTZMANN = 1.380649e-23

# Fixture and chip-top loads, as in bench/fixture.spice and the netlists
LOAD_OUT = 0.5e-12         # Cload on out
WIRE_OUT = 20e-15          # Cw_out in clutch_biquad
WIRE_Z = 10e-15            # Cw_z in clutch_biquad
BANK_READING = 10e6        # frequency of the range bank bench's high-range reading


class ModelError(ValueError):
    """A block figure is missing, garbled or out of its physical range."""


# ------------------------------------------------------------------------------
# Parameters
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Parameters:
    """Every quantity of the model in SI units, at the block benches' corner."""
    temperature: float      # K, of the block benches
    ib: tuple               # I_B at codes 0, 32 and 63, A
    gm: tuple               # (I_B, gm) pairs of the gm_cell bench, A and S
    gz: tuple               # (I_B, g_z) pairs, A and S
    pole_gm: tuple          # (I_B, time constant of the gm pole) pairs, A and s
    tau_gm: tuple           # (I_B, delay of gm beyond that pole) pairs, A and s
    c_inn: float            # gm_cell capacitance at inn, F
    c_couple: float         # part of c_inn that returns through inp, F
    c_z_gm: float           # gm_cell capacitance on z, F
    beta_z: float
    beta_n: float
    beta_p: float
    f3_dda: float           # -3 dB frequency of W/Z, Hz
    tau_dda: float          # dda excess delay beyond that pole, s
    c_z_dda: float          # dda capacitance at z, F
    c1_high: float          # range bank at out, high and low range, F
    c1_low: float
    c2_high: float          # range bank at z, F
    c2_low: float
    r_switch1: float        # section switch resistance, ohm
    r_switch2: float
    hold1_c: float          # high range, extra capacitance below the hold doublet at out, F
    hold1_f: float          # frequency of that doublet's pole, Hz
    hold2_c: float          # the same at z
    hold2_f: float
    r1: float               # ohm
    r2: float
    c_r1: float             # substrate capacitance of each resistor, F
    c_r2: float
    c_load: float = LOAD_OUT + WIRE_OUT
    c_wire_z: float = WIRE_Z

    def __post_init__(self):
        for field in fields(self):
            value = getattr(self, field.name)
            numbers = np.ravel(np.asarray(value, dtype=float)) if not isinstance(value, str) else None
            if numbers is None or numbers.size == 0 or not np.all(np.isfinite(numbers)):
                raise ModelError(f"parameter {field.name} is not a finite number: {value!r}")
        for name in ("temperature", "r1", "r2", "beta_z", "f3_dda", "hold1_f", "hold2_f"):
            if getattr(self, name) <= 0:
                raise ModelError(f"parameter {name} must be positive, got {getattr(self, name)}")
        if self.c1_high <= 0 or self.c2_high <= 0:
            raise ModelError("range bank capacitances must be positive")
        if self.c1_low < self.c1_high or self.c2_low < self.c2_high:
            raise ModelError("the low range must add capacitance to both nodes")
        for name in ("gm", "gz", "pole_gm", "tau_gm"):
            pairs = np.asarray(getattr(self, name), dtype=float)
            if pairs.ndim != 2 or pairs.shape[1] != 2 or pairs.shape[0] < 2:
                raise ModelError(f"parameter {name} needs two or more (I_B, value) pairs")
            if np.any(pairs[:, 0] <= 0) or np.any(np.diff(pairs[:, 0]) <= 0):
                raise ModelError(f"the I_B points of {name} must be positive and rising")
        if np.any(np.asarray(self.gm)[:, 1] <= 0):
            raise ModelError("gm must be positive at every I_B point")
        if len(self.ib) != 3 or not 0 < self.ib[0] < self.ib[1] < self.ib[2]:
            raise ModelError("I_B at codes 0, 32 and 63 must be positive and rising")

    @classmethod
    def from_figures(cls, figures, temperature_c):
        """Parameters from the figures of the block benches, {bench: {name: value}}."""
        def take(bench, name):
            try:
                value = figures[bench][name]
            except KeyError:
                raise ModelError(f"block bench {bench} gave no figure {name}") from None
            try:
                value = float(value)
            except (TypeError, ValueError):
                raise ModelError(f"figure {bench}.{name} is not a number: {value!r}") from None
            if not np.isfinite(value):
                raise ModelError(f"figure {bench}.{name} is {value}")
            return value

        codes = (0, 32, 63)
        bench_ib = [take("gm_cell", f"ib_ua_code{c}") * 1e-6 for c in codes]
        return cls(
            temperature=temperature_c + 273.15,
            ib=tuple(take("bias_dac", f"ib_ua_code{c}") * 1e-6 for c in codes),
            gm=tuple((i, take("gm_cell", f"gm_us_code{c}") * 1e-6) for i, c in zip(bench_ib, codes)),
            gz=tuple((i, take("gm_cell", f"gz_us_code{c}") * 1e-6) for i, c in zip(bench_ib, codes)),
            pole_gm=tuple((i, take("gm_cell", f"gm_pole_ns_code{c}") * 1e-9)
                          for i, c in zip(bench_ib, codes)),
            tau_gm=tuple((i, take("gm_cell", f"gm_delay_ns_code{c}") * 1e-9)
                         for i, c in zip(bench_ib, codes)),
            c_inn=take("gm_cell", "cinn_ff") * 1e-15,
            c_couple=take("gm_cell", "ccouple_ff") * 1e-15,
            c_z_gm=take("gm_cell", "cz_ff") * 1e-15,
            beta_z=take("dda", "beta_z"),
            beta_n=take("dda", "beta_n"),
            beta_p=take("dda", "beta_p"),
            f3_dda=take("dda", "f3_mhz") * 1e6,
            tau_dda=take("dda", "delay_ns") * 1e-9,
            c_z_dda=take("dda", "cz_ff") * 1e-15,
            c1_high=take("range_bank", "c1_high_pf") * 1e-12,
            c1_low=take("range_bank", "c1_low_pf") * 1e-12,
            c2_high=take("range_bank", "c2_high_pf") * 1e-12,
            c2_low=take("range_bank", "c2_low_pf") * 1e-12,
            r_switch1=take("range_bank", "r_switch1_ohm"),
            r_switch2=take("range_bank", "r_switch2_ohm"),
            hold1_c=take("range_hold", "hold1_ff") * 1e-15,
            hold1_f=take("range_hold", "hold1_mhz") * 1e6,
            hold2_c=take("range_hold", "hold2_ff") * 1e-15,
            hold2_f=take("range_hold", "hold2_mhz") * 1e6,
            r1=take("resistors", "r1_ohm"),
            r2=take("resistors", "r2_ohm"),
            c_r1=take("resistors", "cr1_ff") * 1e-15,
            c_r2=take("resistors", "cr2_ff") * 1e-15,
        )


# ------------------------------------------------------------------------------
# Bias and transconductance
# ------------------------------------------------------------------------------

def bias_current(params, code):
    """I_B of the DAC: base leg, bit 5 and the lower bits as equal units."""
    if not (isinstance(code, (int, np.integer)) and 0 <= code < CODES):
        raise ModelError(f"code must be an integer from 0 to {CODES - 1}, got {code!r}")
    base, middle, top = params.ib
    msb = middle - base
    unit = (top - middle) / 31
    return base + msb * (code >> 5) + unit * (code & 31)


def _log_interpolate(pairs, current):
    """Piecewise power law through (I_B, value) pairs, end slopes outside."""
    pairs = np.asarray(pairs, dtype=float)
    if not np.any(pairs[:, 1]):
        return 0.0
    x = np.log(pairs[:, 0])
    y = np.log(np.maximum(pairs[:, 1], 1e-30))
    k = int(np.clip(np.searchsorted(x, np.log(current)) - 1, 0, len(x) - 2))
    slope = (y[k + 1] - y[k]) / (x[k + 1] - x[k])
    return float(np.exp(y[k] + slope * (np.log(current) - x[k])))


def transconductance(params, current, temperature=None):
    """gm at I_B; in weak inversion gm scales as I_B / (n U_T), so as 1/T."""
    temperature = params.temperature if temperature is None else temperature
    return _log_interpolate(params.gm, current) * params.temperature / temperature


def output_conductance(params, current):
    """g_z of the gm_cell at I_B."""
    return _log_interpolate(params.gz, current)


# ------------------------------------------------------------------------------
# Node admittances
# ------------------------------------------------------------------------------

def bank_admittance(c_high, c_low, r_switch, s, range_name, hold_c=0.0, hold_f=1.0):
    """Range bank at one node: the section joins through its switch in the low range.

    In the high range the section hangs from the node through the hold PMOS
    with its bottom plate to vss, which adds hold_c below a doublet at hold_f.
    c_high is the bank bench's reading at BANK_READING.
    """
    if range_name == "high":
        pole = 2 * np.pi * hold_f
        reading = pole**2 / ((2 * np.pi * BANK_READING)**2 + pole**2)
        return s * (c_high + hold_c * (pole / (s + pole) - reading))
    if range_name == "low":
        section = c_low - c_high
        return s * c_high + s * section / (1 + s * section * r_switch)
    raise ModelError(f"range must be one of {RANGES}, got {range_name!r}")


def tracking_gain(params, s):
    """W/Z of the dda with n and p on in3."""
    return params.beta_z * np.exp(-s * params.tau_dda) / (1 + s / (2 * np.pi * params.f3_dda))


# ------------------------------------------------------------------------------
# Transfer functions
# ------------------------------------------------------------------------------

def _nodes(params, code, range_name, freq, temperature):
    s = 2j * np.pi * np.asarray(freq, dtype=float)
    current = bias_current(params, code)
    pole = _log_interpolate(params.pole_gm, current)
    delay = _log_interpolate(params.tau_gm, current)
    gm = transconductance(params, current, temperature) * np.exp(-s * delay) / (1 + s * pole)
    g_z = output_conductance(params, current)
    beta = tracking_gain(params, s)

    c_x = params.c_load + params.c_inn + (params.c_r1 + params.c_r2) / 2
    c_z = params.c_z_gm + params.c_z_dda + params.c_wire_z
    y_x = (bank_admittance(params.c1_high, params.c1_low, params.r_switch1, s, range_name,
                           params.hold1_c, params.hold1_f)
           + s * c_x + 1 / params.r1 + 1 / params.r2)
    y_z = (bank_admittance(params.c2_high, params.c2_low, params.r_switch2, s, range_name,
                           params.hold2_c, params.hold2_f)
           + g_z + s * c_z)
    return s, gm, beta, y_x, y_z


def response(params, code, range_name, freq, temperature=None):
    """V_out / V_in1 of the LP wiring at the frequencies freq (Hz)."""
    s, gm, beta, y_x, y_z = _nodes(params, code, range_name, freq, temperature)
    feed = s * params.c_couple
    determinant = y_x * y_z + gm * beta / params.r1
    return (feed * y_z + gm * beta / params.r1) / determinant


def z_response(params, code, range_name, freq, temperature=None):
    """V_z / V_in1, from the node equation of z: gm (V_in - V_out) / (Y2 + g_z + s C_z)."""
    _, gm, _, _, y_z = _nodes(params, code, range_name, freq, temperature)
    return gm * (1 - response(params, code, range_name, freq, temperature)) / y_z


def current_to_out(params, code, range_name, freq, node, temperature=None):
    """V_out per ampere injected into node x (out), z or w (through R1)."""
    s, gm, beta, y_x, y_z = _nodes(params, code, range_name, freq, temperature)
    determinant = y_x * y_z + gm * beta / params.r1
    if node == "x":
        return y_z / determinant
    if node == "z":
        return (beta / params.r1) / determinant
    raise ModelError(f"node must be x or z, got {node!r}")


def dc_gain(params, code, temperature=None):
    """LP gain at DC: 1 / (1 + g_z (G1 + G2) / (G1 gm beta_z))."""
    current = bias_current(params, code)
    gm = transconductance(params, current, temperature)
    g_z = output_conductance(params, current)
    return 1 / (1 + (1 + params.r1 / params.r2) * g_z / (gm * params.beta_z))


def sweep_band(range_name):
    """The trim bench's AC grid: 20 points a decade."""
    start, stop = {"high": (100e3, 300e6), "low": (25e3, 75e6)}[range_name]
    points = int(np.floor(np.log10(stop / start) * 20 + 1e-9)) + 1
    return start * 10 ** (np.arange(points) / 20)


def pole_pair(params, code, range_name, temperature=None):
    """f0 and Q of the model with the extraction used on the transistor filter."""
    freq = sweep_band(range_name)
    return extract.pole_pair(freq, response(params, code, range_name, freq, temperature))


def ideal(params):
    """The same parameters with unit tracking gains, no g_z, no lag and no parasitics."""
    return replace(params, gz=tuple((i, 0.0) for i, _ in params.gz),
                   pole_gm=tuple((i, 0.0) for i, _ in params.pole_gm),
                   tau_gm=tuple((i, 0.0) for i, _ in params.tau_gm),
                   c_inn=0.0, c_couple=0.0, c_z_gm=0.0, beta_z=1.0, beta_n=1.0,
                   beta_p=1.0, f3_dda=1e30, tau_dda=0.0, c_z_dda=0.0, c_r1=0.0,
                   c_r2=0.0, hold1_c=0.0, hold2_c=0.0, c_load=0.0, c_wire_z=0.0)
