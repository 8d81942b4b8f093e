#!/usr/bin/env python3
"""Absolute maximum RF input from the array's BVcer, and the via and strap currents there."""
import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bvcer
import corner_deck

ROOT = corner_deck.ROOT
WORK = os.path.join(ROOT, "build", "design_ratings")
RESULT = os.path.join(ROOT, "runs", "ratings.txt")
PARALLEL = 2

# corner of the specification: the BVcer sweep at its process and temperature
CORNERS = {"tt": ("typical", 27), "slow_cold": ("slow", -20), "slow_hot": ("slow", 85),
           "fast_cold": ("fast", -20), "fast_hot": ("fast", 85), "slow_bcs_hot": ("slow_bcs", 85)}
HOTTEST = "fast_hot"
MARGIN_DB = 3.0   # the rating must clear the greatest input P1dB by this much
GRID_DB = 0.5     # the rating is rounded down to it

# The bench's staircase up to P1dB, then 1 dB steps to the 11 dBm of its overdrive step
STEP_NS = 24.0

# SG13G2 process specification, section 2.15 (maximum current densities, 11 years at 105 C)
VIA_RATING_MA = {"Via1": 0.4, "Via2": 0.4, "Via3": 0.4, "Via4": 0.4, "TopVia1": 1.4, "TopVia2": 10.0}
METAL_RATING_MA_UM = {"TopMetal1": 15.0, "TopMetal2": 16.0}

# Branches of the two top-metal trees of layout/pa_stage.tcl: width in um and devices carried.
# The trunk carries the whole stage where the level above meets the tree at its end.
TREES = [("collector tree (TopMetal2), device finger", "TopMetal2", 4, 1),
         ("collector tree, level 3", "TopMetal2", 4, 1),
         ("collector tree, level 2", "TopMetal2", 6, 2),
         ("collector tree, level 1", "TopMetal2", 10, 4),
         ("collector tree, trunk to the cell edge", "TopMetal2", 4, 8),
         ("emitter tree (TopMetal1), device finger", "TopMetal1", 3, 1),
         ("emitter tree, level 3", "TopMetal1", 4, 1),
         ("emitter tree, level 2", "TopMetal1", 6, 2),
         ("emitter tree, level 1", "TopMetal1", 10, 4),
         ("emitter tree, trunk to the cell edge", "TopMetal1", 14, 8)]
ARRAY_NAMES = {"collector": "collector stack", "head": "ballast head", "foot": "ballast foot"}


