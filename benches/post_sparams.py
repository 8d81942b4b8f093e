"""Least gain and greatest reflections across 5.15 to 5.35 GHz, and the amplifier's Touchstone file."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import numpy as np

from pa.measure import band, main, network, read_vectors, write_touchstone

BAND = (5.15e9, 5.35e9)
SPARAMS = ["s_1_1", "s_2_1", "s_1_2", "s_2_2"]


def amplifier(folder):
    data = read_vectors(os.path.join(folder, "sparams.dat"), SPARAMS)
    return network(data["x"], *(data[name] for name in SPARAMS))


def measure(folder):
    net = band(amplifier(folder), *BAND)
    return [
        ("gain_db", float(np.min(net.s_db[:, 1, 0]))),
        ("s11_db", float(np.max(net.s_db[:, 0, 0]))),
        ("s22_db", float(np.max(net.s_db[:, 1, 1]))),
    ]


def record(folder):
    figures = measure(folder)
    write_touchstone(amplifier(folder), folder, "combined_pa", "sparams")
    return figures


if __name__ == "__main__":
    main(record)
