#!/usr/bin/env python3
"""Branch currents and mirror headroom of pa_reference's schematic at the five corners, for R1, R2
and the IDET finger widths given on the command line (make reference_sizing)."""
import argparse
import concurrent.futures
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import corner_deck

ROOT = corner_deck.ROOT
CORNERS = ["tt", "slow_cold", "slow_hot", "fast_cold", "fast_hot"]
PROBES = ["ia_ma", "ib_ma", "idet_ua", "v_ia", "v_ptat", "v_ctat", "v_base", "vdss_m7", "vdss_m5", "i_m3", "i_m5"]

# Loads as in the reference bench: a diode-connected NMOS that stands at about 0.70 V with 2 mA
# at tt for each stage, and the detector's bias diode.
BENCH = """
Vdd VDD 0 pwl(0 0 1u {vdd})
xref VDD 0 IA IB IDET pa_reference
Vsense_a IA LOAD_A 0
xload_a LOAD_A LOAD_A 0 0 sg13_lv_nmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
Vsense_b IB LOAD_B 0
xload_b LOAD_B LOAD_B 0 0 sg13_lv_nmos w=30u l=0.5u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u
Vsense_det IDET LOAD_DET 0
xload_det LOAD_DET LOAD_DET 0 0 sg13_lv_nmos w=20u l=1u ng=4 as=5.1p ad=3.4p ps=32.04u pd=21.36u

.control
save all @n.xref.xm7.nsg13_lv_pmos[vdss] @n.xref.xm5.nsg13_lv_pmos[vdss] @n.xref.xm3.nsg13_lv_pmos[ids] @n.xref.xm5.nsg13_lv_pmos[ids]
tran 5n 6u
meas tran ia_ma find i(vsense_a) at=5.9u
meas tran ib_ma find i(vsense_b) at=5.9u
meas tran idet_ua find i(vsense_det) at=5.9u
meas tran v_ia find v(ia) at=5.9u
meas tran v_ptat find v(xref.ptat) at=5.9u
meas tran v_ctat find v(xref.ctat) at=5.9u
meas tran v_base find v(xref.base) at=5.9u
meas tran vdss_m7 find @n.xref.xm7.nsg13_lv_pmos[vdss] at=5.9u
meas tran vdss_m5 find @n.xref.xm5.nsg13_lv_pmos[vdss] at=5.9u
meas tran i_m3 find @n.xref.xm3.nsg13_lv_pmos[ids] at=5.9u
meas tran i_m5 find @n.xref.xm5.nsg13_lv_pmos[ids] at=5.9u
echo "result ia_ma $&ia_ma ib_ma $&ib_ma idet_ua $&idet_ua v_ia $&v_ia v_ptat $&v_ptat v_ctat $&v_ctat v_base $&v_base vdss_m7 $&vdss_m7 vdss_m5 $&vdss_m5 i_m3 $&i_m3 i_m5 $&i_m5"
.endc
.end
"""


def one_finger(width):
    return f"w={width:g}u l=0.5u ng=1 m=1 as={0.34 * width:.4g}p ad={0.34 * width:.4g}p ps={2 * (width + 0.34):.4g}u pd={2 * (width + 0.34):.4g}u"


def netlist(args):
    text = open(args.netlist).read()
    if args.r1:
        text = re.sub(r"^(XR1 .* l=)\S+", rf"\g<1>{args.r1}e-6", text, flags=re.M)
    if args.r2:
        text = re.sub(r"^(XR2 .* l=)\S+", rf"\g<1>{args.r2}e-6", text, flags=re.M)
    if args.w10:
        text = re.sub(r"^(XM10 \S+ \S+ \S+ \S+ sg13_lv_pmos) .*$", rf"\1 {one_finger(args.w10)}", text, flags=re.M)
    if args.w11:
        text = re.sub(r"^(XM11[AB] \S+ \S+ \S+ \S+ sg13_lv_pmos) .*$", rf"\1 {one_finger(args.w11)}", text, flags=re.M)
    return text


