#!/usr/bin/env python3
# ---------------------------------------------------------------
# leaf_schematic.py  xschem schematic and symbol from a leaf .net
# ---------------------------------------------------------------
import argparse
import functools
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

# Node roles are in the order of the .net line. A role that is no pin box of the
# symbol is written as an instance attribute (the rppd body, stdcell VDD and VSS).
PRIMITIVES = {
    #  model          symbol                        roles                  required          optional
    "sg13_lv_nmos": ("sg13g2_pr/sg13_lv_nmos.sym", ("D", "G", "S", "B"), ("w", "l", "ng"), ("m",)),
    "sg13_lv_pmos": ("sg13g2_pr/sg13_lv_pmos.sym", ("D", "G", "S", "B"), ("w", "l", "ng"), ("m",)),
    "sg13_hv_nmos": ("sg13g2_pr/sg13_hv_nmos.sym", ("D", "G", "S", "B"), ("w", "l", "ng"), ("m",)),
    "sg13_hv_pmos": ("sg13g2_pr/sg13_hv_pmos.sym", ("D", "G", "S", "B"), ("w", "l", "ng"), ("m",)),
    "rppd":         ("sg13g2_pr/rppd.sym",         ("P", "M", "body"),   ("w", "l", "b"),  ("m",)),
    "cap_cmim":     ("sg13g2_pr/cap_cmim.sym",     ("c0", "c1"),         ("w", "l"),       ("m",)),
}
CAPA = "devices/capa.sym"

# xschem reads [ ] , : in a label as bus syntax, so node names stay plain
NODE = re.compile(r"[A-Za-z0-9_]+!?$")

HEADER = "v {xschem version=3.4.7 file_version=1.3}\nG {}\nK {}\nV {}\nS {}\nF {}\nE {}\n"


class LeafError(Exception):
    pass


# ---------------------------------------------------------------
# kit symbols
# ---------------------------------------------------------------
def kit_dir():
    if not os.environ.get("PDK_ROOT"):
        raise LeafError("PDK_ROOT is not set")
    return Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2"


@functools.cache
def symbol(ref):
    """Pin centres by name (in file order) and format string of a symbol like devices/capa.sym."""
    share = os.environ.get("XSCHEM_SHAREDIR")
    if not share:
        share = Path(shutil.which("xschem") or "/usr/bin/xschem").resolve().parents[1] / "share/xschem"
    paths = [kit_dir() / "libs.tech/xschem" / ref, Path(share) / "xschem_library" / ref]
    path = next((p for p in paths if p.is_file()), None)
    if not path:
        raise LeafError(f"symbol {ref} not found in the kit or in xschem's library")
    text, pins = path.read_text(), {}
    for m in re.finditer(r"^B 5 (\S+) (\S+) (\S+) (\S+) \{[^}]*?\bname=(\S+?)[\s}]", text, re.M):
        x1, y1, x2, y2 = map(float, m.group(1, 2, 3, 4))
        pins[m.group(5)] = ((x1 + x2) / 2, (y1 + y2) / 2)
    fmt = re.search(r'^format="(.*)"', text, re.M)
    return pins, fmt.group(1) if fmt else ""


@functools.cache
def stdcell(cell):
    """Symbol and node roles of a kit standard cell, in the order of its subckt."""
    ref = f"sg13g2_stdcells/{cell}.sym"
    spice = kit_dir() / "libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    m = re.search(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", spice.read_text(), re.M | re.I)
    if not m:
        raise LeafError(f"unknown standard cell {cell}, no subckt in {spice.name}")
    roles = tuple(m.group(1).split())
    order = [t for t in re.findall(r"@@?(\w+)", symbol(ref)[1]) if t not in ("name", "prefix")]
    if order != list(roles):
        raise LeafError(f"kit symbol {ref} netlists {order}, its subckt has {list(roles)}")
    return ref, roles


# ---------------------------------------------------------------
# reading the .net
# ---------------------------------------------------------------
def cards(text):
    """(line number, code, reason) per card, with '+' continuations joined."""
    out = []
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        if line.startswith("*"):
            out.append([number, line, ""])
            continue
        code, _, reason = line.partition(";")
        if code.startswith("+"):
            if not out or out[-1][1].startswith("*"):
                raise LeafError(f"line {number}: '+' continues no card")
            out[-1][1] += " " + code[1:].strip()
            out[-1][2] = (out[-1][2] + " " + reason.strip()).strip()
        elif code:
            out.append([number, code.strip(), reason.strip()])
    return out


