#!/usr/bin/env python3
# ---------------------------------------------------------------
# model_params.py  block simulations for the channel model
# ---------------------------------------------------------------
"""Runs the block simulations of the extracted channel at one corner, prints
the transistor figures as 'name = number' and writes the model's parameter
file."""

import argparse
import math
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
RIG = ROOT / "benches" / "rig.inc"
BODIES = ROOT / "benches" / "model"

# ---------------------------------------------------------------
# File format
# ---------------------------------------------------------------

SCALARS = ("vdd", "i_b", "cf", "cin", "gbw", "n_div", "r1", "r_reset", "vdiv", "vcm_dc",
           "tau_cm", "tau_cm_bypass", "k_boost")
REFERENCES = ("ref_tz_1mhz", "ref_req")
TABLES = ("pr", "ota")
MAX_ROWS = 20001
GRID_TOLERANCE = 1e-6
PR_COVER = 0.15
PR_STEP_LIMIT = 1e-3
RAIL_MARGIN = 0.05
OTA_STEPS_IN_WIDTH = 50

# ---------------------------------------------------------------
# Extraction settings
# ---------------------------------------------------------------

I_B = 2e-9
PR_STEP = 0.5e-3
OTA_STEPS = 64
OTA_SETTLED = 1e-3
F_CF = 1e5
F_CIN = 1e6
F_TZ = 1e6
F_GBW = 1e6
REQ_SPAN = 20e-12
WALK_TOLERANCE = 1e-3
NGSPICE_TIMEOUT = 900

# sweep points and legs of the decks in benches/model, as vsweep values
DC_ROWS = 291
DC_FINE_UP, DC_FINE_DOWN, DC_FINE_END = 20, 60, 80
DC_POSITIVE = (80, 290)
DC_NEGATIVE_ROWS = 181
OUTPUT_ROWS = 571
OUTPUT_CROSS = (190, 570)
RESET_ROWS = 61
RESET_CROSS = (20, 60)
BOOST_ROWS = 81
BOOST_UP, BOOST_DOWN = 20, 60
PROBE_ROWS = 41
SUPPLY_ROWS = 121

# sane ranges of the figures, SI; vdiv and vcm_dc as fractions of vdd
SANE = {
    "cf":            (350e-15, 700e-15),
    "cin":           (20e-15, 3e-12),
    "gbw":           (10e6, 2e9),
    "n_div":         (1.05, 20.0),
    "r1":            (1e3, 1e6),
    "r_reset":       (100.0, 100e3),
    "vdiv":          (0.35, 0.65),
    "vcm_dc":        (0.35, 0.65),
    "tau_cm":        (0.5e-6, 100e-6),
    "tau_cm_bypass": (10e-9, 3e-6),
    "k_boost":       (3.0, 50.0),
    "ref_tz_1mhz":   (200e3, 500e3),
    "ref_req":       (30e6, 3e9),
}

# printed figures: name, parameter, scale
FIGURES = (
    ("tz_1mhz_kohm",     "ref_tz_1mhz",   1e-3),
    ("req_mohm",         "ref_req",       1e-6),
    ("req_boost_mohm",   "req_boost",     1e-6),
    ("k_boost",          "k_boost",       1.0),
    ("cf_ff",            "cf",            1e15),
    ("cin_ff",           "cin",           1e15),
    ("gbw_mhz",          "gbw",           1e-6),
    ("n_div",            "n_div",         1.0),
    ("r1_kohm",          "r1",            1e-3),
    ("r_reset_kohm",     "r_reset",       1e-3),
    ("vdiv_mv",          "vdiv",          1e3),
    ("vcm_dc_mv",        "vcm_dc",        1e3),
    ("tau_cm_us",        "tau_cm",        1e6),
    ("tau_cm_bypass_ns", "tau_cm_bypass", 1e9),
)


class ExtractionError(RuntimeError):
    """A simulation failed or a figure cannot be trusted."""


class ParameterFileError(ValueError):
    """A parameter file breaks a rule of its format."""


