#!/usr/bin/env python3
"""Test-mode drop of the behavioural model against the dividers' isolation networks, at every corner."""
import argparse
import concurrent.futures
import glob
import json
import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
import numpy as np

from model import behaviour, blocks, staircase
from model.bench import environment, port_elements, reflection_at
from model.simulate import DECKS, Run, SimulationError, stop
from pa.measure import MeasureError

CONFIG = "design/drop_sweep.toml"
RESULT = ROOT / "runs" / "drop_sweep.txt"
DATA = "drop_sweep.json"
WORKERS = 2
DROP_INPUT_DBM = 0.0

# rppd 24 um wide at tt, contacts included (fitted to runs/resistor_values.txt)
RPPD_OHM_PER_UM = 10.82
RPPD_CONTACTS_OHM = 2.96
RPPD_WIDTH = "24e-6"

SPLITTER_OHMS = [60, 80, 100, 120, 150, 200, 300]
COMBINER_OHMS = [30, 40, 50, 60, 80, 100, 150]

# capacitor across the combiner's isolation resistor, with the splitter's resistor as designed
CAPACITOR_PF = [0.0, 0.4, 0.6, 0.7, 0.8, 0.9, 1.0]
CAPACITOR_OHMS = [60, 80, 100, 120, 150]
CMIM_FF_PER_UM2 = 1.5


def rppd_length(ohms):
    return f"{(ohms - RPPD_CONTACTS_OHM) / RPPD_OHM_PER_UM:.3f}e-6"


# Netlist and header edits

