#!/usr/bin/env python3
# ---------------------------------------------------------------
# coupling.py  control-line coupling to high-impedance nodes
# ---------------------------------------------------------------
import argparse
import re
import sys
from collections import defaultdict

SENSITIVE = ["in", "xfb_vp", "gen1", "gen2"]
CONTROL = ["pd", "reset", "boost", "pd_i", "pd_b", "rs_i", "rs_b", "bs_i", "bs_b"]
AIM_FF = 0.2

UNITS = {"f": 1e-15, "a": 1e-18, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([a-zA-Z]*)$")


class CouplingError(Exception):
    pass


def value(text):
    found = NUMBER.match(text)
    if not found:
        raise CouplingError(f"unreadable value {text!r}")
    suffix = found[2].lower()
    scale = UNITS.get(suffix[:1], None) if not suffix.startswith("meg") else 1e6
    if scale is None:
        raise CouplingError(f"unreadable value {text!r}")
    return float(found[1]) * scale


def read_capacitors(path):
    """Capacitance in farads between each pair of nets of an extracted netlist."""
    pairs = defaultdict(float)
    nets = set()
    with open(path) as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise CouplingError(f"{path}: no .subckt")
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            nets.update(words[2:])
            continue
        if words[0][0] in "Xx":
            nets.update(word for word in words[1:] if "=" not in word)
            continue
        if words[0][0] in "Cc":
            fields = [word for word in words if "=" not in word]
            if len(fields) != 4:
                raise CouplingError(f"{path}:{number}: capacitor with {len(fields) - 1} fields")
            try:
                farads = value(words[3])
            except CouplingError as error:
                raise CouplingError(f"{path}:{number}: {error}") from error
            first, second = words[1], words[2]
            nets.update((first, second))
            pairs[frozenset((first, second))] += farads
    return pairs, nets


def coupling(pairs, nets, sensitive, control):
    missing = [net for net in sensitive + control if net not in nets]
    if missing:
        raise CouplingError(f"nets not in the netlist: {' '.join(missing)}")
    return {(line, node): pairs.get(frozenset((line, node)), 0.0) for node in sensitive for line in control}


def main(argv=None):
    parser = argparse.ArgumentParser(description="coupling from control lines to high-impedance nodes")
    parser.add_argument("netlist")
    parser.add_argument("--sensitive", nargs="+", default=SENSITIVE)
    parser.add_argument("--control", nargs="+", default=CONTROL)
    args = parser.parse_args(argv)
    try:
        pairs, nets = read_capacitors(args.netlist)
        table = coupling(pairs, nets, args.sensitive, args.control)
    except (CouplingError, OSError) as error:
        print(f"coupling: {error}", file=sys.stderr)
        return 1

    worst = max(table.items(), key=lambda item: item[1])
    for node in args.sensitive:
        for line in args.control:
            farads = table[(line, node)]
            flag = f"  over the {AIM_FF:g} fF aim" if farads * 1e15 > AIM_FF else ""
            print(f"coupling_{line}_{node}_ff = {farads * 1e15:.4f}{flag}")
    (line, node), farads = worst
    print(f"coupling_worst_ff = {farads * 1e15:.4f}  # {line} to {node}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
