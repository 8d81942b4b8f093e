"""Output power and detector drop with either branch disabled, against both on."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from pa.measure import MeasureError, dbm, load_power, main, mean_over, phasor, read_vectors

FREQUENCY = 5.2e9
WINDOW = (10e-9, 20e-9)


def state(path):
    """Output power (dBm), detector level VDET - VREF (V) and VCC current (A)."""
    data = read_vectors(path, ["v(rfout)", "v(vdet)", "v(vref)", "i(vcc)"])
    time = data["x"]
    output = dbm(load_power(phasor(time, data["v(rfout)"], FREQUENCY, *WINDOW)))
    level = mean_over(time, data["v(vdet)"] - data["v(vref)"], *WINDOW)
    return output, level, -mean_over(time, data["i(vcc)"], *WINDOW)


def measure(folder):
    both_power, both_level, both_icc = state(os.path.join(folder, "testmode_both.dat"))
    if both_level <= 0:
        raise MeasureError(f"detector level {both_level:.4g} V with both branches on, no reading to compare")
    figures = [("pout_both_dbm", both_power), ("detector_both_v", both_level), ("icc_both_ma", 1e3 * both_icc)]
    for branch in ["a", "b"]:
        power, level, icc = state(os.path.join(folder, f"testmode_{branch}_disabled.dat"))
        figures += [
            ("drop_db", both_power - power),
            ("detector_drop_pct", 100 * (1 - level / both_level)),
            (f"icc_{branch}_disabled_ma", 1e3 * icc),
        ]
    return figures


if __name__ == "__main__":
    main(measure)
