#!/usr/bin/env python3
"""Sign-off benches at the crossings of design/crossings.toml, with every figure and log notice."""
import argparse
import concurrent.futures
import os
import re
import subprocess
import sys
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = "design/crossings.toml"
LAYOUT = "build/layout/pa_stage.gds"
RESULT = os.path.join(ROOT, "runs", "crossings.txt")
# Runs of one bench share a folder under build/signoff, so a bench's corners run one after
# another and only different benches run side by side, two at a time on a shared machine.
WORKERS = 2

# longest first, so the two workers finish together
SHORT_BENCHES = ["testmode", "main", "stability", "bias_loop", "sparams", "startup", "dc"]

# P1dB is at risk only where fast bipolars meet the low supply
COMPRESSION_CORNERS = ["fast_hot_low"]

NOTICES = {
    "thermal_nan": "The temperature limiting function received NaN",
    "gmin_stepping": "Starting dynamic gmin stepping",
    "true_gmin": "Starting true gmin stepping",
    "source_stepping": "Starting source stepping",
    "transient_op": "Transient op finished",
    "op_failed": "The operating point could not be simulated",
}


def crossing_names():
    with open(os.path.join(ROOT, CONFIG), "rb") as handle:
        return [corner["name"] for corner in tomllib.load(handle)["corner"]]


def run_folder(bench, schematic):
    name = os.path.splitext(os.path.basename(CONFIG))[0]
    return os.path.join("build", "signoff", f"{name}{'_schematic' if schematic else ''}.sim.{bench}")


def run_log(bench, corner, schematic):
    return os.path.join(ROOT, run_folder(bench, schematic), "spec", bench, corner, "run.log")


def notices(bench, corner, schematic):
    """Names of the notices found in the run's log, or None when there is no log."""
    path = run_log(bench, corner, schematic)
    if not os.path.isfile(path):
        return None
    with open(path, errors="replace") as handle:
        text = handle.read()
    return [name for name, line in NOTICES.items() if line in text]


def simulate(bench, corner, schematic):
    """One signoff sim. Returns (status, figures or reason, notices)."""
    # A crossing is one nominal run: the mismatch samples belong to the typical corner.
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--samples", "0",
               "--out", run_folder(bench, schematic)]
    if schematic:
        command.append("--schematic")
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    output = done.stdout + done.stderr
    figures = re.search(rf"^{re.escape(bench)} {re.escape(corner)}: (.*)$", output, re.M)
    found = notices(bench, corner, schematic)
    if done.returncode != 0 or not figures:
        reason = " ".join(output.split())[:400] or f"exit code {done.returncode}"
        return "failed", reason, found
    text = figures[1].strip()
    values = dict(pair.split("=", 1) for pair in re.findall(r"\w+=\S+?(?=,|$)", text))
    if not values or "ngspice" in text or "error" in text.lower():
        return "failed", text[:400], found
    rows = re.findall(r"^row .*$", output, re.M)
    return "ran", "\n    ".join([text, *rows]), found


def run_bench(bench, corners, schematic):
    return [(bench, corner, *simulate(bench, corner, schematic)) for corner in corners]


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--corners", nargs="*", help="corner names, default every crossing")
    parser.add_argument("--benches", nargs="*", help="bench names, default the short benches")
    parser.add_argument("--output", default=RESULT)
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--schematic", action="store_true", help="pa_stage's schematic in place of its layout")
    arguments = parser.parse_args(argv)

    corners = arguments.corners or crossing_names()
    if arguments.schematic:
        netlists = "schematic netlists"
    elif os.path.isfile(os.path.join(ROOT, LAYOUT)):
        netlists = "pa_stage extracted from its layout, the other blocks schematic"
    else:
        raise SystemExit(f"no {LAYOUT}: run make layout, or give --schematic")
    plan = {}
    if not arguments.benches and not arguments.corners:
        plan["compression"] = COMPRESSION_CORNERS
    plan.update({bench: list(corners) for bench in arguments.benches or SHORT_BENCHES})

    # the commit is read before the runs, so the record names what was simulated
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()

    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        results = [row for rows in pool.map(lambda item: run_bench(*item, arguments.schematic), plan.items())
                   for row in rows]
    command = " ".join(["design/crossings.py", *argv]) if argv else "design/crossings.py (make crossings)"
    lines = [
        f"# Generated by {command}; do not edit.",
        f"# Benches of signoff/combined_pa.toml at corners of {CONFIG} and the corners it includes,",
        f"# {netlists}, run by signoff sim on commit {commit}"
        f"{' with uncommitted changes' if dirty else ''}.",
        "# Columns: bench, corner, status, log notices (none when the operating point converged",
        "# directly), then the printed figures and signoff's verdict on each row, or the reason",
        "# the run failed.",
        "",
    ]
    failures = 0
    for bench, corner, status, text, found in results:
        if found is None:
            flags = "no_log"
        else:
            flags = ",".join(found) or "none"
        if status != "ran" or found is None or "op_failed" in (found or []):
            failures += 1
        lines.append(f"{bench:12s} {corner:14s} {status:7s} {flags}")
        lines.append(f"    {text}")
    noted = sum(1 for *_, found in results if found)
    lines.append("")
    lines.append(f"runs: {len(results)}, failed: {failures}, with log notices: {noted}")
    with open(arguments.output, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
