#!/usr/bin/env python3
"""Start-up settling time after each supply ramp of the startup bench."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
from pa.measure import MeasureError, final_means, read_vectors, settle_all

# record file and ramp length of each supply ramp, in the order the bench runs them
RAMPS = (("startup_slow.dat", 1e-6), ("startup_fast.dat", 10e-9))
COLUMNS = ("v(xdut.bfeeda)", "v(xdut.bfeedb)", "i(vcc)")
RAIL_TOL_V = 2e-3
CURRENT_TOL = 0.02
FINAL_WINDOW = 0.1

# The dc bench draws 90 to 108 mA from VCC over the corners and crossings (98.7 mA at tt), so a
# final current outside 80 to 120 mA is a wrong bias state, such as a stalled reference or a stage
# that never turned on, even when it is steady.
ICC_MIN_A = 80e-3
ICC_MAX_A = 120e-3
MIN_RAIL_V = 0.3


def read_record(path, ramp_end):
    """(time, {name: values}) of one supply ramp."""
    data = read_vectors(path, COLUMNS)
    time = list(data["x"])
    if len(time) < 10:
        raise MeasureError(f"{path} has only {len(time)} samples")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasureError(f"{path}: time is not increasing")
    if time[-1] < ramp_end * 2:
        raise MeasureError(f"{path} ends at {time[-1]:.3g} s, before the signals can settle")
    return time, {name: list(data[name]) for name in COLUMNS}


def check_bias(finals):
    """Refuse a final state that is steady but not the amplifier's bias."""
    supply_current = -finals["i(vcc)"]
    if not ICC_MIN_A <= supply_current <= ICC_MAX_A:
        raise MeasureError(f"VCC current ends at {supply_current * 1e3:.4g} mA, outside "
                           f"{ICC_MIN_A * 1e3:.0f} to {ICC_MAX_A * 1e3:.0f} mA: wrong bias state")
    for name, value in finals.items():
        if name.startswith("v(") and value < MIN_RAIL_V:
            raise MeasureError(f"{name} ends at {value:.3g} V: the bias did not start")
    return supply_current


def settle_time(time, signals, ramp_end):
    """Seconds from the end of the ramp until every signal stays within its tolerance of its final value."""
    finals, final_start = final_means(time, signals, FINAL_WINDOW)
    check_bias(finals)
    tolerances = {name: CURRENT_TOL * abs(final) if name.startswith("i(") else RAIL_TOL_V
                  for name, final in finals.items()}
    return settle_all(time, signals, finals, tolerances, final_start, ramp_end)


def measure(folder):
    """(settle seconds, final VCC current) of every ramp, in the bench's order."""
    results = []
    for name, ramp_end in RAMPS:
        time, signals = read_record(os.path.join(folder, name), ramp_end)
        finals, _ = final_means(time, signals, FINAL_WINDOW)
        results.append((settle_time(time, signals, ramp_end), check_bias(finals)))
    return results


def main(argv):
    folder = argv[1] if len(argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        results = measure(folder)
    except MeasureError as error:
        print(f"post_startup: {error}", file=sys.stderr)
        return 1
    for (name, _), (seconds, current) in zip(RAMPS, results):
        label = name.removeprefix("startup_").removesuffix(".dat")
        print(f"icc_{label}_ramp_ma = {current * 1e3:.5g}")
        print(f"settle_us = {seconds * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