# ---------------------------------------------------------------
# ngspice runs
# ---------------------------------------------------------------

def prepare(workdir):
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise ExtractionError("PDK_ROOT is not set")
    spiceinit = Path(pdk_root) / "ihp-sg13g2" / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise ExtractionError(f"no {spiceinit}")
    workdir.mkdir(parents=True, exist_ok=True)
    shutil.copyfile(spiceinit, workdir / ".spiceinit")


def write_deck(workdir, body, header, netlist, params=None):
    lines = [f"* channel model, block simulation {body}",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             f".include {RIG}"]
    lines += [f".param {name}={value:.12g}" for name, value in (params or {}).items()]
    lines += [f".include {BODIES / (body + '.inc')}", ".end"]
    deck = workdir / f"model_{body}.sp"
    deck.write_text("\n".join(lines) + "\n")
    return deck


# A failed operating point falls back to a short transient, which leaves the
# pseudo-resistor loop unsettled (design note 12), so that counts as a failure.
LOG_FAILURES = ("error", "transient op started", "aborted", "no such vector", "cannot open")


def run_deck(workdir, body, header, netlist, params=None):
    deck = write_deck(workdir, body, header, netlist, params)
    log = workdir / f"model_{body}.log"
    environment = dict(os.environ, PDK="ihp-sg13g2")
    try:
        with open(log, "w") as stream:
            result = subprocess.run(["ngspice", "-b", deck.name], cwd=workdir, env=environment,
                                    stdout=stream, stderr=subprocess.STDOUT, timeout=NGSPICE_TIMEOUT)
    except subprocess.TimeoutExpired:
        raise ExtractionError(f"{deck.name}: ngspice ran over {NGSPICE_TIMEOUT} s")
    except OSError as error:
        raise ExtractionError(f"{deck.name}: cannot start ngspice: {error}")
    for line in log.read_text(errors="replace").splitlines():
        if any(word in line.lower() for word in LOG_FAILURES):
            raise ExtractionError(f"{deck.name}: {line.strip()}")
    if result.returncode != 0:
        raise ExtractionError(f"{deck.name}: ngspice exited with {result.returncode}")


def read_columns(path, names, rows):
    """Columns of a wrdata file with a header line, by name, exactly rows long."""
    path = Path(path)
    try:
        with open(path) as stream:
            header = stream.readline().split()
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except (OSError, ValueError) as error:
        raise ExtractionError(f"cannot read {path.name}: {error}")
    missing = [name for name in names if name not in header]
    if missing:
        raise ExtractionError(f"{path.name} has no column {', '.join(missing)}")
    if data.shape != (rows, len(header)):
        raise ExtractionError(f"{path.name} holds {data.shape[0]} rows of {data.shape[1]} columns, "
                              f"expected {rows} of {len(header)}")
    columns = {name: data[:, header.index(name)] for name in names}
    for name, column in columns.items():
        if not np.all(np.isfinite(column)):
            raise ExtractionError(f"{path.name}: column {name} holds a NaN or an infinity")
    return columns


def read_complex(path, names, rows):
    parts = [f"{name}_{part}" for name in names for part in ("re", "im")]
    columns = read_columns(path, ["frequency"] + parts, rows)
    values = {name: columns[f"{name}_re"] + 1j * columns[f"{name}_im"] for name in names}
    return columns["frequency"], values


# ---------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------

def difference_slope(x, y, low, high):
    """(y(high) - y(low)) / (high - low), interpolated on a run where x moves one way."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    steps = np.diff(x)
    if steps.size == 0 or not (np.all(steps > 0) or np.all(steps < 0)):
        raise ExtractionError("the sweep does not move one way")
    if steps[0] < 0:
        x, y = x[::-1], y[::-1]
    if not (x[0] <= min(low, high) and max(low, high) <= x[-1]) or low == high:
        raise ExtractionError(f"{low:g} to {high:g} is outside the sweep {x[0]:g} to {x[-1]:g}")
    return float((np.interp(high, x, y) - np.interp(low, x, y)) / (high - low))


def line_slope(x, y):
    """Least-squares slope of y against x."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < 3 or np.ptp(x) == 0:
        raise ExtractionError("a line fit needs three points or more")
    return float(np.polyfit(x, y, 1)[0])


