"""Drop of the detector level VDET - VREF when the RF power falls by 4.5 dB."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from pa.measure import MeasureError, main, mean_over, read_vectors

# record file of each power, in the order the bench runs them
RECORDS = (("high", "detector_high.dat"), ("low", "detector_low.dat"))

# The level is taken over the last 10 ns, and the 10 ns before must agree with it, so a level
# still charging or discharging the hold capacitors is refused.
FINAL = (50e-9, 60e-9)
EARLIER = (40e-9, 50e-9)
SETTLE_TOL = 0.01

# The replica cancels the follower's Vbe to a few mV under mismatch, and the hold ripple is about
# 3 mV peak to peak, so a level under 20 mV says nothing about the RF.
LEAST_LEVEL_V = 0.02


def level(path):
    """VDET - VREF (V) over the final window, checked against the window before it."""
    data = read_vectors(path, ["v(vdet)", "v(vref)"])
    time = data["x"]
    difference = data["v(vdet)"] - data["v(vref)"]
    final = mean_over(time, difference, *FINAL)
    earlier = mean_over(time, difference, *EARLIER)
    if final < LEAST_LEVEL_V:
        raise MeasureError(f"{path}: level {1e3 * final:.3g} mV, under the {1e3 * LEAST_LEVEL_V:.3g} mV that means a reading")
    if abs(final - earlier) > SETTLE_TOL * final:
        raise MeasureError(f"{path}: level moved from {1e3 * earlier:.4g} to {1e3 * final:.4g} mV between the last two "
                           f"windows, so it has not settled")
    return final, final - earlier


def measure(folder):
    levels = {}
    figures = []
    for name, record in RECORDS:
        value, drift = level(os.path.join(folder, record))
        levels[name] = value
        figures += [(f"level_{name}_mv", 1e3 * value), (f"drift_{name}_mv", 1e3 * drift)]
    figures.append(("drop_pct", 100 * (1 - levels["low"] / levels["high"])))
    return figures


if __name__ == "__main__":
    main(measure)
