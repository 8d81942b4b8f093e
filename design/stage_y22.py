#!/usr/bin/env python3
"""Run design/stage_y22.sp at the five corners and record Re(1/Y22) of pa_stage."""
import math
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
WORK = os.path.join(ROOT, "build", "design_y22")
RESULT = os.path.join(ROOT, "runs", "stage_y22.txt")
CORNERS = [
    ("tt", "mos_tt", "hbt_typ", "res_typ", "cap_typ", 1.2, 27),
    ("slow_cold", "mos_ss", "hbt_wcs", "res_wcs", "cap_wcs", 1.14, -20),
    ("slow_hot", "mos_ss", "hbt_wcs", "res_wcs", "cap_wcs", 1.14, 85),
    ("fast_cold", "mos_ff", "hbt_bcs", "res_bcs", "cap_bcs", 1.26, -20),
    ("fast_hot", "mos_ff", "hbt_bcs", "res_bcs", "cap_bcs", 1.26, 85),
]
FREQUENCIES = ["5.15", "5.2", "5.35"]
LIMIT = 80.0


def make_deck(corner):
    name, mos, hbt, res, cap, vdd, temp = corner
    text = open(os.path.join(ROOT, "design", "stage_y22.sp")).read()
    for old, new in (("mos_tt", mos), ("hbt_typ", hbt), ("res_typ", res), ("cap_typ", cap),
                     (".temp 27", f".temp {temp}"), ("vdd=1.2", f"vdd={vdd}"),
                     ("build/xschem/", os.path.join(ROOT, "build", "xschem") + "/")):
        text = text.replace(old, new)
    return text


def run(corner):
    name = corner[0]
    with open(os.path.join(WORK, name + ".sp"), "w") as deck:
        deck.write(make_deck(corner))
    result = subprocess.run(["ngspice", "-b", name + ".sp"], cwd=WORK, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    log = result.stdout + result.stderr
    with open(os.path.join(WORK, name + ".log"), "w") as handle:
        handle.write(log)
    rows = re.findall(r"^\d+\s+([-+\d.eE]+)\s+([-+\d.eE]+)\s+([-+\d.eE]+)\s*$", log, re.M)
    table = {round(float(freq) / 1e7): (float(real), float(imag)) for freq, real, imag in rows}
    wanted = [round(float(f) * 100) for f in FREQUENCIES]
    if result.returncode != 0 or "rror" in log or any(key not in table for key in wanted):
        return None
    return [table[key] for key in wanted]


def main():
    os.makedirs(WORK, exist_ok=True)
    shutil.copy(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit"), WORK)
    lines = ["Output admittance Y22 of pa_stage with 12 ohm on IN, collector fed through an ideal 1 uH inductor.",
             "Each cell gives the parallel resistance 1/Re(Y22) and capacitance Im(Y22)/omega, then the series form 1/Y22.",
             "The combiner absorbs the parallel capacitance into its branch-side shunt capacitor, so the parallel",
             f"resistance is the output resistance that S22 sees. It must stay at or below {LIMIT:.0f} ohm, and 30 to 50 ohm is wanted.", "",
             "| Corner | " + " | ".join(f"{f} GHz" for f in FREQUENCIES) + " |",
             "|---|" + "---|" * len(FREQUENCIES)]
    worst = None
    for corner in CORNERS:
        values = run(corner)
        if values is None:
            lines.append(f"| {corner[0]} | run failed |" + " |" * (len(FREQUENCIES) - 1))
            worst = float("inf")
            continue
        cells, parallel = [], []
        for frequency, (real, imag) in zip(FREQUENCIES, values):
            admittance = 1 / complex(real, imag)
            parallel.append(1 / admittance.real)
            farad = admittance.imag / (2 * math.pi * float(frequency) * 1e9)
            cells.append(f"{parallel[-1]:.1f} ohm, {farad * 1e12:.2f} pF ({real:.1f} {'+' if imag >= 0 else '-'} j{abs(imag):.1f})")
        lines.append(f"| {corner[0]} | " + " | ".join(cells) + " |")
        peak = max(parallel)
        worst = peak if worst is None else max(worst, peak)
    lines.append("")
    lines.append(f"Highest 1/Re(Y22): {worst:.1f} ohm, {'within' if worst <= LIMIT else 'above'} the {LIMIT:.0f} ohm bound.")
    with open(RESULT, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 0 if worst <= LIMIT else 1


if __name__ == "__main__":
    sys.exit(main())
