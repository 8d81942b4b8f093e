#!/usr/bin/env python3
"""BVcer of the array against the feed resistance, at three temperatures and four process corners."""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import corner_deck
from pa.measure import MeasureError, read_vectors

ROOT = corner_deck.ROOT
WORK = os.path.join(ROOT, "build", "design_bvcer")
RESULT = os.path.join(ROOT, "runs", "bvcer.txt")
PARALLEL = 2

# MOS, HBT, resistors and capacitors, and supply of the specification's corners; bcs HBTs have the
# highest beta
PROCESSES = {"typical": ("tt", "typ", "typ", 1.2),
             "fast": ("ff", "bcs", "bcs", 1.26),
             "slow": ("ss", "wcs", "wcs", 1.14),
             "slow_bcs": ("ss", "wcs", "bcs", 1.14)}
TEMPERATURES = [-20, 27, 85]

# rppd 2 um wide: 259 ohm/sq and 35 ohm of contacts at typical, so l = (R - 35) * 2.006 / 259.2
FEEDS = {100: 0.5, 150: 0.89, 200: 1.28, 300: 2.05}

# The array runs with self-heating off and its junctions held 12 K above ambient, the rise of one
# device at its class-A point at fast_hot (about 8.4 mW at 1.43 kK/W). Under RF the junction
# follows the mean dissipation, not the DC power a swept collector would give it.
JUNCTION_RISE = 12

VECTORS = {"iout": "i(vout)", "drv": "v(xstage.drv)", "bdrive": "v(bdrive)", "bfeed": "v(bfeed)",
           "emitter": "v(xstage.e1)", "ic": "@q.xstage.xq1.qnpn13g2[ic]", "ib": "@q.xstage.xq1.qnpn13g2[ib]",
           "sense": "i(vsense)"}
SENSE_VOLTS = 0.1


# a sizing trial of the sink and driver, set from the command line; None keeps the drawn sizes
TRIAL = {"sink_fingers": None, "driver_scale": None}


def trial_sizes(text):
    """The stage netlist with MSK in TRIAL's number of 14 um fingers and the driver pair widened."""
    if TRIAL["sink_fingers"]:
        fingers = TRIAL["sink_fingers"]
        text, count = re.subn(r"^(XMSK .* sg13_lv_nmos) w=\S+ l=1u ng=\d+",
                              rf"\1 w={14 * fingers}u l=1u ng={fingers}", text, flags=re.M)
        if count != 1:
            raise SystemExit("expected one MSK in pa_stage")
    if TRIAL["driver_scale"]:
        def wider(match):
            return f"{match[1]} w={float(match[2]) * TRIAL['driver_scale']:g}u"
        text, count = re.subn(r"^(XMP[12] .* sg13_lv_pmos) w=([\d.]+)u", wider, text, flags=re.M)
        if count != 2:
            raise SystemExit("expected MP1 and MP2 in pa_stage")
    return text


def stage_netlist(feed_length):
    text = trial_sizes(open(os.path.join(ROOT, "build", "xschem", "pa_stage.spice")).read())
    text, feeds = re.subn(r"^(XRF[1-8] BFEED B[1-8] VSS rppd w=2u) l=\S+", rf"\1 l={feed_length}u", text,
                          flags=re.M)
    text, devices = re.subn(r"^(XQ[1-8] OUT .* npn13G2 Nx=10)$", rf"\1 selft=0 dtemp={JUNCTION_RISE}", text,
                            flags=re.M)
    if feeds != 8 or devices != 8:
        raise SystemExit(f"expected eight feeds and eight array devices in pa_stage, found {feeds} and {devices}")
    return text


def deck(process, temperature, folder):
    mos, hbt, passive, vdd = PROCESSES[process]
    lines = [f"* BVcer sweep, {process} at {temperature} C",
             f".lib cornerMOSlv.lib mos_{mos}", f".lib cornerHBT.lib hbt_{hbt}",
             f".lib cornerRES.lib res_{passive}", f".lib cornerCAP.lib cap_{passive}",
             f".param vdd={vdd}", f".temp {temperature}", ".options method=gear reltol=1e-4 klu",
             f".include {ROOT}/build/xschem/pa_reference.spice", f".include {folder}/pa_stage.spice",
             f".include {ROOT}/spice/coil.spice"]
    lines += open(os.path.join(ROOT, "design", "bvcer.sp")).read().splitlines()[1:]
    return "\n".join(lines) + "\n"


def simulate(job):
    """Runs one sweep; job is (process, temperature, feed length in um, folder)."""
    process, temperature, feed_length, folder = job
    corner_deck.prepare(folder)
    with open(os.path.join(folder, "pa_stage.spice"), "w") as handle:
        handle.write(stage_netlist(feed_length))
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write(deck(process, temperature, folder))
    return corner_deck.ngspice(folder)


def crossing(x, y, level):
    """First x, interpolated, where y falls to level; None when it never does."""
    below = np.nonzero(y <= level)[0]
    if len(below) == 0:
        return None
    k = below[0]
    if k == 0:
        return float(x[0])
    return float(np.interp(level, [y[k], y[k - 1]], [x[k], x[k - 1]]))


