#!/usr/bin/env python3
# ---------------------------------------------------------------
# datasheet_table.py  electrical table of the datasheet from runs
# ---------------------------------------------------------------
"""Writes the datasheet's table of least, typical and greatest values.

Each --values LABEL=PATH names a spec/values.csv that `signoff run` or
`signoff sim` left behind, and each --run LABEL=TEXT says what that run was.
A row is taken from the last file given that holds it. The rows and their
limits come from the configuration's limit files, and the table replaces
what stands between the two marker comments of the datasheet.
"""

import argparse
import csv
import math
import sys
import tomllib
from pathlib import Path

# markers of a table named NAME: ".. NAME-table-start" and ".. NAME-table-end"
TABLE = "electrical"

# where a row's figure comes from, where the netlist column alone can't say
SOURCE = {
    "stability":       "extracted leaves, ideal top wiring",
    "stability_reset": "extracted leaves, ideal top wiring",
    "boost_off":       "extracted leaves",
    "supply_active":   "extraction, logic from the kit's SPICE",
    "supply_sleep":    "extraction, logic from the kit's SPICE",
    "model_agree":     "model against extraction",
    "leak_headroom":   "model",
    "leak_thd":        "model",
    "sequencer_bench": "RTL around the model",
    "sequencer_reset": "RTL in Icarus",
    "flow_violations": "routed netlist",
    "flow_slack_slow": "routed netlist",
    "flow_slack_fast": "routed netlist",
    "bank_function_tt":       "eight extracted channels, generator schematic",
    "bank_function":          "eight extracted channels, generator schematic",
    "bank_crosstalk":         "eight extracted channels, generator schematic",
    "bank_req_low":           "eight extracted channels, generator schematic",
    "bank_req_high":          "eight extracted channels, generator schematic",
    "bank_req_low_mismatch":  "eight extracted channels, generator schematic",
    "bank_req_high_mismatch": "eight extracted channels, generator schematic",
    "bank_wake":              "eight extracted channels, generator schematic",
    "bank_active":            "eight extracted channels, generator schematic, logic from the kit's SPICE",
    "bank_sleep":             "eight extracted channels, generator schematic, logic from the kit's SPICE",
    "bias_start":             "generator schematic into the extracted bias_mirror and boost_leg",
    "bank_sequencer_bench":   "RTL in Icarus",
    "bank_sequencer_reset":   "RTL in Icarus",
    "bank_flow_violations":   "routed netlist",
    "bank_flow_slack_slow":   "routed netlist",
    "bank_flow_slack_fast":   "routed netlist",
}
NETLIST = {"configured": "extraction", "schematic": "schematic"}

# conditions of the rows whose bench times or runs corners of its own
CONDITIONS = {
    "sequencer_bench": "Icarus, model parameters of tt",
    "sequencer_reset": "Icarus",
    "flow_violations": "slow and fast Liberty",
    "flow_slack_slow": "slow Liberty, 1.08 V, 125 C",
    "flow_slack_fast": "fast Liberty, 1.32 V, -40 C",
    "bank_sequencer_bench": "Icarus",
    "bank_sequencer_reset": "Icarus",
    "bank_flow_violations": "slow and fast Liberty",
    "bank_flow_slack_slow": "slow Liberty, 1.08 V, 125 C",
    "bank_flow_slack_fast": "fast Liberty, 1.32 V, -40 C",
}
CORNERS = ["tt", "ss_cold", "ss_hot", "ff_hot"]


class TableError(Exception):
    pass


# ---------------------------------------------------------------
# inputs
# ---------------------------------------------------------------

