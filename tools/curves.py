#!/usr/bin/env python3
# ---------------------------------------------------------------
# curves.py  datasheet plots from the benches' records
# ---------------------------------------------------------------
"""Writes the datasheet plots in OUT from records written by ngspice's wrdata.

`curves.py bank ...` writes the bank's plots instead."""

import argparse
import math
import sys
from pathlib import Path

import numpy as np

GENERATOR = "tools/curves.py"
CF = 500e-15
BAND = (100e3, 10e6)

AC_COLUMNS = ["frequency", "zt_dbohm", "ideal_dbohm"]
NOISE_COLUMNS = ["frequency", "in_noise_fa_rthz"]
TRANSFER_COLUMNS = ["sweep_v", "in_na", "out_v"]
REQ_TUNE_COLUMNS = ["ib_na", "req_mohm"]
WAKE_COLUMNS = ["time", "out", "pd", "boost", "reset", "ready", "vcm"]
BANK_TEMPERATURE_COLUMNS = ["temp_c", "ib_bank_na", "req_bank_mohm", "req_fixed_mohm"]
BANK_CODE_COLUMNS = ["ib_code", "ib_na", "req_mohm"]
REQ_WINDOW_MOHM = (100.0, 1000.0)
CODES = 16
LOGIC = ["pd", "boost", "reset", "ready"]
STYLES = ["-", "--", "-.", ":"]


class RecordError(ValueError):
    pass


# ---------------------------------------------------------------
# Records
# ---------------------------------------------------------------

