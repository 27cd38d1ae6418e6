# ---------------------------------------------------------------
# model_params_channel.py  analytic channel behind a stand-in ngspice
# ---------------------------------------------------------------
"""Writes what the decks of benches/model would write for a channel that obeys
the model's equations exactly, so the whole extraction runs without ngspice."""

import json
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

CHANNEL = {
    "vdd": 1.2,
    "vcm": 0.5997,
    "vdiv": 0.5995,
    "n_div": 3.97,
    "r1": 59.8e3,
    "r_reset": 4.35e3,
    "a0": 280.0,
    "swing": 0.585,
    "offset": -1.1e-3,
    "amplitude": 4.5e-10,   # pr: I = amplitude sinh(V / vt)
    "vt": 0.035,
    "k_boost": 12.5,
    "cf": 503e-15,
    "cin": 202e-15,
    "conductance": 1.27e-8,
    "gbw": 136e6,
    "tau_cm": 5.36e-6,
    "tau_cm_bypass": 296e-9,
}


def ota(channel, delta):
    return channel["vdd"] / 2 - channel["swing"] * np.tanh(
        channel["a0"] * (delta - channel["offset"]) / channel["swing"])


def solve_in(channel, across, current):
    """v_in where OTA(v_in - vcm) = n (v_in + across) - (n - 1) vdiv - r1 i_in, by bisection."""
    n = channel["n_div"]
    low = np.full(np.shape(current), -1.0)
    high = np.full(np.shape(current), 2.5)
    for _ in range(200):
        middle = (low + high) / 2
        excess = ota(channel, middle - channel["vcm"]) - (
            n * (middle + across) - (n - 1) * channel["vdiv"] - channel["r1"] * current)
        low = np.where(excess > 0, middle, low)
        high = np.where(excess > 0, high, middle)
    return (low + high) / 2


def dc_point(channel, current, scale=1.0):
    """Active DC point of an input current (A into in): v_in, out, vp."""
    across = channel["vt"] * np.arcsinh(-np.asarray(current) / (scale * channel["amplitude"]))
    v_in = solve_in(channel, across, current)
    return v_in, ota(channel, v_in - channel["vcm"]), v_in + across


def reset_point(channel, current):
    across = -channel["r_reset"] * np.asarray(current)
    v_in = solve_in(channel, across, current)
    return v_in, ota(channel, v_in - channel["vcm"]), v_in + across


def expected_req(channel, scale=1.0):
    _, out, _ = dc_point(channel, np.array([20e-12, -20e-12]), scale)
    return (out[1] - out[0]) / 40e-12


# ---------------------------------------------------------------
# sweep paths of the decks
# ---------------------------------------------------------------

def dc_current(sweep):
    fine = np.interp(sweep, [0, 20, 60, 80, 480], [0, 20e-12, -20e-12, 0, 0])
    return fine + 20e-12 * np.sinh(np.interp(sweep, [0, 80, 290, 300, 480], [0, 0, 10.5, 0, -9]))


def probe_frequencies():
    return 10 ** (4 + np.arange(41) / 10)


def supply_frequencies():
    return 10 ** (2 + np.arange(121) / 20)


# ---------------------------------------------------------------
# output files
# ---------------------------------------------------------------

def write_columns(path, columns):
    names = list(columns)
    data = np.column_stack([np.atleast_1d(columns[name]) for name in names])
    lines = [" ".join(f"{name:<19s}" for name in names)]
    lines += [" ".join(f"{value: .12e}" for value in row) for row in data]
    Path(path).write_text("\n".join(lines) + "\n")


def complex_columns(frequency, **values):
    columns = {"frequency": frequency}
    for name, value in values.items():
        columns[f"{name}_re"] = value.real
        columns[f"{name}_im"] = value.imag
    return columns