def read_values(path):
    """{row: [(where, value, unit, netlist)]} from a spec/values.csv."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path}: no such file")
    with path.open(newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise TableError(f"{path}: unexpected header {header}")
        rows = {}
        for number, fields in enumerate(reader, start=2):
            if len(fields) != 5:
                raise TableError(f"{path}:{number}: {len(fields)} fields, expected 5")
            row, where, text, unit, netlist = fields
            try:
                value = float(text)
            except ValueError:
                raise TableError(f"{path}:{number}: value {text!r} is not a number") from None
            if not math.isfinite(value) or not row or not where:
                raise TableError(f"{path}:{number}: incomplete line")
            rows.setdefault(row, []).append((where, value, unit, netlist))
    if not rows:
        raise TableError(f"{path}: no values")
    return rows


def read_limits(paths):
    """{row: spec table} from the [[spec]] entries of the limit files."""
    limits = {}
    for path in paths:
        path = Path(path)
        if not path.is_file():
            raise TableError(f"{path}: no such file")
        for spec in tomllib.loads(path.read_text()).get("spec", []):
            limits[spec["name"]] = spec
    if not limits:
        raise TableError("no [[spec]] rows in " + ", ".join(map(str, paths)))
    return limits


# ---------------------------------------------------------------
# figures
# ---------------------------------------------------------------

def summarise(entries):
    """Least, greatest and the typical values (tt, no mismatch sample)."""
    if not entries:
        raise TableError("a row without values")
    values = [value for _, value, _, _ in entries]
    typical = [value for where, value, _, _ in entries
               if where.split()[0] == "tt" and "sample" not in where]
    return min(values), max(values), typical


def number(value):
    if value == 0:
        return "0"
    digits = max(0, 3 - 1 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{digits}f}"


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']:g}")
    if "max" in spec:
        parts.append(f"at most {spec['max']:g}")
    if not parts:
        raise TableError(f"row {spec['name']} has no limit")
    return " and ".join(parts)


def at_value(value):
    if isinstance(value, list):
        return " and ".join(str(item) for item in value)
    return str(value)


def conditions(row, spec, entries):
    if row in CONDITIONS:
        return CONDITIONS[row]
    corners = {where.split()[0] for where, _, _, _ in entries}
    unknown = corners - set(CORNERS)
    if unknown:
        raise TableError(f"row {row}: unknown corner {sorted(unknown)}")
    if corners == set(CORNERS):
        text = "every corner"
    else:
        text = ", ".join(corner for corner in CORNERS if corner in corners)
    if any("sample" in where for where, _, _, _ in entries):
        samples = sum("sample" in where for where, _, _, _ in entries)
        text += f", {samples} mismatch samples"
    at = spec.get("at")
    if at:
        text += ", " + ", ".join(f"{key} {at_value(value)}" for key, value in at.items())
    return text


def source(row, entries):
    if row in SOURCE:
        return SOURCE[row]
    netlists = sorted({netlist for _, _, _, netlist in entries})
    if len(netlists) != 1 or netlists[0] not in NETLIST:
        raise TableError(f"row {row}: netlist {netlists} unknown")
    return NETLIST[netlists[0]]


# ---------------------------------------------------------------
# table
# ---------------------------------------------------------------

def table(runs, labels, limits):
    """RST lines of the table; runs is [(label, {row: entries})], in order."""
    taken = {}
    for label, rows in runs:
        for row, entries in rows.items():
            taken[row] = (label, entries)
    missing = [row for row in limits if row not in taken]
    if missing:
        raise TableError("no values for " + ", ".join(missing))
    unknown = [row for row in taken if row not in limits]
    if unknown:
        raise TableError("values for rows without a limit: " + ", ".join(unknown))

    lines = [
        ".. list-table::",
        "   :header-rows: 1",
        "   :widths: 26 15 8 8 8 8 11 10 6",
        "",
        "   * - Parameter",
        "     - Conditions",
        "     - Least",
        "     - Typical",
        "     - Greatest",
        "     - Unit",
        "     - Limit",
        "     - Source",
        "     - Run",
    ]
    for row, spec in limits.items():
        label, entries = taken[row]
        least, greatest, typical = summarise(entries)
        unit = spec.get("unit", "")
        typical_text = " to ".join(number(value) for value in sorted({min(typical), max(typical)})) if typical else "-"
        about = spec.get("about", row)
        missed = ("min" in spec and least < spec["min"]) or ("max" in spec and greatest > spec["max"])
        marks = (["stretch"] if spec.get("stretch") else []) + (["missed"] if missed else [])
        if marks:
            about += " (" + ", ".join(marks) + ")"
        lines += [
            f"   * - {about}",
            f"     - {conditions(row, spec, entries)}",
            f"     - {number(least)}",
            f"     - {typical_text}",
            f"     - {number(greatest)}",
            f"     - {unit}",
            f"     - {limit_text(spec)}",
            f"     - {source(row, entries)}",
            f"     - {label}",
        ]
    lines.append("")
    lines.append("The runs named in the last column are listed in the following table.")
    lines.append("")
    lines += [".. list-table::", "   :header-rows: 1", "   :widths: 10 90", "",
              "   * - Run", "     - Command and netlist"]
    for label, _ in runs:
        if label not in labels:
            raise TableError(f"run {label} has no --run text")
        lines += [f"   * - {label}", f"     - {labels[label]}"]
    return lines


def replace_between(text, lines, name=TABLE):
    start, end = f".. {name}-table-start", f".. {name}-table-end"
    if text.count(start) != 1 or text.count(end) != 1 or text.index(start) > text.index(end):
        raise TableError(f"the datasheet needs one start and one end marker of table {name}, in that order")
    head = text[:text.index(start) + len(start)]
    tail = text[text.index(end):]
    note = ["", "", "..  The table below is written by tools/datasheet_table.py; edit the runs, not the table.", ""]
    return head + "\n".join(note + lines) + "\n" + tail


def pairs(items, what):
    found = {}
    for item in items:
        label, separator, text = item.partition("=")
        if not separator or not label or not text:
            raise TableError(f"{what} {item!r} is not LABEL=VALUE")
        found[label] = text
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("datasheet", help="RST file with the two markers")
    parser.add_argument("--values", action="append", default=[], help="LABEL=values.csv, later ones win")
    parser.add_argument("--run", action="append", default=[], help="LABEL=what the run was")
    parser.add_argument("--limits", action="append", default=[], help="TOML file with [[spec]] rows")
    parser.add_argument("--table", default=TABLE, help="name in the markers of the table to write")
    args = parser.parse_args(argv)
    try:
        if not args.values or not args.limits:
            raise TableError("give --values and --limits")
        values = pairs(args.values, "--values")
        runs = [(label, read_values(path)) for label, path in values.items()]
        lines = table(runs, pairs(args.run, "--run"), read_limits(args.limits))
        path = Path(args.datasheet)
        if not path.is_file():
            raise TableError(f"{path}: no such file")
        path.write_text(replace_between(path.read_text(), lines, args.table))
    except (TableError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"datasheet_table: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
