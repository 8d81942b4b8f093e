"""Least K and greatest |delta| from 1 to 20 GHz, one value for each state, and a Touchstone file of each."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import numpy as np

from pa.measure import band, main, network, read_vectors, rollett, write_touchstone

STATES = ["both", "a_disabled", "b_disabled"]
BAND = (1e9, 20e9)
SPARAMS = ["s_1_1", "s_2_1", "s_1_2", "s_2_2"]


def amplifier(folder, state):
    data = read_vectors(os.path.join(folder, f"stability_{state}.dat"), SPARAMS)
    return network(data["x"], *(data[name] for name in SPARAMS))


def measure(folder):
    figures = []
    for state in STATES:
        k, delta = rollett(band(amplifier(folder, state), *BAND))
        figures += [("k_min", float(np.min(k))), ("delta_max", float(np.max(delta)))]
    return figures


def record(folder):
    figures = measure(folder)
    for state in STATES:
        write_touchstone(amplifier(folder, state), folder, f"combined_pa_{state}", "stability")
    return figures


if __name__ == "__main__":
    main(record)
