#!/usr/bin/env python3
"""Run design/loadpull.sp over a few loads and pick the load with the highest output P1dB."""
import os
import re
import shutil
import subprocess
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "design_loadpull")
RESULT = os.path.join(ROOT, "runs", "loadpull_slow_hot.txt")
LOADS = [12, 15, 18, 22, 27]
SOURCE = 12.0

# available input power of each step (dBm), coarse then fine near compression
LEVELS = [-15, -9, -5, -3, -2, -1, 0, 1, 2, 3, 4, 5, 6]
STEP = 15e-9
WINDOW = 5e-9
RAMP = 1e-9


def amplitude(dbm):
    return np.sqrt(8 * SOURCE * 1e-3 * 10 ** (dbm / 10))


def make_deck(rload):
    points = ["0 0"]
    for k, level in enumerate(LEVELS):
        start = 5e-9 + k * STEP
        points.append(f"{start:.4g} {points[-1].split()[1]}")
        points.append(f"{start + RAMP:.4g} {amplitude(level):.5g}")
    stop = 5e-9 + len(LEVELS) * STEP
    measures = []
    for k in range(len(LEVELS)):
        end = 5e-9 + (k + 1) * STEP
        measures.append(f"meas tran vrms{k} rms v(ld) from={end - WINDOW:.4g} to={end:.4g}")
        measures.append(f"meas tran icc{k} avg i(Vcc) from={end - WINDOW:.4g} to={end:.4g}")
    text = open(os.path.join(ROOT, "design", "loadpull.sp")).read()
    text = text.replace("STAIRCASE", " ".join(points)).replace("TSTOP", f"{stop:.4g}")
    text = text.replace("MEASURES", "\n".join(measures))
    text = text.replace("rload=18", f"rload={rload}")
    text = text.replace("build/xschem/", os.path.join(ROOT, "build", "xschem") + "/")
    text = text.replace("spice/coil.spice", os.path.join(ROOT, "spice", "coil.spice"))
    return text


def run(rload):
    name = f"load_{rload}"
    with open(os.path.join(WORK, name + ".sp"), "w") as deck:
        deck.write(make_deck(rload))
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=WORK, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    log = result.stdout + result.stderr
    with open(os.path.join(WORK, name + ".log"), "w") as handle:
        handle.write(log)
    values = dict(re.findall(r"^(vrms\d+|icc\d+)\s+=\s+([-+\d.eE]+)", log, re.M))
    if result.returncode != 0 or len(values) != 2 * len(LEVELS) or "failed" in log:
        return None
    vrms = np.array([float(values[f"vrms{k}"]) for k in range(len(LEVELS))])
    icc = -np.array([float(values[f"icc{k}"]) for k in range(len(LEVELS))])
    pout = 10 * np.log10(vrms ** 2 / rload / 1e-3)
    return pout, icc


def p1db(pout):
    gain = pout - np.array(LEVELS)
    target = gain[0] - 1
    for k in range(1, len(gain)):
        if gain[k] < target:
            weight = (gain[k - 1] - target) / (gain[k - 1] - gain[k])
            return gain[0], pout[k - 1] + weight * (pout[k] - pout[k - 1])
    return gain[0], None


def main():
    os.makedirs(WORK, exist_ok=True)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), WORK)
    lines = ["Transient load-pull of pa_stage with its 1.1 nH choke at slow_hot (ss, wcs, 1.14 V, 85 C).",
             f"12 ohm source at 5.2 GHz, available power {LEVELS[0]} to {LEVELS[-1]} dBm in steps of "
             f"{STEP * 1e9:.0f} ns, last {WINDOW * 1e9:.0f} ns of each step measured.", "",
             "| Load (ohm) | Small-signal gain (dB) | Output P1dB (dBm) | Collector current at the top step (mA) |",
             "|---|---|---|---|"]
    best = None
    for rload in LOADS:
        outcome = run(rload)
        if outcome is None:
            lines.append(f"| {rload} | run failed | | |")
            continue
        pout, icc = outcome
        gain, compression = p1db(pout)
        shown = f"{compression:.2f}" if compression is not None else f"above {pout[-1]:.2f}"
        lines.append(f"| {rload} | {gain:.2f} | {shown} | {icc[-1] * 1e3:.1f} |")
        if compression is not None and (best is None or compression > best[1]):
            best = (rload, compression)
    lines.append("")
    if best is None:
        lines.append("No load reached 1 dB compression within the staircase.")
    else:
        lines.append(f"Highest output P1dB: {best[1]:.2f} dBm at {best[0]} ohm.")
    with open(RESULT, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if best is not None else 1


if __name__ == "__main__":
    sys.exit(main())
