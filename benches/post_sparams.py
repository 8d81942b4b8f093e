"""Least gain and greatest reflections across 5.15 to 5.35 GHz."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import numpy as np

from pa.measure import band, main, network, read_wrdata

BAND = (5.15e9, 5.35e9)


def measure(folder):
    data = read_wrdata(os.path.join(folder, "sparams.dat"), ["s11", "s21", "s12", "s22"], complex_values=True)
    net = band(network(data["x"], data["s11"], data["s21"], data["s12"], data["s22"]), *BAND)
    return [
        ("gain_db", float(np.min(net.s_db[:, 1, 0]))),
        ("s11_db", float(np.max(net.s_db[:, 0, 0]))),
        ("s22_db", float(np.max(net.s_db[:, 1, 1]))),
    ]


if __name__ == "__main__":
    main(measure)
