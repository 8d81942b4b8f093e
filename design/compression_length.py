#!/usr/bin/env python3
"""Compression bench with the staircase of 455a9ba against the present one, at every corner."""
import os
import shutil
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import corner_deck

ROOT = corner_deck.ROOT
WORK = os.path.join(ROOT, "build", "design_compression_length")
RESULT = os.path.join(ROOT, "runs", "compression_length.txt")
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot", "slow_bcs_hot"]
OLD_COMMIT = "455a9ba"
FIGURES = ["p1db_dbm", "p1db_input_dbm", "pae_pct", "vce_peak_p1db_v", "vce_peak_top_v", "rail_drift_a_mv",
           "rail_drift_b_mv", "driver_least_top_a_ma", "driver_least_top_b_ma", "overdrive_stage_a_drift_pct",
           "overdrive_stage_b_drift_pct"]
LIMIT_DB = 0.05
PARALLEL = 2


def simulate(folder):
    """Runs ngspice in folder; exit status and the CPU seconds of the run."""
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    with open(os.path.join(folder, "run.log"), "w") as log:
        process = subprocess.Popen(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT,
                                   env=env)
        _, status, usage = os.wait4(process.pid, 0)
        process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def main():
    reuse = "--reuse-old" in sys.argv[1:]
    post = corner_deck.load(os.path.join(ROOT, "benches", "post_compression.py"), "post_compression")
    old_staircase = subprocess.run(["git", "show", f"{OLD_COMMIT}:benches/staircase.inc"], cwd=ROOT,
                                   capture_output=True, text=True, check=True).stdout
    extracted = open(os.path.join(ROOT, "build", "extracted", "pa_stage.spice")).read()
    commit = corner_deck.commit()
    # With --reuse-old a run of the old staircase is kept when its deck is unchanged, since neither
    # that staircase nor the design it runs on has moved.
    kept = set()
    if not reuse:
        shutil.rmtree(WORK, ignore_errors=True)

    # the long runs first, so the two slots finish close together
    jobs = []
    for variant in ("old", "new"):
        for corner in CORNERS:
            folder = os.path.join(WORK, corner, variant)
            includes = {"benches/staircase.inc": os.path.join(folder, "staircase.inc")} if variant == "old" else {}
            if reuse and variant == "old" and all(os.path.isfile(os.path.join(folder, name)) for name in
                                                  ("compression.dat", "run.sp", "staircase.inc", "cpu.txt")):
                deck = corner_deck.deck("compression", corner, folder, netlists={"pa_stage": extracted},
                                        includes=includes)
                if open(os.path.join(folder, "run.sp")).read() == deck \
                        and open(os.path.join(folder, "staircase.inc")).read() == old_staircase:
                    kept.add((corner, variant))
                    jobs.append((corner, variant, folder))
                    continue
            shutil.rmtree(folder, ignore_errors=True)
            os.makedirs(folder)
            deck = corner_deck.deck("compression", corner, folder, netlists={"pa_stage": extracted}, includes=includes)
            start_up = open(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice",
                                         ".spiceinit")).read()
            with open(os.path.join(folder, ".spiceinit"), "w") as handle:
                handle.write(start_up + "\nset num_threads=1\n")
            if variant == "old":
                with open(os.path.join(folder, "staircase.inc"), "w") as handle:
                    handle.write(old_staircase)
            with open(os.path.join(folder, "run.sp"), "w") as handle:
                handle.write(deck)
            jobs.append((corner, variant, folder))

    fresh = [(corner, variant, folder) for corner, variant, folder in jobs if (corner, variant) not in kept]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        results = dict(zip([(corner, variant) for corner, variant, _ in fresh],
                           pool.map(simulate, [folder for _, _, folder in fresh])))
    for corner, variant, folder in jobs:
        if (corner, variant) in kept:
            with open(os.path.join(folder, "cpu.txt")) as handle:
                results[corner, variant] = (0, float(handle.read()))
        else:
            with open(os.path.join(folder, "cpu.txt"), "w") as handle:
                handle.write(f"{results[corner, variant][1]:.1f}\n")

    lines = [f"# compression bench, the staircase of {OLD_COMMIT} (old, 605 ns) against the present one (new);",
             f"# made by design/compression_length.py (make compression_length) on commit {commit}, pa_stage",
             "# from its extracted layout and every other block from its schematic. cpu_s is the user and",
             "# system time of each ngspice run, one thread."]
    failed = False
    figures = {}
    for corner, variant, folder in jobs:
        status, cpu = results[corner, variant]
        text = open(os.path.join(folder, "run.log")).read()
        if (corner, variant) in kept:
            lines.append(f"{corner} {variant}: kept from an earlier run of the same deck")
        if status != 0 or "error" in text.lower():
            lines.append(f"{corner} {variant}: ngspice failed (exit {status}), see {folder}/run.log")
            failed = True
            continue
        try:
            figures[corner, variant] = dict(post.measure(folder)) | {"cpu_s": cpu}
        except post.MeasureError as error:
            lines.append(f"{corner} {variant}: measurement failed: {error}")
            failed = True

    lines.append("corner        staircase  " + "  ".join(FIGURES) + "  cpu_s")
    for corner in CORNERS:
        for variant in ("old", "new"):
            if (corner, variant) in figures:
                row = figures[corner, variant]
                values = "  ".join(f"{row[name]:.3f}" for name in FIGURES)
                lines.append(f"{corner:13s} {variant:10s} {values}  {row['cpu_s']:.0f}")
    lines.append("")
    for corner in CORNERS:
        if all((corner, variant) in figures for variant in ("old", "new")):
            old, new = figures[corner, "old"], figures[corner, "new"]
            difference = new["p1db_dbm"] - old["p1db_dbm"]
            verdict = "within" if abs(difference) <= LIMIT_DB else "outside"
            if verdict == "outside":
                failed = True
            lines.append(f"{corner:13s} P1dB new minus old {difference:+.3f} dB ({verdict} {LIMIT_DB} dB), "
                         f"PAE {new['pae_pct'] - old['pae_pct']:+.2f} points, CPU time {new['cpu_s'] / old['cpu_s']:.2f} of old")
    return corner_deck.record(RESULT, lines, failed)


if __name__ == "__main__":
    sys.exit(main())
