"""DC power with both branches on, the VCC current of each half alone, and their ratio."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from pa.measure import MeasureError, main, mean_over, read_vectors

WINDOW = (150e-9, 200e-9)


def supplies(path):
    """Mean power and mean VCC and VDD currents over the window."""
    data = read_vectors(path, ["v(vcc_src)", "i(vcc)", "v(vdd_src)", "i(vdd)"])
    time = data["x"]
    power = -mean_over(time, data["v(vcc_src)"] * data["i(vcc)"] + data["v(vdd_src)"] * data["i(vdd)"], *WINDOW)
    return power, -mean_over(time, data["i(vcc)"], *WINDOW), -mean_over(time, data["i(vdd)"], *WINDOW)


def measure(folder):
    power, icc, idd = supplies(os.path.join(folder, "dc_both.dat"))
    _, icc_b_alone, _ = supplies(os.path.join(folder, "dc_a_disabled.dat"))
    _, icc_a_alone, _ = supplies(os.path.join(folder, "dc_b_disabled.dat"))
    if icc_a_alone <= 0 or icc_b_alone <= 0:
        raise MeasureError(f"a half alone draws no VCC current (a {icc_a_alone:.3g} A, b {icc_b_alone:.3g} A)")
    return [
        ("power_mw", 1e3 * power),
        ("icc_ma", 1e3 * icc),
        ("idd_ma", 1e3 * idd),
        ("icc_a_alone_ma", 1e3 * icc_a_alone),
        ("icc_b_alone_ma", 1e3 * icc_b_alone),
        ("half_ratio", icc_a_alone / icc_b_alone),
    ]


if __name__ == "__main__":
    main(measure)
