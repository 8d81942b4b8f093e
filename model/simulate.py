"""Runs the model's block decks under ngspice in the run folder and checks what they left."""

import os
import re
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"

# Any of these in a log voids the run. The transient fallback means the operating point failed.
FAILURE_PATTERNS = [re.compile(p, re.IGNORECASE) for p in
                    (r"error", r"transient op", r"timestep too small", r"failed", r"\bnan\b", r"aborted")]


class SimulationError(Exception):
    pass


def failure_line(log_text):
    """First line of an ngspice log that voids the run, or None."""
    for line in log_text.splitlines():
        if any(pattern.search(line) for pattern in FAILURE_PATTERNS):
            return line.strip()
    return None


class Run:
    """One ngspice process on a deck written from a template in model/decks."""

    def __init__(self, name, folder, header, netlist, includes=None, template=None):
        self.name = name
        self.folder = Path(folder)
        self.deck = self.folder / f"{name}.sp"
        self.log = self.folder / f"{name}.log"
        self.output = self.folder / f"{name}.dat"
        text = (DECKS / f"{template or name}.sp").read_text()

        # Parts of the deck: a text is written to its own include beside the deck, and a file of
        # model/decks is copied there with its placeholders filled.
        for key, content in (includes or {}).items():
            path = self.folder / f"{name}_{key.lower()}.inc"
            if isinstance(content, Path):
                content = content.read_text().replace("@ROOT@", str(ROOT))
            path.write_text(content)
            text = text.replace(f"@{key}@", str(path))
        text = text.replace("@HEADER@", str(header)).replace("@NETLIST@", str(netlist))
        text = text.replace("@ROOT@", str(ROOT)).replace("@OUTPUT@", self.output.name)
        left = re.findall(r"@[A-Z]+@", text)
        if left:
            raise SimulationError(f"{name}: nothing given for {', '.join(left)} in the deck")
        self.deck.write_text(text)
        self.process = None
        self.cpu_s = None
        self.started = None

    def start(self):
        self.started = time.monotonic()
        with open(self.log, "w") as log:
            self.process = subprocess.Popen(["ngspice", "-b", self.deck.name], cwd=self.folder,
                                            stdout=log, stderr=subprocess.STDOUT,
                                            stdin=subprocess.DEVNULL)
        return self

    def wait(self):
        """Waits for the process, records its CPU time and raises on any sign of failure."""
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.cpu_s = usage.ru_utime + usage.ru_stime
        self.wall_s = time.monotonic() - self.started
        self.check()
        return self

    def check(self):
        text = self.log.read_text(errors="replace") if self.log.exists() else ""
        if self.process.returncode != 0:
            raise SimulationError(f"{self.name}: ngspice exited with {self.process.returncode} (see {self.log})")
        if not text.strip():
            raise SimulationError(f"{self.name}: empty log {self.log}")
        line = failure_line(text)
        if line is not None:
            raise SimulationError(f"{self.name}: {line[:120]} (see {self.log})")

    def notes(self):
        """Operating-point notices that are not failures, such as gmin stepping."""
        text = self.log.read_text(errors="replace")
        return [line.strip() for line in text.splitlines() if "gmin" in line.lower()]


def stop(runs):
    """Kills runs still going, after another one failed."""
    for run in runs:
        if run.process is not None and run.process.poll() is None:
            run.process.kill()
            run.process.wait()