def read_record(path, columns, least=2):
    """Columns of a wrdata record with its vector names on the first line."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error.strerror}")
    lines = [line for line in lines if line.strip()]
    if not lines:
        raise RecordError(f"{path} is empty")
    names = lines[0].split()
    if names != columns:
        raise RecordError(f"{path}: columns {' '.join(names)}, expected {' '.join(columns)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        try:
            row = [float(field) for field in fields]
        except ValueError:
            raise RecordError(f"{path}:{number}: not a row of numbers: {line.strip()}")
        if len(row) != len(columns) or not all(math.isfinite(value) for value in row):
            raise RecordError(f"{path}:{number}: expected {len(columns)} finite values: {line.strip()}")
        rows.append(row)
    if len(rows) < least:
        raise RecordError(f"{path} holds {len(rows)} rows, too few")
    data = np.array(rows)
    return {name: data[:, index] for index, name in enumerate(columns)}


def rising(values, path, name):
    if np.any(np.diff(values) <= 0):
        raise RecordError(f"{path}: {name} does not rise")


def read_ac(path):
    record = read_record(path, AC_COLUMNS)
    rising(record["frequency"], path, "frequency")
    if np.any(np.abs(record["ideal_dbohm"] - ideal_dbohm(record["frequency"])) > 1e-6):
        raise RecordError(f"{path}: ideal_dbohm is not 1/(2 pi f 500 fF)")
    return record


def read_noise(path):
    record = read_record(path, NOISE_COLUMNS)
    rising(record["frequency"], path, "frequency")
    return record


def read_transfer(path):
    record = read_record(path, TRANSFER_COLUMNS)
    rising(record["sweep_v"], path, "sweep_v")
    return record


def read_req_tune(path):
    record = read_record(path, REQ_TUNE_COLUMNS)
    rising(record["ib_na"], path, "ib_na")
    if np.any(record["req_mohm"] <= 0):
        raise RecordError(f"{path}: Req not positive")
    return record


def read_wake(path):
    record = read_record(path, WAKE_COLUMNS)
    rising(record["time"], path, "time")
    return record


def read_bank_temperature(path):
    """The one line that req_temperature.sp writes at a temperature."""
    record = read_record(path, BANK_TEMPERATURE_COLUMNS, least=1)
    if len(record["temp_c"]) != 1:
        raise RecordError(f"{path} holds {len(record['temp_c'])} rows, expected 1")
    if record["ib_bank_na"][0] <= 0 or record["req_bank_mohm"][0] <= 0 or record["req_fixed_mohm"][0] <= 0:
        raise RecordError(f"{path}: I_B or Req not positive")
    return {name: float(values[0]) for name, values in record.items()}


def read_bank_code(path):
    record = read_record(path, BANK_CODE_COLUMNS)
    if record["ib_code"].tolist() != list(range(CODES)):
        raise RecordError(f"{path}: ib_code is not 0 to {CODES - 1}")
    if np.any(record["ib_na"] <= 0) or np.any(record["req_mohm"] <= 0):
        raise RecordError(f"{path}: I_B or Req not positive")
    return record


def join_temperatures(points, path="the temperature records"):
    """One record of the temperature points, in rising temperature."""
    points = sorted(points, key=lambda point: point["temp_c"])
    if len(points) < 2:
        raise RecordError(f"{path}: fewer than two temperatures")
    record = {name: np.array([point[name] for point in points]) for name in BANK_TEMPERATURE_COLUMNS}
    rising(record["temp_c"], path, "temp_c")
    return record


# ---------------------------------------------------------------
# Figures derived from the records
# ---------------------------------------------------------------

def ideal_dbohm(frequency, cf=CF):
    return -20 * np.log10(2 * math.pi * np.asarray(frequency) * cf)


def deviation_db(record):
    """Transimpedance less the ideal 1/(2 pi f Cf), in dB."""
    return record["zt_dbohm"] - record["ideal_dbohm"]


def largest_deviation_db(record, low=BAND[0], high=BAND[1]):
    inside = (record["frequency"] >= low * (1 - 1e-9)) & (record["frequency"] <= high * (1 + 1e-9))
    if not np.any(inside):
        raise ValueError(f"no point between {low:g} and {high:g} Hz")
    return float(np.max(np.abs(deviation_db(record)[inside])))


def split_directions(current, out):
    """The rising and the falling part of a sweep that turns once, at its largest current."""
    turn = int(np.argmax(current))
    up = (current[:turn + 1], out[:turn + 1])
    down = (current[turn:], out[turn:])
    if turn == 0 or turn == len(current) - 1:
        raise ValueError("the sweep does not turn")
    if np.any(np.diff(up[0]) <= 0) or np.any(np.diff(down[0]) >= 0):
        raise ValueError("the sweep turns more than once")
    return up, down


def req_at_zero_mohm(current_na, out_v, span_na=0.15):
    """Req from the slope of out against the input current within span_na of zero."""
    current_na = np.asarray(current_na)
    near = np.abs(current_na) <= span_na
    if np.count_nonzero(near) < 2 or np.ptp(current_na[near]) <= 0:
        raise ValueError(f"fewer than two distinct currents within {span_na} nA of zero")
    slope = np.polyfit(current_na[near], np.asarray(out_v)[near], 1)[0]
    return -1000.0 * slope


def inverse_line(ib_na, req_mohm, at_na):
    """Req proportional to 1/I_B through the point of the record at at_na."""
    index = int(np.argmin(np.abs(np.log(ib_na / at_na))))
    if not math.isclose(ib_na[index], at_na, rel_tol=1e-6):
        raise ValueError(f"no point at {at_na} nA")
    return req_mohm[index] * at_na / ib_na


def change_pct(temp_c, req_mohm):
    """Change of Req from the lowest to the highest temperature, in percent."""
    temp_c, req_mohm = np.asarray(temp_c), np.asarray(req_mohm)
    if len(temp_c) < 2 or np.ptp(temp_c) <= 0:
        raise ValueError("fewer than two temperatures")
    return 100.0 * (req_mohm[np.argmax(temp_c)] / req_mohm[np.argmin(temp_c)] - 1)


def codes_in_window(codes, req_mohm, window=REQ_WINDOW_MOHM):
    """The codes whose Req lies within the window."""
    inside = (np.asarray(req_mohm) >= window[0]) & (np.asarray(req_mohm) <= window[1])
    return [int(code) for code in np.asarray(codes)[inside]]


def falling_edge(time, value, threshold, after=0.0):
    """Time at which value first falls through threshold after the given time."""
    above = value >= threshold
    for index in range(1, len(time)):
        if time[index] > after and above[index - 1] and not above[index]:
            fraction = (value[index - 1] - threshold) / (value[index - 1] - value[index])
            return float(time[index - 1] + fraction * (time[index] - time[index - 1]))
    raise ValueError(f"no fall through {threshold:g} after {after:g}")


# ---------------------------------------------------------------
# Plots
# ---------------------------------------------------------------

def new_figure(rows=1, heights=None):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt.subplots(rows, 1, figsize=(6.4, 4.0), dpi=100, sharex=True,
                        gridspec_kw={"height_ratios": heights} if heights else None)


def save(figure, path, sources):
    import matplotlib.pyplot as plt

    figure.tight_layout()
    metadata = {"Software": GENERATOR, "Source": ", ".join(str(source) for source in sources)}
    figure.savefig(path, dpi=100, metadata=metadata)
    plt.close(figure)
    print(f"wrote {path}")


def finish(axes, xlabel, ylabel, band=False, minor=True):
    if band:
        axes.axvspan(*BAND, color="0.93", zorder=0, label="100 kHz to 10 MHz")
    axes.set_xlabel(xlabel)
    axes.set_ylabel(ylabel)
    axes.grid(True, which="both" if minor else "major", linewidth=0.3)
    axes.legend(fontsize=8)


def plot_transimpedance(records):
    figure, axes = new_figure()
    for style, (corner, record) in zip(STYLES * 4, records.items()):
        axes.loglog(record["frequency"], 10 ** (record["zt_dbohm"] / 20) / 1e3, style, label=corner)
    first = next(iter(records.values()))
    axes.loglog(first["frequency"], 10 ** (first["ideal_dbohm"] / 20) / 1e3, "k", linewidth=0.8,
                label="1/(2 pi f 500 fF)")
    finish(axes, "frequency (Hz)", "|Zt| (kOhm)", band=True)
    return figure


def plot_deviation(records):
    figure, axes = new_figure()
    for style, (corner, record) in zip(STYLES * 4, records.items()):
        axes.semilogx(record["frequency"], deviation_db(record), style,
                      label=f"{corner}, at most {largest_deviation_db(record):.2f} dB in band")
    axes.axhline(0, color="k", linewidth=0.5)
    finish(axes, "frequency (Hz)", "|Zt| less 1/(2 pi f 500 fF) (dB)", band=True)
    return figure


def plot_noise(records):
    figure, axes = new_figure()
    for corner, record in records.items():
        frequency, noise = record["frequency"], record["in_noise_fa_rthz"]
        at_1mhz = float(np.interp(math.log10(1e6), np.log10(frequency), noise))
        axes.loglog(frequency, noise, label=f"{corner}, {at_1mhz:.1f} fA/rtHz at 1 MHz")
    finish(axes, "frequency (Hz)", "input current noise (fA/rtHz)", band=True)
    return figure


def plot_transfer(records):
    figure, axes = new_figure()
    for corner, record in records.items():
        (up_current, up_out), (down_current, down_out) = split_directions(record["in_na"], record["out_v"])
        axes.plot(up_current, up_out, "-", label=f"{corner}, current rising")
        axes.plot(down_current, down_out, "--", label=f"{corner}, current falling")
        req = req_at_zero_mohm(up_current, up_out)
        zero = float(np.interp(0.0, up_current, up_out))
        tangent = np.array([-0.8, 0.8])
        axes.plot(tangent, zero - req / 1000 * tangent, ":", color="0.3", linewidth=1,
                  label=f"{corner}, slope at zero, {req:.0f} MOhm")
    finish(axes, "input current into in (nA)", "out (V)", minor=False)
    return figure


def plot_req_tune(records):
    figure, axes = new_figure()
    for corner, record in records.items():
        ib, req = record["ib_na"], record["req_mohm"]
        axes.loglog(ib, req, "o-", markersize=4, label=corner)
        axes.loglog(ib, inverse_line(ib, req, 2.0), "k--", linewidth=1, label=f"{corner}, 1/I_B through 2 nA")
    finish(axes, "I_B (nA)", "Req (MOhm)")
    return figure


def plot_bank_temperature(record):
    figure, axes = new_figure()
    temp = record["temp_c"]
    low, high = temp.min(), temp.max()
    for key, style, name in [("req_bank_mohm", "o-", "on bias_gen, ib_code 7"),
                             ("req_fixed_mohm", "s--", "on a fixed 2 nA")]:
        change = change_pct(temp, record[key])
        axes.plot(temp, record[key], style, markersize=4,
                  label=f"{name}, {change:+.1f} % from {low:.0f} to {high:.0f} C")
    finish(axes, "temperature (C), ss, 1.08 V, wcs passives", "Req (MOhm)", minor=False)
    return figure


def plot_bank_code(records):
    figure, axes = new_figure()
    for corner, record in records.items():
        inside = codes_in_window(record["ib_code"], record["req_mohm"])
        span = f"codes {inside[0]} to {inside[-1]} in the window" if inside else "no code in the window"
        axes.semilogy(record["ib_code"], record["req_mohm"], "o-", markersize=4, label=f"{corner}, {span}")
    for bound, name in zip(REQ_WINDOW_MOHM, ["100 MOhm", "1 GOhm"]):
        axes.axhline(bound, color="k", linewidth=0.8, linestyle=":")
        axes.annotate(name, (CODES - 1, bound), xytext=(0, 3), textcoords="offset points",
                      ha="right", fontsize=8)
    axes.set_xticks(range(CODES))
    finish(axes, "ib_code", "Req (MOhm)")
    return figure


def plot_wake(records):
    figure, (analog, logic) = new_figure(2, [3, 2])
    for corner, record in records.items():
        time = record["time"] * 1e6
        analog.plot(time, record["out"], label=f"{corner}, out")
        analog.plot(time, record["vcm"], "--", label=f"{corner}, vcm")
        for level, name in enumerate(LOGIC):
            high = record[name] / max(float(np.max(record[name])), 1e-12)
            logic.plot(time, 1.5 * (len(LOGIC) - 1 - level) + 0.9 * high, linewidth=1)
        logic.set_yticks([1.5 * (len(LOGIC) - 1 - level) + 0.45 for level in range(len(LOGIC))])
        logic.set_yticklabels(LOGIC)
        release = 1e6 * falling_edge(record["time"], record["reset"], 0.5 * float(np.max(record["reset"])), 20e-6)
        for axes in (analog, logic):
            axes.axvline(release, color="0.5", linewidth=0.8, linestyle=":")
        analog.annotate(f"reset released at {release:.2f} us", (release, 0.3), xytext=(4, 0),
                        textcoords="offset points", fontsize=8)
    analog.set_ylabel("voltage (V)")
    analog.grid(True, linewidth=0.3)
    analog.legend(fontsize=8, loc="lower right")
    logic.set_xlabel("time (us), sleep falls at 20 us")
    logic.grid(True, axis="x", linewidth=0.3)
    return figure


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------

PLOTS = [
    ("ac", read_ac, [("transimpedance.png", plot_transimpedance), ("transimpedance_deviation.png", plot_deviation)]),
    ("noise", read_noise, [("noise.png", plot_noise)]),
    ("transfer", read_transfer, [("transfer.png", plot_transfer)]),
    ("req_tune", read_req_tune, [("req_tune.png", plot_req_tune)]),
    ("wake", read_wake, [("wake.png", plot_wake)]),
]


def corner_path(text):
    corner, separator, path = text.partition("=")
    if not separator or not corner or not path:
        raise argparse.ArgumentTypeError(f"expected CORNER=PATH, got {text}")
    return corner, Path(path)


def bank_main(argv):
    parser = argparse.ArgumentParser(prog="curves.py bank", description="Writes the bank's plots in OUT.")
    parser.add_argument("--temperature", type=Path, action="append", required=True, metavar="PATH",
                        help="req_temperature record, once for each temperature")
    parser.add_argument("--code", type=corner_path, action="append", required=True, metavar="CORNER=PATH",
                        help="req_code record, once for each corner")
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNG files")
    args = parser.parse_args(argv)

    try:
        temperature = join_temperatures([read_bank_temperature(path) for path in args.temperature])
        codes = {corner: read_bank_code(path) for corner, path in args.code}
        if not args.out.is_dir():
            raise RecordError(f"no folder {args.out}")
        save(plot_bank_temperature(temperature), args.out / "bank_req_temperature.png", args.temperature)
        save(plot_bank_code(codes), args.out / "bank_req_code.png", [path for _, path in args.code])
    except (RecordError, ValueError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else list(argv)
    if argv[:1] == ["bank"]:
        return bank_main(argv[1:])
    parser = argparse.ArgumentParser(description=__doc__)
    for name, _, _ in PLOTS:
        parser.add_argument(f"--{name.replace('_', '-')}", dest=name, type=corner_path, action="append",
                            required=True, metavar="CORNER=PATH", help=f"{name} record, once for each corner")
    parser.add_argument("--out", type=Path, required=True, help="folder for the PNG files")
    args = parser.parse_args(argv)

    try:
        loaded = []
        for name, reader, plots in PLOTS:
            given = getattr(args, name)
            records = {corner: reader(path) for corner, path in given}
            loaded.append((records, [path for _, path in given], plots))
        if not args.out.is_dir():
            raise RecordError(f"no folder {args.out}")
        for records, sources, plots in loaded:
            for file_name, plot in plots:
                save(plot(records), args.out / file_name, sources)
    except (RecordError, ValueError) as error:
        print(f"curves: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