def via_cuts():
    """Cuts of each via array of one device, counted in the drawn GDS."""
    gds = os.path.join(ROOT, "build", "layout", "pa_stage.gds")
    env = dict(os.environ, KLAYOUT_PATH=os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout"))
    text = subprocess.run(["klayout", "-zz", "-r", os.path.join(ROOT, "layout", "via_cuts.py"), "-rd", f"gds={gds}"],
                          capture_output=True, text=True, check=True, env=env).stdout
    cuts = {}
    for name, value in re.findall(r"^(\w+)=(\d+)$", text, flags=re.M):
        array, cut = name.split("_", 1)
        if int(value):
            cuts[array, cut] = int(value)
    if not cuts:
        raise SystemExit("layout/via_cuts.py counted no cuts")
    return cuts


def step_figures(post, folder):
    """Input level, peak Vce, mean current of the hottest device, driver current and P1dB of each step."""
    columns = post.read_vectors(os.path.join(folder, "compression.dat"), list(post.VECTORS.values()))
    data = {"x": columns["x"], **{name: columns[vector] for name, vector in post.VECTORS.items()}}
    time = data["x"]
    table = post.steps(data)
    rows = []
    for pin, stop in zip(table[:, 0], table[:, 5]):
        window = (stop - post.MEASURED, stop)
        chosen = (time >= window[0]) & (time <= window[1])
        vce = max(float((data[f"out{stage}"][chosen] - data[f"e{stage}{k}"][chosen]).max())
                  for stage in "ab" for k in range(1, post.DEVICES + 1))
        device = max(post.mean_over(time, data[name], *window) for name in post.COLLECTORS)
        driver = min(value for name, value in post.rail_figures(data, window, "step") if name.startswith("driver"))
        rows.append((pin, vce, 1e3 * device, driver))
    _, p1db_in = post.p1db(table[:, 0], table[:, 1])
    return np.array(rows), p1db_in


def level_at(levels, values, target):
    """Input level, interpolated, at which values first reach target; None if they never do."""
    above = np.nonzero(values >= target)[0]
    if len(above) == 0:
        return None
    k = above[0]
    if k == 0:
        return float(levels[0])
    return float(np.interp(target, [values[k - 1], values[k]], [levels[k - 1], levels[k]]))


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--feed-length", type=float,
                        help="try feeds of this rppd length (um) in the extracted netlist, layout not redrawn")
    parser.add_argument("--corners", help="comma-separated corners, all six when not given")
    parser.add_argument("--record", default=RESULT)
    parser.add_argument("--workers", type=int, default=PARALLEL, help="ngspice runs at once, one thread each")
    args = parser.parse_args()
    corners = {name: CORNERS[name] for name in args.corners.split(",")} if args.corners else CORNERS
    staircase = corner_deck.load(os.path.join(ROOT, "benches", "staircase.py"), "staircase")
    post = corner_deck.load(os.path.join(ROOT, "benches", "post_compression.py"), "post_compression")
    extracted = open(os.path.join(ROOT, "build", "extracted", "pa_stage.spice")).read()
    schematic = open(os.path.join(ROOT, "build", "xschem", "pa_stage.spice")).read()
    feed_length = float(re.search(r"^XRF1 BFEED B1 VSS rppd w=2u l=([\d.]+)u", schematic, flags=re.M).group(1))
    if args.feed_length:
        extracted, count = re.subn(rf"^(X\d+ BFEED b[1-8] VSS rppd) l={feed_length:g}u w=2u",
                                   rf"\1 l={args.feed_length:g}u w=2u", extracted, flags=re.M)
        if count != 8:
            raise SystemExit(f"expected eight feeds in the extracted pa_stage, found {count}")
        feed_length = args.feed_length
    commit = corner_deck.commit()
    work = WORK if not args.feed_length else f"{WORK}_feed_{args.feed_length:g}"
    shutil.rmtree(work, ignore_errors=True)

    steps = [step for step in staircase.bench_steps() if step[0] < staircase.OVERDRIVE_DBM]
    steps += [(level, STEP_NS) for level in range(int(math.floor(steps[-1][0])) + 1, int(staircase.OVERDRIVE_DBM) + 1)]
    deck_steps = staircase.deck_text(steps=steps, origin="design/ratings.py")

    # BVcer sweeps first (seconds), then the staircases
    sweeps = {}
    for corner, (process, temperature) in corners.items():
        sweeps[corner] = bvcer.sweep(process, temperature, feed_length, os.path.join(work, "bvcer", corner))
    folders = {}
    for corner in corners:
        folder = os.path.join(work, corner)
        corner_deck.prepare(folder)
        with open(os.path.join(folder, "staircase.inc"), "w") as handle:
            handle.write(deck_steps)
        with open(os.path.join(folder, "run.sp"), "w") as handle:
            handle.write(corner_deck.deck("compression", corner, folder, netlists={"pa_stage": extracted},
                                          includes={"benches/staircase.inc": os.path.join(folder, "staircase.inc")}))
        folders[corner] = folder
    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        errors = dict(zip(folders, pool.map(corner_deck.ngspice, folders.values())))

    levels = ", ".join(f"{level:g}" for level, _ in steps)
    lines = [f"# Absolute maximum RF input; made by design/ratings.py (make ratings) on commit {commit}.",
             f"# Staircase: the bench's steps below its overdrive, then 1 dB steps of {STEP_NS:g} ns: {levels} dBm.",
             "# pa_stage from its extracted layout, every other block from its schematic. BVcer from"
             if not args.feed_length else
             f"# pa_stage from its extracted layout with the eight feeds set to l = {feed_length:g} um in its netlist\n"
             "# (layout not redrawn), every other block from its schematic. BVcer from",
             f"# design/bvcer.py's sweep at the corner's process and temperature, feed rppd l = {feed_length:g} um",
             "# (schematic). vce is the greatest collector-emitter voltage of the sixteen devices over each step's",
             "# measured 10 ns; the rating is where it reaches BVcer. Both lie past the 2.0 V to which the kit's",
             "# HBT model was fitted, so they are extrapolations of the model.",
             "corner        bvcer_v  p1db_input_dbm  vce_at_p1db_v  vce_at_11dbm_v  reaches_bvcer_dbm  driver_least_ma"]
    failed = False
    reach, p1db_inputs, results = {}, {}, {}
    for corner, folder in folders.items():
        sweep = sweeps[corner]
        if isinstance(sweep, str) or errors[corner]:
            lines.append(f"{corner:13s} {sweep if isinstance(sweep, str) else errors[corner]}")
            failed = True
            continue
        try:
            rows, p1db_in = step_figures(post, folder)
        except post.MeasureError as error:
            lines.append(f"{corner:13s} measurement failed: {error}")
            failed = True
            continue
        results[corner] = rows
        p1db_inputs[corner] = p1db_in
        limit = sweep["bvcer_v"]
        reach[corner] = level_at(rows[:, 0], rows[:, 1], limit) if limit else None
        reached = f"beyond_{rows[-1, 0]:.0f}" if reach[corner] is None else f"{reach[corner]:.2f}"
        lines.append(f"{corner:13s} {limit:7.3f} {p1db_in:15.2f} {np.interp(p1db_in, rows[:, 0], rows[:, 1]):14.3f} "
                     f"{rows[-1, 1]:15.3f} {reached:>18s} {rows[:, 3].min():16.3f}")
    if failed:
        return corner_deck.record(args.record, lines, failed)

    worst = min(reach, key=lambda corner: reach[corner] if reach[corner] is not None else 99)
    rating = math.floor(min(value for value in reach.values() if value is not None) / GRID_DB) * GRID_DB \
        if any(value is not None for value in reach.values()) else staircase.OVERDRIVE_DBM
    needed = max(p1db_inputs.values()) + MARGIN_DB
    if args.corners:
        lines.append("(only the corners listed above; the greatest input P1dB below is theirs)")
    lines += ["", f"Least input at which the peak Vce reaches BVcer: {reach[worst]:.2f} dBm ({worst}); rated maximum "
              f"{rating:g} dBm.",
              f"Greatest input P1dB {max(p1db_inputs.values()):.2f} dBm ({max(p1db_inputs, key=p1db_inputs.get)}), "
              f"so the rating must be at least {needed:.2f} dBm: "
              f"{'met' if rating >= needed else 'not met'}."]
    if rating < needed:
        failed = True

    # via and strap currents of one device at the rated input, hottest junction
    if HOTTEST not in results:
        return corner_deck.record(args.record, lines, failed)
    rows = results[HOTTEST]
    device_ma = float(np.interp(rating, rows[:, 0], rows[:, 2]))
    cuts = via_cuts()
    lines += ["", f"Mean collector current of the highest array device at {rating:g} dBm, {HOTTEST}: {device_ma:.2f} mA.",
              "Ratings: SG13G2 process specification, section 2.15, maximum current densities (11 years at 105 C).",
              "array                                    cuts  current_ma  rating_ma  use_pct"]
    for (array, cut), count in cuts.items():
        capacity = count * VIA_RATING_MA[cut]
        lines.append(f"{ARRAY_NAMES[array] + ', ' + cut:40s} {count:5d} {device_ma:11.2f} {capacity:10.1f} "
                     f"{100 * device_ma / capacity:8.0f}")
    lines.append("branch                                    width_um  current_ma  rating_ma  use_pct")
    for name, metal, width, devices in TREES:
        current = devices * device_ma
        capacity = width * METAL_RATING_MA_UM[metal]
        lines.append(f"{name:41s} {width:9g} {current:11.1f} {capacity:10.1f} {100 * current / capacity:8.0f}")
    return corner_deck.record(args.record, lines, failed)


if __name__ == "__main__":
    sys.exit(main())