def divider(active_out, active_p, reset_out, reset_p):
    """n_div and r1 from out = n vp - (n - 1) vdiv - r1 i_in, given d out/d i_in and
    d vp/d i_in from the active sweep and from the sweep with the reset closed."""
    if active_p == reset_p:
        raise ExtractionError("the two sweeps give one slope of vp")
    n_div = (active_out - reset_out) / (active_p - reset_p)
    r1 = n_div * reset_p - reset_out
    return float(n_div), float(r1)


def monotonic_table(x, y, step, name):
    """y against x resampled onto multiples of step inside the data, x strictly rising."""
    x, y = np.asarray(x, float), np.asarray(y, float)
    if x.size < 3:
        raise ExtractionError(f"{name}: too few points")
    if not np.all(np.diff(x) > 0):
        raise ExtractionError(f"{name}: the curve is not single valued (x does not rise)")
    first, last = math.ceil(x[0] / step - 1e-9), math.floor(x[-1] / step + 1e-9)
    grid = np.arange(first, last + 1) * step
    return grid, np.interp(grid, x, y)


def pr_table(voltage, current, step=PR_STEP):
    """Table pr from a sweep across zero: V = vp - in, I = current from vp into in."""
    voltage, current = np.asarray(voltage, float), np.asarray(current, float)
    order = np.argsort(current)
    if not np.all(np.diff(current[order]) > 0):
        raise ExtractionError("pr: the sweep repeats a current")
    voltage, current = voltage[order], current[order]
    if not np.all(np.diff(voltage) > 0):
        raise ExtractionError("pr: V is not monotonic in the current")
    grid, table = monotonic_table(voltage, current, step, "pr")
    if grid[0] > -PR_COVER + 1e-9 or grid[-1] < PR_COVER - 1e-9:
        raise ExtractionError(f"pr: V covers only {voltage[0]:.4f} to {voltage[-1]:.4f} V, "
                              f"not -{PR_COVER} to {PR_COVER} V")
    if grid.size > MAX_ROWS:
        raise ExtractionError(f"pr: {grid.size} rows")
    return grid, table


def ota_width(delta, out, vdd):
    """Width in D of the region where out runs from 75 % to 25 % of vdd, out falling."""
    rising = -np.asarray(out, float)
    high = np.interp(-0.25 * vdd, rising, delta)
    low = np.interp(-0.75 * vdd, rising, delta)
    return float(high - low)


def ota_table(delta, out, vdd, steps=OTA_STEPS):
    """Table ota from a sweep of D = in - vcm: uniform grid of width/steps between the
    points where out comes within OTA_SETTLED of its highest and of its least value."""
    delta, out = np.asarray(delta, float), np.asarray(out, float)
    if delta.size < 3 or not np.all(np.diff(delta) > 0):
        raise ExtractionError("ota: D does not rise along the sweep")
    start = np.nonzero(out >= out.max() - OTA_SETTLED)[0][-1]
    stop = np.nonzero(out <= out.min() + OTA_SETTLED)[0][0]
    if stop - start < 3:
        raise ExtractionError("ota: out falls in fewer than three points")
    delta, out = delta[start:stop + 1], out[start:stop + 1]
    if not np.all(np.diff(out) < 0):
        raise ExtractionError("ota: out does not fall steadily between its ends")
    step = ota_width(delta, out, vdd) / steps
    if not step > 0:
        raise ExtractionError("ota: no region from 75 % to 25 % of vdd")
    rows = int(math.floor((delta[-1] - delta[0]) / step + 1e-9)) + 1
    if rows > MAX_ROWS:
        raise ExtractionError(f"ota: {rows} rows at a step of {step:.3g} V")
    grid = delta[0] + np.arange(rows) * step
    table = np.interp(grid, delta, out)
    if table[0] < vdd - RAIL_MARGIN or table[-1] > RAIL_MARGIN:
        raise ExtractionError(f"ota: out runs only from {table[-1]:.3f} to {table[0]:.3f} V, "
                              f"not within {RAIL_MARGIN * 1e3:.0f} mV of both rails")
    return grid, table


