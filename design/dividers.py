#!/usr/bin/env python3
"""Run dividers.sp at the typical, wcs and bcs cap corners and tabulate the divider figures."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from pa.measure import read_vectors

WORK = ROOT / "build" / "design"
DECK = ROOT / "design" / "dividers.sp"
RESULT = ROOT / "runs" / "dividers.txt"
CORNERS = ["cap_typ", "cap_wcs", "cap_bcs"]
IDEAL_SPLIT_DB = 10 * np.log10(2)
VECTORS = ["s_1_1", "s_2_1", "s_3_1", "s_2_2", "s_3_2", "s_3_3", "s_4_4", "s_5_5", "s_5_4", "s_6_4", "s_6_5", "s_6_6"]


def run_corner(corner):
    text = DECK.read_text().replace("cornerCAP.lib cap_typ", f"cornerCAP.lib {corner}")
    text = text.replace("wrdata dividers_sp.txt", f"wrdata dividers_{corner}.txt")
    deck = WORK / f"dividers_{corner}.sp"
    deck.write_text(text)
    env = dict(os.environ, PDK="ihp-sg13g2")
    proc = subprocess.run(["ngspice", "-b", deck.name], cwd=WORK, env=env,
                          capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (WORK / f"dividers_{corner}.log").write_text(log)
    errors = [line for line in log.splitlines() if "error" in line.lower()]
    if proc.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed at {corner}: " + "; ".join(errors[:3]))
    return read_vectors(str(WORK / f"dividers_{corner}.txt"), VECTORS)


def db(value):
    return 20 * np.log10(np.abs(value))


def dissipated(reflected, *transmitted):
    """Power turned into heat, in dB, from the waves leaving every port of a reciprocal divider."""
    return -10 * np.log10(sum(np.abs(wave) ** 2 for wave in (reflected, *transmitted)))


def main():
    WORK.mkdir(parents=True, exist_ok=True)
    spiceinit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/.spiceinit"
    shutil.copy(spiceinit, WORK / ".spiceinit")

    lines = [
        "Wilkinson dividers alone between resistive ports (design/dividers.sp, ngspice .sp)",
        "Splitter: 50 ohm IN, 25 ohm OUTA and OUTB (the stage bench's source).",
        "Combiner: 18 ohm INA and INB, each with 0.3 pF standing in for the stage output,",
        "collector_feed on both inputs and the 0.5 nH supply lead to VCC, 50 ohm OUT.",
        "Loss is dB beyond the ideal 3.01 dB split into the ports above, mismatch included. Dissipated is the",
        "share of the power into the 50 ohm port that the divider turns into heat with the ports above, in",
        "dB. Return losses and isolation in dB.",
        "Resistors at res_typ, coils from spice/coil.spice (Q = 15 at 5.2 GHz), 27 C.",
        "",
        f"{'divider':10} {'caps':8} {'GHz':>5} {'loss':>6} {'dissip':>6} {'S11':>7} {'S22':>7} {'S33':>7} {'iso':>7}",
    ]
    for corner in CORNERS:
        s = run_corner(corner)
        for i, freq in enumerate(s["x"]):
            ghz = freq / 1e9
            lines.append(
                f"{'splitter':10} {corner[4:]:8} {ghz:5.2f} {-db(s['s_2_1'][i]) - IDEAL_SPLIT_DB:6.2f} "
                f"{dissipated(s['s_1_1'][i], s['s_2_1'][i], s['s_3_1'][i]):6.2f} "
                f"{db(s['s_1_1'][i]):7.1f} {db(s['s_2_2'][i]):7.1f} {db(s['s_3_3'][i]):7.1f} "
                f"{db(s['s_3_2'][i]):7.1f}")
        for i, freq in enumerate(s["x"]):
            ghz = freq / 1e9
            # combiner ports: 4 and 5 are the collectors, 6 is OUT
            lines.append(
                f"{'combiner':10} {corner[4:]:8} {ghz:5.2f} {-db(s['s_6_4'][i]) - IDEAL_SPLIT_DB:6.2f} "
                f"{dissipated(s['s_6_6'][i], s['s_6_4'][i], s['s_6_5'][i]):6.2f} "
                f"{db(s['s_6_6'][i]):7.1f} {db(s['s_4_4'][i]):7.1f} {db(s['s_5_5'][i]):7.1f} "
                f"{db(s['s_5_4'][i]):7.1f}")
    lines += ["", "For the combiner, S11 is OUT and S22, S33 are INA, INB."]
    text = "\n".join(lines) + "\n"
    RESULT.write_text(text)
    sys.stdout.write(text)


if __name__ == "__main__":
    main()
