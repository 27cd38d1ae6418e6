#!/usr/bin/env python3
# ---------------------------------------------------------------
# sequencer_bench.py  Icarus benches of the sequencers
# ---------------------------------------------------------------
"""Prints 'failures = N' and 'unknown_outputs = N' of a sequencer bench.

The bench sequencer is benches/sequencer/sequencer_tb.sv, wake_sequencer
around the channel model. The bench bank_sequencer is
benches/sequencer/bank_sequencer_tb.sv, which needs no model.
"""

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "benches" / "sequencer" / "sequencer_tb.sv"
RTL = ROOT / "rtl" / "wake_sequencer.sv"
MODEL = ROOT / "model" / "channel_model.sv"
TOP = "sequencer_tb"

BANK_BENCH = ROOT / "benches" / "sequencer" / "bank_sequencer_tb.sv"
BANK_RTL = ROOT / "rtl" / "bank_sequencer.sv"
BANK_TOP = "bank_sequencer_tb"
BANK_WORK = ROOT / "build" / "bench" / "bank_sequencer"

KIT_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell" / "verilog"
CELL_MODELS = (KIT_VERILOG / "sg13g2_stdcell.v", KIT_VERILOG / "sg13g2_udp.v")

TIMEOUT = 300  # s, the bench itself takes a few
SHOWN   = 20   # failing checks echoed on the command line

FIGURES = ("failures", "unknown_outputs")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------
# Output of the bench
# ---------------------------------------------------------------

def summary_pattern(top):
    return re.compile(re.escape(top) + r": (\d+) checks in (\d+) cases, (\d+) reset points")


def parse(log, top=TOP):
    """Figures of one finished run; every summary line must appear exactly once."""
    summary = summary_pattern(top)
    found = {}
    summaries = []
    for line in log.splitlines():
        line = line.strip()
        match = summary.fullmatch(line)
        if match:
            summaries.append(match)
            continue
        name, equals, value = line.partition("=")
        name = name.strip()
        if not equals or name not in FIGURES:
            continue
        value = value.strip()
        if not re.fullmatch(r"\d+", value):
            raise BenchError(f"garbled summary line: {line!r}")
        if name in found:
            raise BenchError(f"{name} printed twice")
        found[name] = int(value)

    missing = [name for name in FIGURES if name not in found]
    if missing:
        raise BenchError(f"no {' or '.join(missing)} line: the bench did not finish")
    if len(summaries) != 1:
        raise BenchError(f"{len(summaries)} check summaries, expected one")
    checks, cases, reset_points = (int(group) for group in summaries[0].groups())
    if checks == 0 or reset_points == 0:
        raise BenchError(f"{checks} checks and {reset_points} reset points made")
    return dict(found, checks=checks, cases=cases, reset_points=reset_points)


# ---------------------------------------------------------------
# Compile and run
# ---------------------------------------------------------------

def tool(name):
    path = shutil.which(name)
    if not path:
        raise BenchError(f"{name} not found on PATH")
    return path


def iverilog():
    path = tool("iverilog")
    banner = subprocess.run([path, "-V"], capture_output=True, text=True).stdout
    version = re.search(r"Icarus Verilog version (\d+)", banner)

    # Icarus 12 leaves the delayed nets of the kit's $setuphold checks
    # undriven, so the clock gate only ever gives X.
    if not version or int(version.group(1)) < 13:
        raise BenchError(f"{path} is not Icarus 13 or newer")
    return path


def execute(command, workdir, timeout):
    try:
        return subprocess.run(command, cwd=workdir, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"{Path(command[0]).name} ran past {timeout} s") from error


def simulate(top, sources, workdir, plusargs=(), timeout=TIMEOUT):
    """Compiles the sources with the kit's cell models and runs top; returns the parsed figures and log."""
    for source in [*sources, *CELL_MODELS]:
        if not Path(source).is_file():
            raise BenchError(f"source missing: {source}")
    workdir = Path(workdir).resolve()
    workdir.mkdir(parents=True, exist_ok=True)

    # A stale image would run in place of a failed compile.
    image = workdir / f"{top}.vvp"
    image.unlink(missing_ok=True)
    compiled = execute([iverilog(), "-g2012", "-s", top, "-o", str(image),
                        *(str(Path(source).resolve()) for source in sources),
                        *map(str, CELL_MODELS)], workdir, timeout)
    if compiled.returncode != 0 or not image.is_file():
        raise BenchError("compile failed:\n" + compiled.stdout + compiled.stderr)

    simulated = execute([tool("vvp"), "-n", str(image), *plusargs], workdir, timeout)
    log = simulated.stdout + simulated.stderr
    (workdir / f"{top}.log").write_text(log)
    if simulated.returncode != 0 or "FATAL" in log:
        raise BenchError(f"simulation stopped (exit {simulated.returncode}):\n" + log[-3000:])

    result = parse(simulated.stdout, top)
    result["log"] = log
    return result


def run(params_path, workdir, rtl=RTL, bench=BENCH, timeout=TIMEOUT):
    """Runs sequencer_tb; returns failures, unknown_outputs, checks, cases, reset_points and log."""
    params = Path(params_path).resolve()
    if not params.is_file():
        raise BenchError(f"parameter file {params} not found")
    return simulate(TOP, [bench, rtl, MODEL], workdir, [f"+channel_params={params}"], timeout)


def run_bank(workdir, rtl=BANK_RTL, wake_rtl=RTL, bench=BANK_BENCH, timeout=TIMEOUT):
    """Runs bank_sequencer_tb; returns the same figures as run()."""
    return simulate(BANK_TOP, [bench, rtl, wake_rtl], workdir, (), timeout)


# ---------------------------------------------------------------
# Command line
# ---------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser(description="Icarus benches of the sequencers")
    parser.add_argument("bench", nargs="?", default="sequencer", choices=("sequencer", "bank_sequencer"),
                        help="sequencer_tb around the channel model (default) or bank_sequencer_tb")
    parser.add_argument("--params", help="parameter file of the channel model, for the bench sequencer")
    parser.add_argument("--work", help="folder for the image and the log "
                        "(bank_sequencer: default $SIGNOFF_DIR, else build/bench/bank_sequencer)")
    parser.add_argument("--rtl", help="wake_sequencer or bank_sequencer source")
    args = parser.parse_args(argv)

    try:
        if args.bench == "sequencer":
            if not args.params or not args.work:
                parser.error("the bench sequencer needs --params and --work")
            top = TOP
            result = run(args.params, args.work, rtl=args.rtl or RTL)
        else:
            if args.params:
                parser.error("the bench bank_sequencer takes no --params")
            top = BANK_TOP
            args.work = args.work or os.environ.get("SIGNOFF_DIR") or str(BANK_WORK)
            result = run_bank(args.work, rtl=args.rtl or BANK_RTL)
    except BenchError as error:
        print(f"sequencer_bench: {error}", file=sys.stderr)
        return 1

    # Failing checks go to stderr, so stdout carries only the figures.
    failed = [line for line in result["log"].splitlines() if line.startswith(("FAIL", "UNKNOWN"))]
    for line in failed[:SHOWN]:
        print(line, file=sys.stderr)
    if len(failed) > SHOWN:
        print(f"... {len(failed) - SHOWN} more in {Path(args.work) / (top + '.log')}", file=sys.stderr)
    print(f"{top}: {result['checks']} checks in {result['cases']} cases, "
          f"{result['reset_points']} reset points")
    print(f"failures = {result['failures']}")
    print(f"unknown_outputs = {result['unknown_outputs']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
