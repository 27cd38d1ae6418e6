# ---------------------------------------------------------------
# model_cases.py  analytic parameter files for the model's tests
# ---------------------------------------------------------------
"""Parameter files of known shape, written at test time."""

import math

import numpy as np

SCALARS = {
    "vdd": 1.2,
    "i_b": 2e-9,
    "cf": 500e-15,
    "cin": 300e-15,
    "gbw": 40e6,
    "n_div": 4.0,
    "r1": 60e3,
    "r_reset": 5e3,
    "vdiv": 0.6,
    "vcm_dc": 0.6,
    "tau_cm": 10e-6,
    "tau_cm_bypass": 100e-9,
    "k_boost": 16.0,
}

# pseudo-resistor I = A sinh(V / VT), drawn for Req = REQ with the default N
VT = 0.035
REQ = 316e6
PR_AMPLITUDE = SCALARS["n_div"] * VT / REQ

# OTA: out = vdd/2 - swing tanh(A0 (D - OFFSET) / swing)
A0 = 3000.0
OFFSET = 0.2e-3
SWING = 0.55


def pr_table():
    voltage = np.linspace(-0.2, 0.2, 401)
    return voltage, PR_AMPLITUDE * np.sinh(voltage / VT)


def ota_table(scalars):
    delta = np.linspace(-0.01, 0.01, 4001)
    return delta, scalars["vdd"] / 2 - SWING * np.tanh(A0 * (delta - OFFSET) / SWING)


def write(path, scalars=None, drop=(), extra_lines=()):
    scalars = dict(SCALARS if scalars is None else scalars)
    lines = ["# analytic channel parameters"]
    lines += [f"{name} {value:.12e}" for name, value in scalars.items() if name not in drop]
    lines.append("ref_tz_1mhz 3.1831e5")
    lines += [f"pr {v:.12e} {i:.12e}" for v, i in zip(*pr_table())]
    lines += [f"ota {d:.12e} {o:.12e}" for d, o in zip(*ota_table(scalars))]
    lines += list(extra_lines)
    path.write_text("\n".join(lines) + "\n")
    return path


def expected_tz(frequency, scalars=None):
    """Closed-loop |out / i_in| of the model's small-signal equations."""
    s = scalars or SCALARS
    omega = 2 * math.pi * frequency
    tau = A0 / (2 * math.pi * s["gbw"])
    gain = A0 / (1 + 1j * omega * tau)
    conductance = PR_AMPLITUDE / VT
    # in: i = jw(cin + cf) v - jw cf out - G (out/N - v) with out = -gain v
    admittance = 1j * omega * (s["cin"] + s["cf"]) + 1j * omega * s["cf"] * gain \
        + conductance * (1 + gain / s["n_div"])
    return abs(gain / admittance)