def subcircuit_span(text, cell):
    match = re.search(rf"^\.subckt {cell} .*?^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise SimulationError(f"no subcircuit {cell} in the netlist")
    return match.span()


def set_device(text, cell, device, **values):
    """Netlist text with parameters of one device of a subcircuit replaced."""
    start, end = subcircuit_span(text, cell)
    body = text[start:end]
    pattern = re.compile(rf"^({re.escape(device)}\s.*)$", re.M | re.I)
    line = pattern.search(body)
    if not line:
        raise SimulationError(f"no device {device} in {cell}")
    changed = line[1]
    for key, value in values.items():
        changed, count = re.subn(rf"\b{key}=\S+", f"{key}={value}", changed)
        if count != 1:
            raise SimulationError(f"{cell} {device}: no parameter {key}")
    return text[:start] + body[:line.start()] + changed + body[line.end():] + text[end:]


def device_value(text, cell, device, key):
    start, end = subcircuit_span(text, cell)
    line = re.search(rf"^{re.escape(device)}\s.*$", text[start:end], re.M | re.I)
    if not line:
        raise SimulationError(f"no device {device} in {cell}")
    return re.search(rf"\b{key}=(\S+)", line[0])[1]


def isolation(text, splitter_ohms=None, combiner_ohms=None, combiner_pf=None):
    """Netlist text with the isolation resistors, and the capacitor across the combiner's, changed.

    A capacitor of 0 pF is left out.
    """
    if splitter_ohms is not None:
        text = set_device(text, "wilkinson_split", "XR1", w=RPPD_WIDTH, l=rppd_length(splitter_ohms))
    if combiner_ohms is not None:
        text = set_device(text, "wilkinson_combine", "XR1", w=RPPD_WIDTH, l=rppd_length(combiner_ohms))
    if combiner_pf is not None:
        start, end = subcircuit_span(text, "wilkinson_combine")
        body = re.sub(r"^XC5\s.*\n", "", text[start:end], flags=re.M | re.I)
        if combiner_pf > 0:
            side = f"{(combiner_pf * 1e3 / CMIM_FF_PER_UM2) ** 0.5:.3f}e-6"
            body = body.replace("\n.ends", f"\nXC5 INA INB cap_cmim w={side} l={side} m=1\n.ends")
        text = text[:start] + body + text[end:]
    return text


def passives(header, res=None, cap=None):
    if res:
        header = re.sub(r"(cornerRES\.lib\s+)res_\w+", rf"\g<1>res_{res}", header)
    if cap:
        header = re.sub(r"(cornerCAP\.lib\s+)cap_\w+", rf"\g<1>cap_{cap}", header)
    return header


# One corner, run by signoff sim as a command bench

def dividers(name, folder, header, netlist):
    """Splitter and combiner at the given header and netlist texts."""
    header_path = folder / f"{name}_header.spice"
    netlist_path = folder / f"{name}_cells.spice"
    header_path.write_text(header)
    netlist_path.write_text(netlist)
    run = Run(name, folder, header_path, netlist_path, template="dividers").start().wait()
    return blocks.read_dividers(run.output)


def stage_data(folder, header, netlist, ports, splitter):
    runs, small_signal = [], {}
    try:
        for state in ("enabled", "disabled"):
            run = Run(f"stage_{state}", folder, header, netlist,
                      {"STATE": DECKS / f"stage_{state}.inc"}, template="stage_small")
            runs.append(run.start().wait())
            small_signal[state] = blocks.read_two_port(run.output, blocks.STAGE_Z0, f"{state} stage")
        split = behaviour.renormalized(behaviour.at_frequency(splitter, blocks.FREQUENCY),
                                       [50, np.conj(ports.source), np.conj(ports.source)]).s[0]
        steps = staircase.stage_steps(-20 * np.log10(abs(split[1, 0])))
        run = Run("stage", folder, header, netlist,
                  {"STAIRCASE": staircase.deck_text(steps), "PORTS": port_elements(ports)})
        runs.append(run.start().wait())
    except BaseException:
        stop(runs)
        raise
    return small_signal, blocks.read_stage(run.output, steps, ports), runs


def drops(stage, small_signal, reflection, splitter, combiner):
    """Model drop (dB) with branch A, then branch B, disabled at 0 dBm in."""
    model = behaviour.Amplifier(stage, splitter, combiner, blocks.FREQUENCY,
                                disabled=small_signal["disabled"], enabled=small_signal["enabled"],
                                input_reflection=reflection)
    drive = behaviour.wave(DROP_INPUT_DBM)
    both = float(behaviour.wave_dbm(model.output(drive)))
    return [both - float(behaviour.wave_dbm(model.output_disabled(drive, branch))) for branch in "ab"]


def corner():
    folder, header_path, netlist_path = environment()
    header, netlist = header_path.read_text(), netlist_path.read_text()
    splitter, combiner = dividers("dividers", folder, header, netlist)
    ports = behaviour.branch_ports(splitter, combiner, blocks.FREQUENCY)
    small_signal, stage_run, runs = stage_data(folder, header_path, netlist_path, ports, splitter)
    stage = behaviour.fit_stage(stage_run["input_dbm"], stage_run["output_dbm"], stage_run["phase_deg"])
    reflection = reflection_at(stage_run)

    def model_drops(split, combine):
        return drops(stage, small_signal, reflection, split, combine)

    record = {"corner": os.environ.get("SIGNOFF_CORNER", ""),
              "ports_ohm": [[ports.source.real, ports.source.imag], [ports.load.real, ports.load.imag]],
              "design": model_drops(splitter, combiner)}

    # which divider's passive corner moves the drop: one divider's S-parameters at typical passives
    typical = {}
    for kind in ("res", "cap"):
        typical[kind] = dividers(f"dividers_{kind}_typ", folder,
                                 passives(header, **{kind: "typ"}), netlist)
    record["typical"] = {
        f"splitter_{kind}": model_drops(typical[kind][0], combiner) for kind in typical} | {
        f"combiner_{kind}": model_drops(splitter, typical[kind][1]) for kind in typical}

    # isolation resistors alone, then the combiner's resistor with a capacitor across it
    grid = []
    for split_ohms in SPLITTER_OHMS:
        for combine_ohms in COMBINER_OHMS:
            variant = isolation(netlist, split_ohms, combine_ohms, 0.0)
            pair = dividers(f"dividers_{split_ohms}_{combine_ohms}", folder, header, variant)
            grid.append([split_ohms, combine_ohms, *model_drops(*pair)])
    record["resistors"] = grid

    grid = []
    for combine_ohms in CAPACITOR_OHMS:
        for combine_pf in CAPACITOR_PF:
            variant = isolation(netlist, combiner_ohms=combine_ohms, combiner_pf=combine_pf)
            pair = dividers(f"dividers_{combine_ohms}_{combine_pf:g}p", folder, header, variant)
            grid.append([combine_ohms, combine_pf, *model_drops(*pair)])
    record["capacitor"] = grid
    record["cpu_s"] = {run.name: run.cpu_s for run in runs}

    (folder / DATA).write_text(json.dumps(record, indent=1) + "\n")
    print(f"model_drop_db = {record['design'][0]:.6g}")
    print(f"model_drop_db = {record['design'][1]:.6g}")


# The sweep over every corner and crossing

def corner_names():
    names = []
    for path in ("signoff/combined_pa.limits.toml", "signoff/combined_pa.toml", "design/crossings.toml"):
        with open(ROOT / path, "rb") as handle:
            names += [row["name"] for row in tomllib.load(handle).get("corner", [])]
    return names


def simulate(name):
    out = f"build/signoff/drop_sweep_{name}"
    command = ["signoff", "sim", CONFIG, "drop_sweep", "--corner", name, "--samples", "0", "-j", "1",
               "--out", out]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    found = glob.glob(str(ROOT / out / "spec" / "drop_sweep" / name / DATA))
    if done.returncode != 0 or not found:
        tail = " ".join((done.stdout + done.stderr).split())[-400:]
        raise SystemExit(f"drop_sweep at {name} failed: {tail}")
    return json.loads(Path(found[0]).read_text())


def span(values):
    return f"{min(values):5.2f}..{max(values):5.2f}"


def spans(records, key, row, column):
    """Least..greatest drop over both branches and every corner at one point of a grid."""
    return span([drop for record in records for first, second, *pair in record[key]
                 if first == row and second == column for drop in pair])


def table(records):
    """Lines of the record: the design with its passives split up, then both grids."""
    names = [record["corner"] for record in records]
    lines = ["Model drop at the design (dB, A disabled / B disabled), and with one divider's",
             "resistors or capacitors at typical passives in its place:", "",
             f"{'corner':14s} {'design':>13s} {'split res':>13s} {'split cap':>13s} "
             f"{'comb res':>13s} {'comb cap':>13s}"]
    for record in records:
        typical = record["typical"]
        cells = [record["design"], typical["splitter_res"], typical["splitter_cap"],
                 typical["combiner_res"], typical["combiner_cap"]]
        lines.append(f"{record['corner']:14s} " + " ".join(f"{a:6.2f}/{b:6.2f}" for a, b in cells))
    design = [drop for record in records for drop in record["design"]]
    lines += ["", f"Design over every corner: {span(design)} dB", "",
              "Least..greatest model drop over both branches and every corner",
              f"({', '.join(names)}).", "",
              "Isolation resistors alone (ohm at tt), no capacitor across the combiner's:", "",
              "splitter " + "".join(f"{f'comb {ohms}':>14s}" for ohms in COMBINER_OHMS)]
    for split_ohms in SPLITTER_OHMS:
        lines.append(f"{split_ohms:8d} " + "".join(f"  {spans(records, 'resistors', split_ohms, ohms)}"
                                                   for ohms in COMBINER_OHMS))
    lines += ["", "Combiner's resistor (ohm at tt) with a cap_cmim across it (pF at typical), splitter's as",
              "designed:", "",
              "combiner " + "".join(f"{f'{pf:g} pF':>14s}" for pf in CAPACITOR_PF)]
    for combine_ohms in CAPACITOR_OHMS:
        lines.append(f"{combine_ohms:8d} " + "".join(f"  {spans(records, 'capacitor', combine_ohms, pf)}"
                                                     for pf in CAPACITOR_PF))
    return lines


def sweep(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="*", help="corner names, default every corner and crossing")
    parser.add_argument("--output", default=str(RESULT))
    parser.add_argument("--workers", type=int, default=WORKERS)
    arguments = parser.parse_args(argv)
    names = arguments.corners or corner_names()

    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                            text=True).stdout.strip() or "unknown"
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    with concurrent.futures.ThreadPoolExecutor(max_workers=arguments.workers) as pool:
        records = list(pool.map(simulate, names))

    command = " ".join(["design/drop_sweep.py", *argv]) if argv else "design/drop_sweep.py (make drop_sweep)"
    lines = [f"# Generated by {command}; do not edit.",
             f"# Commit {commit}{' with uncommitted changes' if dirty else ''}, every figure from the behavioural",
             "# model (model/) fitted at each corner by signoff sim of design/drop_sweep.toml, pa_stage",
             "# extracted and the other blocks schematic. 0 dBm at 5.2 GHz into the amplifier.", ""]
    lines += table(records)
    cpu = sum(value for record in records for value in record["cpu_s"].values())
    lines += ["", f"CPU of the stage runs: {cpu:.0f} s over {len(records)} corners"]
    Path(arguments.output).write_text("\n".join(lines) + "\n")
    print("\n".join(lines))


if __name__ == "__main__":
    try:
        if sys.argv[1:2] == ["corner"]:
            corner()
        else:
            sweep(sys.argv[1:])
    except (SimulationError, MeasureError, behaviour.ModelError, ValueError) as error:
        print(f"drop sweep failed: {error}", file=sys.stderr)
        sys.exit(1)
