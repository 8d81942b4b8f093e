#!/usr/bin/env python3
"""Detector law of the model bench from 30 ns steps read over their last 10 ns, against the same
steps read over 10 to 15 ns, as 15 ns steps read over their last 5 ns would be."""
import argparse
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import corner_deck

ROOT = corner_deck.ROOT
RESULT = os.path.join(ROOT, "runs", "detector_step_length.txt")
LEVELS_DBM = [-4.0 + k for k in range(23)]
LONG_NS, SHORT_NS = 30.0, 15.0
LIMIT = 0.001


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--run", required=True, help="a model bench run folder made with 30 ns detector steps")
    parser.add_argument("--command", required=True, help="the command and commit that made the run, for the record")
    args = parser.parse_args()

    path = os.path.join(args.run, "detector.dat")
    with open(path) as handle:
        names = handle.readline().split()
    data = np.loadtxt(path, skiprows=1)
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SystemExit(f"{path}: garbled record")
    columns = dict(zip(names, data.T))
    time, level = columns["time"], columns["v(vdet)"] - columns["v(vref)"]
    if time[-1] < len(LEVELS_DBM) * LONG_NS * 1e-9 * 0.999:
        raise SystemExit(f"{path} ends at {time[-1]:.3g} s, before the last step")

    def mean(start_ns, stop_ns):
        window = (time >= start_ns * 1e-9) & (time < stop_ns * 1e-9)
        if window.sum() < 10:
            raise SystemExit(f"{path}: fewer than ten samples in {start_ns:g} to {stop_ns:g} ns")
        return level[window].mean()

    lines = ["# Detector law of the model bench, VDET - VREF in mV at each 30 ns step, read over its last",
             "# 10 ns and over 10 to 15 ns from its start, where a 15 ns step read over its last 5 ns is",
             "# read. The level has settled well before 10 ns into each step, so the shorter history of",
             f"# 15 ns steps does not enter (make detector_step_length MODEL_RUN=...). Run: {args.command}.",
             "", "| Step (dBm) | 20 to 30 ns | 10 to 15 ns | Difference |", "|---|---|---|---|"]
    worst = 0.0
    for k, dbm in enumerate(LEVELS_DBM):
        start = k * LONG_NS
        long, short = mean(start + 20, start + 30), mean(start + 10, start + SHORT_NS)
        worst = max(worst, abs(short - long) / long)
        lines.append(f"| {dbm:g} | {1e3 * long:.3f} | {1e3 * short:.3f} | {1e3 * (short - long):+.3f} |")
    lines += ["", f"Greatest difference: {100 * worst:.3f}% of the level (at most {100 * LIMIT:g}% asked)"]
    return corner_deck.record(RESULT, lines, worst > LIMIT)


if __name__ == "__main__":
    sys.exit(main())
