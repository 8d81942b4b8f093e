"""Bench decks at one of the specification's corners, run with ngspice outside signoff."""
import importlib.util
import os
import re
import shutil
import subprocess
import tomllib

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CELLS = ["pa_reference", "wilkinson_split", "pa_stage", "collector_feed", "wilkinson_combine",
         "pa_detector"]


def _toml(name):
    with open(os.path.join(ROOT, "signoff", name), "rb") as handle:
        return tomllib.load(handle)


def expand(path, params=None, includes=None):
    """Lines of an included file with its own includes inlined, and params set in it."""
    text = open(path).read()
    for name, value in (params or {}).items():
        text = re.sub(rf"\b{name}=\S+", f"{name}={value}", text)
    return inline(text.splitlines(), params, includes)


def inline(lines, params=None, includes=None):
    """Deck lines with every .include replaced by the lines of the file it names.

    The includes are inlined rather than copied, because ngspice looks for a nested include
    only beside the run and beside the file that names it.
    """
    result = []
    for line in lines:
        if line.startswith(".include "):
            name = line.split()[1]
            source = (includes or {}).get(name, os.path.join(ROOT, name))
            result += [f"* {name}", *expand(source, params, includes)]
        else:
            result.append(line)
    return result


def deck(bench, corner, folder, netlists=None, params=None, includes=None):
    """Text of benches/BENCH.sp, or of the deck at the path BENCH, at the corner, with the leaf cells
    from build/xschem.

    netlists maps a cell to replacement netlist text, written into the run's folder, params maps
    a .param of an included file to a new value, and includes maps an included file to another.
    """
    rows = _toml("combined_pa.limits.toml")["corner"] + _toml("combined_pa.toml").get("corner", [])
    row = next(row for row in rows if row["name"] == corner)
    options = _toml("combined_pa.toml")["spice"]["options"]
    lines = [f"* {bench} bench at {corner}",
             f".lib cornerMOSlv.lib mos_{row['process']}", f".lib cornerHBT.lib hbt_{row.get('hbt', 'typ')}",
             f".lib cornerRES.lib res_{row.get('res', 'typ')}", f".lib cornerCAP.lib cap_{row.get('cap', 'typ')}",
             f".param vdd={row['vdd']}", f".temp {row['temp']}", f".options {options}"]
    for cell in CELLS:
        path = os.path.join(ROOT, "build", "xschem", f"{cell}.spice")
        if netlists and cell in netlists:
            path = os.path.join(folder, f"{cell}.spice")
            with open(path, "w") as handle:
                handle.write(netlists[cell])
        lines.append(f".include {path}")
    lines.append(f".include {ROOT}/spice/coil.spice")

    deck_path = os.path.join(ROOT, bench) if bench.endswith(".sp") else os.path.join(ROOT, "benches", f"{bench}.sp")
    lines += inline(open(deck_path).read().splitlines()[1:], params, includes)
    return "\n".join(lines) + "\n"


def load(path, name):
    """A bench's Python script as a module, e.g. benches/staircase.py."""
    spec = importlib.util.spec_from_file_location(name, path)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def prepare(folder):
    """Empties folder and gives it the kit's start-up file, with one thread."""
    shutil.rmtree(folder, ignore_errors=True)
    os.makedirs(folder)
    start_up = open(os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")).read()
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write(start_up + "\nset num_threads=1\n")


def ngspice(folder):
    """Runs run.sp in folder; returns an error message, or None when ngspice ran cleanly."""
    env = dict(os.environ, PDK="ihp-sg13g2", OMP_NUM_THREADS="1")
    # ngspice's notes on stderr land in the middle of printed lines when both share a file
    with open(os.path.join(folder, "run.log"), "w") as log, open(os.path.join(folder, "run.err"), "w") as err:
        status = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=err,
                                env=env).returncode
    text = open(os.path.join(folder, "run.log")).read() + open(os.path.join(folder, "run.err")).read()
    if status != 0 or "error" in text.lower():
        return f"ngspice failed (exit {status}), see {os.path.relpath(folder, ROOT)}/run.log and run.err"
    return None


def run(bench, corner, folder, netlists=None, params=None, includes=None):
    """Runs the deck in folder; returns an error message, or None when ngspice ran cleanly."""
    prepare(folder)
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck(bench, corner, folder, netlists, params, includes))
    return ngspice(folder)


def commit():
    """Short hash of HEAD, marked when the tree holds uncommitted changes to tracked files."""
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True,
                          text=True).stdout.strip() or "unknown"
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True).stdout.strip()
    return f"{head} with uncommitted changes" if changed else head


def record(path, lines, failed):
    """Writes a run record under runs/, prints it, and gives the exit status."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    with open(path, "w") as handle:
        handle.write("\n".join(lines) + "\n")
    print("\n".join(lines))
    return 1 if failed else 0