def run(corner, text):
    folder = os.path.join(ROOT, "build", "design", "reference_sizing", f"{corner}_{os.getpid()}")
    corner_deck.prepare(folder)
    rows = corner_deck._toml("combined_pa.limits.toml")["corner"]
    row = next(row for row in rows if row["name"] == corner)
    with open(os.path.join(folder, "pa_reference.spice"), "w") as handle:
        handle.write(text)
    lines = [f"* pa_reference sizing at {corner}",
             f".lib cornerMOSlv.lib mos_{row['process']}", f".lib cornerHBT.lib hbt_{row.get('hbt', 'typ')}",
             f".lib cornerRES.lib res_{row.get('res', 'typ')}", f".lib cornerCAP.lib cap_{row.get('cap', 'typ')}",
             f".temp {row['temp']}", ".options method=gear reltol=1e-4", ".include pa_reference.spice"]
    with open(os.path.join(folder, "run.sp"), "w") as handle:
        handle.write("\n".join(lines) + BENCH.replace("{vdd}", str(row["vdd"])))
    error = corner_deck.ngspice(folder)
    if error:
        return corner, row["vdd"], error
    log = open(os.path.join(folder, "run.log")).read()
    found = re.search(r"^result (.*)$", log, flags=re.M)
    if not found:
        return corner, row["vdd"], "no result line"
    words = found.group(1).split()
    values = dict(zip(words[::2], map(float, words[1::2])))
    missing = [name for name in PROBES if name not in values]
    if missing:
        return corner, row["vdd"], f"missing {missing}"
    return corner, row["vdd"], values


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--r1", type=float, help="R1 length, um (8 um wide); default the schematic's")
    parser.add_argument("--r2", type=float, help="R2 length, um (4 um wide); default the schematic's")
    parser.add_argument("--w10", type=float, help="M10 finger width, um")
    parser.add_argument("--w11", type=float, help="M11A and M11B finger width, um")
    parser.add_argument("--netlist", default=os.path.join(ROOT, "build", "xschem", "pa_reference.spice"))
    parser.add_argument("--corners", default=",".join(CORNERS))
    parser.add_argument("--jobs", type=int, default=3)
    parser.add_argument("--record")
    args = parser.parse_args()
    text = netlist(args)
    corners = args.corners.split(",")
    with concurrent.futures.ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda corner: run(corner, text), corners))

    sizes = re.findall(r"^XR([12]) .* l=(\S+)", text, flags=re.M)
    lines = ["pa_reference alone into stage-like diode loads (schematic), read 4.9 us after a 1 us supply ramp (ngspice outside signoff).",
             f"Commit {corner_deck.commit()}, python3 design/reference_sizing.py {' '.join(sys.argv[1:])}",
             "Lengths: " + ", ".join(f"R{name} {float(length) * 1e6:.2f} um" for name, length in sizes),
             "Headroom of M7 is VDD - v_ia against its saturation voltage vdss_m7, of M5 VDD - v_base against vdss_m5.",
             "",
             "| Corner | ia_ma | ib_ma | idet_ua | M3, uA | M5, uA | VDD - v_ia | vdss_m7 | VDD - v_base | vdss_m5 |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    failed = False
    for corner, vdd, values in results:
        if isinstance(values, str):
            lines.append(f"| {corner} | failed: {values} |")
            failed = True
            continue
        lines.append(f"| {corner} | {1e3 * values['ia_ma']:.4f} | {1e3 * values['ib_ma']:.4f} | "
                     f"{1e6 * values['idet_ua']:.3f} | {1e6 * abs(values['i_m3']):.2f} | {1e6 * abs(values['i_m5']):.2f} | {vdd - values['v_ia']:.3f} | {abs(values['vdss_m7']):.3f} | "
                     f"{vdd - values['v_base']:.3f} | {abs(values['vdss_m5']):.3f} |")
    if args.record:
        return corner_deck.record(args.record, lines, failed)
    print("\n".join(lines))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
