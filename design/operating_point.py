#!/usr/bin/env python3
"""Writes benches/operating_point.inc, the benches' starting guess, from the slow_cold operating point."""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import corner_deck

CORNER = "slow_cold"
SEED_CORNER = "tt"
DECK = "design/operating_point.sp"
WORK = os.path.join(corner_deck.ROOT, "build", "design_operating_point")
RESULT = os.path.join(corner_deck.ROOT, "benches", "operating_point.inc")
STAGE_RESULT = os.path.join(corner_deck.ROOT, "benches", "stage_operating_point.inc")
STATES = ["both", "a_disabled", "b_disabled"]

# Bipolar bases start this far above their slow_cold voltage (design notes, "Operating point needed
# gmin stepping").
BASE_MARGIN = 0.040

CORE = "xdut.xcore"
REPLICA_UNITS = 10
REFERENCE = ["base", "ptat", "ctat", "kick", "zero"]
DETECTOR = ["db", "rb", "vb", "pb"]
# HBTs that self-heat only once drawn, since the extracted devices take the kit's selft=1
COOL_DEVICES = ["xreference.xq1", "xreference.xq2", "xdetector.xq1", "xdetector.xq2", "xdetector.xq3"]
BASES = re.compile(r"xreference\.(base|zero)$|xdetector\.(db|rb|vb)$|xstage[ab]\.(b\d|br)$")

# VCC current of the slow_cold bias in each state, mA: both stages, then one
EXPECTED_MA = {"both": (70, 120), "a_disabled": (35, 60), "b_disabled": (35, 60)}


def stage_nodes(stage):
    nodes = [f"{CORE}.i{stage}", f"{CORE}.xstage{stage}.br"]
    nodes += [f"{CORE}.xstage{stage}.b{k}" for k in range(1, 9)]
    units = [f"r{unit}" for unit in range(1, REPLICA_UNITS + 1)]
    nodes += [f"{CORE}.xstage{stage}.xq{k}.t" for k in [*range(1, 9), *units]]
    return nodes


def read_states(log):
    """Node voltages and VCC current printed by the deck, for each branch state."""
    text = open(log).read()
    parts = re.split(r"^state (\w+)$", text, flags=re.M)
    states = {}
    for name, body in zip(parts[1::2], parts[2::2]):
        values = {node.lower(): float(value) for node, value in re.findall(r"^v\((\S+)\) = (\S+)$", body, re.M)}
        current = re.search(r"^i\(vcc\) = (\S+)$", body, re.M)
        if not current:
            raise SystemExit(f"no VCC current for state {name} in {log}")
        states[name] = (values, -1000 * float(current[1]))
    if sorted(states) != sorted(STATES):
        raise SystemExit(f"expected states {STATES} in {log}, found {sorted(states)}")
    return states


def check(states):
    wanted = [f"{CORE}.xreference.{n}" for n in REFERENCE] + [f"{CORE}.xdetector.{n}" for n in DETECTOR]
    wanted += [f"{CORE}.idet", *stage_nodes("a"), *stage_nodes("b")]
    for name, (values, icc_ma) in states.items():
        missing = [node for node in wanted if node not in values]
        if missing:
            raise SystemExit(f"state {name}: no voltage printed for {', '.join(missing)}")
        low, high = EXPECTED_MA[name]
        if not low <= icc_ma <= high:
            raise SystemExit(f"state {name}: VCC current {icc_ma:.1f} mA outside {low} to {high} mA, "
                             "so this is not the amplifier's bias")
    for stage, state in [("a", "a_disabled"), ("b", "b_disabled")]:
        if states[state][0][f"{CORE}.xstage{stage}.b1"] > 0.05:
            raise SystemExit(f"stage {stage} is not off with its disable pin high")


def value(node, volts):
    if BASES.search(node) and volts > 0.5:
        volts += BASE_MARGIN
    return f"{volts:.3f}"


def nodesets(nodes, values, rename=None):
    return [f".nodeset v({(rename or {}).get(node, node)})={value(node, values[node])}" for node in nodes]


def switched(stage, nodes, on, off):
    return [f".nodeset v({node})={{dis{stage} ? {value(node, off[node])} : {value(node, on[node])}}}"
            for node in nodes]


