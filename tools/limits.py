#!/usr/bin/env python3
# ---------------------------------------------------------------
# limits.py  limits-of-use search and summary table
# ---------------------------------------------------------------
"""Limits of use of the channel, outside CI.

`search` finds, at one corner, the largest steady input current for which
the wake row still holds, by a bisection of fixed length on a log scale,
one `signoff sim benches/limits.toml wake_dc` run a step. `summary` reads
the logs that `make limits` leaves in build/limits, one BENCH_CORNER.log
for each bench and corner, and writes one line per figure and corner.
"""

import argparse
import math
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

CONFIG = "benches/limits.toml"
LIMITS = "signoff/channel.limits.toml"
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]

# bracket of the wake search, in amperes, and its number of halvings
SEARCH_LOW = 1e-12
SEARCH_HIGH = 1e-10
SEARCH_STEPS = 5

RESULT = re.compile(r"^(?P<bench>[a-z][a-z0-9_]*) (?P<point>[^:]+): (?P<rest>.*)$")
PAIR = re.compile(r"^(?P<name>[a-z][a-z0-9_]*)=(?P<value>\S+)$")
NETLISTS = {"Configured netlists": "extraction", "Schematic netlists": "schematic"}


class LimitsError(Exception):
    pass


# ---------------------------------------------------------------
# signoff's printed results
# ---------------------------------------------------------------

def parse_results(text, bench):
    """[(point, {figure: text of its value})] of every result line of bench.

    A line of the bench that does not read as name=value pairs is a run that
    failed, and raises. Values are read as numbers where they are used, since
    a name printed twice in one run shows as a range.
    """
    results = []
    for line in text.splitlines():
        match = RESULT.match(line.rstrip())
        if not match or match["bench"] != bench:
            continue
        figures = {}
        for field in match["rest"].split(", "):
            pair = PAIR.match(field.strip())
            if not pair:
                raise LimitsError(f"{bench} {match['point']}: not a result: {match['rest']}")
            figures[pair["name"]] = pair["value"]
        results.append((match["point"], figures))
    return results


def number(figures, name, where):
    """A figure of a result line as a finite number."""
    if name not in figures:
        raise LimitsError(f"{where}: figure {name} is missing")
    try:
        value = float(figures[name])
    except ValueError:
        raise LimitsError(f"{where}: {name} = {figures[name]!r} is not a number") from None
    if not math.isfinite(value):
        raise LimitsError(f"{where}: {name} is {value}")
    return value


def netlist_of(text):
    """Which netlists a signoff sim log says it ran."""
    for line in text.splitlines():
        if line.startswith("Not a sign-off."):
            for key, name in NETLISTS.items():
                if key in line:
                    return name
    raise LimitsError("no 'Not a sign-off.' line naming the netlists")


def point_corner(point, corners=CORNERS):
    """The corner of a run's point (tt, or 'tt phase=60' under --at)."""
    corner = point.split()[0]
    if corner not in corners:
        raise LimitsError(f"point {point!r} names no corner")
    return corner


# ---------------------------------------------------------------
# wake search
# ---------------------------------------------------------------

