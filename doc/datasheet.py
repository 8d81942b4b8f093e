#!/usr/bin/env python3
"""Datasheet of the combined amplifier, with its plots and the README's results table, from a sign-off run."""

import argparse
import csv
import hashlib
import io
import json
import math
import os
import re
import subprocess
import sys
import textwrap
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
import skrf
from PIL import Image

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from benches import post_dc, post_testmode
from pa.measure import MeasureError, rollett

LIMITS = "signoff/combined_pa.limits.toml"
CONFIG = "signoff/combined_pa.toml"
DRAWN = ("pa_stage", "pa_reference", "pa_detector")
THRESHOLDS = "runs/disable_threshold.txt"
RATINGS = "runs/ratings.txt"
README_START = ("<!-- results table: written by make datasheet (doc/datasheet.py) from the run it names; "
                "edit the script, not the table -->")
README_END = "<!-- end of the results table -->"

BAND = (5.15e9, 5.35e9)
STATES = {"both": "both on", "a_disabled": "A disabled", "b_disabled": "B disabled"}
COLOURS = {"tt": "black", "slow_cold": "tab:blue", "slow_hot": "tab:red", "fast_cold": "tab:cyan",
           "fast_hot": "tab:orange", "slow_bcs_hot": "tab:purple"}
FIGURE_SIZE = (6.4, 4.0)
FIGURE_DPI = 100
FIGURE_BYTES = 80_000


class DatasheetError(Exception):
    pass


# Reading the run

def need_file(path):
    if not os.path.isfile(path):
        raise DatasheetError(f"{path}: no such file")
    return path


def read_toml(path):
    with open(need_file(path), "rb") as handle:
        return tomllib.load(handle)


def limit_rows(path):
    rows = read_toml(path).get("spec", [])
    if not rows:
        raise DatasheetError(f"{path}: no [[spec]] rows")
    for row in rows:
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: row {row['name']} has neither min nor max")
    return rows


def project_rows(path):
    """The rows that the project's configuration adds beyond the specification's limits."""
    rows = read_toml(path).get("spec", [])
    for row in rows:
        if "min" not in row and "max" not in row:
            raise DatasheetError(f"{path}: row {row['name']} has neither min nor max")
    return rows


def corner_names():
    """The locked corners, then those the project's configuration adds."""
    names = [corner["name"] for corner in read_toml(os.path.join(ROOT, LIMITS))["corner"]]
    names += [corner["name"] for corner in read_toml(os.path.join(ROOT, CONFIG)).get("corner", [])]
    return names


def supply_range():
    voltages = [corner["vdd"] for corner in read_toml(os.path.join(ROOT, LIMITS))["corner"]]
    return min(voltages), max(voltages)


