#!/usr/bin/env python3
# ---------------------------------------------------------------
# sequencer_flow.py  stock flow run and routed sequencer figures
# ---------------------------------------------------------------
"""Prints the violations and slacks of a routed sequencer as 'name = number'."""

import argparse
import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_CONFIG = ROOT / "flow" / "config.mk"
CHECK_SCRIPT = ROOT / "tools" / "sequencer_flow.tcl"
WORK = ROOT / "build" / "flow"
FLOW_FOLDERS = ("results", "logs", "reports", "objects")


class Design:
    """Sources and flow folders of one sequencer; flow/config.mk holds the same sources."""

    def __init__(self, name, rtl, sdc):
        self.name = name
        self.rtl = [ROOT / "rtl" / path for path in rtl]
        self.sdc = ROOT / "flow" / sdc
        stage = Path("ihp-sg13g2") / name / "base"
        self.folders = [WORK / folder / stage for folder in FLOW_FOLDERS]
        self.results = WORK / "results" / stage
        self.logs = WORK / "logs" / stage
        self.stamp = WORK / f"{name}.inputs.sha256"
        self.log = WORK / f"{name}.flow.log"


DESIGNS = {
    "wake_sequencer": Design("wake_sequencer", ["wake_sequencer.sv"], "constraint.sdc"),
    "bank_sequencer": Design("bank_sequencer", ["bank_sequencer.sv", "wake_sequencer.sv"], "bank_constraint.sdc"),
}
DEFAULT = "wake_sequencer"

CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
ELECTRICAL = ("slew", "capacitance", "fanout")


class FlowError(Exception):
    """The flow failed or one of its reports can't be read."""


# ---------------------------------------------------------------
# Report parsers
# ---------------------------------------------------------------

def route_drc(text):
    """Violations left by the detailed router, from the route step's metrics."""
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}") from None
    value = metrics.get("detailedroute__route__drc_errors") if isinstance(metrics, dict) else None
    if type(value) is not int or value < 0:
        raise FlowError("route metrics hold no count of DRC errors")
    return value


def sections(text):
    """Split a check log at its '== name' markers; the log must reach '== end'."""
    parts = {}
    name = None
    for line in text.splitlines():
        if "[ERROR" in line:
            raise FlowError(f"OpenROAD error: {line.strip()}")
        marker = re.fullmatch(r"== (\w+)", line.strip())
        if marker:
            name = marker.group(1)
            if name in parts:
                raise FlowError(f"section {name} appears twice")
            parts[name] = []
        elif name is not None:
            parts[name].append(line)
    if "end" not in parts:
        raise FlowError("check log stops before its last section")
    return parts


def section(parts, name):
    if name not in parts:
        raise FlowError(f"check log has no {name} section")
    return parts[name]


def antenna_violations(lines):
    counts = [int(match.group(1)) for line in lines
              if (match := re.search(r"\[INFO ANT-0002\] Found (\d+) net violations\.", line))]
    if len(counts) != 1:
        raise FlowError("antenna section holds no single count of net violations")
    return counts[0]


def check_annotation(lines):
    """Every driver must carry the routed parasitics."""
    found = {}
    for line in lines:
        match = re.fullmatch(r"\s*Found (\d+) (unannotated|partially unannotated) drivers\.\s*", line)
        if match:
            found[match.group(2)] = int(match.group(1))
        elif line.strip():
            raise FlowError(f"unparsed line in the parasitics section: {line.strip()!r}")
    for kind in ("unannotated", "partially unannotated"):
        if kind not in found:
            raise FlowError(f"parasitics section has no count of {kind} drivers")
        if found[kind]:
            raise FlowError(f"{found[kind]} {kind} drivers after reading the SPEF")


def check_constraints(lines):
    """check_setup prints nothing for a fully constrained block."""
    complaints = [line.strip() for line in lines if line.strip()]
    if complaints:
        raise FlowError("check_setup: " + "; ".join(complaints))


def electrical_violations(lines):
    """Violating pins under each heading of report_check_types -violators."""
    counts = dict.fromkeys(ELECTRICAL, 0)
    heading = None
    for line in lines:
        text = line.strip()
        if not text or set(text) == {"-"} or text.startswith("Pin "):
            continue
        match = re.fullmatch(r"max (slew|capacitance|fanout)", text)
        if match:
            heading = match.group(1)
        elif heading and re.fullmatch(r"\S+\s+.*\(VIOLATED\)", text):
            counts[heading] += 1
        else:
            raise FlowError(f"unparsed line in the electrical report: {text!r}")
    return counts


def worst_slack(lines, kind):
    """Least slack of the paths in one report_checks section."""
    slacks = []
    for line in lines:
        if "slack" not in line:
            continue
        match = re.fullmatch(r"\s*(-?)(\d+\.(\d+))\s+slack \((MET|VIOLATED)\)\s*", line)
        if match is None:
            raise FlowError(f"unparsed slack line in the {kind} report: {line.strip()!r}")
        sign, number, decimals, verdict = match.groups()
        if (sign == "-") != (verdict == "VIOLATED"):
            raise FlowError(f"slack sign and verdict disagree in the {kind} report: {line.strip()!r}")
        value = float(sign + number)
        # A miss that rounds to -0.0000 is still a miss: take one unit of the
        # last digit, so that it can't pass a limit of 0.
        if verdict == "VIOLATED" and value == 0.0:
            value = -(10.0 ** -len(decimals))
        slacks.append(value)
    if not slacks:
        raise FlowError(f"{kind} report holds no timed path")
    return min(slacks)


