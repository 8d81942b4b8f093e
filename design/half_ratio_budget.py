#!/usr/bin/env python3
"""Sensitivity of the halves' current ratio to each HBT's emitter area, and the spread it predicts."""
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import corner_deck
import stage_a_copy
from benches import post_dc

WORK = os.path.join(corner_deck.ROOT, "build", "design_half_ratio_budget")
RESULT = os.path.join(corner_deck.ROOT, "runs", "half_ratio_budget.txt")
# the kit's mismatch library draws each npn13G2 instance's area with this sigma
AREA_SIGMA = 0.10
STEP = 1.10
JOBS = 3


def instances(pattern):
    names = []
    for line in stage_a_copy.stage_text().splitlines():
        words = line.split()
        if words and re.fullmatch(pattern, words[0], flags=re.I) and "npn13G2" in line:
            names.append(words[0])
    return names


def ratio(label, stage_a):
    folder = os.path.join(WORK, label)
    error = stage_a_copy.run("dc", "tt", folder, stage_a)
    if error:
        return error
    return dict(post_dc.measure(folder))["half_ratio"]


def main():
    replicas = instances(r"XQR\d*")
    arrays = instances(r"XQ\d+")
    if not replicas or not arrays:
        raise SystemExit("no replica or array devices found in pa_stage")
    cases = {
        "nominal": stage_a_copy.edited(lambda lines: lines),
        "replica": stage_a_copy.edited(stage_a_copy.set_area(replicas[0], STEP)),
        "array": stage_a_copy.edited(stage_a_copy.set_area(arrays[0], STEP)),
    }
    with ThreadPoolExecutor(JOBS) as pool:
        results = dict(zip(cases, pool.map(lambda item: ratio(*item), cases.items())))
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=corner_deck.ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    lines = [f"# dc bench at tt (schematic netlists, typical models, no mismatch), made by",
             f"# design/half_ratio_budget.py (make half_ratio_budget) on commit {commit}.",
             f"# Stage A's devices are the kit's npn13G2 with the emitter area as a parameter; one",
             f"# instance at a time is given area {STEP} and the change of ln(half_ratio) is read."]
    errors = [f"{label}: {value}" for label, value in results.items() if isinstance(value, str)]
    if errors:
        return corner_deck.record(RESULT, lines + errors, True)

    base = results["nominal"]
    per_sigma = {}
    for label in ("replica", "array"):
        per_sigma[label] = math.log(results[label] / base) * AREA_SIGMA / (STEP - 1)
    replica_term = abs(per_sigma["replica"]) * math.sqrt(len(replicas)) * math.sqrt(2)
    array_term = abs(per_sigma["array"]) * math.sqrt(len(arrays)) * math.sqrt(2)
    lines += [f"replica units a stage: {len(replicas)} ({replicas[0]} changed)",
              f"array devices a stage: {len(arrays)} ({arrays[0]} changed)",
              f"half_ratio nominal: {base:.5f}",
              f"half_ratio, {replicas[0]} at area {STEP}: {results['replica']:.5f}",
              f"half_ratio, {arrays[0]} at area {STEP}: {results['array']:.5f}",
              "",
              "source                       ratio change for one instance at 1 sigma   instances   sigma of the ratio",
              f"replica units (both halves)  {100 * per_sigma['replica']:+.3f}%{'':34s}{2 * len(replicas):3d}"
              f"         {100 * replica_term:.2f}%",
              f"array devices (both halves)  {100 * per_sigma['array']:+.3f}%{'':34s}{2 * len(arrays):3d}"
              f"         {100 * array_term:.2f}%",
              f"HBT areas together{'':58s}{100 * math.hypot(replica_term, array_term):.2f}%"]
    return corner_deck.record(RESULT, lines, False)


if __name__ == "__main__":
    sys.exit(main())