def at_frequency(frequency, values, target):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] / target - 1) > 1e-6:
        raise ExtractionError(f"the AC run has no point at {target:g} Hz")
    return values[index]


def capacitances(frequency, i_in, v_in, v_out, v_p, frequencies=(F_CF, F_CIN)):
    """cf, cin and the conductance from in to vp by least squares on the KCL at in,
    i_in = jw cf (v_in - v_out) + jw cin v_in + g (v_in - v_p), at the given frequencies."""
    rows, right = [], []
    for target in frequencies:
        omega = 2 * math.pi * target
        terms = np.array([1j * omega * (at_frequency(frequency, v_in, target) - at_frequency(frequency, v_out, target)),
                          1j * omega * at_frequency(frequency, v_in, target),
                          at_frequency(frequency, v_in, target) - at_frequency(frequency, v_p, target)])
        current = at_frequency(frequency, i_in, target)
        rows += [terms.real, terms.imag]
        right += [current.real, current.imag]
    solution, _, rank, _ = np.linalg.lstsq(np.array(rows), np.array(right), rcond=None)
    if rank < 3:
        raise ExtractionError("the KCL at in does not determine cf, cin and the conductance")
    cf, cin, conductance = (float(value) for value in solution)
    return cf, cin, conductance


def transimpedance(frequency, i_in, v_out, target=F_TZ):
    return float(abs(at_frequency(frequency, v_out, target) / at_frequency(frequency, i_in, target)))


def gain_bandwidth(frequency, v_in, v_out, v_cm, target=F_GBW):
    gain = at_frequency(frequency, v_out, target) / (at_frequency(frequency, v_in, target)
                                                     - at_frequency(frequency, v_cm, target))
    return float(abs(gain) * target)


def low_pass_tau(frequency, gain, low=0.3, high=0.95, least=4):
    """Time constant of a first-order low pass, 1/|H|^2 = a + b w^2 fitted where |H| lies
    between low and high times its value at the lowest frequency. Returns tau and the
    fitted gain at zero frequency."""
    frequency, magnitude = np.asarray(frequency, float), np.abs(np.asarray(gain))
    if not np.all(np.diff(frequency) > 0) or magnitude[0] <= 0:
        raise ExtractionError("low pass: the frequencies do not rise or the gain is zero")
    ratio = magnitude / magnitude[0]
    inside = (ratio > low) & (ratio < high)
    if np.count_nonzero(inside) < least:
        raise ExtractionError(f"low pass: {np.count_nonzero(inside)} points between {low} and {high} "
                              f"of the low-frequency gain, at least {least} needed")
    omega = 2 * math.pi * frequency[inside]
    b, a = np.polyfit(omega ** 2, 1 / magnitude[inside] ** 2, 1)
    if not (a > 0 and b > 0):
        raise ExtractionError("low pass: the gain does not fall like a first-order low pass")
    return float(math.sqrt(b / a)), float(1 / math.sqrt(a))


def check_ranges(params):
    vdd = params["vdd"]
    for name, (low, high) in SANE.items():
        value = params[name]
        if name in ("vdiv", "vcm_dc"):
            low, high = low * vdd, high * vdd
        if not (math.isfinite(value) and low <= value <= high):
            raise ExtractionError(f"{name} = {value:.4g} is outside its sane range {low:.4g} to {high:.4g}")
    if not params["tau_cm_bypass"] < params["tau_cm"] / 3:
        raise ExtractionError(f"tau_cm_bypass {params['tau_cm_bypass']:.3g} s is not well under "
                              f"tau_cm {params['tau_cm']:.3g} s")


# ---------------------------------------------------------------
# Block simulations
# ---------------------------------------------------------------