def split_card(code):
    """Positional tokens and key=value parameters, keys in lower case."""
    positional, params = [], {}
    for token in code.split():
        key, equals, value = token.partition("=")
        if equals and key.lower() in params:
            raise LeafError(f"parameter {key} given twice")
        if equals:
            params[key.lower()] = value
        elif params:
            raise LeafError(f"'{token}' after the parameters")
        else:
            positional.append(token)
    return positional, params


def parse_device(code):
    if re.search(r'["{}\\]', code):
        raise LeafError("quotes, braces and backslashes are not supported")
    positional, params = split_card(code)
    name = positional[0] if positional else code
    if name[0] in "Cc":
        if len(positional) != 4:
            raise LeafError(f"{name}: a capacitor takes two nodes and a value")
        ref, roles, required, optional = CAPA, ("p", "m"), (), ("m",)
        model, nodes = positional[3], positional[1:3]
    elif name[0] in "Xx" and len(positional) > 1:
        model, nodes = positional[-1].lower(), positional[1:-1]
        if model in PRIMITIVES:
            ref, roles, required, optional = PRIMITIVES[model]
        elif model.startswith("sg13g2_"):
            (ref, roles), required, optional = stdcell(model), (), ()
        else:
            raise LeafError(f"{name}: unknown element {model}")
        if len(nodes) != len(roles):
            raise LeafError(f"{name}: wrong pin count, {model} takes {len(roles)} nodes "
                            f"({' '.join(roles)}), got {len(nodes)}")
    else:
        raise LeafError(f"unknown element {name}")

    missing = [key for key in required if key not in params]
    extra = [key for key in params if key not in required + optional]
    if missing:
        raise LeafError(f"{name}: missing parameters {' '.join(missing)}")
    if extra:
        raise LeafError(f"{name}: unknown parameters {' '.join(extra)}")
    bad = [node for node in nodes if not NODE.match(node)]
    if bad:
        raise LeafError(f"{name}: node names {bad} must be letters, digits and _ (and a final !)")
    return dict(name=name, model=model, ref=ref, roles=roles, nodes=nodes, params=params)


def parse_net(path):
    """Cell name, ports and device groups [(label, [device, ...]), ...]."""
    name, ports, groups, state, label, devices = None, [], [], "before", [], {}
    for number, code, reason in cards(Path(path).read_text()):
        try:
            lower = code.lower()
            if code.startswith("*"):
                words = code.lstrip("*").strip()
                if state == "in" and re.search(r"\w", words):
                    label.append(words)
            elif state == "before" and lower.startswith(".subckt"):
                positional, params = split_card(code)
                if params or len(positional) < 3:
                    raise LeafError(".subckt takes a name and ports, no parameters")
                name, ports, state = positional[1], positional[2:], "in"
                if name != Path(path).stem:
                    raise LeafError(f".subckt {name} in a file named {Path(path).name}")
                if len(set(ports)) != len(ports) or not all(map(NODE.match, ports)):
                    raise LeafError(f"bad or repeated port in {' '.join(ports)}")
            elif state == "in" and lower.split()[0] == ".ends":
                state = "after"
            elif state == "before":
                raise LeafError(f"missing .subckt before '{code}'")
            elif state == "after":
                raise LeafError(f"'{code}' after .ends")
            elif code.startswith("."):
                raise LeafError(f"unsupported card {code.split()[0]}")
            else:
                device = parse_device(code) | dict(reason=reason)
                if device["name"].lower() in devices:
                    raise LeafError(f"duplicate instance name {device['name']}")
                devices[device["name"].lower()] = device
                if label or not groups:
                    groups.append(("\n".join(label), []))
                    label = []
                groups[-1][1].append(device)
        except LeafError as error:
            raise LeafError(f"{path}:{number}: {error}") from None

    if state != "after":
        raise LeafError(f"{path}: missing {'.subckt' if state == 'before' else '.ends'}")
    used = {node for device in devices.values() for node in device["nodes"]}
    unused = [port for port in ports if port not in used]
    if unused:
        raise LeafError(f"{path}: port never used: {' '.join(unused)}")
    return dict(name=name, ports=ports, groups=groups)


# ---------------------------------------------------------------
# writing the schematic and symbol
# ---------------------------------------------------------------
def escape(text):
    return text.replace("\\", "\\\\").replace("{", "\\{").replace("}", "\\}")


