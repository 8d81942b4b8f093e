"""Stage A as its own edited copy of pa_stage in a bench deck, stage B left as drawn in the schematic."""
import os
import re

import corner_deck

KIT_HBT = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice", "models",
                       "sg13g2_hbt_mod.lib")


def scaled_npn():
    """The kit's npn13G2 as npn13G2_scaled, with its emitter area as a parameter (area=1 is the kit's)."""
    text = open(KIT_HBT, encoding="latin-1").read()
    found = re.search(r"^\.subckt npn13G2 c b e bn\s*$.*?^\.ends npn13G2\s*$", text, flags=re.M | re.S)
    if not found:
        raise SystemExit(f"no npn13G2 subcircuit in {KIT_HBT}")
    body = found.group(0)
    body = body.replace(".subckt npn13G2 c b e bn", ".subckt npn13G2_scaled c b e bn", 1)
    body = re.sub(r"^\.ends npn13G2", ".ends npn13G2_scaled", body, flags=re.M)
    body, count = re.subn(r"^(\.param Nx=1 dtemp=0)", r"\1 area=1", body, flags=re.M)
    body, lines = re.subn(r"^(Qnpn13G2 c b e s1 t npn13G2_NX_vbic dtemp=dtemp m=1)\s*$", r"\1 area=area", body,
                          flags=re.M)
    if count != 1 or lines != 1:
        raise SystemExit(f"the kit's npn13G2 in {KIT_HBT} is not written as expected")
    return body


def stage_text():
    return open(os.path.join(corner_deck.ROOT, "build", "xschem", "pa_stage.spice")).read()


def netlists_with(stage_a):
    """Netlists and includes for a deck whose stage A is the subcircuit pa_stage_a in stage_a."""
    if not re.search(r"^\.subckt pa_stage_a ", stage_a, flags=re.M):
        raise SystemExit("the edited copy is not a subcircuit pa_stage_a")
    top = open(os.path.join(corner_deck.ROOT, "spice", "combined_pa.spice")).read()
    top, count = re.subn(r"^(xstagea .*) pa_stage$", r"\1 pa_stage_a", top, flags=re.M)
    if count != 1:
        raise SystemExit("no stage A instance in spice/combined_pa.spice")
    return {"pa_stage": stage_text() + "\n" + scaled_npn() + "\n" + stage_a + "\n"}, top


def run(bench, corner, folder, stage_a):
    """Runs bench at corner with stage_a as stage A; an error message or None."""
    netlists, top = netlists_with(stage_a)
    os.makedirs(folder, exist_ok=True)
    top_path = os.path.join(os.path.dirname(folder), os.path.basename(folder) + "_top.spice")
    with open(top_path, "w") as handle:
        handle.write(top)
    return corner_deck.run(bench, corner, folder, netlists=netlists, includes={"spice/combined_pa.spice": top_path})


def edited(edit):
    """pa_stage renamed pa_stage_a, with edit(lines) -> lines applied to its body."""
    lines = stage_text().splitlines()
    start = next(i for i, line in enumerate(lines) if line.startswith(".subckt pa_stage "))
    end = next(i for i, line in enumerate(lines) if i > start and line.startswith(".ends"))
    body = edit(lines[start + 1:end])
    return "\n".join([lines[start].replace(".subckt pa_stage ", ".subckt pa_stage_a ", 1), *body, ".ends"])


def set_area(name, area):
    """An edit that gives the npn instance name the emitter area factor area."""
    def edit(lines):
        out, hits = [], 0
        for line in lines:
            words = line.split()
            if words and words[0].lower() == name.lower():
                line = re.sub(r"\bnpn13G2\b", "npn13G2_scaled", line) + f" area={area}"
                hits += 1
            out.append(line)
        if hits != 1:
            raise SystemExit(f"no single instance {name} in pa_stage")
        return out
    return edit