def measure_dc(workdir, header, netlist, vdd):
    """Active sweeps: operating point, Req over +-20 pA, and the table pr."""
    run_deck(workdir, "dc", header, netlist)
    dc = read_columns(workdir / "dc.txt", ["i_in", "v_in", "v_out", "v_p", "v_cm", "v_pr", "v_dd"], DC_ROWS)
    negative = read_columns(workdir / "dc_negative.txt", ["i_in", "v_out", "v_pr"], DC_NEGATIVE_ROWS)
    if abs(dc["v_dd"][0] - vdd) > 1e-6:
        raise ExtractionError(f"the decks run at {dc['v_dd'][0]:g} V, not at vdd = {vdd:g} V")
    for name, out in (("the fine leg", dc["v_out"][DC_FINE_END]), ("the negative leg", negative["v_out"][0])):
        if abs(out - dc["v_out"][0]) > WALK_TOLERANCE:
            raise ExtractionError(f"dc: out at zero current is {out - dc['v_out'][0]:.4g} V away from "
                                  f"the operating point at the start of {name}")

    fine = slice(DC_FINE_UP, DC_FINE_DOWN + 1)
    out_slope = difference_slope(dc["i_in"][fine], dc["v_out"][fine], -REQ_SPAN, REQ_SPAN)
    p_slope = difference_slope(dc["i_in"][fine], dc["v_p"][fine], -REQ_SPAN, REQ_SPAN)

    positive = slice(DC_POSITIVE[0], DC_POSITIVE[1] + 1)
    voltage = np.concatenate([dc["v_pr"][positive], negative["v_pr"][1:]])
    current = -np.concatenate([dc["i_in"][positive], negative["i_in"][1:]])
    pr = pr_table(voltage, current)
    operating = {name: float(dc[name][0]) for name in ("v_in", "v_out", "v_p", "v_cm")}
    return {"ref_req": -out_slope, "out_slope": out_slope, "p_slope": p_slope, "pr": pr,
            "operating": operating}


def measure_output(workdir, header, netlist, in_op, vdd):
    """Static output into the load against D = in - vcm, table ota."""
    run_deck(workdir, "output", header, netlist, {"in_op": in_op})
    output = read_columns(workdir / "output.txt", ["v_d", "v_out"], OUTPUT_ROWS)
    cross = slice(OUTPUT_CROSS[0], OUTPUT_CROSS[1] + 1)
    return ota_table(output["v_d"][cross], output["v_out"][cross], vdd)


def measure_ac(workdir, header, netlist, vdd, vcm_op):
    run_deck(workdir, "ac", header, netlist)
    results = {}
    frequency, probe = read_complex(workdir / "ac_probe.txt", ["i", "in", "out", "p", "cm"], PROBE_ROWS)
    cf, cin, _ = capacitances(frequency, probe["i"], probe["in"], probe["out"], probe["p"])
    results["cf"], results["cin"] = cf, cin
    results["ref_tz_1mhz"] = transimpedance(frequency, probe["i"], probe["out"])
    results["gbw"] = gain_bandwidth(frequency, probe["in"], probe["out"], probe["cm"])

    # vcm at the active operating point serves both runs, since the bypass
    # moves it by microvolts
    for name, key in (("ac_supply", "tau_cm"), ("ac_supply_reset", "tau_cm_bypass")):
        frequency, supply = read_complex(workdir / f"{name}.txt", ["cm"], SUPPLY_ROWS)
        tau, level = low_pass_tau(frequency, supply["cm"] / (vcm_op / vdd))
        if abs(level - 1) > 0.05:
            raise ExtractionError(f"{key}: vcm follows vdd with {level:.3f} times vcm_op/vdd at low frequency")
        results[key] = tau
    return results


def measure_reset(workdir, header, netlist):
    """Sweep with the reset closed: slopes of vp - in, out and vp against the current."""
    run_deck(workdir, "reset", header, netlist)
    reset = read_columns(workdir / "reset.txt", ["i_in", "v_in", "v_out", "v_p"], RESET_ROWS)
    cross = slice(RESET_CROSS[0], RESET_CROSS[1] + 1)
    current = reset["i_in"][cross]
    return {"r_reset": -line_slope(current, reset["v_p"][cross] - reset["v_in"][cross]),
            "out_slope": line_slope(current, reset["v_out"][cross]),
            "p_slope": line_slope(current, reset["v_p"][cross])}


