#!/usr/bin/env python3
"""Mirror ratio of each stage with and without self-heating in the array and replica."""
import os
import re
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import corner_deck
from benches import post_main

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
WORK = os.path.join(corner_deck.ROOT, "build", "design_mirror_offset")
RESULT = os.path.join(corner_deck.ROOT, "runs", "mirror_offset.txt")


def isothermal_stage():
    text = open(os.path.join(corner_deck.ROOT, "build", "xschem", "pa_stage.spice")).read()
    text, count = re.subn(r"^(XQ[1-8R] .* npn13G2 Nx=\d+)$", r"\1 selft=0", text, flags=re.M | re.I)
    if count != 9:
        raise SystemExit(f"expected nine npn13G2 in pa_stage, found {count}")
    return text


def one(corner, netlists, label):
    folder = os.path.join(WORK, f"{corner}_{label}")
    error = corner_deck.run("main", corner, folder, netlists=netlists)
    if error:
        return error
    return dict(post_main.measure(folder))


def main():
    netlists = {"pa_stage": isothermal_stage()}
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=corner_deck.ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    lines = ["# main bench (schematic), array current over 250 times the replica current of each stage,",
             "# with self-heating as in the kit and with selft=0 on the array and the replica;",
             f"# made by design/mirror_offset.py on commit {commit}. offset_pct is the first ratio over",
             "# the second.",
             "corner      stage  ic_ma  ratio_selfheat  ratio_isothermal  offset_pct"]
    failed = False
    for corner in CORNERS:
        heated = one(corner, None, "selfheat")
        flat = one(corner, netlists, "isothermal")
        errors = [result for result in (heated, flat) if isinstance(result, str)]
        if errors:
            lines += [f"{corner:11s} {error}" for error in errors]
            failed = True
            continue
        for stage in post_main.STAGES:
            ratio, reference = heated[f"mirror_ratio_{stage}"], flat[f"mirror_ratio_{stage}"]
            lines.append(f"{corner:11s} {stage:5s} {heated[f'ic_{stage}_ma']:6.2f} {ratio:15.4f} "
                         f"{reference:17.4f} {100 * (ratio / reference - 1):11.2f}")
    return corner_deck.record(RESULT, lines, failed)


if __name__ == "__main__":
    sys.exit(main())