def read_values(path):
    """Each row's (where, value) pairs from signoff's values.csv."""
    values = {}
    with open(need_file(path), newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise DatasheetError(f"{path}: no column {', '.join(sorted(missing))}")
        for number, record in enumerate(reader, 2):
            try:
                value = float(record["value"])
            except (TypeError, ValueError):
                raise DatasheetError(f"{path}:{number}: value {record['value']!r} is not a number")
            if not math.isfinite(value):
                raise DatasheetError(f"{path}:{number}: value {record['value']!r} is not finite")
            values.setdefault(record["row"], []).append((record["where"], value))
    return values


def read_table(path):
    """Status of each row in signoff's table.md, by the row's description."""
    statuses = {}
    with open(need_file(path)) as handle:
        for line in handle:
            if not line.startswith("|") or line.startswith("|---"):
                continue
            cells = [cell.strip().replace("\\|", "|") for cell in re.split(r"(?<!\\)\|", line.strip()[1:-1])]
            if cells[0] == "Row":
                continue
            if len(cells) != 8:
                raise DatasheetError(f"{path}: {len(cells)} cells in a row of eight: {line.strip()[:60]}")
            statuses[cells[0]] = cells[7]
    if not statuses:
        raise DatasheetError(f"{path}: no rows")
    return statuses


def read_report(path):
    with open(need_file(path)) as handle:
        report = json.load(handle)
    if not report.get("verdict"):
        raise DatasheetError(f"{path}: no verdict")
    return report


def read_post_log(folder):
    """Figures a post script printed, each name with its values in order."""
    figures = {}
    with open(need_file(os.path.join(folder, "post.log"))) as handle:
        for line in handle:
            match = re.match(r"^(\w+) = (\S+)$", line.strip())
            if match:
                figures.setdefault(match[1], []).append(float(match[2]))
    return figures


def read_csv_columns(path, names):
    with open(need_file(path), newline="") as handle:
        reader = csv.DictReader(handle)
        missing = set(names) - set(reader.fieldnames or [])
        if missing:
            raise DatasheetError(f"{path}: no column {', '.join(sorted(missing))}")
        rows = list(reader)
    if len(rows) < 2:
        raise DatasheetError(f"{path}: {len(rows)} rows of data, too few to plot")
    columns = {}
    for name in names:
        try:
            columns[name] = np.array([float(row[name]) for row in rows])
        except ValueError:
            raise DatasheetError(f"{path}: column {name} holds a value that is not a number")
        if not np.all(np.isfinite(columns[name])):
            raise DatasheetError(f"{path}: column {name} holds nan or inf")
    return columns


def read_touchstone(path):
    try:
        return skrf.Network(need_file(path))
    except DatasheetError:
        raise
    except Exception as error:
        raise DatasheetError(f"{path}: scikit-rf could not read it ({error})")


def measured(function, *arguments):
    try:
        return function(*arguments)
    except MeasureError as error:
        raise DatasheetError(str(error))


# Where the run came from

def git(folder, *arguments):
    done = subprocess.run(["git", "-C", folder, *arguments], capture_output=True, text=True)
    if done.returncode != 0:
        raise DatasheetError(f"git {' '.join(arguments)} in {folder}: {done.stderr.strip()}")
    return done.stdout.strip()


def provenance(run):
    """Commit and verdict of a run, and the run's source inputs that the checkout no longer matches."""
    report = read_report(os.path.join(run, "report.json"))
    top = git(run, "rev-parse", "--show-toplevel")
    changed = []
    for name, digest in sorted(report.get("inputs", {}).items()):
        if name.startswith("build/"):
            continue
        path = os.path.join(top, name)
        if not os.path.isfile(path):
            changed.append(name)
            continue
        with open(path, "rb") as handle:
            if hashlib.sha256(handle.read()).hexdigest() != digest:
                changed.append(name)
    return {
        "command": f"signoff run signoff/{report.get('name') or os.path.basename(os.path.normpath(run))}.toml",
        "commit": git(run, "rev-parse", "--short", "HEAD"),
        "dirty": bool(git(top, "status", "--porcelain", "--untracked-files=no")),
        "verdict": report["verdict"],
        "changed": changed,
        "report": report,
    }


def netlist_source(run):
    """Short label of the netlists a run simulated (extracted, schematic or mixed) and a sentence on them."""
    folder = os.path.join(run, "netlists")
    if not os.path.isdir(folder):
        raise DatasheetError(f"{folder}: no such folder, so the netlists of the run are unknown")
    extracted, schematic = [], []
    for name in sorted(os.listdir(folder)):
        if name.endswith(".schematic.spice"):
            schematic.append(name[:-len(".schematic.spice")])
        elif name.endswith(".spice"):
            with open(os.path.join(folder, name)) as handle:
                if "extracted" not in handle.readline().lower():
                    raise DatasheetError(f"{folder}/{name}: neither a schematic nor marked as extracted")
            extracted.append(name[:-len(".spice")])
    if not extracted and not schematic:
        raise DatasheetError(f"{folder}: no netlists")
    if not schematic:
        return "extracted", f"every block ({', '.join(extracted)}) is the extracted layout"
    if not extracted:
        return "schematic", "every block is the schematic"
    verb = "is" if len(extracted) == 1 else "are"
    return "mixed", f"{', '.join(extracted)} {verb} the extracted layout and every other block the schematic"


# Table of the limits rows

def margin(limit, value):
    """Distance inside the nearer bound, negative outside."""
    distances = []
    if "min" in limit:
        distances.append(value - limit["min"])
    if "max" in limit:
        distances.append(limit["max"] - value)
    return min(distances)


def relative_margin(row):
    """Margin over the size of the nearer bound, to rank rows of different units."""
    limit = row["limit"]
    bounds = [limit[key] for key in ("min", "max") if key in limit]
    nearer = min(bounds, key=lambda bound: abs(row["worst"] - bound))
    return row["margin"] / max(abs(nearer), 1e-12)


def summarize(limit, entries):
    """Worst value of a row (least margin), where it was, its margin, and the row's range and typical."""
    if not entries:
        raise DatasheetError(f"row {limit['name']}: no values")
    where, worst = min(entries, key=lambda entry: margin(limit, entry[1]))
    typical = [value for place, value in entries if place == "tt"]
    values = [value for _, value in entries]
    return {
        "worst": worst,
        "where": where,
        "margin": margin(limit, worst),
        "least": min(values),
        "greatest": max(values),
        "typical": min(typical, key=lambda value: margin(limit, value)) if typical else None,
    }


def not_measured_reason(report, name):
    spec = report["checks"]["spec"]
    for item in spec.get("items", []):
        if item["name"] == name and item.get("text"):
            return item["text"]
    for note in spec.get("notes", []):
        if note.startswith(f"stretch row {name}, not measured"):
            return note.split(":", 1)[1].strip() if ":" in note else note
    raise DatasheetError(f"row {name}: table.md calls it not measured, and report.json gives no reason")


def build_rows(limits, values, statuses, report, source):
    """One entry per limits row: its limit, summary and status, or why it was not measured."""
    items = {item["name"]: item for item in report["checks"]["spec"].get("items", [])}
    rows = []
    for limit in limits:
        name = limit["name"]
        bench = limit["figure"].split(".")[0]
        status = statuses.get(limit["about"])
        if status is None:
            raise DatasheetError(f"row {name}: missing from table.md")
        row = {"limit": limit, "source": "model" if bench == "model" else source, "stretch": bool(limit.get("stretch"))}
        if status.startswith("not measured"):
            if name in values:
                raise DatasheetError(f"row {name}: table.md calls it not measured, but values.csv has values")
            row["reason"] = not_measured_reason(report, name)
            rows.append(row)
            continue
        if name not in values:
            raise DatasheetError(f"row {name}: missing from values.csv")
        row.update(summarize(limit, values[name]))
        if name in items:
            row["status"] = "met" if items[name]["status"] == "pass" else "not met"
            if items[name].get("pending"):
                row["status"] += " (pending)"
        elif row["stretch"] and status.startswith(("met", "missed")):
            # the sign-off keeps a stretch row out of its items and gives its verdict only in table.md
            row["status"] = "met" if status.startswith("met") else "not met"
        else:
            raise DatasheetError(f"row {name}: report.json has no item for it")
        rows.append(row)
    return rows


# Formatting

def number(value, digits=4):
    if value is None:
        raise DatasheetError("a figure has no value")
    if value == 0:
        return "0"
    places = max(0, digits - 1 - int(math.floor(math.log10(abs(value)))))
    return f"{value:.{places}f}"


def with_unit(value, unit, digits=4):
    text = number(value, digits)
    if not unit:
        return text
    return f"{text}{unit}" if unit == "%" else f"{text} {unit}"


def bound(value, unit):
    """A limit as the limits file gives it."""
    text = f"{value:g}"
    if not unit:
        return text
    return f"{text}{unit}" if unit == "%" else f"{text} {unit}"


def limit_text(limit):
    unit = limit.get("unit", "")
    if "min" in limit and "max" in limit:
        return f"{limit['min']:g} to {bound(limit['max'], unit)}"
    if "min" in limit:
        return f"at least {bound(limit['min'], unit)}"
    return f"at most {bound(limit['max'], unit)}"


def spice_value(text, unit):
    """A SPICE number with a scale suffix (0.5n, 50p) written with its unit."""
    scales = {"f": "f", "p": "p", "n": "n", "u": "u", "m": "m"}
    if text[-1].lower() in scales:
        return f"{text[:-1]} {scales[text[-1].lower()]}{unit}"
    return f"{text} {unit}"


def place_text(where):
    return where.replace("_sample_", " sample ")


def markdown_table(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "|".join("---" for _ in header) + "|"]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return "\n".join(lines)


def row_title(row):
    """The row's description up to its first semicolon, as a sentence start."""
    text = row["limit"]["about"].split(";")[0]
    text = text[0].upper() + text[1:]
    return text + (" (stretch)" if row["stretch"] else "")


# Plots

class Figures:
    """Writes the PNG plots, each footed with its run and netlist."""

    def __init__(self, folder, link):
        self.folder = folder
        self.link = link
        self.captions = []
        os.makedirs(folder, exist_ok=True)

    def new(self, columns=1):
        figure, axes = plt.subplots(1, columns, figsize=FIGURE_SIZE, dpi=FIGURE_DPI, squeeze=False)
        return figure, list(axes[0])

    def save(self, figure, name, title, origin, legend=True):
        footer = textwrap.fill(origin, 125)
        figure.text(0.01, 0.01, footer, fontsize=6.5, color="dimgray")
        bottom = 0.035 * (footer.count("\n") + 1) + 0.01
        top = 1.0
        if legend:
            handles, labels = figure.axes[0].get_legend_handles_labels()
            figure.legend(handles, labels, loc="upper center", ncol=len(labels), fontsize=7, frameon=False)
            top = 0.94
        figure.tight_layout(rect=(0, bottom, 1, top))
        path = os.path.join(self.folder, f"{name}.png")
        # a palette of 64 colours keeps a busy line plot well under the size limit
        canvas = io.BytesIO()
        figure.savefig(canvas, format="png", dpi=FIGURE_DPI)
        plt.close(figure)
        Image.open(canvas).convert("RGB").quantize(colors=64).save(path, optimize=True)
        size = os.path.getsize(path)
        if size > FIGURE_BYTES:
            raise DatasheetError(f"{path}: {size} bytes, above {FIGURE_BYTES}")
        return f"![{title}]({self.link}/{name}.png)\n\n*{title}. {origin}.*"


def plot_sparams(figures, run, corners, origin, limits):
    networks = {corner: read_touchstone(os.path.join(run, "spec", "sparams", corner, "combined_pa.s2p"))
                for corner in corners}
    captions = []

    figure, (axis,) = figures.new()
    for corner, net in networks.items():
        axis.plot(net.f / 1e9, net.s_db[:, 1, 0], color=COLOURS.get(corner), label=corner)
    axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92")
    axis.axhline(limits["gain"]["min"], color="gray", linestyle="--", linewidth=0.8)
    axis.set(xlabel="Frequency (GHz)", ylabel="S21 (dB)")
    axis.grid(alpha=0.3)
    captions.append(figures.save(figure, "gain", "Small-signal gain against frequency, the band shaded", origin))

    figure, axes = figures.new(2)
    for axis, (row, (i, j), label) in zip(axes, [("s11", (0, 0), "S11 (dB)"), ("s22", (1, 1), "S22 (dB)")]):
        for corner, net in networks.items():
            axis.plot(net.f / 1e9, net.s_db[:, i, j], color=COLOURS.get(corner), label=corner)
        axis.axvspan(BAND[0] / 1e9, BAND[1] / 1e9, color="0.92")
        axis.axhline(limits[row]["max"], color="gray", linestyle="--", linewidth=0.8)
        axis.set(xlabel="Frequency (GHz)", ylabel=label)
        axis.grid(alpha=0.3)
    captions.append(figures.save(figure, "match", "Input and output reflection against frequency", origin))
    return captions


def plot_stability(figures, run, corners, origin, limits):
    figure, axes = figures.new(3)
    for axis in axes[1:]:
        axis.sharey(axes[0])
    for axis, (state, label) in zip(axes, STATES.items()):
        for corner in corners:
            net = read_touchstone(os.path.join(run, "spec", "stability", corner, f"combined_pa_{state}.s2p"))
            k, _ = rollett(net)
            axis.plot(net.f / 1e9, k, color=COLOURS.get(corner), label=corner, linewidth=1)
        axis.axhline(limits["stability_k"]["min"], color="gray", linestyle="--", linewidth=0.8)
        axis.set(xlabel="Frequency (GHz)", title=label)
        axis.title.set_fontsize(9)
        axis.grid(alpha=0.3)
    axes[0].set_ylabel("Rollett K")
    return [figures.save(figure, "stability", "Rollett K from 1 to 20 GHz in each branch state", origin)]


def plot_compression_model(figures, run, corners, origin):
    figure, (gain_axis, phase_axis) = figures.new(2)
    for corner in corners:
        data = read_csv_columns(os.path.join(run, "spec", "model", corner, "model_amplifier.csv"),
                                ["input_dbm", "output_dbm", "phase_deg", "model_output_dbm", "model_phase_deg"])
        colour = COLOURS.get(corner)
        gain_axis.plot(data["input_dbm"], data["output_dbm"] - data["input_dbm"], color=colour, label=corner)
        gain_axis.plot(data["input_dbm"], data["model_output_dbm"] - data["input_dbm"], color=colour,
                       linestyle="--", linewidth=1)
        phase_axis.plot(data["input_dbm"], data["phase_deg"] - data["phase_deg"][0], color=colour, label=corner)
        phase_axis.plot(data["input_dbm"], data["model_phase_deg"] - data["model_phase_deg"][0], color=colour,
                        linestyle="--", linewidth=1)
    gain_axis.set(xlabel="Available input power (dBm)", ylabel="Gain (dB)", title="AM-AM")
    phase_axis.set(xlabel="Available input power (dBm)", ylabel="Phase change (deg)", title="AM-PM")
    for axis in (gain_axis, phase_axis):
        axis.title.set_fontsize(9)
        axis.grid(alpha=0.3)
    return [figures.save(figure, "am_am_pm", "AM-AM and AM-PM of the whole amplifier at 5.2 GHz, transistors "
                         "solid and the behavioural model dashed", origin)]


def plot_detector(figures, run, corners, origin):
    figure, (axis,) = figures.new()
    laws = {}
    for corner in corners:
        data = read_csv_columns(os.path.join(run, "spec", "model", corner, "model_detector.csv"),
                                ["output_dbm", "level_mv", "model_level_mv"])
        laws[corner] = data
        axis.plot(data["output_dbm"], data["level_mv"], color=COLOURS.get(corner), label=corner)
        axis.plot(data["output_dbm"], data["model_level_mv"], color=COLOURS.get(corner), linestyle="--", linewidth=1)
    axis.set(xlabel="Output power (dBm)", ylabel="VDET - VREF (mV)")
    axis.grid(alpha=0.3)
    caption = figures.save(figure, "detector", "Detector law at 5.2 GHz, transistors solid and the behavioural "
                           "model dashed", origin)
    return [caption], laws


def plot_drop(figures, states, corners, origin, limit):
    figure, (axis,) = figures.new()
    places = np.arange(len(corners))
    for shift, state in [(-0.2, "a_disabled"), (0.2, "b_disabled")]:
        drops = [states[corner]["both"]["pout"] - states[corner][state]["pout"] for corner in corners]
        axis.bar(places + shift, drops, width=0.38, label=STATES[state])
    for bound in (limit["min"], limit["max"]):
        axis.axhline(bound, color="gray", linestyle="--", linewidth=0.8)
    axis.set_xticks(places, corners, fontsize=8)
    axis.set(ylabel="Output drop at 0 dBm in (dB)", ylim=(0, limit["max"] + 1.5))
    axis.grid(alpha=0.3, axis="y")
    axis.legend(fontsize=8, frameon=False, loc="upper right")
    return [figures.save(figure, "disabled_drop", "Output drop with either branch disabled, 0 dBm at 5.2 GHz",
                         origin, legend=False)]


# Other records of the run and the project

def testmode_states(run, corners):
    """Output power, detector level and VCC current in each branch state at each corner."""
    states = {}
    for corner in corners:
        folder = os.path.join(run, "spec", "testmode", corner)
        states[corner] = {}
        for state in STATES:
            power, level, current = measured(post_testmode.state, need_file(os.path.join(folder, f"testmode_{state}.dat")))
            states[corner][state] = {"pout": power, "level": level, "icc": current}
    return states


def dc_supplies(run):
    folder = os.path.join(run, "spec", "dc", "tt")
    supplies = {}
    for state in STATES:
        power, icc, idd = measured(post_dc.supplies, need_file(os.path.join(folder, f"dc_{state}.dat")))
        supplies[state] = {"power": power, "icc": icc, "idd": idd}
    return supplies


def top_drive(run, corners):
    """Greatest step of the compression staircase (dBm available) and how long it was held, at each corner."""
    drives = {}
    for corner in corners:
        path = need_file(os.path.join(run, "spec", "compression", corner, "run.sp"))
        text = open(path).read()
        match = re.search(r"^Venv env 0 pwl\((.*?)\)", text, re.M | re.S)
        if not match:
            raise DatasheetError(f"{path}: no envelope source Venv")
        fields = match[1].replace("\n+", " ").split()
        try:
            numbers = [float(field[:-1]) * 1e-9 if field.endswith("n") else float(field) for field in fields]
        except ValueError:
            raise DatasheetError(f"{path}: envelope points that are not numbers")
        times, levels = np.array(numbers[0::2]), np.array(numbers[1::2])
        top = int(np.argmax(levels))
        held = times[levels >= levels[top] * (1 - 1e-6)]
        drives[corner] = (20 * math.log10(levels[top]), held[-1] - held[0])
    return drives


def read_thresholds(path):
    """Rows of the disable-threshold record by corner, and the commit it names."""
    lines = open(need_file(path)).read().splitlines()
    header = next((line.split() for line in lines if line.startswith("corner ")), None)
    if header is None:
        raise DatasheetError(f"{path}: no header line")
    comments = " ".join(line.lstrip("# ") for line in lines if line.startswith("#"))
    commit = re.search(r"on commit\s+(\w+)", comments)
    if "schematic" not in comments:
        raise DatasheetError(f"{path}: the record does not say that it ran on the schematic")
    rows = {}
    for line in lines:
        if line.startswith("#") or line.startswith("corner ") or not line.strip():
            continue
        cells = line.split()
        if len(cells) != len(header):
            raise DatasheetError(f"{path}: not a row of the table: {line[:60]}")
        row = dict(zip(header, cells))
        if row["notices"] != "none":
            raise DatasheetError(f"{path}: corner {row['corner']} has solver notices {row['notices']}")
        rows[row["corner"]] = {name: float(value) for name, value in row.items() if name not in ("corner", "notices")}
    if not rows:
        raise DatasheetError(f"{path}: no corner rows")
    return rows, commit[1] if commit else "unknown"


def read_ratings(path):
    """Rated maximum RF input, each corner's BVcer and the commit of the ratings record."""
    text = open(need_file(path)).read()
    commit = re.search(r"on commit\s+(\w+)", text)
    rating = re.search(r"rated maximum\s+(-?[\d.]+) dBm", text)
    needed = re.search(r"must be at least\s+(-?[\d.]+) dBm: (met|not met)", text)
    limiting = re.search(r"reaches BVcer:\s+-?[\d.]+ dBm \((\w+)\)", text)
    if not rating or not needed or not limiting:
        raise DatasheetError(f"{path}: no rated maximum, or no P1dB margin line")
    if "extracted" not in text or "extrapolation" not in text:
        raise DatasheetError(f"{path}: the record does not name its netlist or the model's range")
    bvcer = {}
    header = None
    for line in text.splitlines():
        cells = line.split()
        if line.startswith("corner "):
            header = cells
        elif header and not cells:
            break
        elif header:
            if len(cells) != len(header):
                raise DatasheetError(f"{path}: not a row of the table: {line[:60]}")
            try:
                bvcer[cells[0]] = float(cells[header.index("bvcer_v")])
            except ValueError:
                raise DatasheetError(f"{path}: not a row of the table: {line[:60]}")
    if not bvcer:
        raise DatasheetError(f"{path}: no corner rows")
    if limiting[1] not in bvcer:
        raise DatasheetError(f"{path}: the limiting corner {limiting[1]} has no row")
    return {"rf_dbm": float(rating[1]), "needed_dbm": float(needed[1]), "met": needed[2] == "met",
            "bvcer": bvcer, "limiting": limiting[1], "commit": commit[1] if commit else "unknown"}


def ratings_section(ratings):
    least = ratings["limiting"]
    source = f"{RATINGS} (commit {ratings['commit']}, `make ratings`, pa_stage extracted)"
    rows = [
        ["RFIN", f"at most {ratings['rf_dbm']:g} dBm available, with VCC and VDD inside their operating range",
         f"{source}: the least input at which the greatest peak collector-emitter voltage of the array reaches "
         f"its BVcer, over the corners ({least}, BVcer {ratings['bvcer'][least]:.2f} V)"],
        ["VCC", "at most 1.4 V", "least open-base breakdown (BVCEO) of npn13G2, SG13G2 process specification "
         "section 3.1, the DC rating that holds whatever the base impedance"],
        ["VDD", "at most 1.4 V", "the same BVCEO, since the detector's followers have their collectors on VDD; the "
         "low-voltage MOS allow 1.65 V (sections 2.1 and 2.2)"],
        ["DISA, DISB", "0 V to VDD", "gates of low-voltage NMOS and the drain of the pull-down, VGS at most "
         "1.65 V (sections 2.1 and 2.2); below 0 V the pull-down's drain junction conducts"],
    ]
    return markdown_table(["Pin", "Rating", "Source"], rows)


def lead_values(path, names):
    text = open(need_file(path)).read()
    values = {}
    for name in names:
        match = re.search(rf"\b{name}=(\S+)", text)
        if not match:
            raise DatasheetError(f"{path}: no .param {name}")
        values[name] = match[1]
    return values


def first_code_block(path):
    match = re.search(r"^```\n(.*?)^```", open(need_file(path)).read(), re.M | re.S)
    if not match:
        raise DatasheetError(f"{path}: no block diagram")
    return match[1]


def spread(values, scale=1.0, digits=3, unit=""):
    low, high = scale * min(values), scale * max(values)
    return f"{number(low, digits)} to {with_unit(high, unit, digits)}"


# The document

def runs_table(*runs):
    table = []
    for run in runs:
        commit = run["commit"] + (" with uncommitted changes" if run["dirty"] else "")
        table.append([f"`{run['report'].get('name', '')}`", f"`{run['command']}`", commit, run["verdict"],
                      f"{run['netlist']}: {run['netlist_text']}"])
    return markdown_table(["Configuration", "Command", "Commit", "Verdict", "Netlist"], table)


def least_sentence(rows):
    least = min((row for row in rows if "reason" not in row), key=relative_margin)
    unit = least["limit"].get("unit", "")
    text = f"The least margin for its size is in `{least['limit']['name']}`, " \
           f"{with_unit(least['worst'], unit)} at {place_text(least['where'])} against " \
           f"{limit_text(least['limit'])}."
    missing = [f"`{row['limit']['name']}`" for row in rows if "reason" in row]
    if missing:
        text += f" Not measured in this run: {', '.join(missing)}."
    return text


def run_sentence(run):
    text = f"`{run['command']}` (commit {run['commit']}{', with uncommitted changes' if run['dirty'] else ''}, " \
           f"verdict {run['verdict']})"
    return text


def changed_sentence(run):
    if not run["changed"]:
        return ""
    return f" The checkout no longer matches that run's inputs {', '.join(f'`{name}`' for name in run['changed'])}."


def limits_section(rows):
    table = []
    for row in rows:
        unit = row["limit"].get("unit", "")
        if "reason" in row:
            table.append([f"`{row['limit']['name']}`", row_title(row), limit_text(row["limit"]), "not measured",
                          "not measured", "none", row["source"], f"not measured: {row['reason']}"])
            continue
        typical = "samples only" if row["typical"] is None else with_unit(row["typical"], unit)
        table.append([f"`{row['limit']['name']}`", row_title(row), limit_text(row["limit"]), typical,
                      f"{with_unit(row['worst'], unit)}, {place_text(row['where'])}",
                      with_unit(row["margin"], unit, 3), row["source"], row["status"]])
    return markdown_table(["Row", "Parameter", "Limit", "Typical", "Worst", "Margin", "Netlist", "Status"], table)


def pins_section(summaries, states, dc, main_figures, drives, thresholds, laws, corners, ratings):
    low, high = supply_range()
    lead = lead_values(os.path.join(ROOT, "benches", "supply.inc"), ["lead_l", "lead_r"])
    ground = lead_values(os.path.join(ROOT, "spice", "ground_return.spice"), ["ground_l", "ground_r"])
    icc = [main_figures[corner]["icc_ma"][0] for corner in corners]
    idd = [main_figures[corner]["idd_ma"][0] for corner in corners]
    level_low = min(float(law["level_mv"].min()) for law in laws.values())
    level_high = max(float(law["level_mv"].max()) for law in laws.values())
    output_low = min(float(law["output_dbm"].min()) for law in laws.values())
    output_high = max(float(law["output_dbm"].max()) for law in laws.values())
    level_0dbm = [1e3 * states[corner]["both"]["level"] for corner in corners]
    vref = [row["vref_v"] for row in thresholds.values()]
    dis_low = min(min(row["v99_up"], row["v99_down"]) for row in thresholds.values())
    dis_high = max(max(row["v1_up"], row["v1_down"]) for row in thresholds.values())
    dis_current = max(row["dis_ua"] for row in thresholds.values())
    drive_levels = {round(level, 2) for level, _ in drives.values()}
    drive_hold = min(hold for _, hold in drives.values())
    p1db = summaries["p1db"]
    rows = [
        ["RFIN", "input", "50 ohm, DC blocked", f"at most {ratings['rf_dbm']:g} dBm available (absolute maximum)"],
        ["RFOUT", "output", "50 ohm, DC blocked", f"P1dB at least {with_unit(p1db['worst'], 'dBm')} "
         f"({place_text(p1db['where'])})"],
        ["VCC", "supply", f"collector supply of both stages, lead at most {spice_value(lead['lead_l'], 'H')} and "
         f"{spice_value(lead['lead_r'], 'ohm')}",
         f"{low:g} to {high:g} V, {spread(icc, unit='mA')} at -10 dBm in ({1e3 * dc['both']['icc']:.1f} mA idle at tt)"],
        ["VDD", "supply", f"bias, reference and detector supply, lead at most {spice_value(lead['lead_l'], 'H')} "
         f"and {spice_value(lead['lead_r'], 'ohm')}", f"{low:g} to {high:g} V, {spread(idd, unit='mA')} at -10 dBm in"],
        ["VSS", "ground", f"ground of every block, lead to the board at most {spice_value(ground['ground_l'], 'H')} "
         f"and {spice_value(ground['ground_r'], 'ohm')}", "0 V"],
        ["DISA, DISB", "input", f"disable stage A or B when high, pulled low inside, at most "
         f"{number(dis_current, 2)} uA in at VDD", f"low at most {dis_low:.2f} V, high at least {dis_high:.2f} V"],
        ["VDET", "output", "detector output, read against VREF",
         f"VDET - VREF {number(level_low, 3)} to {number(level_high, 3)} mV for {output_low:g} to {output_high:g} dBm "
         f"out, {spread(level_0dbm, unit='mV')} at 0 dBm in"],
        ["VREF", "output", "detector replica, no RF", f"{spread(vref, unit='V')}"],
    ]
    return markdown_table(["Pin", "Direction", "Description", "Range"], rows), {
        "drive_hold": drive_hold, "drive_levels": sorted(drive_levels), "dis_low": dis_low, "dis_high": dis_high}


def recipe_section(summaries, limits_by_name, states, dc, corners):
    def over_corners(function, scale=1.0, unit=""):
        values = [function(corner) for corner in corners]
        return with_unit(scale * values[0], unit), spread(values, scale, 4, unit)

    def drop(state):
        return lambda corner: states[corner]["both"]["pout"] - states[corner][state]["pout"]

    def detector_drop(state):
        return lambda corner: 100 * (1 - states[corner][state]["level"] / states[corner]["both"]["level"])

    if corners[0] != "tt":
        raise DatasheetError("the corners must begin with tt")
    ratio = summaries.get("half_ratio")
    if ratio is None:
        raise DatasheetError("the halves' current ratio was not measured")
    rows = [
        ["1", "no RF, DISA and DISB low", "VCC and VDD current, DC power",
         f"{1e3 * dc['both']['power']:.1f} mW ({1e3 * dc['both']['icc']:.1f} mA, {1e3 * dc['both']['idd']:.2f} mA)",
         "tt only", limit_text(limits_by_name["dc_power"])],
        ["2", "no RF, DISB high", "VCC current (stage A alone)", f"{1e3 * dc['b_disabled']['icc']:.1f} mA", "tt only",
         "no row"],
        ["3", "no RF, DISA high", "VCC current (stage B alone)", f"{1e3 * dc['a_disabled']['icc']:.1f} mA", "tt only",
         "no row"],
        ["", "", "step 2 over step 3", number(ratio["typical"]),
         f"{number(ratio['least'])} to {number(ratio['greatest'])}", limit_text(limits_by_name["half_ratio"])],
    ]
    step = 4
    for state, condition in [("both", "DISA and DISB low"), ("b_disabled", "DISB high"), ("a_disabled", "DISA high")]:
        base = f"0 dBm at 5.2 GHz, {condition}"
        rows.append([str(step), base, "VCC current", *over_corners(lambda c: states[c][state]["icc"], 1e3, "mA"),
                     "no row"])
        rows.append(["", "", "output power", *over_corners(lambda c: states[c][state]["pout"], 1, "dBm"), "no row"])
        rows.append(["", "", "VDET - VREF", *over_corners(lambda c: states[c][state]["level"], 1e3, "mV"), "no row"])
        if state != "both":
            rows.append(["", "", "output drop against step 4", *over_corners(drop(state), 1, "dB"),
                         limit_text(limits_by_name["disabled_drop"])])
            rows.append(["", "", "detector drop against step 4", *over_corners(detector_drop(state), 1, "%"),
                         limit_text(limits_by_name["disabled_detector"])])
        step += 1
    names = ("disabled_drop_mismatch", "disabled_detector_mismatch", "disabled_drop_mismatch_corners",
             "disabled_detector_mismatch_corners", "half_ratio_spread")
    mismatch = [summaries.get(name) for name in names]
    if None in mismatch:
        raise DatasheetError("the mismatch rows of the drops and of the halves' ratio were not measured")
    return markdown_table(["Step", "Condition", "Read", "Typical (tt)", "Over the corners", "Limit"], rows), mismatch


def check_item(report, check, cell):
    """Status and text of one drawn check of a cell, which must have run."""
    items = [item for item in report.get("checks", {}).get(check, {}).get("items", []) if item.get("name") == cell]
    if len(items) != 1:
        raise DatasheetError(f"the run of {cell} has no {check} item for it")
    return items[0]["status"], items[0]["text"]


def layout_section(drawn, out_folder):
    table, pictures = [], []
    for run in drawn:
        cell, report = run["cell"], run["report"]
        area = report.get("figures", {}).get(f"{cell}.area_um2")
        if area is None:
            raise DatasheetError(f"the run of {cell} has no {cell}.area_um2")
        drc = check_item(report, "drc", cell)
        lvs = check_item(report, "lvs", cell)
        measured_rows = [row for row in run["rows"] if "reason" not in row]
        if not measured_rows:
            raise DatasheetError(f"the run of {cell} measured none of its rows")
        row_text = "; ".join(f"`{row['limit']['name']}` {with_unit(row['worst'], row['limit'].get('unit', ''))} "
                             f"at {place_text(row['where'])} ({limit_text(row['limit'])})" for row in measured_rows)
        table.append([f"`{cell}`", f"{area / 1e6:.4f} mm2 ({area:.0f} um2)", f"{drc[0]}: {drc[1]}",
                      f"{lvs[0]}: {lvs[1]}", row_text, run["verdict"]])
        picture = os.path.join(ROOT, "doc", f"{cell}_layout.png")
        need_file(picture)
        pictures.append(f"![{cell} layout]({os.path.relpath(picture, out_folder)})\n\n"
                        f"*Drawn layout of `{cell}`, rendered by `make layout-picture` from build/layout/{cell}.gds. "
                        "It is a picture of the drawing, not a result of the runs above.*")
    text = ("Three cells are drawn in Magic (layout/*.tcl) and simulated from their extracted netlists, "
            "capacitance only, in every bench of the amplifier. Each has its own sign-off run, named in the "
            "table at the top, with DRC, LVS and one row on the cell alone, from its extracted netlist.\n\n")
    text += markdown_table(["Cell", "Area", "DRC", "LVS", "Row, worst corner", "Verdict"], table)
    return text + "\n\n" + "\n\n".join(pictures)


def write_datasheet(args):
    corners = corner_names()
    args.run = os.path.join(args.signoff, "combined_pa")
    combined = provenance(args.run)
    combined["netlist"], combined["netlist_text"] = netlist_source(args.run)
    drawn = []
    for cell in DRAWN:
        run = provenance(os.path.join(args.signoff, cell))
        run["cell"] = cell
        run["netlist"], run["netlist_text"] = netlist_source(os.path.join(args.signoff, cell))
        drawn.append(run)
    combined_source = combined["netlist"]
    combined_origin = f"Run `{combined['command']}` (commit {combined['commit']}), {combined['netlist_text']}"
    model_origin = f"Run `{combined['command']}` (commit {combined['commit']}), behavioural model (dashed) against " \
                   f"the transistors (solid), where {combined['netlist_text']}"

    # rows of every limits file
    combined_limits = limit_rows(os.path.join(ROOT, LIMITS)) + project_rows(os.path.join(ROOT, CONFIG))
    rows = build_rows(combined_limits, read_values(os.path.join(args.run, "spec", "values.csv")),
                      read_table(os.path.join(args.run, "spec", "table.md")), combined["report"], combined_source)
    drawn_limits = []
    for run in drawn:
        folder = os.path.join(args.signoff, run["cell"])
        limits = limit_rows(os.path.join(ROOT, f"signoff/{run['cell']}.limits.toml"))
        run["rows"] = build_rows(limits, read_values(os.path.join(folder, "spec", "values.csv")),
                                 read_table(os.path.join(folder, "spec", "table.md")), run["report"], run["netlist"])
        rows += run["rows"]
        drawn_limits += limits
    limits_by_name = {limit["name"]: limit for limit in combined_limits + drawn_limits}
    summaries = {row["limit"]["name"]: row for row in rows if "reason" not in row}

    # data of the run
    states = testmode_states(args.run, corners)
    dc = dc_supplies(args.run)
    main_figures = {corner: read_post_log(os.path.join(args.run, "spec", "main", corner)) for corner in corners}
    for corner, figures in main_figures.items():
        if "icc_ma" not in figures or "idd_ma" not in figures:
            raise DatasheetError(f"{args.run}/spec/main/{corner}/post.log: no icc_ma or idd_ma")
    drives = top_drive(args.run, corners)
    ratings = read_ratings(os.path.join(ROOT, RATINGS))
    thresholds, threshold_commit = read_thresholds(os.path.join(ROOT, THRESHOLDS))
    missing = [corner for corner in corners if corner not in thresholds]
    if missing:
        raise DatasheetError(f"{THRESHOLDS}: no row for {', '.join(missing)}")

    # plots
    figures = Figures(args.figures, os.path.relpath(args.figures, os.path.dirname(os.path.abspath(args.out))))
    sparams_plots = plot_sparams(figures, args.run, corners, combined_origin, limits_by_name)
    stability_plots = plot_stability(figures, args.run, corners, combined_origin, limits_by_name)
    model_plots = plot_compression_model(figures, args.run, corners, model_origin)
    detector_plots, laws = plot_detector(figures, args.run, corners, model_origin)
    drop_plots = plot_drop(figures, states, corners, combined_origin, limits_by_name["disabled_drop"])

    pins, pin_facts = pins_section(summaries, states, dc, main_figures, drives, thresholds, laws, corners, ratings)
    recipe, mismatch = recipe_section(summaries, limits_by_name, states, dc, corners)
    layout = layout_section(drawn, os.path.dirname(os.path.abspath(args.out)))
    command = "make datasheet SIGNOFF=..."

    text = f"""# Combined 5.2 GHz WLAN power amplifier

This datasheet is generated by `{command}` (doc/datasheet.py), with SIGNOFF the folder of the
sign-off runs below, so it must not be edited by hand.{''.join(changed_sentence(run) for run in [combined, *drawn])}

{runs_table(combined, *drawn)}

The corners are {', '.join(corners)}.

## Description

The amplifier is a 5.2 GHz transmit power amplifier for a dual-band WLAN front end, hard IP on IHP
SG13G2. An impedance-transforming Wilkinson splitter feeds two class-A npn13G2 common-emitter stages,
and a second Wilkinson combines their outputs into 50 ohm. Each stage has its own bias loop and disable
pin, so a tester can screen either half with DC and one CW tone. An envelope detector on the output
gives VDET, and its replica gives VREF, so the output level is read as VDET - VREF.

```
{first_code_block(os.path.join(ROOT, 'README.md'))}```

## Electrical characteristics

Every row of the specification's limits is listed. "Worst" is the value nearest its limit over the
corners (or the samples), and the margin is its distance inside the limit. "Netlist" says which
netlists the figure was simulated from.

{limits_section(rows)}

{least_sentence(rows)}

## Pins

{pins}

The RF input range is the absolute maximum rating below. The compression bench drives RFIN up to
{', '.join(f'{level:g}' for level in pin_facts['drive_levels'])} dBm and holds that step for {pin_facts['drive_hold'] * 1e9:.0f} ns at every corner, which shows that the bias
loop holds the stage there for that long, and no longer. The supply and ground leads are the
benches' own (benches/supply.inc, spice/ground_return.spice), and a board lead must stay at or below
them. The DIS thresholds are from {THRESHOLDS} (commit {threshold_commit}, schematic netlists, DISA
ramped at every corner, DISB drives an identical stage). Below {pin_facts['dis_low']:.2f} V the stage carries
at least 99% of its enabled current, and above {pin_facts['dis_high']:.2f} V at most 1%, so DIS should be
driven to VSS or VDD. The detector range is from the detector sweep of the model bench, on transistors.

## Absolute maximum ratings

Stress beyond these ratings may damage the amplifier. They are not operating conditions.

{ratings_section(ratings)}

Each array device is held by its base feed (the rail, the driver and the standing sink), so its
collector can swing above the open-base breakdown up to BVcer. We take BVcer as the collector voltage
at which the stage's reversed base current has taken the whole standing sink and the driver stops
sourcing, from a DC sweep of the kit model with self-heating held at the operating point. Both BVcer
and the swing at the rated input lie above 2.0 V, the top of the range the kit's HBT model was fitted
on, so both are extrapolations of the model. The rating is {ratings['rf_dbm'] - ratings['needed_dbm'] + 3:.1f} dB above the greatest input P1dB
of the corners{'' if ratings['met'] else ', short of the 3 dB the design aims for'}.

## Typical performance

{chr(10).join(plot + chr(10) for plot in sparams_plots)}
{chr(10).join(plot + chr(10) for plot in stability_plots)}
{chr(10).join(plot + chr(10) for plot in model_plots)}
{chr(10).join(plot + chr(10) for plot in detector_plots)}
{chr(10).join(plot + chr(10) for plot in drop_plots)}
## Production test

The test needs DC and one CW tone at 5.2 GHz, with VCC = VDD = 1.2 V, 50 ohm at both RF pins and the
supply and ground leads of the pin table. Each half is screened with the other disabled. The
expected values are from the run named above, from the dc bench at tt for the DC steps and from the
testmode bench (0 dBm available at RFIN) at every corner for the RF steps. Steps 5 and 6 compare
with step 4.

{recipe}

Under mismatch (eight samples at tt) the output drop lies between {with_unit(mismatch[0]['least'], 'dB')} and
{with_unit(mismatch[0]['greatest'], 'dB')} and the detector drop between {with_unit(mismatch[1]['least'], '%')} and
{with_unit(mismatch[1]['greatest'], '%')}, and at slow_cold and fast_hot (eight samples each) between
{with_unit(mismatch[2]['least'], 'dB')} and {with_unit(mismatch[2]['greatest'], 'dB')} and between
{with_unit(mismatch[3]['least'], '%')} and {with_unit(mismatch[3]['greatest'], '%')}. Rows marked "no row" have no
limit and are logged for correlation.

The ratio of step 2 to step 3 is the screen for a single bad device. Process, supply and temperature
move both halves together, so only mismatch and defects separate them, and its spread over 30
mismatch samples at tt is {number(mismatch[4]['worst'], 3)} (one sigma, limit {limit_text(limits_by_name['half_ratio_spread'])}).
Each edge of the window then lies about {number(min(1 - 0.935, 1.085 - 1) / mismatch[4]['worst'], 2)} sigma from a matched
pair. What it catches, from `runs/bad_device.txt` (schematic netlists): a dead half (the ratio goes to
zero or without bound, and the drop of steps 5 and 6 leaves its window too), and one of the eight array
devices of a half with an open ballast (about 0.88) or a shorted one (1.36 or more) at tt, slow_cold
and fast_hot. What it does not catch: a defect that moves its half by less than about 6%, such as a
device with a raised ballast or a partly open via array, the same defect in both halves, and faults
in the dividers, the collector feed or the detector, which the RF steps must find. Both drops stay
inside their windows with one bad device, so the RF steps alone can't see it.

## Layout

{layout}
"""
    os.makedirs(os.path.dirname(os.path.abspath(args.out)), exist_ok=True)
    with open(args.out, "w") as handle:
        handle.write(re.sub(r"\n{3,}", "\n\n", text))
    return rows, combined, drawn, command


def readme_block(rows, combined, drawn, command):
    table = []
    for row in rows:
        unit = row["limit"].get("unit", "")
        if "reason" in row:
            table.append([row_title(row), "not measured", "not measured", limit_text(row["limit"]), row["source"]])
            continue
        typical = "samples only" if row["typical"] is None else with_unit(row["typical"], unit)
        table.append([row_title(row), typical, f"{with_unit(row['worst'], unit)}, {place_text(row['where'])}",
                      limit_text(row["limit"]), row["source"]])
    return "\n".join([
        README_START,
        f"The figures below are written by `{command}` (SIGNOFF set to the runs' folder) from the sign-off run",
        f"{run_sentence(combined)}, where {combined['netlist_text']}, and the drawn cells' runs",
        ", ".join(f"{run_sentence(run)}" for run in drawn) + ", each on its own extracted layout.",
        "The datasheet (doc/datasheet.md) adds the margins, the plots, the pins, the production test and the layout.",
        "",
        markdown_table(["Figure", "At tt", "Worst corner", "Limit", "Netlist"], table),
        "",
        least_sentence(rows),
        README_END,
    ])


def rewrite_readme(path, block):
    text = open(need_file(path)).read()
    start, end = text.find(README_START), text.find(README_END)
    if start < 0 or end < start:
        raise DatasheetError(f"{path}: no results markers")
    with open(path, "w") as handle:
        handle.write(text[:start] + block + text[end + len(README_END):])


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--signoff", required=True,
                        help="signoff's folder holding the runs of combined_pa and of each drawn cell")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "datasheet.md"))
    parser.add_argument("--figures", default=os.path.join(ROOT, "doc", "datasheet"))
    parser.add_argument("--readme", default=os.path.join(ROOT, "README.md"), help="README to rewrite, or none")
    args = parser.parse_args()
    try:
        rows, combined, drawn, command = write_datasheet(args)
        if args.readme != "none":
            rewrite_readme(args.readme, readme_block(rows, combined, drawn, command))
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"wrote {args.out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
