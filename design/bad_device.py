#!/usr/bin/env python3
"""The amplifier with one of stage A's array devices on an open or a shorted ballast, against the good part."""
import os
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import corner_deck
import stage_a_copy
from benches import post_dc, post_testmode

CORNERS = ["tt", "slow_cold", "fast_hot"]
WORK = os.path.join(corner_deck.ROOT, "build", "design_bad_device")
RESULT = os.path.join(corner_deck.ROOT, "runs", "bad_device.txt")
WINDOW = (0.935, 1.085)
BALLAST = "XRE1"
JOBS = 3


def ballast(replacement):
    """An edit that puts replacement (a resistance in ohms) in place of Q1's ballast."""
    def edit(lines):
        out = [line for line in lines if line.split()[:1] != [BALLAST]]
        if len(out) != len(lines) - 1:
            raise SystemExit(f"no single {BALLAST} in pa_stage")
        return out + [f"Rbad E1 VSS {replacement}"]
    return edit


PARTS = {
    "good": lambda lines: lines,
    # open: a gigaohm keeps the emitter node defined
    "open": ballast("1e9"),
    "short": ballast("1e-3"),
}


def one(job):
    part, bench, corner = job
    folder = os.path.join(WORK, f"{part}_{bench}_{corner}")
    error = stage_a_copy.run(bench, corner, folder, stage_a_copy.edited(PARTS[part]))
    if error:
        return job, error
    log = open(os.path.join(folder, "run.log")).read() + open(os.path.join(folder, "run.err")).read()
    notices = [text for text in ("gmin stepping", "Transient op finished", "NaN") if text in log]
    module = post_dc if bench == "dc" else post_testmode
    return job, (module.measure(folder), notices)


def main():
    jobs = [(part, bench, corner) for corner in CORNERS for part in PARTS for bench in ("dc", "testmode")]
    with ThreadPoolExecutor(JOBS) as pool:
        results = dict(pool.map(one, jobs))
    commit = corner_deck.commit()
    lines = ["# dc and testmode benches with schematic netlists, no mismatch; stage A is an edited copy of",
             f"# pa_stage in which Q1's ballast ({BALLAST}) is 1 Gohm (open) or 1 mohm (short).",
             f"# Made by design/bad_device.py (make bad_device) on commit {commit}. drop_a and drop_b are the",
             "# test-mode drops with A, then B, disabled; det_a and det_b the detector drops.",
             f"# A bad device must put half_ratio outside {WINDOW[0]} to {WINDOW[1]}.",
             "corner     part   half_ratio  icc_a_ma  icc_b_ma  power_mw  drop_a_db  drop_b_db  det_a_pct  det_b_pct  "
             "screen  notices"]
    failed = False
    for corner in CORNERS:
        for part in PARTS:
            dc, testmode = results[(part, "dc", corner)], results[(part, "testmode", corner)]
            errors = [value for value in (dc, testmode) if isinstance(value, str)]
            if errors:
                lines.append(f"{corner:10s} {part:6s} {'; '.join(errors)}")
                failed = True
                continue
            figures, notices = dict(dc[0]), dc[1] + testmode[1]
            drops = [value for name, value in testmode[0] if name == "drop_db"]
            detector = [value for name, value in testmode[0] if name == "detector_drop_pct"]
            ratio = figures["half_ratio"]
            outside = not WINDOW[0] <= ratio <= WINDOW[1]
            verdict = ("caught" if outside else "missed") if part != "good" else ("passes" if not outside else "fails")
            failed |= verdict in ("missed", "fails")
            lines.append(f"{corner:10s} {part:6s} {ratio:10.4f} {figures['icc_a_alone_ma']:9.2f} "
                         f"{figures['icc_b_alone_ma']:9.2f} {figures['power_mw']:9.2f} {drops[0]:10.3f} {drops[1]:10.3f} "
                         f"{detector[0]:10.2f} {detector[1]:10.2f}  {verdict:7s} {', '.join(notices) or 'none'}")
    return corner_deck.record(RESULT, lines, failed)


if __name__ == "__main__":
    sys.exit(main())
