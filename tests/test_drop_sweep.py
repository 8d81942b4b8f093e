import importlib.util
import os
import re

import pytest

from model.simulate import SimulationError

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("drop_sweep", os.path.join(ROOT, "design", "drop_sweep.py"))
drop_sweep = importlib.util.module_from_spec(spec)
spec.loader.exec_module(drop_sweep)

NETLIST = """.subckt wilkinson_split RFIN OUTA OUTB VSS
XL1 IN ARMA coil l=1.6n
XR1 ARMA ARMB VSS rppd w=24e-6 l=10.78e-6 m=1 b=0
.ends
.subckt wilkinson_combine INA INB OUT VSS
XR1 INA INB VSS rppd w=24e-6 l=5.27e-6 m=1 b=0
XC5 INA INB cap_cmim w=23.1e-6 l=23.1e-6 m=1
.ends
"""


def length_um(text, cell):
    start, end = drop_sweep.subcircuit_span(text, cell)
    return float(re.search(r"^XR1 .* l=(\S+)e-6", text[start:end], re.M)[1])


def test_resistor_lengths_follow_the_fitted_rppd():
    text = drop_sweep.isolation(NETLIST, 120, 60)
    # 120 and 60 ohm are the first cut's 10.78 and 5.27 um within 1%
    assert length_um(text, "wilkinson_split") == pytest.approx(10.78, rel=0.01)
    assert length_um(text, "wilkinson_combine") == pytest.approx(5.27, rel=0.01)
    doubled = drop_sweep.isolation(NETLIST, 240, 120)
    assert length_um(doubled, "wilkinson_combine") > 1.9 * length_um(text, "wilkinson_combine")


def test_capacitor_is_sized_replaced_and_left_out():
    text = drop_sweep.isolation(NETLIST, combiner_pf=1.5)
    line = [row for row in text.splitlines() if row.startswith("XC5")]
    assert len(line) == 1
    side = float(re.search(r"w=(\S+)e-6", line[0])[1])
    assert side ** 2 * drop_sweep.CMIM_FF_PER_UM2 == pytest.approx(1500, rel=1e-3)
    assert "XC5" not in drop_sweep.isolation(NETLIST, combiner_pf=0.0)
    # the splitter is left alone
    assert "XC5" not in text[slice(*drop_sweep.subcircuit_span(text, "wilkinson_split"))]


def test_missing_device_or_cell_fails():
    with pytest.raises(SimulationError):
        drop_sweep.set_device(NETLIST, "wilkinson_split", "XR9", l="1e-6")
    with pytest.raises(SimulationError):
        drop_sweep.isolation(NETLIST.replace("wilkinson_combine", "other"), 120, 60)


def test_passive_corner_lines_are_swapped():
    header = ".lib /kit/cornerRES.lib res_wcs\n.lib /kit/cornerCAP.lib cap_wcs\n"
    assert drop_sweep.passives(header, res="typ") == ".lib /kit/cornerRES.lib res_typ\n.lib /kit/cornerCAP.lib cap_wcs\n"
    assert "cap_typ" in drop_sweep.passives(header, cap="typ")
