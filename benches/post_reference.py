#!/usr/bin/env python3
"""Start-up time of the reference alone after each supply ramp of the reference bench."""
import os
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from pa.measure import MeasureError, final_means, read_vectors, settle_all

# record file and ramp length of each supply ramp, in the order the bench runs them
RAMPS = (("reference_slow.dat", 10e-6), ("reference_fast.dat", 10e-9))
TOLERANCE = 0.02
FINAL_WINDOW = 0.1

# Final branch currents that a working reference can reach over the corners; a steady state
# outside them (a core stuck near zero, a mirror in triode) is refused.
WINDOWS = {
    "i(vsense_a)": (1.6e-3, 2.4e-3),
    "i(vsense_b)": (1.6e-3, 2.4e-3),
    "i(vsense_det)": (14e-6, 30e-6),
}
LABELS = {"i(vsense_a)": "ia_ma", "i(vsense_b)": "ib_ma", "i(vsense_det)": "idet_ua"}
SCALE = {"i(vsense_a)": 1e3, "i(vsense_b)": 1e3, "i(vsense_det)": 1e6}


def read_record(path, ramp_end):
    """(time, {name: values}) of one supply ramp."""
    data = read_vectors(path, tuple(WINDOWS))
    time = data["x"]
    if len(time) < 10:
        raise MeasureError(f"{path} has only {len(time)} samples")
    if np.any(np.diff(time) <= 0):
        raise MeasureError(f"{path}: time is not increasing")
    if time[-1] < ramp_end + 5e-6:
        raise MeasureError(f"{path} ends at {time[-1]:.3g} s, too soon after the ramp to judge settling")
    return time, {name: data[name] for name in WINDOWS}


def check_finals(finals):
    for name, value in finals.items():
        low, high = WINDOWS[name]
        if not low <= value <= high:
            raise MeasureError(f"{name} ends at {value:.4g} A, outside {low:.3g} to {high:.3g} A: "
                               "wrong bias state")


def settle_time(time, signals, ramp_end):
    """Seconds from the end of the ramp until every branch stays within 2% of its final current."""
    finals, final_start = final_means(time, signals, FINAL_WINDOW)
    check_finals(finals)
    tolerances = {name: TOLERANCE * abs(final) for name, final in finals.items()}
    return settle_all(time, signals, finals, tolerances, final_start, ramp_end), finals


def measure(folder):
    """(settle seconds, final currents) of every ramp, in the bench's order."""
    results = []
    for name, ramp_end in RAMPS:
        time, signals = read_record(os.path.join(folder, name), ramp_end)
        results.append(settle_time(time, signals, ramp_end))
    return results


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = measure(folder)
    except MeasureError as error:
        print(f"post_reference: {error}", file=sys.stderr)
        return 1
    for seconds, finals in results:
        for name, value in finals.items():
            print(f"{LABELS[name]} = {value * SCALE[name]:.5g}")
        print(f"settle_us = {seconds * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
