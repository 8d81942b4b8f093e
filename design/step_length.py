#!/usr/bin/env python3
"""Runs the compression bench with its steps as written and twice as long, at slow_hot and fast_hot.

The staircase's steps must outlast the thermal and rail time constants, or P1dB depends on the step
length, with opposite signs at slow and fast corners (design review, R7). Both staircases come from
benches/staircase.py; the overdrive step keeps its length. The four runs go two at a time, one
thread each, and the figures and their differences are written to runs/step_length.txt. A failed run
fails the script.
"""
import os
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import corner_deck

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "design_step_length")
RESULT = os.path.join(ROOT, "runs", "step_length.txt")
CORNERS = ["slow_hot", "fast_hot"]
STRETCHES = {"as_written": 1, "twice_as_long": 2}
FIGURES = ["p1db_dbm", "pae_pct", "gain_small_signal_db", "rail_drift_a_mv"]
PARALLEL = 2


def main():
    staircase = corner_deck.load(os.path.join(ROOT, "benches", "staircase.py"), "staircase")
    post = corner_deck.load(os.path.join(ROOT, "benches", "post_compression.py"), "post_compression")
    shutil.rmtree(WORK, ignore_errors=True)
    jobs = []
    for corner in CORNERS:
        # longer runs first, so the two slots finish close together
        for variant, stretch in sorted(STRETCHES.items(), key=lambda item: -item[1]):
            folder = os.path.join(WORK, corner, variant)
            os.makedirs(folder)
            shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"),
                        folder)
            stretch_file = os.path.join(folder, "staircase.inc")
            with open(stretch_file, "w") as handle:
                handle.write(staircase.deck_text(stretch))
            with open(os.path.join(folder, "run.sp"), "w") as handle:
                handle.write(corner_deck.deck("compression", corner, folder,
                                              includes={"benches/staircase.inc": stretch_file}))
            jobs.append((corner, variant, folder))

    # two ngspice runs at a time, each on one thread
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")

    def simulate(folder):
        with open(os.path.join(folder, "run.log"), "w") as log:
            return subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                  env=env).returncode

    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = pool.map(simulate, [folder for _, _, folder in jobs])
        statuses = {(corner, variant): status for (corner, variant, _), status in zip(jobs, results)}

    lines = ["# compression bench, staircase as written against every step twice as long (schematic)",
             f"# made by design/step_length.py on commit {corner_deck.commit()}; each run's deck and log are in "
             "build/design_step_length"]
    failed = False
    figures = {}
    for corner, variant, folder in jobs:
        status = statuses[corner, variant]
        text = open(os.path.join(folder, "run.log")).read()
        if status != 0 or "error" in text.lower():
            lines.append(f"{corner} {variant}: ngspice failed (exit {status}), see {folder}/run.log")
            failed = True
            continue
        try:
            figures[corner, variant] = dict(post.measure(folder))
        except post.MeasureError as error:
            lines.append(f"{corner} {variant}: measurement failed: {error}")
            failed = True
    for corner in CORNERS:
        for variant in STRETCHES:
            if (corner, variant) in figures:
                values = " ".join(f"{name}={figures[corner, variant][name]:.3f}" for name in FIGURES)
                lines.append(f"{corner} {variant}: {values}")
        if all((corner, variant) in figures for variant in STRETCHES):
            short, long = figures[corner, "as_written"], figures[corner, "twice_as_long"]
            difference = long["p1db_dbm"] - short["p1db_dbm"]
            verdict = "within" if abs(difference) <= 0.2 else "outside"
            lines.append(f"{corner} P1dB difference (twice as long minus as written) = {difference:+.3f} dB, "
                         f"{verdict} the plan's 0.2 dB")
    os.makedirs(os.path.dirname(RESULT), exist_ok=True)
    with open(RESULT, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
