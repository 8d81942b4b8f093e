#!/usr/bin/env python3
"""Resistance of every kit resistor in the leaf cells, contacts included, at three corners."""
import os
import re
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["pa_stage", "wilkinson_split", "wilkinson_combine", "collector_feed"]
CORNERS = [("tt", "typ", 27), ("slow_hot", "wcs", 85), ("fast_cold", "bcs", -20)]
WORK = os.path.join(ROOT, "build", "design_resistor_values")
RESULT = os.path.join(ROOT, "runs", "resistor_values.txt")
DEVICE = re.compile(r"^X(\S+)\s+\S+\s+\S+\s+\S+\s+(rsil|rppd|rhigh)\s+w=(\S+)\s+l=(\S+)", re.IGNORECASE)


def resistors():
    found = []
    for cell in CELLS:
        for line in open(os.path.join(ROOT, "build", "xschem", f"{cell}.spice")):
            match = DEVICE.match(line)
            if match:
                name, model, width, length = match.groups()
                found.append((cell, name, model.lower(), width, length))
    if not found:
        raise SystemExit("no kit resistors found in build/xschem; run make netlist first")
    return found


def measure(devices, corner, res_corner, temp):
    folder = os.path.join(WORK, corner)
    os.makedirs(folder, exist_ok=True)
    lines = [f"* kit resistors at {corner}", f".lib cornerRES.lib res_{res_corner}", f".temp {temp}"]
    for index, (_, _, model, width, length) in enumerate(devices):
        lines += [f"V{index} n{index} 0 0.01", f"X{index} n{index} 0 0 {model} w={width} l={length} m=1 b=0"]
    currents = " ".join(f"i(v{index})" for index in range(len(devices)))
    lines += [".control", "op", f"print {currents}", ".endc", ".end"]
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join(lines) + "\n")
    start_up = open(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")).read()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(start_up + "\nset num_threads=1\n")
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                            env=dict(os.environ, PDK="ihp-sg13g2"))
    values = {}
    for line in result.stdout.splitlines():
        match = re.match(r"\s*i\(v(\d+)\)\s*=\s*(\S+)", line)
        if match:
            values[int(match.group(1))] = 0.01 / -float(match.group(2))
    if result.returncode != 0 or len(values) != len(devices) or "error" in result.stdout.lower():
        raise SystemExit(f"ngspice failed at {corner}, see {folder}")
    return [values[index] for index in range(len(devices))]


def main():
    devices = resistors()
    columns = [measure(devices, *corner) for corner in CORNERS]
    lines = ["# resistance of each kit resistor with its contacts, ohm, from the leaf cell netlists",
             "# made by design/resistor_values.py; res corner and temperature of each column as named",
             f"{'cell':18s} {'device':7s} {'model':6s} {'w':>9s} {'l':>9s} " +
             " ".join(f"{name:>10s}" for name, _, _ in CORNERS)]
    for row, device in enumerate(devices):
        cell, name, model, width, length = device
        lines.append(f"{cell:18s} {name:7s} {model:6s} {width:>9s} {length:>9s} " +
                     " ".join(f"{column[row]:10.4g}" for column in columns))
    with open(RESULT, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
