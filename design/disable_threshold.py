#!/usr/bin/env python3
"""DISA input thresholds from a slow ramp of the pin at every corner, recorded in runs/disable_threshold.txt."""
import os
import subprocess
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import numpy as np

import corner_deck
from crossings import NOTICES
from pa.measure import MeasureError, mean_over, read_vectors

CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot", "slow_bcs_hot"]
DECK = "design/disable_threshold.sp"
WORK = os.path.join(corner_deck.ROOT, "build", "design_disable_threshold")
RESULT = os.path.join(corner_deck.ROOT, "runs", "disable_threshold.txt")

# ramp timing of the deck
HOLD = 1e-6
RAMP = 20e-6

STAGE_A = "i(l.xdut.xcore.xcollectora.lstrap)"
STAGE_B = "i(l.xdut.xcore.xcollectorb.lstrap)"
NAMES = ["v(disa)", "i(vdisa)", "i(vcc)", "i(vdd)", STAGE_A, STAGE_B, "v(vdet)", "v(vref)"]
SHARES = [99, 50, 1]
COLUMNS = ["corner", "vdd", "on_ma", "off_ua", *[f"v{share}_up" for share in SHARES],
           *[f"v{share}_down" for share in SHARES], "b_shift_pct", "dis_ua", "idd_on_ma", "idd_off_ma", "vref_v",
           "notices"]


def crossing(voltage, current, level):
    """DISA voltage where the stage current first passes level along the ramp."""
    above = current >= level
    changes = np.nonzero(above[1:] != above[:-1])[0]
    if changes.size == 0:
        raise MeasureError(f"stage A current never passes {1e3 * level:.3g} mA on the ramp")
    k = changes[0]
    share = (level - current[k]) / (current[k + 1] - current[k])
    return float(voltage[k] + share * (voltage[k + 1] - voltage[k]))


def measure(folder, vdd):
    data = read_vectors(os.path.join(folder, "disable_threshold.dat"), NAMES)
    time = data["x"]
    voltage = data["v(disa)"]
    stage_a, stage_b = -data[STAGE_A], -data[STAGE_B]

    # enabled and disabled holds
    low = (0.2 * HOLD, HOLD)
    high = (HOLD + RAMP + 0.2 * HOLD, 2 * HOLD + RAMP)
    on = mean_over(time, stage_a, *low)
    if on <= 0:
        raise MeasureError(f"stage A carries {1e3 * on:.3g} mA with DISA low")
    up = (time >= HOLD) & (time <= HOLD + RAMP)
    down = (time >= 2 * HOLD + RAMP) & (time <= 2 * HOLD + 2 * RAMP)
    figures = {
        "vdd": vdd,
        "on_ma": 1e3 * on,
        "off_ua": 1e6 * mean_over(time, stage_a, *high),
    }
    for share in SHARES:
        figures[f"v{share}_up"] = crossing(voltage[up], stage_a[up], share / 100 * on)
        figures[f"v{share}_down"] = crossing(voltage[down], stage_a[down], share / 100 * on)
    stage_b_on = mean_over(time, stage_b, *low)
    figures["b_shift_pct"] = 100 * float(np.max(np.abs(stage_b - stage_b_on))) / stage_b_on
    figures["dis_ua"] = 1e6 * mean_over(time, data["i(vdisa)"], *high)
    figures["idd_on_ma"] = -1e3 * mean_over(time, data["i(vdd)"], *low)
    figures["idd_off_ma"] = -1e3 * mean_over(time, data["i(vdd)"], *high)
    figures["vref_v"] = mean_over(time, data["v(vref)"], *low)
    return figures


def supply(corner):
    rows = corner_deck._toml("combined_pa.limits.toml")["corner"] + corner_deck._toml("combined_pa.toml").get("corner", [])
    return next(row["vdd"] for row in rows if row["name"] == corner)


def log_notices(folder):
    with open(os.path.join(folder, "run.log"), errors="replace") as handle:
        text = handle.read()
    return [name for name, line in NOTICES.items() if line in text]


def main():
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=corner_deck.ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=corner_deck.ROOT,
                           capture_output=True, text=True).stdout.strip()
    lines = [
        f"# {DECK}: DISA ramped from 0 to vdd and back, 20 us each way, no RF, DISB low, pa_stage and",
        "# every other block from its schematic (build/xschem); made by design/disable_threshold.py on commit",
        f"# {commit}{' with uncommitted changes' if dirty else ''}. Stage A current is the current in its collector strap.",
        "# on_ma: stage A with DISA low; off_ua: with DISA at vdd. vNN_up, vNN_down: DISA (V) where stage A",
        "# carries NN% of on_ma on the ramp up and on the ramp down. b_shift_pct: greatest move of stage B",
        "# over the run. dis_ua: current into DISA at vdd. idd_on_ma, idd_off_ma: VDD current with DISA low",
        "# and high. vref_v: VREF with no RF. notices: solver notices found in the log.",
        " ".join(COLUMNS),
    ]
    failed = False
    for corner in CORNERS:
        folder = os.path.join(WORK, corner)
        error = corner_deck.run(DECK, corner, folder)
        if error:
            lines.append(f"{corner} failed: {error}")
            failed = True
            continue
        try:
            figures = measure(folder, supply(corner))
        except MeasureError as problem:
            lines.append(f"{corner} failed: {problem}")
            failed = True
            continue
        found = log_notices(folder)
        failed = failed or bool(found)
        cells = [corner] + [f"{figures[name]:.4g}" for name in COLUMNS[1:-1]] + [",".join(found) or "none"]
        lines.append(" ".join(cells))
    return corner_deck.record(RESULT, lines, failed)


if __name__ == "__main__":
    sys.exit(main())