def write_sch(cell, source, path):
    texts = [f"T {{generated by tools/leaf_schematic.py from {source}, not to be edited by hand "
             f"(edit the .net and rerun)}} -400 -260 0 0 0.4 0.4 {{}}"]
    instances = [f"C {{devices/iopin.sym}} -400 {40 * i} 0 0 {{name=port{i + 1} lab={port}}}"
                 for i, port in enumerate(cell["ports"])]
    labels, y = [], 0

    # one row per group, labels on the pin end points, no wires
    for label, devices in cell["groups"]:
        row = [xy for device in devices for xy in symbol(device["ref"])[0].values()] + [(0, 0)]
        top, bottom = min(xy[1] for xy in row), max(xy[1] for xy in row)
        y -= top
        if label:
            texts.append(f"T {{{escape(label)}}} -20 {y + top - 70:g} 0 0 0.3 0.3 {{layer=4}}")
        x = 0
        for device in devices:
            pins = symbol(device["ref"])[0]
            left = min([px for px, _ in pins.values()] + [0])
            right = max([px for px, _ in pins.values()] + [0])
            x -= left
            if device["ref"] == CAPA:
                props = dict(name=device["name"], value=device["model"])
            elif device["model"].startswith("sg13g2_"):
                props = dict(name=device["name"], prefix="sg13g2_")
            else:
                # The kit symbols netlist @spiceprefix@name. The whole name with an
                # empty prefix keeps XC1 and C1 apart inside xschem.
                props = dict(name=device["name"], model=device["model"], spiceprefix='""')
            props |= device["params"]
            for role, node in zip(device["roles"], device["nodes"]):
                if role not in pins:
                    props[role] = node
                    continue
                px, py = pins[role]
                labels.append(f"C {{devices/lab_pin.sym}} {x + px:g} {y + py:g} 0 {int(px > 0)} "
                              f"{{name=lab{len(labels) + 1} sig_type=std_logic lab={node}}}")
            attributes = " ".join(f"{key}={value}" for key, value in props.items())
            instances.append(f"C {{{device['ref']}}} {x:g} {y:g} 0 0 {{{attributes}}}")
            if device["reason"]:
                texts.append(f"T {{{escape(device['reason'])}}} {x + left - 10:g} "
                             f"{y + bottom + 20:g} 0 0 0.2 0.2 {{layer=8}}")
            x += right + 260
        y += bottom + 170
    Path(path).write_text(HEADER + "\n".join(texts + instances + labels) + "\n")


def write_sym(cell, path):
    """Box symbol, pins in port order, first half on the left."""
    ports = cell["ports"]
    on_left = math.ceil(len(ports) / 2)
    rows = max(on_left, len(ports) - on_left)
    half = max(60, 10 * math.ceil((8 * max(map(len, ports)) + 20) / 10))
    top, bottom = -10 * rows - 10, 10 * rows + 10
    out = [f"P 4 5 {-half} {top} {half} {top} {half} {bottom} {-half} {bottom} {-half} {top} {{}}"]
    for i, port in enumerate(ports):
        side = -1 if i < on_left else 1
        y = 20 * (i % on_left) - 10 * (rows - 1)
        x = side * (half + 20)
        out += [f"L 4 {x} {y} {side * half} {y} {{}}",
                f"B 5 {x - 2.5} {y - 2.5} {x + 2.5} {y + 2.5} {{name={port} dir=inout}}",
                f"T {{{port}}} {side * (half - 5)} {y - 6} 0 {int(side > 0)} 0.2 0.2 {{}}"]
    out += [f"T {{@symname}} {-half} {top - 25} 0 0 0.3 0.3 {{}}",
            f"T {{@name}} {-half} {bottom + 5} 0 0 0.2 0.2 {{}}"]
    k = 'K {type=subcircuit\nformat="@name @pinlist @symname"\ntemplate="name=x1"\n}\n'
    Path(path).write_text(HEADER.replace("K {}\n", k) + "\n".join(out) + "\n")


def generate(net, outdir=None):
    """Write NAME.sch and NAME.sym for NAME.net and return their paths."""
    net = Path(net)
    cell = parse_net(net)
    outdir = Path(outdir) if outdir else net.parent
    outdir.mkdir(parents=True, exist_ok=True)
    source = os.path.relpath(net.resolve(), ROOT)
    source = net.as_posix() if source.startswith("..") else source
    sch, sym = outdir / f"{cell['name']}.sch", outdir / f"{cell['name']}.sym"
    write_sch(cell, source, sch)
    write_sym(cell, sym)
    return sch, sym


