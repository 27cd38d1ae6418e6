#!/usr/bin/env python3
# ---------------------------------------------------------------
# model_bench.py  block simulations, then the channel model
# ---------------------------------------------------------------
"""Command benches model, model_leak and sequencer.

Each run first simulates the transistors of the channel at the corner that
signoff sets (tools/model_params.py), then runs the real-number model with
the parameters found there, in Icarus.
"""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import model_params  # noqa: E402
import thd  # noqa: E402

MODEL = ROOT / "model" / "channel_model.sv"
AGREE_BENCH = ROOT / "benches" / "model" / "agree_tb.sv"
LEAK_BENCH = ROOT / "benches" / "model" / "leak_tb.sv"

# both signs of the DC leakage, the worse of the two is the figure
LEAK_CURRENTS = (("plus", 2e-9), ("minus", -2e-9))
LEAK_PERIODS = 5
FREQUENCY = 1e6

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class BenchError(Exception):
    pass


# ---------------------------------------------------------------
# Figures
# ---------------------------------------------------------------

def figures(text, names):
    """The values printed as 'name = number' for each of names, once each."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise BenchError(f"{match.group(1)} printed twice")
            try:
                value = float(match.group(2))
            except ValueError:
                raise BenchError(f"{match.group(1)} is not a number: {match.group(2)}")
            if not math.isfinite(value):
                raise BenchError(f"{match.group(1)} is {match.group(2)}")
            found[match.group(1)] = value
    missing = [name for name in names if name not in found]
    if missing:
        raise BenchError("not printed: " + ", ".join(missing))
    return found


def agree_db(model_ohm, transistor_ohm):
    """Distance in dB between two transimpedances."""
    for value in (model_ohm, transistor_ohm):
        if not (math.isfinite(value) and value > 0):
            raise BenchError(f"transimpedance {value} is not a positive number")
    return abs(20 * math.log10(model_ohm / transistor_ohm))


def worst_leak(results):
    """Least headroom and highest THD over the runs, each a dict."""
    if not results:
        raise BenchError("no leakage run")
    return (min(result["headroom_v"] for result in results),
            max(result["thd_db"] for result in results))


# ---------------------------------------------------------------
# Runs
# ---------------------------------------------------------------

def run(command, workdir, log_name):
    result = subprocess.run([str(part) for part in command], cwd=workdir,
                            capture_output=True, text=True)
    (Path(workdir) / log_name).write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).strip().splitlines()[-5:]
        raise BenchError(f"{Path(str(command[0])).name} failed ({result.returncode}): " + " | ".join(tail))
    return result.stdout


def block_parameters(workdir):
    """Transistor simulations at this corner; returns the parameter file and its items."""
    path = Path(workdir) / "channel_params.txt"
    output = run([sys.executable, ROOT / "tools" / "model_params.py", "--out", path],
                 workdir, "model_params.log")
    print(output.rstrip())
    return path, model_params.read_params(path)


def simulate(bench, workdir, name, plusargs):
    """The model in Icarus with one of its testbenches; returns what it printed."""
    image = Path(workdir) / f"{name}.vvp"
    run(["iverilog", "-g2012", "-o", image, MODEL, bench], workdir, f"{name}.compile.log")
    output = run(["vvp", "-n", image] + plusargs, workdir, f"{name}.log")
    if "FATAL" in output or "$finish called" not in output:
        raise BenchError(f"{name}: the model run did not finish")
    return output


# ---------------------------------------------------------------
# Benches
# ---------------------------------------------------------------

def bench_model(workdir):
    path, params = block_parameters(workdir)
    output = simulate(AGREE_BENCH, workdir, "agree", [f"+channel_params={path}"])
    model = figures(output, ["model_tz_1mhz_kohm", "model_req_mohm"])
    transistors_kohm = params["ref_tz_1mhz"] / 1e3
    print(f"model_tz_1mhz_kohm = {model['model_tz_1mhz_kohm']:.3f}")
    print(f"model_req_mohm = {model['model_req_mohm']:.2f}")
    print(f"agree_db = {agree_db(model['model_tz_1mhz_kohm'], transistors_kohm):.4f}")


def bench_leak(workdir):
    path, params = block_parameters(workdir)
    results = []
    for sign, current in LEAK_CURRENTS:
        record = Path(workdir) / f"leak_{sign}.txt"
        output = simulate(LEAK_BENCH, workdir, f"leak_{sign}",
                          [f"+channel_params={path}", f"+leak={current:g}", f"+record={record}"])
        found = figures(output, ["record_start_s", "headroom_v", "out_mean_v"])
        time, value = thd.read_record(record)
        try:
            found["thd_db"] = thd.thd_db(time, value, FREQUENCY, found["record_start_s"], LEAK_PERIODS)
        except ValueError as error:
            raise BenchError(f"leak_{sign}: {error}")
        print(f"headroom_{sign}_v = {found['headroom_v']:.4f}")
        print(f"out_mean_{sign}_v = {found['out_mean_v']:.4f}")
        print(f"thd_{sign}_db = {found['thd_db']:.2f}")
        results.append(found)
    headroom, distortion = worst_leak(results)
    print(f"headroom_v = {headroom:.4f}")
    print(f"thd_db = {distortion:.2f}")


def bench_sequencer(workdir):
    import sequencer_bench
    path, _ = block_parameters(workdir)
    found = sequencer_bench.run(path, workdir)
    print(f"failures = {found['failures']}")
    print(f"unknown_outputs = {found['unknown_outputs']}")


BENCHES = {"model": bench_model, "leak": bench_leak, "sequencer": bench_sequencer}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("bench", choices=sorted(BENCHES))
    parser.add_argument("--work", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args(argv)
    workdir = args.work or os.environ.get("SIGNOFF_DIR")
    if not workdir or not Path(workdir).is_dir():
        raise SystemExit("model_bench: no run folder (--work or SIGNOFF_DIR)")
    try:
        BENCHES[args.bench](workdir)
    except (BenchError, model_params.ParameterFileError, model_params.ExtractionError) as error:
        raise SystemExit(f"model_bench {args.bench}: {error}")


if __name__ == "__main__":
    main()
