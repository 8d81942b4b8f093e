#!/usr/bin/env python3
"""Rollett K of the amplifier from 1 to 20 GHz, with and without the splitter's stabiliser.

Runs the stability bench (both branches on, A off, B off) at fast_cold and fast_hot, once with
wilkinson_split as drawn and once with its two series R-L-C stabilisers taken out, and writes K
and |S21| at every GHz with the least K of each state to runs/stability_sweep.txt. A failed run
fails the script.
"""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import corner_deck
from pa.measure import MeasureError, network, read_vectors, rollett

CORNERS = ["fast_cold", "fast_hot"]
STATES = ["both", "a_disabled", "b_disabled"]
SPARAMS = ["s_1_1", "s_2_1", "s_1_2", "s_2_2"]
STABILISER = ("XRSA", "XLSA", "XCSA", "XRSB", "XLSB", "XCSB")
WORK = os.path.join(corner_deck.ROOT, "build", "design_stability_sweep")
RESULT = os.path.join(corner_deck.ROOT, "runs", "stability_sweep.txt")


def without_stabiliser():
    text = open(os.path.join(corner_deck.ROOT, "build", "xschem", "wilkinson_split.spice")).read()
    kept = [line for line in text.splitlines() if not line.startswith(STABILISER)]
    if len(kept) != len(text.splitlines()) - len(STABILISER):
        raise SystemExit("wilkinson_split.spice does not hold the six stabiliser devices")
    return "\n".join(kept) + "\n"


def one(job):
    corner, variant, netlists = job
    folder = os.path.join(WORK, corner, variant)
    error = corner_deck.run("stability", corner, folder, netlists=netlists)
    if error:
        return job[:2], error
    curves = {}
    try:
        for state in STATES:
            data = read_vectors(os.path.join(folder, f"stability_{state}.dat"), SPARAMS)
            net = network(data["x"], *(data[name] for name in SPARAMS))
            k, _ = rollett(net)
            curves[state] = (net.f, k, 20 * np.log10(np.abs(net.s[:, 1, 0])))
    except MeasureError as error:
        return job[:2], f"measurement failed: {error}"
    return job[:2], curves


def main():
    jobs = [(corner, variant, netlists) for corner in CORNERS
            for variant, netlists in (("without", {"wilkinson_split": without_stabiliser()}), ("with", None))]
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = list(pool.map(one, jobs))
    lines = ["# stability bench from 1 to 20 GHz, with and without the splitter's stabiliser (schematic)",
             "# made by design/stability_sweep.py; strap and ground lead as in spice/ground_return.spice",
             "# each row: K and |S21| in dB at every GHz, then the least K and where it falls"]
    failed = False
    for (corner, variant), curves in results:
        if isinstance(curves, str):
            lines.append(f"{corner} {variant} stabiliser: {curves}")
            failed = True
            continue
        for state in STATES:
            frequency, k, gain = curves[state]
            marks = [int(np.argmin(np.abs(frequency - f * 1e9))) for f in range(1, 21)]
            least = int(np.argmin(k))
            lines.append(f"{corner} {variant} stabiliser, {state}: least K {k[least]:.3f} at "
                         f"{frequency[least] / 1e9:.1f} GHz")
            lines.append("  GHz " + " ".join(f"{frequency[i] / 1e9:5.0f}" for i in marks))
            lines.append("  K   " + " ".join(f"{k[i]:5.2f}" for i in marks))
            lines.append("  S21 " + " ".join(f"{gain[i]:5.1f}" for i in marks))
    return corner_deck.record(RESULT, lines, failed)


if __name__ == "__main__":
    sys.exit(main())
