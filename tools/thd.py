#!/usr/bin/env python3
# ---------------------------------------------------------------
# thd.py  total harmonic distortion of a transient record
# ---------------------------------------------------------------
"""Prints 'NAME = THD in dB' for a record written by ngspice's wrdata."""

import argparse
import math
import sys

import numpy as np

HARMONICS = 10


def read_record(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise SystemExit(f"thd: cannot read {path}: {error}")
    if data.shape[0] < 16 or data.shape[1] < 2:
        raise SystemExit(f"thd: {path} holds {data.shape[0]} rows of {data.shape[1]} columns, too few")
    time, value = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data[:, :2])) or np.any(np.diff(time) <= 0):
        raise SystemExit(f"thd: {path} has a non-finite value or time that does not rise")
    return time, value


def thd_db(time, value, frequency, start, periods):
    """THD over whole periods from start, resampled uniformly, harmonics 2 to 10."""
    stop = start + periods / frequency
    if periods < 1 or start < time[0] or stop > time[-1] * (1 + 1e-9):
        raise ValueError(f"window {start:g} s to {stop:g} s lies outside the record {time[0]:g} s to {time[-1]:g} s")
    points = 64 * periods * HARMONICS
    grid = start + np.arange(points) / points * (stop - start)
    spectrum = np.abs(np.fft.rfft(np.interp(grid, time, value))) / points
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise ValueError("the record has no component at the fundamental")
    harmonics = spectrum[[periods * order for order in range(2, HARMONICS + 1)]]
    return 10 * math.log10(float(np.sum(harmonics ** 2)) / fundamental ** 2)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("record")
    parser.add_argument("--frequency", type=float, required=True, help="fundamental in Hz")
    parser.add_argument("--start", type=float, required=True, help="window start in s")
    parser.add_argument("--periods", type=int, default=5)
    parser.add_argument("--name", default="thd_db")
    args = parser.parse_args(argv)
    time, value = read_record(args.record)
    try:
        result = thd_db(time, value, args.frequency, args.start, args.periods)
    except ValueError as error:
        raise SystemExit(f"thd: {error}")
    print(f"{args.name} = {result:.3f}")


if __name__ == "__main__":
    sys.exit(main())
