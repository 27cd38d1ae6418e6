#!/usr/bin/env python3
# ---------------------------------------------------------------
# spread.py  least, greatest and sigma of a row over samples
# ---------------------------------------------------------------
import argparse
import csv
import math
import sys

COLUMNS = ("row", "where", "value", "unit", "netlist")


class SpreadError(Exception):
    pass


def read_values(paths, row):
    values, units, netlists = [], set(), set()
    for path in paths:
        with open(path, newline="") as handle:
            reader = csv.DictReader(handle)
            if tuple(reader.fieldnames or ()) != COLUMNS:
                raise SpreadError(f"{path}: columns {reader.fieldnames}, expected {list(COLUMNS)}")
            for record in reader:
                if record["row"] != row:
                    continue
                try:
                    values.append(float(record["value"]))
                except ValueError as error:
                    raise SpreadError(f"{path}: value {record['value']!r} of {record['where']}") from error
                units.add(record["unit"])
                netlists.add(record["netlist"])
    if not values:
        raise SpreadError(f"no value of row {row} in {', '.join(map(str, paths))}")
    return values, units, netlists


def spread(values):
    count = len(values)
    mean = sum(values) / count
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (count - 1)) if count > 1 else 0.0
    return {"samples": count, "least": min(values), "greatest": max(values), "mean": mean, "sigma": sigma}


def main(argv=None):
    parser = argparse.ArgumentParser(description="spread of one row in signoff's values.csv files")
    parser.add_argument("row")
    parser.add_argument("csv", nargs="+")
    args = parser.parse_args(argv)
    try:
        values, units, netlists = read_values(args.csv, args.row)
    except (SpreadError, OSError, csv.Error) as error:
        print(f"spread: {error}", file=sys.stderr)
        return 1
    figures = spread(values)
    unit = "/".join(sorted(units))
    print(f"{args.row}: {figures['samples']} samples, least {figures['least']:.4g}, greatest "
          f"{figures['greatest']:.4g}, mean {figures['mean']:.4g}, sigma {figures['sigma']:.4g} {unit}, "
          f"netlist {'/'.join(sorted(netlists))}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