def corner_figures(text):
    parts = sections(text)
    check_constraints(section(parts, "check_setup"))
    check_annotation(section(parts, "parasitics"))
    figures = electrical_violations(section(parts, "electrical"))
    figures["setup"] = worst_slack(section(parts, "setup"), "setup")
    figures["hold"] = worst_slack(section(parts, "hold"), "hold")
    figures["slack"] = min(figures["setup"], figures["hold"])
    return figures


# ---------------------------------------------------------------
# Flow and checks
# ---------------------------------------------------------------

def input_digest(design):
    digest = hashlib.sha256()
    for path in sorted(path for path in (ROOT / "flow").iterdir() if path.is_file()) + design.rtl:
        digest.update(path.name.encode())
        digest.update(path.read_bytes())
    return digest.hexdigest()


def run_flow(flow_home, design):
    """ORFS make; the design's results are cleared first when a flow input changed."""
    # ORFS tracks its input files but not its variables, so a change to
    # flow/ would leave the old results in place. Only the design's own
    # folders are cleared, which leaves the other sequencer's results.
    digest = input_digest(design)
    if not design.stamp.exists() or design.stamp.read_text().strip() != digest:
        for folder in design.folders:
            shutil.rmtree(folder, ignore_errors=True)
        design.stamp.unlink(missing_ok=True)
    WORK.mkdir(parents=True, exist_ok=True)

    command = ["make", "-C", str(flow_home), f"DESIGN_CONFIG={FLOW_CONFIG}",
               f"SEQUENCER_DESIGN={design.name}", "finish"]
    with design.log.open("w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = design.log.read_text(errors="replace").splitlines()[-25:]
        raise FlowError(f"flow failed (exit {result.returncode}), end of {design.log}:\n" + "\n".join(tail))
    design.stamp.write_text(digest + "\n")


def run_check(design, check, out_dir, liberty=None):
    environment = dict(os.environ,
                       SEQUENCER_CHECK=check,
                       SEQUENCER_RESULTS=str(design.results),
                       SEQUENCER_SDC=str(design.sdc))
    if liberty is not None:
        environment["SEQUENCER_LIBERTY"] = str(liberty)
    log = out_dir / f"{check}.log"
    command = ["openroad", "-no_init", "-no_splash", "-exit", str(CHECK_SCRIPT)]
    with log.open("w") as handle:
        result = subprocess.run(command, stdout=handle, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"OpenROAD check {check} failed (exit {result.returncode}), see {log}")
    return log.read_text(errors="replace")


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def judge(design, out_dir, kit_lib):
    for name in ("6_final.odb", "6_final.spef", "6_final.v"):
        if not (design.results / name).is_file():
            raise FlowError(f"flow left no {design.results / name}")

    figures = {"drc": route_drc(read_report(design.logs / "5_2_route.json"))}
    antenna = run_check(design, "antenna", out_dir)
    figures["antenna"] = antenna_violations(section(sections(antenna), "antenna"))
    for corner, liberty in CORNERS.items():
        if not (kit_lib / liberty).is_file():
            raise FlowError(f"missing Liberty {kit_lib / liberty}")
        for name, value in corner_figures(run_check(design, corner, out_dir, kit_lib / liberty)).items():
            figures[f"{name}_{corner}"] = value
    return figures


def print_figures(figures):
    parts = ["drc", "antenna"] + [f"{kind}_{corner}" for corner in CORNERS for kind in ELECTRICAL]
    for name in parts:
        print(f"{name}_violations = {figures[name]}")
    print(f"violations = {sum(figures[name] for name in parts)}")
    for corner in CORNERS:
        for kind in ("setup", "hold", "slack"):
            print(f"{kind}_{corner}_ns = {figures[f'{kind}_{corner}']:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("design", nargs="?", default=DEFAULT, choices=sorted(DESIGNS),
                        help=f"sequencer to run (default {DEFAULT})")
    args = parser.parse_args(argv)
    design = DESIGNS[args.design]
    try:
        for variable in ("FLOW_HOME", "PDK_ROOT"):
            if not os.environ.get(variable):
                raise FlowError(f"{variable} is not set")
        for tool in ("make", "openroad", "yosys"):
            if shutil.which(tool) is None:
                raise FlowError(f"missing tool: {tool}")
        for path in design.rtl + [design.sdc]:
            if not path.is_file():
                raise FlowError(f"missing source {path}")
        run_flow(Path(os.environ["FLOW_HOME"]), design)

        out_dir = Path(os.environ.get("SIGNOFF_DIR") or WORK / "checks" / design.name)
        out_dir.mkdir(parents=True, exist_ok=True)
        kit_lib = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "lib"
        figures = judge(design, out_dir, kit_lib)
    except FlowError as error:
        print(f"sequencer_flow: {error}", file=sys.stderr)
        return 1
    print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
