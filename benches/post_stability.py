"""Least K and greatest |delta| from 1 to 20 GHz, one value for each state."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import numpy as np

from pa.measure import band, main, network, read_wrdata, rollett

STATES = ["both", "a_disabled", "b_disabled"]
BAND = (1e9, 20e9)


def measure(folder):
    figures = []
    for state in STATES:
        data = read_wrdata(os.path.join(folder, f"stability_{state}.dat"), ["s11", "s21", "s12", "s22"],
                           complex_values=True)
        k, delta = rollett(band(network(data["x"], data["s11"], data["s21"], data["s12"], data["s22"]), *BAND))
        figures += [("k_min", float(np.min(k))), ("delta_max", float(np.max(delta)))]
    return figures


if __name__ == "__main__":
    main(measure)
