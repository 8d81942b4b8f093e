#!/usr/bin/env python3
"""Least in-band gain of the amplifier at slow_hot against the emitter strap inductance.

Runs the sparams bench with strap_l of spice/ground_return.spice set from 0 to 100 pH, two runs
at a time, and writes the figures to runs/strap_sweep.txt. A failed run fails the script.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import corner_deck
from benches import post_sparams

CORNER = "slow_hot"
STRAPS_PH = [0, 10, 20, 30, 40, 50, 60, 80, 100]
WORK = os.path.join(corner_deck.ROOT, "build", "design_strap_sweep")
RESULT = os.path.join(corner_deck.ROOT, "runs", "strap_sweep.txt")


def one(strap):
    folder = os.path.join(WORK, f"strap_{strap}pH")
    error = corner_deck.run("sparams", CORNER, folder, params={"strap_l": f"{strap}p"})
    if error:
        return strap, error, None
    return strap, None, dict(post_sparams.measure(folder))


def main():
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, STRAPS_PH))
    lines = [f"# sparams bench at {CORNER} against the emitter strap inductance of both stages (schematic)",
             "# made by design/strap_sweep.py; strap resistance and ground lead as in spice/ground_return.spice",
             "strap_pH  gain_db  s11_db  s22_db"]
    failed = False
    for strap, error, figures in results:
        if error:
            lines.append(f"{strap:8d}  {error}")
            failed = True
        else:
            lines.append(f"{strap:8d}  {figures['gain_db']:7.2f} {figures['s11_db']:7.2f} {figures['s22_db']:7.2f}")
    return corner_deck.record(RESULT, lines, failed)


if __name__ == "__main__":
    sys.exit(main())