def guess_lines(states, corner):
    on = states["both"][0]
    lines = [
        f"* Starting guess of the amplifier benches, written by design/{os.path.basename(__file__)} from the",
        f"* {corner} operating point with the bases {1000 * BASE_MARGIN:.0f} mV higher; do not edit.",
        "* ngspice holds these nodes only for its first iterations, so they set where Newton starts and",
        "* not the result. Thermal nodes are in kelvin above ambient.",
        "",
        "* reference core",
        *nodesets([f"{CORE}.xreference.{n}" for n in REFERENCE], on),
        "",
        "* detector",
        *nodesets([f"{CORE}.xdetector.{n}" for n in DETECTOR] + [f"{CORE}.idet"], on),
        "",
        "* Thermal nodes of the drawn reference's and detector's HBTs, which self-heat only in their",
        "* extracted netlists and by well under a kelvin. Without a start here the operating point",
        "* at slow_bcs_hot met the thermal NaN and failed.",
        *[f".nodeset v({CORE}.{device}.t)=0" for device in COOL_DEVICES],
    ]
    for stage, state in [("a", "a_disabled"), ("b", "b_disabled")]:
        lines += ["", f"* stage {stage.upper()}: bias input, bases and thermal nodes, off with DIS{stage.upper()} high",
                  *switched(stage, stage_nodes(stage), on, states[state][0])]
    return lines


def operating_point(corner, folder, seed):
    """Node voltages of the three states at corner, started from the nodesets in the file seed."""
    error = corner_deck.run(DECK, corner, folder, includes={"benches/operating_point.inc": seed})
    if error:
        raise SystemExit(error)
    states = read_states(os.path.join(folder, "run.log"))
    check(states)
    return states


def main():
    # With a disabled stage the slow_cold point does not converge from zero, so the typical
    # point, which does, is its starting guess.
    os.makedirs(WORK, exist_ok=True)
    empty = os.path.join(WORK, "no_guess.inc")
    with open(empty, "w") as handle:
        handle.write("* no starting guess\n")
    typical = operating_point(SEED_CORNER, os.path.join(WORK, SEED_CORNER), empty)
    seed = os.path.join(WORK, f"{SEED_CORNER}_guess.inc")
    with open(seed, "w") as handle:
        handle.write("\n".join(guess_lines(typical, SEED_CORNER)) + "\n")
    states = operating_point(CORNER, os.path.join(WORK, CORNER), seed)
    on = states["both"][0]

    lines = guess_lines(states, CORNER)
    with open(RESULT, "w") as handle:
        handle.write("\n".join(lines) + "\n")

    # The stage bench holds stage A and a copy of the reference at its top level.
    reference = [f"{CORE}.xreference.{n}" for n in REFERENCE]
    stage = stage_nodes("a")
    rename = {node: node.replace(f"{CORE}.", "", 1) for node in reference}
    rename |= {node: node.replace(f"{CORE}.xstagea.", "xdut.", 1) for node in stage}
    rename[f"{CORE}.ia"] = "ibias"
    stage_lines = [
        f"* Starting guess of the stage bench, written by design/{os.path.basename(__file__)} from stage A",
        f"* of the amplifier at {CORNER} with the bases {1000 * BASE_MARGIN:.0f} mV higher; do not edit.",
        "",
        "* reference core",
        *nodesets(reference, on, rename),
        "",
        "* thermal nodes of the reference's HBTs, which self-heat once extracted",
        *[f".nodeset v({device}.t)=0" for device in COOL_DEVICES if device.startswith("xreference.")],
        "",
        "* stage: bias input, bases and thermal nodes",
        *nodesets(stage, on, rename),
    ]
    with open(STAGE_RESULT, "w") as handle:
        handle.write("\n".join(stage_lines) + "\n")
    for name, (_, icc_ma) in states.items():
        print(f"{CORNER} {name}: VCC current {icc_ma:.1f} mA")
    print(f"wrote {os.path.relpath(RESULT, corner_deck.ROOT)} and {os.path.relpath(STAGE_RESULT, corner_deck.ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
