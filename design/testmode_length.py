#!/usr/bin/env python3
"""Test-mode figures from the last 10 ns of 60 ns states against those of the present 20 ns states."""
import argparse
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import corner_deck

ROOT = corner_deck.ROOT
WORK = os.path.join(ROOT, "build", "design_testmode_length")
RESULT = os.path.join(ROOT, "runs", "testmode_length.txt")
DRAWN = ["pa_stage", "pa_reference", "pa_detector"]
STATES = ["both", "a_disabled", "b_disabled"]
LONG = (50e-9, 60e-9)
LIMIT_DB = 0.01


def measure(post, folder, window):
    post.WINDOW = window
    return {state: post.state(os.path.join(folder, f"testmode_{state}.dat")) for state in STATES}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", default="tt,slow_cold,fast_cold")
    parser.add_argument("--workers", type=int, default=3)
    args = parser.parse_args()
    corners = args.corners.split(",")

    post = corner_deck.load(os.path.join(ROOT, "benches", "post_testmode.py"), "post_testmode")
    short = post.WINDOW
    netlists = {cell: open(os.path.join(ROOT, "build", "extracted", f"{cell}.spice")).read() for cell in DRAWN}
    stop = f"{short[1] * 1e9:g}n"
    commit = corner_deck.commit()

    # The 60 ns run holds the 40 ns one: both step at most 2 ps, so their first 40 ns are the same.
    def simulate(corner):
        folder = os.path.join(WORK, corner)
        corner_deck.prepare(folder)
        text = corner_deck.deck("testmode", corner, folder, netlists)
        if text.count(f"tran 2p {stop}") != 3:
            return corner, f"the testmode deck has no three 'tran 2p {stop}' lines"
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(text.replace(f"tran 2p {stop}", "tran 2p 60n"))
        return corner, corner_deck.ngspice(folder)

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        errors = dict(pool.map(simulate, corners))

    lines = [f"# Test-mode figures from states of 60 ns read over 50 to 60 ns, against the present",
             f"# reading over {short[0] * 1e9:g} to {short[1] * 1e9:g} ns of the same run (make testmode_length, commit {commit}).",
             "# Extracted pa_stage, pa_reference and pa_detector, schematics of the other cells.",
             "# A state that stops at 20 ns follows the first 20 ns of these runs, since both step at",
             "# most 2 ps. Power in dBm, level in mV, current in mA.",
             "",
             "| Corner | State | Output, 50-60 ns | Output, present | Level, 50-60 ns | Level, present | VCC current, 50-60 ns | VCC current, present |",
             "|---|---|---|---|---|---|---|---|"]
    failed = False
    worst = {"drop_db": 0.0, "detector_drop_pct": 0.0}
    for corner in corners:
        if errors[corner]:
            lines.append(f"| {corner} | failed: {errors[corner]} | | | | | | |")
            failed = True
            continue
        folder = os.path.join(WORK, corner)
        try:
            long, present = measure(post, folder, LONG), measure(post, folder, short)
        except Exception as error:
            lines.append(f"| {corner} | failed: {error} | | | | | | |")
            failed = True
            continue
        for state in STATES:
            (p0, l0, i0), (p1, l1, i1) = long[state], present[state]
            lines.append(f"| {corner} | {state} | {p0:.4f} | {p1:.4f} | {1e3 * l0:.3f} | {1e3 * l1:.3f} "
                         f"| {1e3 * i0:.3f} | {1e3 * i1:.3f} |")
        for state in STATES[1:]:
            drop0 = long["both"][0] - long[state][0]
            drop1 = present["both"][0] - present[state][0]
            level0 = 100 * (1 - long[state][1] / long["both"][1])
            level1 = 100 * (1 - present[state][1] / present["both"][1])
            worst["drop_db"] = max(worst["drop_db"], abs(drop1 - drop0))
            worst["detector_drop_pct"] = max(worst["detector_drop_pct"], abs(level1 - level0))
    lines += ["", f"Greatest difference of drop_db: {worst['drop_db']:.4f} dB (at most {LIMIT_DB} dB asked)",
              f"Greatest difference of detector_drop_pct: {worst['detector_drop_pct']:.4f} percentage points"]
    if worst["drop_db"] > LIMIT_DB:
        lines.append("The present window misses the asked agreement.")
        failed = True
    return corner_deck.record(RESULT, lines, failed)


if __name__ == "__main__":
    sys.exit(main())