def write_outputs(body, folder, channel, in_op=None):
    folder = Path(folder)
    c = channel
    if body == "dc":
        for name, sweep in (("dc", np.arange(291.0)), ("dc_negative", np.arange(300.0, 481.0))):
            current = dc_current(sweep)
            v_in, out, vp = dc_point(c, current)
            write_columns(folder / f"{name}.txt", {
                "v-sweep": sweep, "i_in": current, "v_in": v_in, "v_out": out, "v_p": vp,
                "v_cm": np.full(sweep.size, c["vcm"]), "v_pr": vp - v_in, "v_dd": np.full(sweep.size, c["vdd"])})
    elif body == "output":
        sweep = np.arange(571.0)
        v_in = in_op + 20e-6 * np.sinh(np.interp(sweep, [0, 190, 570], [0, -9.5, 9.5]))
        out = ota(c, v_in - c["vcm"])
        # the pseudo-resistor lifts out by microvolts at the far end of the low rail
        out = out + 1e-4 * np.clip(v_in - c["vcm"] - 0.04, 0, None)
        write_columns(folder / "output.txt", {"v-sweep": sweep, "v_d": v_in - c["vcm"], "v_out": out,
                                              "v_cm": np.full(sweep.size, c["vcm"])})
    elif body == "reset":
        sweep = np.arange(61.0)
        current = np.interp(sweep, [0, 20, 60], [0, 1e-6, -1e-6])
        v_in, out, vp = reset_point(c, current)
        write_columns(folder / "reset.txt", {"v-sweep": sweep, "i_in": current, "v_in": v_in,
                                             "v_out": out, "v_p": vp})
    elif body == "boost":
        sweep = np.arange(81.0)
        current = np.interp(sweep, [0, 20, 60, 80], [0, 20e-12, -20e-12, 0])
        v_in, out, vp = dc_point(c, current, c["k_boost"])
        write_columns(folder / "boost.txt", {"v-sweep": sweep, "i_in": current, "v_in": v_in,
                                             "v_out": out, "v_p": vp})
    elif body == "ac":
        frequency = probe_frequencies()
        omega = 2 * math.pi * frequency
        v_in = np.ones(frequency.size, complex)
        v_out = -c["gbw"] / (1j * frequency) * v_in
        v_p = v_out / c["n_div"]
        current = 1j * omega * c["cf"] * (v_in - v_out) + 1j * omega * c["cin"] * v_in \
            + c["conductance"] * (v_in - v_p)
        write_columns(folder / "ac_probe.txt", complex_columns(
            frequency, i=current, **{"in": v_in}, out=v_out, p=v_p, cm=np.zeros(frequency.size, complex)))
        frequency = supply_frequencies()
        for name, tau in (("ac_supply", c["tau_cm"]), ("ac_supply_reset", c["tau_cm_bypass"])):
            cm = c["vcm"] / c["vdd"] / (1 + 2j * math.pi * frequency * tau)
            write_columns(folder / f"{name}.txt", complex_columns(frequency, cm=cm))


def fake_ngspice(argv):
    """Stand-in for 'ngspice -b DECK': checks the deck and the run folder, then writes
    the outputs of the analytic channel. FAKE_NGSPICE_FAULT picks a failure."""
    deck = Path(argv[-1])
    text = deck.read_text()
    includes = re.findall(r"^\.include (\S+)", text, re.M)
    if len(includes) != 4 or not all(Path(name).is_absolute() and Path(name).is_file() for name in includes):
        print(f"Error: {deck} does not include four absolute files")
        return 1
    if os.environ.get("PDK") != "ihp-sg13g2" or not Path(".spiceinit").is_file():
        print("Error: the OSDI models would not load")
        return 1
    body = Path(includes[-1]).stem
    channel = dict(CHANNEL, **json.loads(os.environ.get("FAKE_CHANNEL", "{}")))
    match = re.search(r"^\.param in_op=(\S+)", text, re.M)
    write_outputs(body, ".", channel, float(match.group(1)) if match else None)

    fault = os.environ.get("FAKE_NGSPICE_FAULT", "")
    if fault == f"{body}:error":
        print("Error: no such vector v(x1.xfb_vp)")
    elif fault == f"{body}:fallback":
        print("Transient op started")
    elif fault == f"{body}:walk":
        path = Path("dc_negative.txt")
        lines = path.read_text().splitlines(True)
        fields = lines[1].split()
        fields[3] = f"{float(fields[3]) + 0.01:.12e}"
        lines[1] = " ".join(fields) + "\n"
        path.write_text("".join(lines))
    elif fault == f"{body}:exit":
        return 1
    elif fault == f"{body}:missing":
        for path in Path(".").glob(f"{body}*.txt"):
            path.unlink()
    elif fault == f"{body}:short":
        path = Path(f"{body}.txt")
        path.write_text("".join(path.read_text().splitlines(True)[:-5]))
    elif fault == f"{body}:nan":
        path = Path(f"{body}.txt")
        lines = path.read_text().splitlines(True)
        lines[3] = lines[3].split()[0] + " nan" * (len(lines[3].split()) - 1) + "\n"
        path.write_text("".join(lines))
    print("Note: Simulation executed from .control section")
    return 0


if __name__ == "__main__":
    sys.exit(fake_ngspice(sys.argv))