def measure_boost(workdir, header, netlist):
    """Req over +-20 pA with the boost leg on."""
    run_deck(workdir, "boost", header, netlist)
    boost = read_columns(workdir / "boost.txt", ["i_in", "v_out"], BOOST_ROWS)
    fine = slice(BOOST_UP, BOOST_DOWN + 1)
    return -difference_slope(boost["i_in"][fine], boost["v_out"][fine], -REQ_SPAN, REQ_SPAN)


def extract(workdir, header, netlist, vdd):
    """Every block simulation at one corner; returns the parameters, the tables and req_boost."""
    workdir = Path(workdir)
    prepare(workdir)
    dc = measure_dc(workdir, header, netlist, vdd)
    operating = dc["operating"]
    ota = measure_output(workdir, header, netlist, operating["v_in"], vdd)
    ac = measure_ac(workdir, header, netlist, vdd, operating["v_cm"])
    reset = measure_reset(workdir, header, netlist)
    req_boost = measure_boost(workdir, header, netlist)

    n_div, r1 = divider(dc["out_slope"], dc["p_slope"], reset["out_slope"], reset["p_slope"])
    if not n_div > 1:
        raise ExtractionError(f"n_div = {n_div:.4g}, not above 1")
    params = {
        "vdd": float(vdd),
        "i_b": I_B,
        "cf": ac["cf"],
        "cin": ac["cin"],
        "gbw": ac["gbw"],
        "n_div": n_div,
        "r1": r1,
        "r_reset": reset["r_reset"],
        "vdiv": (n_div * operating["v_p"] - operating["v_out"]) / (n_div - 1),
        "vcm_dc": operating["v_cm"],
        "tau_cm": ac["tau_cm"],
        "tau_cm_bypass": ac["tau_cm_bypass"],
        "k_boost": dc["ref_req"] / req_boost,
        "ref_tz_1mhz": ac["ref_tz_1mhz"],
        "ref_req": dc["ref_req"],
        "pr": dc["pr"],
        "ota": ota,
    }
    check_ranges(params)
    params["req_boost"] = req_boost
    return params


# ---------------------------------------------------------------
# Parameter file
# ---------------------------------------------------------------

def write_params(path, params, comment=None):
    """Writes the parameter file and reads it back, so a file that breaks a rule is never left."""
    lines = ["# channel model parameters" + (f", {comment}" if comment else "")]
    for name in SCALARS + REFERENCES:
        lines.append(f"{name} {params[name]:.10g}")
    extra = sorted(name for name in params if name.startswith("ref_") and name not in REFERENCES)
    lines += [f"{name} {params[name]:.10g}" for name in extra]
    for name in TABLES:
        x, y = params[name]
        lines.append(f"# {name}: {len(x)} rows")
        lines += [f"{name} {a:.12e} {b:.12e}" for a, b in zip(x, y)]
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    try:
        read_params(path)
    except ParameterFileError:
        path.unlink()
        raise


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise ParameterFileError(f"{where}: '{text}' is not a number")
    if not math.isfinite(value):
        raise ParameterFileError(f"{where}: {text} is not finite")
    return value


def check_grid(name, x, y):
    if len(x) < 3 or len(x) > MAX_ROWS:
        raise ParameterFileError(f"table {name} has {len(x)} rows, 3 to {MAX_ROWS} allowed")
    x, y = np.array(x), np.array(y)
    step = (x[-1] - x[0]) / (len(x) - 1)
    if not step > 0 or np.max(np.abs(np.diff(x) - step)) > GRID_TOLERANCE * step:
        raise ParameterFileError(f"table {name} is not on a uniform rising grid")
    return x, y, step