def wake_limit(path=LIMITS):
    """The wake row's largest settle error in mV, from the locked limits."""
    try:
        limits = tomllib.loads(Path(path).read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise LimitsError(f"{path}: {error}") from None
    for row in limits.get("spec", []):
        if row.get("name") == "wake" and row.get("figure") == "wake.settle_error_mv":
            return float(row["max"])
    raise LimitsError(f"{path}: no wake row on wake.settle_error_mv")


def bisect(holds, low, high, steps):
    """(largest value that held, smallest that failed) after steps halvings
    of [low, high] on a log scale. low must hold and high must fail."""
    if not 0 < low < high:
        raise LimitsError(f"bracket {low:g} to {high:g} is not positive and rising")
    if not holds(low):
        raise LimitsError(f"fails already at the bottom of the bracket, {low:g}")
    if holds(high):
        raise LimitsError(f"still holds at the top of the bracket, {high:g}")
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if holds(middle):
            low = middle
        else:
            high = middle
    return low, high


def run_wake(corner, current, out):
    """settle_error_mv and netlist of one wake_dc run at current (A)."""
    command = [os.environ.get("SIGNOFF", "signoff"), "sim", CONFIG, "wake_dc", "--corner", corner, "--samples", "0", "-j", "1",
               "--at", f"input_current={current:.4e}", "--out", str(out)]
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    sys.stdout.write("".join(f"    {line}\n" for line in text.splitlines()))
    if result.returncode != 0:
        raise LimitsError(f"{' '.join(command)} exited with {result.returncode}")
    results = parse_results(text, "wake_dc")
    if len(results) != 1:
        raise LimitsError(f"{' '.join(command)}: {len(results)} result lines, expected 1")
    return number(results[0][1], "settle_error_mv", f"wake_dc {corner} at {current:g} A"), netlist_of(text)


def search(corner, out, limit, run=run_wake):
    """Largest current into and out of in, in pA, for which the wake row holds."""
    netlists = set()
    found = {}
    for direction, sign in (("into", 1), ("out_of", -1)):
        count = 0

        def holds(magnitude):
            nonlocal count
            count += 1
            error, netlist = run(corner, sign * magnitude, Path(out) / f"{direction}_{count}")
            netlists.add(netlist)
            print(f"wake_dc_step {corner}_{direction}_{count}: input_current_pa={sign * magnitude * 1e12:.4g}, "
                  f"settle_error_mv={error:.4g}, holds={int(error <= limit)}", flush=True)
            return error <= limit

        held, failed = bisect(holds, SEARCH_LOW, SEARCH_HIGH, SEARCH_STEPS)
        found[direction] = held * 1e12
        found[direction + "_failed"] = failed * 1e12
    if len(netlists) != 1:
        raise LimitsError(f"the runs used different netlists: {sorted(netlists)}")
    return found, netlists.pop()


# ---------------------------------------------------------------
# summary
# ---------------------------------------------------------------

# figures copied from each bench's single result line: printed name,
# name in the table, unit and meaning
PLAIN = {
    "compliance": [
        ("ib_pin_v",             "ib_pin_v",             "V",    "ib pin voltage at 2 nA"),
        ("ib_headroom_v",        "ib_headroom_v",        "V",    "vdd less the ib pin voltage"),
        ("ib_short_50mv_pct",    "ib_short_50mv_pct",    "%",    "ib delivered by a source 50 mV short of the pin voltage"),
        ("ibias_pin_v",          "ibias_pin_v",          "V",    "ibias pin voltage at 10 uA"),
        ("ibias_headroom_v",     "ibias_headroom_v",     "V",    "vdd less the ibias pin voltage"),
        ("ibias_short_50mv_pct", "ibias_short_50mv_pct", "%",    "ibias delivered by a source 50 mV short of the pin voltage"),
    ],
    "psrr": [
        ("psr_100k_na_v",        "psr_100k_na_v",        "nA/V", "input current per volt of ripple at 100 kHz, bias mirrors on vdd"),
        ("psr_1meg_na_v",        "psr_1meg_na_v",        "nA/V", "input current per volt of ripple at 1 MHz, bias mirrors on vdd"),
        ("psr_10meg_na_v",       "psr_10meg_na_v",       "nA/V", "input current per volt of ripple at 10 MHz, bias mirrors on vdd"),
        ("psr_channel_100k_na_v", "psr_channel_100k_na_v", "nA/V", "input current per volt of ripple at 100 kHz, bias sources quiet"),
        ("psr_channel_1meg_na_v", "psr_channel_1meg_na_v", "nA/V", "input current per volt of ripple at 1 MHz, bias sources quiet"),
        ("psr_channel_10meg_na_v", "psr_channel_10meg_na_v", "nA/V", "input current per volt of ripple at 10 MHz, bias sources quiet"),
    ],
    "overload": [
        ("recovery_low_us",      "recovery_low_us",      "us",   "recovery to 5 mV from the low rail"),
        ("recovery_high_us",     "recovery_high_us",     "us",   "recovery to 5 mV from the high rail"),
        ("recovery_50mv_low_us", "recovery_50mv_low_us", "us",   "recovery to 50 mV from the low rail"),
        ("recovery_50mv_high_us", "recovery_50mv_high_us", "us", "recovery to 50 mV from the high rail"),
    ],
    "wake_ready": [
        ("excited_error_mv",     "ready_error_mv",       "mV",   "wake error, probe excited from 30 us, after ready"),
    ],
}
BENCHES = ["compliance", "psrr", "overload", "wake_dc", "wake_excited", "wake_ready"]

# logs whose runs print under another bench's name
PRINTED_AS = {"wake_ready": "wake_excited"}


def single(results, bench, corner):
    """The figures of the one result line of bench at corner."""
    lines = [figures for point, figures in results if point_corner(point) == corner]
    if len(lines) != 1:
        raise LimitsError(f"{bench} {corner}: {len(lines)} result lines, expected 1")
    return lines[0]


def summarise_bench(bench, corner, text):
    """[(figure, value, unit, about)] of one bench's log at one corner."""
    where = f"{bench} {corner}"
    results = parse_results(text, PRINTED_AS.get(bench, bench))
    if not results:
        raise LimitsError(f"{where}: no result line")
    for point, _ in results:
        if point_corner(point) != corner:
            raise LimitsError(f"{where}: the log holds a run at {point}")
    rows = []

    if bench in PLAIN:
        figures = single(results, bench, corner)
        for printed, name, unit, about in PLAIN[bench]:
            rows.append((name, number(figures, printed, where), unit, about))
        if bench == "overload":
            values = {name: value for name, value, _, _ in rows}
            rows.append(("recovery_us", max(values["recovery_low_us"], values["recovery_high_us"]),
                         "us", "recovery to 5 mV, slower rail"))
            rows.append(("recovery_50mv_us", max(values["recovery_50mv_low_us"], values["recovery_50mv_high_us"]),
                         "us", "recovery to 50 mV, slower rail"))

    elif bench == "wake_dc":
        figures = single(results, bench, corner)
        into = number(figures, "into_pa", where)
        out_of = number(figures, "out_of_pa", where)
        rows.append(("wake_dc_into_pa", into, "pA", "largest steady current into in that holds the wake row"))
        rows.append(("wake_dc_out_of_pa", out_of, "pA", "largest steady current out of in that holds the wake row"))
        rows.append(("wake_dc_pa", min(into, out_of), "pA", "largest steady input current either way"))

    elif bench == "wake_excited":
        if len(results) < 2:
            raise LimitsError(f"{where}: {len(results)} phases, expected several")
        phases = []
        for point, figures in results:
            phases.append((number(figures, "excited_error_mv", f"{where} {point}"),
                           number(figures, "release_phase_deg", f"{where} {point}")))
        error, phase = max(phases, key=lambda entry: abs(entry[0]))
        rows.append(("excited_error_mv", error, "mV", f"wake error, probe excited throughout, worst of {len(phases)} phases"))
        rows.append(("excited_phase_deg", phase, "deg", "probe phase at the reset release of that worst run"))

    else:
        raise LimitsError(f"no figures defined for bench {bench}")
    return rows


def summary(folder, corners=CORNERS, benches=BENCHES):
    """Lines of the summary table from folder/BENCH_CORNER.log."""
    rows = []
    for bench in benches:
        for corner in corners:
            path = Path(folder) / f"{bench}_{corner}.log"
            try:
                text = path.read_text()
            except OSError as error:
                raise LimitsError(f"{path}: {error}") from None
            netlist = netlist_of(text)
            for name, value, unit, about in summarise_bench(bench, corner, text):
                rows.append((name, corner, value, unit, f"{bench} {corner}, {netlist}", about))
    return rows


def format_table(rows):
    header = ("figure", "corner", "value", "unit", "run", "meaning")
    body = [(name, corner, f"{value:.4g}", unit, run, about) for name, corner, value, unit, run, about in rows]
    widths = [max(len(line[column]) for line in [header, *body]) for column in range(5)]
    lines = []
    for line in [header, *body]:
        cells = [line[column].ljust(widths[column]) for column in range(5)]
        lines.append("  ".join(cells) + "  " + line[5])
    return "\n".join(lines) + "\n"


# ---------------------------------------------------------------
# command line
# ---------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawDescriptionHelpFormatter)
    commands = parser.add_subparsers(dest="command", required=True)
    search_parser = commands.add_parser("search", help="wake with a steady input current at one corner")
    search_parser.add_argument("--corner", required=True, choices=CORNERS)
    search_parser.add_argument("--out", required=True, help="folder for the runs")
    summary_parser = commands.add_parser("summary", help="table of every figure and corner")
    summary_parser.add_argument("folder", help="folder of the BENCH_CORNER.log files")
    summary_parser.add_argument("--corners", nargs="+", default=CORNERS)
    summary_parser.add_argument("-o", "--output", help="table file (default: print only)")
    args = parser.parse_args(argv)

    try:
        if args.command == "search":
            limit = wake_limit()
            found, netlist = search(args.corner, args.out, limit)
            print(f"wake_dc {args.corner}: into_pa={found['into']:.4g}, out_of_pa={found['out_of']:.4g}, "
                  f"into_failed_pa={found['into_failed']:.4g}, out_of_failed_pa={found['out_of_failed']:.4g}, "
                  f"limit_mv={limit:g}")
            name = {value: key for key, value in NETLISTS.items()}[netlist]
            print(f"Not a sign-off. {name}; search of {SEARCH_STEPS} halvings from "
                  f"{SEARCH_LOW:g} A to {SEARCH_HIGH:g} A either way")
        else:
            table = format_table(summary(args.folder, args.corners))
            sys.stdout.write(table)
            if args.output:
                Path(args.output).write_text(table)
    except LimitsError as error:
        raise SystemExit(f"limits: {error}")


if __name__ == "__main__":
    main()