# ---------------------------------------------------------------
# netlisting and checking with xschem
# ---------------------------------------------------------------
def netlist(sch, outdir):
    """Netlist sch with xschem into outdir/NAME.spice and return that path."""
    sch, outdir = Path(sch).resolve(), Path(outdir).resolve()
    outdir.mkdir(parents=True, exist_ok=True)
    (Path.home() / ".xschem").mkdir(exist_ok=True)
    spice = outdir / f"{sch.stem}.spice"
    spice.unlink(missing_ok=True)
    command = ["xschem", "-n", "-s", "-q", "-x", "-r",
               "--tcl", f"set undo_type memory; append XSCHEM_LIBRARY_PATH :{sch.parent}",
               "--rcfile", str(kit_dir() / "libs.tech/xschem/xschemrc"),
               "-o", str(outdir), "-N", spice.name, str(sch)]
    run = subprocess.run(command, cwd=outdir, env=dict(os.environ, PDK="ihp-sg13g2"),
                         stdin=subprocess.DEVNULL, capture_output=True, text=True, timeout=300)
    log = run.stdout + run.stderr
    if run.returncode or re.search(r"\berror\b", log, re.I) or not spice.is_file():
        raise LeafError(f"xschem failed on {sch} (exit {run.returncode}):\n{log}")
    return spice


def read_netlist(text):
    """Subckt name, ports and {instance: (model or value, nodes, params)} of a .net
    or of xschem's netlist, whose top line is '**.subckt'."""
    name, ports, devices = None, [], {}
    for _, code, _ in cards(text):
        top = re.match(r"\**\.subckt\s+(\S+)(.*)", code, re.I)
        if top:
            name, ports = top.group(1), top.group(2).split()
        if code[0] in "*.":
            continue
        positional, params = split_card(code)
        params.setdefault("m", "1")
        capacitor = positional[0][0] in "Cc"
        devices[positional[0]] = ((positional[3], positional[1:3], params) if capacitor else
                                  (positional[-1].lower(), positional[1:-1], params))
    return name, ports, devices


def compare(net_text, spice_text):
    """Differences between a .net and xschem's netlist of its schematic, one line each."""
    (name, ports, devices), (xname, xports, xdevices) = read_netlist(net_text), read_netlist(spice_text)
    diffs = [f"subckt {name} != {xname}"] if name != xname else []
    diffs += [f"ports {ports} != {xports}"] if ports != xports else []
    for instance in sorted(set(devices) | set(xdevices)):
        if devices.get(instance) != xdevices.get(instance):
            diffs.append(f"{instance}: {devices.get(instance)} != {xdevices.get(instance)}")
    return diffs


# ---------------------------------------------------------------
# command line
# ---------------------------------------------------------------
USAGE = """\
python3 tools/leaf_schematic.py cells/ota.net [-o DIR]     writes ota.sch and ota.sym
python3 tools/leaf_schematic.py --netlist cells/ota.sch -o build/netlist
    writes build/netlist/ota.spice and checks it against cells/ota.net if present,
    running this (SCHDIR is the absolute folder of the .sch):
    mkdir -p $HOME/.xschem
    cd OUTDIR && PDK=ihp-sg13g2 xschem -n -s -q -x -r \\
        --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :SCHDIR' \\
        --rcfile $PDK_ROOT/ihp-sg13g2/libs.tech/xschem/xschemrc \\
        -o OUTDIR -N NAME.spice SCHDIR/NAME.sch
PDK is forced because the kit's xschemrc stops half way when $PDK names another
kit. Without -r xschem closes stdout and stderr under a pipe. An undriven node
makes xschem exit with 10, which is taken as a failure.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="xschem schematic and symbol of a leaf cell", epilog=USAGE,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    parser.add_argument("file", help="cells/NAME.net, or cells/NAME.sch with --netlist")
    parser.add_argument("-o", dest="outdir", help="output folder")
    parser.add_argument("--netlist", action="store_true", help="netlist a schematic with xschem")
    args = parser.parse_args(argv)
    try:
        if not args.netlist:
            print("wrote", *generate(args.file, args.outdir))
            return 0
        spice, net = netlist(args.file, args.outdir or "."), Path(args.file).with_suffix(".net")
        print("wrote", spice)
        diffs = compare(net.read_text(), spice.read_text()) if net.is_file() else []
        if diffs:
            raise LeafError(f"{spice} differs from {net}:\n" + "\n".join(diffs))
    except (LeafError, OSError, subprocess.SubprocessError) as error:
        print(f"leaf_schematic: error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
