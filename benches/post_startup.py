#!/usr/bin/env python3
"""Start-up settling time after the supply ramp of the startup bench."""
import math
import os
import sys

RAMP_END_S = 1e-6
RAIL_TOL_V = 2e-3
CURRENT_TOL = 0.02
FINAL_WINDOW = 0.1
COLUMNS = ("v(bfeeda)", "v(bfeedb)", "i(vcc)")

# a rail below this, or a supply current below this, means the bias never came up
MIN_RAIL_V = 0.3
MIN_CURRENT_A = 1e-3


class MeasurementError(Exception):
    pass


def read_record(path):
    """Return (time, {name: values}) from a wrdata file written with wr_singlescale and wr_vecnames."""
    if not os.path.isfile(path):
        raise MeasurementError(f"{path} is missing")
    with open(path) as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise MeasurementError(f"{path} is empty")
    header = [name.lower() for name in lines[0]]
    missing = [name for name in COLUMNS if name not in header]
    if missing:
        raise MeasurementError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(header):
            raise MeasurementError(f"{path} line {number}: {len(fields)} fields, expected {len(header)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasurementError(f"{path} line {number}: not a number") from None
        if not all(math.isfinite(value) for value in values):
            raise MeasurementError(f"{path} line {number}: value not finite")
        rows.append(values)
    if len(rows) < 10:
        raise MeasurementError(f"{path} has only {len(rows)} samples")
    time = [row[0] for row in rows]
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise MeasurementError(f"{path}: time is not increasing")
    if time[-1] < RAMP_END_S * 2:
        raise MeasurementError(f"{path} ends at {time[-1]:.3g} s, before the signals can settle")
    signals = {name: [row[header.index(name)] for row in rows] for name in COLUMNS}
    return time, signals


def settle_time(time, signals):
    """Seconds from the end of the ramp until every signal stays within its tolerance of its final value."""
    start_final = time[-1] - FINAL_WINDOW * (time[-1] - time[0])
    final_index = next(k for k, t in enumerate(time) if t >= start_final)

    last_outside = -1
    for name, values in signals.items():
        tail = values[final_index:]
        final = sum(tail) / len(tail)
        tolerance = CURRENT_TOL * abs(final) if name.startswith("i(") else RAIL_TOL_V
        if name.startswith("i(") and abs(final) < MIN_CURRENT_A:
            raise MeasurementError(f"{name} ends at {final:.3g} A: the amplifier did not start")
        if name.startswith("v(") and final < MIN_RAIL_V:
            raise MeasurementError(f"{name} ends at {final:.3g} V: the bias did not start")
        outside = [k for k, value in enumerate(values) if abs(value - final) > tolerance]
        if outside and outside[-1] >= final_index:
            raise MeasurementError(f"{name} never settles within {tolerance:.3g} of {final:.6g}")
        if outside:
            last_outside = max(last_outside, outside[-1])

    settled_at = time[last_outside + 1] if last_outside >= 0 else time[0]
    return max(0.0, settled_at - RAMP_END_S)


def main(argv):
    folder = os.environ.get("SIGNOFF_DIR", ".")
    path = argv[1] if len(argv) > 1 else os.path.join(folder, "startup.dat")
    try:
        time, signals = read_record(path)
        seconds = settle_time(time, signals)
    except MeasurementError as error:
        print(f"post_startup: {error}", file=sys.stderr)
        return 1
    print(f"settle_us = {seconds * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
