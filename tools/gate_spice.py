#!/usr/bin/env python3
# ---------------------------------------------------------------
# gate_spice.py  gate-level Verilog to a SPICE subcircuit
# ---------------------------------------------------------------
# The subcircuit wake_sequencer has the ports, in this order:
#   clk rst_n sleep boost_cycles[5:0] settle_cycles[5:0] pd boost reset ready vdd vss
# and the subcircuit bank_sequencer (--module bank_sequencer) the ports
#   clk rst_n sleep ib_code[3:0] bias_exp[3:0] boost_cycles[5:0] settle_cycles[5:0]
#   code[3:0] pd boost reset ready vdd vss
# with bus bits MSB first, written as boost_cycles_5 ... boost_cycles_0.
import argparse
import os
import re
import sys
from pathlib import Path

MODULE = "wake_sequencer"
PORTS = [
    ("clk", "input", None),
    ("rst_n", "input", None),
    ("sleep", "input", None),
    ("boost_cycles", "input", (5, 0)),
    ("settle_cycles", "input", (5, 0)),
    ("pd", "output", None),
    ("boost", "output", None),
    ("reset", "output", None),
    ("ready", "output", None),
]
BANK_PORTS = PORTS[:3] + [("ib_code", "input", (3, 0)), ("bias_exp", "input", (3, 0))] + PORTS[3:5] \
    + [("code", "output", (3, 0))] + PORTS[5:]
DESIGNS = {MODULE: PORTS, "bank_sequencer": BANK_PORTS}
RAILS = {"vdd": "1'b1", "vss": "1'b0"}
CONSTANTS = set(RAILS.values())
KIT_CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
RESERVED = {"0", "gnd", "vdd", "vss"}


class GateSpiceError(Exception):
    pass


def port_bits(module=MODULE):
    """Port bit keys and their node names in subcircuit order."""
    bits = []
    for name, _, width in DESIGNS[module]:
        if width is None:
            bits.append((name, name))
        else:
            msb, lsb = width
            step = -1 if msb >= lsb else 1
            bits += [(f"{name}[{index}]", f"{name}_{index}") for index in range(msb, lsb + step, step)]
    return bits + [(rail, rail) for rail in RAILS]


# ---------------------------------------------------------------
# Kit cells
# ---------------------------------------------------------------

def read_cells(path):
    """Pin order of every .subckt in a SPICE library."""
    cells = {}
    text = Path(path).read_text()
    lines = text.splitlines()
    for number, line in enumerate(lines):
        words = line.split()
        if not words or words[0].lower() != ".subckt":
            continue
        while number + 1 < len(lines) and lines[number + 1].startswith("+"):
            number += 1
            words += lines[number][1:].split()
        if len(words) < 2:
            raise GateSpiceError(f"{path}:{number + 1}: .subckt without a name")
        cells[words[1]] = [word for word in words[2:] if "=" not in word]
    if not cells:
        raise GateSpiceError(f"{path}: no .subckt")
    return cells


# ---------------------------------------------------------------
# Verilog tokens
# ---------------------------------------------------------------

TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/|\(\*.*?\*\))
  | (?P<escaped>\\\S+)
  | (?P<name>[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<constant>\d+\s*'[sS]?[bBhHdD]\s*[0-9a-fA-F_xXzZ?]+)
  | (?P<number>\d+)
  | (?P<mark>[()\[\]{},;.:=#])
""", re.VERBOSE | re.DOTALL)


class Token:
    def __init__(self, kind, text, line):
        self.kind, self.text, self.line = kind, text, line

    def __repr__(self):
        return repr(self.text)


def tokens(text, path):
    found, position, line = [], 0, 1
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match:
            raise GateSpiceError(f"{path}:{line}: cannot read {text[position:position + 20]!r}")
        kind = match.lastgroup
        if kind == "escaped":
            found.append(Token("name", match.group()[1:], line))
        elif kind not in ("space", "comment"):
            found.append(Token(kind, match.group(), line))
        line += match.group().count("\n")
        position = match.end()
    return found


def constant_bits(text):
    """Bits of a sized constant, MSB first, as 1'b0 and 1'b1."""
    width, _, digits = text.replace(" ", "").partition("'")
    base = digits[0].lower() if digits[0] not in "sS" else digits[1].lower()
    digits = digits.lstrip("sS")[1:].replace("_", "")
    if re.search(r"[xXzZ?]", digits):
        raise GateSpiceError(f"constant {text} has an unknown or floating bit")
    value = int(digits, {"b": 2, "h": 16, "d": 10}[base])
    width = int(width)
    if width < 1 or value >= 1 << width:
        raise GateSpiceError(f"constant {text} does not fit its width")
    return [f"1'b{value >> index & 1}" for index in range(width - 1, -1, -1)]


# ---------------------------------------------------------------
# Verilog netlist
# ---------------------------------------------------------------

class Netlist:
    def __init__(self, path):
        self.path = path
        self.module = None
        self.header = []
        self.ranges = {}
        self.directions = {}
        self.order = []
        self.assigns = []
        self.instances = []

    def error(self, token, message):
        line = token.line if token is not None else "end"
        return GateSpiceError(f"{self.path}:{line}: {message}")

    def declare(self, name, width, direction=None):
        if name in self.ranges and self.ranges[name] != width:
            raise GateSpiceError(f"{self.path}: {name} declared with two widths")
        if name not in self.ranges:
            self.order.append(name)
        self.ranges[name] = width
        if direction:
            self.directions[name] = direction

    def bits_of(self, name, token):
        if name in self.ranges:
            width = self.ranges[name]
            if width is None:
                return [name]
            msb, lsb = width
            step = -1 if msb >= lsb else 1
            return [f"{name}[{index}]" for index in range(msb, lsb + step, step)]

        # OpenROAD reads an escaped name such as \count[0] as a bit of bus count
        found = re.fullmatch(r"(.+)\[(\d+)\]", name)
        if found and self.ranges.get(found[1]) is not None:
            return [self.bit(found[1], int(found[2]), token)]
        raise self.error(token, f"unknown net {name}")

    def bit(self, name, index, token):
        key = f"{name}[{index}]"
        if name not in self.ranges:
            # bit ports written as escaped names such as \boost_cycles[0]
            if key in self.ranges and self.ranges[key] is None:
                return key
            raise self.error(token, f"unknown net {name}")
        width = self.ranges[name]
        if width is None:
            raise self.error(token, f"{name} is not a bus")
        if not min(width) <= index <= max(width):
            raise self.error(token, f"{key} is outside [{width[0]}:{width[1]}]")
        return key


class Parser:
    def __init__(self, text, path, module=MODULE):
        self.items = tokens(text, path)
        self.position = 0
        self.netlist = Netlist(path)
        self.expected = module

    def peek(self):
        return self.items[self.position] if self.position < len(self.items) else None

    def take(self, kind=None, text=None):
        token = self.peek()
        wanted = repr(text) if text else f"a {kind or 'statement'}"
        if token is None:
            raise self.netlist.error(None, f"unexpected end of file, expected {wanted}")
        if (kind and token.kind != kind) or (text and token.text != text):
            raise self.netlist.error(token, f"expected {wanted}, found {token.text!r}")
        self.position += 1
        return token

    def at(self, text):
        token = self.peek()
        return token is not None and token.kind == "mark" and token.text == text

    def number(self):
        return int(self.take("number").text)

    def range(self):
        if not self.at("["):
            return None
        self.take("mark", "[")
        msb = self.number()
        self.take("mark", ":")
        lsb = self.number()
        self.take("mark", "]")
        return msb, lsb

    def parse(self):
        netlist = self.netlist
        self.module()
        while True:
            token = self.take()
            if token.kind != "name":
                raise netlist.error(token, f"cannot parse a statement starting with {token.text!r}")
            if token.text == "endmodule":
                break
            if token.text in ("input", "output", "inout", "wire"):
                self.declaration(token.text)
            elif token.text == "assign":
                self.assign()
            elif token.text in ("module", "always", "initial", "reg", "defparam", "generate", "function", "task",
                                "parameter", "localparam", "supply0", "supply1", "tri", "integer"):
                raise netlist.error(token, f"cannot parse a '{token.text}' statement in a gate-level netlist")
            else:
                self.instance(token)
        if self.peek() is not None:
            raise netlist.error(self.peek(), "text after endmodule")
        return netlist

    def module(self):
        netlist = self.netlist
        self.take("name", "module")
        netlist.module = self.take("name").text
        if netlist.module != self.expected:
            raise netlist.error(self.items[self.position - 1], f"module {netlist.module}, expected {self.expected}")
        self.take("mark", "(")
        while not self.at(")"):
            token = self.take("name")
            if token.text in ("input", "output", "inout", "wire"):
                raise netlist.error(token, "cannot parse a port declared in the module header")
            netlist.header.append(token.text)
            if not self.at(")"):
                self.take("mark", ",")
        self.take("mark", ")")
        self.take("mark", ";")

    def declaration(self, kind):
        width = self.range()
        while True:
            name = self.take("name").text
            self.netlist.declare(name, width, kind if kind != "wire" else None)
            if self.at(";"):
                break
            self.take("mark", ",")
        self.take("mark", ";")

    def expression(self):
        """Bit keys of an expression, MSB first; constant bits are 1'b0 and 1'b1."""
        if self.at("{"):
            self.take("mark", "{")
            bits = self.expression()
            while self.at(","):
                self.take("mark", ",")
                bits += self.expression()
            self.take("mark", "}")
            return bits
        token = self.take()
        if token.kind == "constant":
            try:
                return constant_bits(token.text)
            except GateSpiceError as error:
                raise self.netlist.error(token, str(error)) from error
        if token.kind != "name":
            raise self.netlist.error(token, f"cannot parse a connection starting with {token.text!r}")
        if not self.at("["):
            return self.netlist.bits_of(token.text, token)
        self.take("mark", "[")
        first = self.number()
        if self.at(":"):
            self.take("mark", ":")
            last = self.number()
            self.take("mark", "]")
            step = -1 if first >= last else 1
            return [self.netlist.bit(token.text, index, token) for index in range(first, last + step, step)]
        self.take("mark", "]")
        return [self.netlist.bit(token.text, first, token)]

    def assign(self):
        while True:
            token = self.peek()
            left = self.expression()
            self.take("mark", "=")
            right = self.expression()
            if len(left) != len(right):
                raise self.netlist.error(token, f"assign of {len(right)} bits to {len(left)} bits")
            if any(bit in CONSTANTS for bit in left):
                raise self.netlist.error(token, "assign to a constant")
            self.netlist.assigns += list(zip(left, right))
            if self.at(";"):
                break
            self.take("mark", ",")
        self.take("mark", ";")

    def instance(self, cell):
        netlist = self.netlist
        if self.at("#"):
            raise netlist.error(cell, f"cannot parse the parameters of a {cell.text}")
        name = self.take("name")
        self.take("mark", "(")
        pins = {}
        while not self.at(")"):
            if not self.at("."):
                raise netlist.error(self.peek() or cell, f"{name.text}: connection by position")
            self.take("mark", ".")
            pin = self.take("name")
            self.take("mark", "(")
            bits = None if self.at(")") else self.expression()
            self.take("mark", ")")
            if pin.text in pins:
                raise netlist.error(pin, f"{name.text}: pin {pin.text} connected twice")
            if bits is not None and len(bits) != 1:
                raise netlist.error(pin, f"{name.text}: {len(bits)} bits on pin {pin.text}")
            pins[pin.text] = bits[0] if bits else None
            if not self.at(")"):
                self.take("mark", ",")
        self.take("mark", ")")
        self.take("mark", ";")
        if any(name.text == other.text for _, other, _ in netlist.instances):
            raise netlist.error(name, f"second instance named {name.text}")
        netlist.instances.append((cell, name, pins))


def read_netlist(path, module=MODULE):
    return Parser(Path(path).read_text(), path, module).parse()


# ---------------------------------------------------------------
# Nets
# ---------------------------------------------------------------

class Nets:
    def __init__(self):
        self.parent = {}

    def find(self, key):
        self.parent.setdefault(key, key)
        while self.parent[key] != key:
            self.parent[key] = self.parent[self.parent[key]]
            key = self.parent[key]
        return key

    def join(self, first, second):
        self.parent[self.find(first)] = self.find(second)


def check_ports(netlist):
    """Node name to port bit key, and the netlist's own supply ports, after checking the port set."""
    module = netlist.module
    directions = {name: direction for name, direction, _ in DESIGNS[module]}
    stray = sorted(set(netlist.directions) - set(netlist.header))
    if stray:
        raise GateSpiceError(f"{netlist.path}: {' '.join(stray)} declared with a direction but not in the header")
    found, rails = {}, {}
    for port in netlist.header:
        direction = netlist.directions.get(port)
        if direction is None:
            raise GateSpiceError(f"{netlist.path}: port {port} has no direction")
        if port.lower() in RAILS and netlist.ranges[port] is None:
            rails[port.lower()] = port
            continue

        # escaped bit ports such as \boost_cycles[0] count as bits of their bus
        split = re.fullmatch(r"(.+)\[(\d+)\]", port)
        stem = split[1] if split and netlist.ranges[port] is None else port
        if stem not in directions:
            raise GateSpiceError(f"{netlist.path}: port {port} is not a port of {module}")
        if direction != directions[stem]:
            raise GateSpiceError(f"{netlist.path}: port {port} is an {direction}, expected {directions[stem]}")
        found.setdefault(stem, []).extend(netlist.bits_of(port, None))

    keys = {node: key for key, node in port_bits(module) if key not in RAILS}
    for key in keys.values():
        if key not in found.get(key.split("[")[0], []):
            raise GateSpiceError(f"{netlist.path}: port {key} is missing")
    for stem, bits in found.items():
        if len(bits) != len(set(bits)) or not set(bits) <= set(keys.values()):
            raise GateSpiceError(f"{netlist.path}: port {stem} has bits beyond its width or twice")
    return keys, rails


def node_names(netlist, nets, ports):
    """SPICE node of every net class, and the ports that join another port's class."""
    names = {nets.find(value): rail for rail, value in RAILS.items()}
    aliases, taken = [], set(RESERVED)
    for node, key in ports.items():
        root = nets.find(key)
        if root in names:
            aliases.append((node, names[root]))
        else:
            names[root] = node
        taken.add(node.lower())

    for name in netlist.order:
        for key in netlist.bits_of(name, None):
            root = nets.find(key)
            if root in names:
                continue
            node = re.sub(r"\W", "_", key.replace("[", "_").replace("]", ""))
            if node[0].isdigit():
                node = "n" + node
            unique, count = node, 1
            while unique.lower() in taken:
                count += 1
                unique = f"{node}_{count}"
            taken.add(unique.lower())
            names[root] = unique
    return names, aliases


# ---------------------------------------------------------------
# Subcircuit
# ---------------------------------------------------------------

def convert(netlist, cells, leave_out=()):
    """Lines of the subcircuit, and the count of instances left out by cell."""
    unknown = sorted(set(leave_out) - set(cells))
    if unknown:
        raise GateSpiceError(f"cell to leave out not in the library: {' '.join(unknown)}")
    ports, rails = check_ports(netlist)
    nets = Nets()
    for rail, port in rails.items():
        nets.join(port, RAILS[rail])
    for left, right in netlist.assigns:
        nets.join(left, right)
    if nets.find("1'b0") == nets.find("1'b1"):
        raise GateSpiceError(f"{netlist.path}: vdd and vss are joined")
    names, aliases = node_names(netlist, nets, ports)

    lines = [f".subckt {netlist.module} " + " ".join(node for _, node in port_bits(netlist.module))]
    for node, target in aliases:
        lines.append(f"V{node} {node} {target} 0")

    taken, left_out = set(), {cell: 0 for cell in leave_out}
    for cell, instance, pins in netlist.instances:
        where = f"{netlist.path}:{instance.line}: {instance.text}"
        if cell.text not in cells:
            raise GateSpiceError(f"{where}: unknown cell {cell.text}")
        order = cells[cell.text]
        unknown = sorted(set(pins) - set(order))
        if unknown:
            raise GateSpiceError(f"{where}: {cell.text} has no pin {' '.join(unknown)}")
        nodes = []
        for pin in order:
            rail = pin.lower() if pin.lower() in RAILS else None
            bit = pins.get(pin)
            if rail and bit is not None and names.get(nets.find(bit)) != rail:
                raise GateSpiceError(f"{where}: supply pin {pin} on a net other than {rail}")
            if rail:
                nodes.append(rail)
            elif bit is None:
                raise GateSpiceError(f"{where}: pin {pin} of {cell.text} is not connected")
            else:
                nodes.append(names[nets.find(bit)])
        if cell.text in left_out:
            left_out[cell.text] += 1
            continue
        label = "X" + re.sub(r"\W", "_", instance.text)
        unique, count = label, 1
        while unique.lower() in taken:
            count += 1
            unique = f"{label}_{count}"
        taken.add(unique.lower())
        lines.append(f"{unique} {' '.join(nodes)} {cell.text}")
    lines.append(".ends")
    return lines, left_out


def header(source, left_out, module=MODULE):
    ports = " ".join([name if width is None else f"{name}[{width[0]}:{width[1]}]"
                      for name, _, width in DESIGNS[module]] + list(RAILS))
    lines = [
        f"* Generated by tools/gate_spice.py from {source}. Do not edit.",
        "* Cells from the kit's sg13g2_stdcell.spice, which the deck must provide.",
        f"* Ports: {ports}, bus bits MSB first.",
    ]
    for cell, count in left_out.items():
        lines.append(f"* Left out: {count} {cell}.")
    return lines + [""]


def main(argv=None):
    parser = argparse.ArgumentParser(description="gate-level Verilog of a sequencer to a SPICE subcircuit")
    parser.add_argument("netlist")
    parser.add_argument("--module", default=MODULE, choices=sorted(DESIGNS),
                        help=f"module of the netlist (default {MODULE})")
    parser.add_argument("-o", "--output", required=True)
    parser.add_argument("--cells", help="SPICE library of the kit's cells (default: from $PDK_ROOT)")
    parser.add_argument("--leave-out", nargs="+", default=[], metavar="CELL",
                        help="cells checked but not instantiated")
    args = parser.parse_args(argv)

    try:
        if args.cells is None:
            if not os.environ.get("PDK_ROOT"):
                raise GateSpiceError("PDK_ROOT is not set and --cells is not given")
            args.cells = os.path.join(os.environ["PDK_ROOT"], KIT_CELLS)
        cells = read_cells(args.cells)
        lines, left_out = convert(read_netlist(args.netlist, args.module), cells, args.leave_out)
    except (GateSpiceError, OSError) as error:
        print(f"gate_spice: {error}", file=sys.stderr)
        return 1

    output = Path(args.output)
    output.parent.mkdir(parents=True, exist_ok=True)
    output.write_text("\n".join(header(args.netlist, left_out, args.module) + lines) + "\n")
    count = sum(1 for line in lines if line.startswith("X"))
    dropped = "".join(f", {number} {cell} left out" for cell, number in left_out.items())
    print(f"gate_spice: {args.output}, {count} cells{dropped}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
