#-------------------------------------------------------------------------------
# model_figures_in3.py  block bench figures for the model, N on in3
#-------------------------------------------------------------------------------
# Typed out from one tt run of the model bench on the schematic with N and P
# of the dda on in3 and C2 doubled (signoff sim signoff/clutch_biquad.toml
# model --corner tt --schematic). The dda's f3_mhz, delay_ns and cz_ff are
# those of its W/Z with n and p on the analog ground, and range_hold holds the
# high-range doublet of each section's hold branch.

TEMPERATURE_C = 27

FIGURES = {
    "gm_cell": {
        "gm_us_code0": 81.5525, "ib_ua_code0": 12.75, "gm_pole_ns_code0": 2.75056,
        "gm_delay_ns_code0": 1.00186, "gz_us_code0": 1.13981,
        "gm_us_code32": 197.166, "ib_ua_code32": 36.75, "gm_pole_ns_code32": 1.44197,
        "gm_delay_ns_code32": 0.524658, "gz_us_code32": 3.51738,
        "gm_us_code63": 290.078, "ib_ua_code63": 60, "gm_pole_ns_code63": 1.09091,
        "gm_delay_ns_code63": 0.404343, "gz_us_code63": 5.84909,
        "ccouple_ff": 23.7646, "cinn_ff": 130.18, "cz_ff": 94.4228,
    },
    "dda": {
        "beta_z": 0.997245, "beta_n": 0.991965, "beta_p": 0.997294,
        "delay_ns": 0.421843, "f3_mhz": 174.756, "cz_ff": 39.4257,
    },
    "bias_dac": {
        "ib_ua_code0": 12.8451, "ib_ua_code32": 37.0012, "ib_ua_code63": 60.3881,
    },
    "range_bank": {
        "c1_high_pf": 2.39692, "c1_low_pf": 11.5459, "r_switch1_ohm": 45.1924,
        "c2_high_pf": 3.30339, "c2_low_pf": 13.1119, "r_switch2_ohm": 45.2702,
    },
    "range_hold": {
        "hold1_ff": 24.7125, "hold1_mhz": 5.24413,
        "hold2_ff": 26.7742, "hold2_mhz": 5.00641,
    },
    "resistors": {
        "r1_ohm": 4099.13, "r2_ohm": 16396.5, "cr1_ff": 7.5313, "cr2_ff": 30.125,
    },
}