def read_params(path, references=REFERENCES):
    """Reads and checks a parameter file; returns scalars by name and tables as (x, y)."""
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterFileError(f"cannot read {path}: {error}")
    scalars, rows = {}, {name: ([], []) for name in TABLES}
    for number_of_line, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        where = f"{path.name}:{number_of_line}"
        name = fields[0]
        if name in TABLES:
            if len(fields) != 3:
                raise ParameterFileError(f"{where}: a {name} row needs two numbers")
            rows[name][0].append(number(fields[1], where))
            rows[name][1].append(number(fields[2], where))
            continue
        if name not in SCALARS and not name.startswith("ref_"):
            raise ParameterFileError(f"{where}: unknown item {name}")
        if len(fields) != 2:
            raise ParameterFileError(f"{where}: {name} needs one number")
        if name in scalars:
            raise ParameterFileError(f"{where}: {name} is given twice")
        scalars[name] = number(fields[1], where)

    missing = [name for name in SCALARS + tuple(references) if name not in scalars]
    if missing:
        raise ParameterFileError(f"{path.name} lacks {', '.join(missing)}")
    s = scalars
    if not (s["vdd"] > 0.5 and s["i_b"] > 0 and s["cf"] > 0 and s["cin"] >= 0 and s["gbw"] > 0
            and s["n_div"] > 1 and s["r1"] > 0 and s["r_reset"] > 0 and s["tau_cm"] > 0
            and s["tau_cm_bypass"] > 0 and s["k_boost"] >= 1):
        raise ParameterFileError(f"{path.name}: a scalar is out of its range")

    voltage, current, step = check_grid("pr", *rows["pr"])
    if voltage[0] > -PR_COVER + 1e-9 or voltage[-1] < PR_COVER - 1e-9:
        raise ParameterFileError(f"table pr covers {voltage[0]:g} to {voltage[-1]:g} V, "
                                 f"not -{PR_COVER} to {PR_COVER} V")
    if step > PR_STEP_LIMIT * (1 + GRID_TOLERANCE):
        raise ParameterFileError(f"table pr has a step of {step:g} V, above {PR_STEP_LIMIT:g} V")
    if not np.all(np.diff(current) > 0):
        raise ParameterFileError("table pr does not rise in V")

    delta, out, step = check_grid("ota", *rows["ota"])
    vdd = s["vdd"]
    if not np.all(np.diff(out) < 0):
        raise ParameterFileError("table ota does not fall in D")
    if out[0] < vdd - RAIL_MARGIN or out[-1] > RAIL_MARGIN:
        raise ParameterFileError(f"table ota runs from {out[0]:g} to {out[-1]:g} V, not within "
                                 f"{RAIL_MARGIN:g} V of both rails")
    if step > ota_width(delta, out, vdd) / OTA_STEPS_IN_WIDTH * (1 + GRID_TOLERANCE):
        raise ParameterFileError(f"table ota has a step of {step:g} V, above 1/{OTA_STEPS_IN_WIDTH} "
                                 f"of its 25 % to 75 % width")

    result = dict(scalars)
    result["pr"] = (voltage, current)
    result["ota"] = (delta, out)
    return result


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------

def environment(name):
    value = os.environ.get(name)
    if not value:
        raise ExtractionError(f"{name} is not set")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", required=True, help="parameter file to write")
    parser.add_argument("--workdir", help="folder for the decks and their output (SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    try:
        header = environment("SIGNOFF_HEADER")
        netlist = environment("SIGNOFF_NETLIST")
        workdir = args.workdir or environment("SIGNOFF_DIR")
        vdd = float(environment("SIGNOFF_VDD"))
        params = extract(workdir, header, netlist, vdd)
        corner = os.environ.get("SIGNOFF_CORNER", "")
        temperature = os.environ.get("SIGNOFF_TEMP", "")
        write_params(args.out, params, f"{corner} {vdd:g} V {temperature} C".strip())
    except (ExtractionError, ParameterFileError, ValueError, OSError) as error:
        print(f"model_params: {error}", file=sys.stderr)
        return 1
    for name, key, scale in FIGURES:
        print(f"{name} = {params[key] * scale:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