def measure(folder):
    columns = read_vectors(os.path.join(folder, "bvcer.dat"), list(VECTORS.values()))
    data = {name: columns[vector] for name, vector in VECTORS.items()}
    vout = columns["x"]
    vce = vout - data["emitter"]
    sense_ohms = SENSE_VOLTS / abs(float(np.median(data["sense"])))
    driver = (data["drv"] - data["bdrive"]) / sense_ohms
    at_rest = int(np.argmin(np.abs(vout - 1.2)))
    figures = {"ic_ma": 1e3 * data["ic"][at_rest], "ib_ua": 1e6 * data["ib"][at_rest],
               "driver_ma": 1e3 * driver[at_rest]}

    # BVcer: the driver's current reaches zero, so the stage's reversed base current has taken the
    # whole standing sink and nothing holds the rail down any more
    figures["bvcer_v"] = crossing(vce, driver, 0.0)

    # base current reversal of one device, and where its current has risen by half through the
    # reversed base current in its feed
    figures["reversal_v"] = crossing(vce, data["ib"], 0.0)
    figures["rise_v"] = crossing(vce, -data["ic"], -1.5 * data["ic"][at_rest])
    return figures


def sweep(process, temperature, feed_length, folder):
    """BVcer figures of one sweep, or an error message."""
    error = simulate((process, temperature, feed_length, folder))
    if error:
        return error
    try:
        return measure(folder)
    except MeasureError as problem:
        return f"measurement failed: {problem}"


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--sink-fingers", type=int, help="MSK in this many 14 um fingers (five as drawn)")
    parser.add_argument("--driver-scale", type=float, help="MP1 and MP2 this many times as wide")
    parser.add_argument("--feeds", help="comma-separated feed resistances in ohm, all of them when not given")
    parser.add_argument("--record", default=RESULT)
    args = parser.parse_args()
    TRIAL["sink_fingers"], TRIAL["driver_scale"] = args.sink_fingers, args.driver_scale
    feeds = [int(feed) for feed in args.feeds.split(",")] if args.feeds else list(FEEDS)
    jobs = [(process, temperature, feed, os.path.join(WORK, f"{process}_{temperature}_{feed}"))
            for process in PROCESSES for temperature in TEMPERATURES for feed in feeds]
    with ThreadPoolExecutor(max_workers=PARALLEL) as pool:
        errors = list(pool.map(simulate, [(process, temperature, FEEDS[feed], folder)
                                          for process, temperature, feed, folder in jobs]))

    commit = corner_deck.commit()
    trial = ""
    if args.sink_fingers or args.driver_scale:
        trial = (f" with MSK in {args.sink_fingers or 5} fingers of 14 um and MP1, MP2 "
                 f"{args.driver_scale or 1:g} times as wide (a trial, not the drawn sizes)")
    lines = [f"# BVcer of the array (kit model, schematic); made by design/bvcer.py on commit {commit}{trial}",
             "# All eight collectors of one stage swept together at DC (0.8 to 4 V), the stage fed by its",
             "# reference with the rail choke (6 nH, 3 ohm), driver, sink and rail capacitor in place, and the",
             f"# array's self-heating replaced by a fixed junction rise of {JUNCTION_RISE} K over the ambient.",
             "# bvcer_v: Vce of device 1 at which the driver current reaches zero, so the stage's reversed base",
             "# current has taken the whole standing sink; past it the rail is no longer held and the current",
             "# runs away. reversal_v: its base current changes sign. rise_v: its collector current is 1.5",
             "# times the value at 1.2 V. ic, ib and driver (the driver's current) are at 1.2 V.",
             "# Every figure above 2.0 V is extrapolated past the Vce range the kit's HBT model was fitted on.",
             "# '-' means the sweep ended at 4 V without reaching it.",
             "process   temp_c  feed_ohm  ic_ma   ib_ua  driver_ma  reversal_v  bvcer_v  rise_v"]
    failed = False
    for (process, temperature, feed, folder), error in zip(jobs, errors):
        if error:
            lines.append(f"{process:9s} {temperature:6d} {feed:8d}  {error}")
            failed = True
            continue
        try:
            figures = measure(folder)
        except MeasureError as problem:
            lines.append(f"{process:9s} {temperature:6d} {feed:8d}  measurement failed: {problem}")
            failed = True
            continue

        def volts(name):
            return "-" if figures[name] is None else f"{figures[name]:.3f}"

        lines.append(f"{process:9s} {temperature:6d} {feed:8d} {figures['ic_ma']:6.2f} {figures['ib_ua']:7.2f} "
                     f"{figures['driver_ma']:9.3f} {volts('reversal_v'):>11s} {volts('bvcer_v'):>8s} "
                     f"{volts('rise_v'):>7s}")
    return corner_deck.record(args.record, lines, failed)


if __name__ == "__main__":
    sys.exit(main())
