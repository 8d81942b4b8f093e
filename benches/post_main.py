"""Gain of the main bench and the supply currents while it amplifies."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from pa.measure import available_power, dbm, load_power, main, mean_over, phasor, read_wrdata

FREQUENCY = 5.2e9
WINDOW = (10e-9, 12e-9)


def measure(folder):
    data = read_wrdata(os.path.join(folder, "main.dat"), ["src", "rfin", "rfout", "icc", "idd"])
    time = data["x"]
    source = phasor(time, data["src"], FREQUENCY, *WINDOW)
    output = phasor(time, data["rfout"], FREQUENCY, *WINDOW)
    gain = dbm(load_power(output)) - dbm(available_power(source))
    return [
        ("gain_db", gain),
        ("pout_dbm", dbm(load_power(output))),
        ("icc_ma", -1e3 * mean_over(time, data["icc"], *WINDOW)),
        ("idd_ma", -1e3 * mean_over(time, data["idd"], *WINDOW)),
    ]


if __name__ == "__main__":
    main(measure)
