#!/usr/bin/env python3
"""Phase margin of the base bias loop from the two injection runs of bias_loop.sp."""
import os
import sys

import numpy as np


def fail(message):
    print(f"post_bias_loop: {message}", file=sys.stderr)
    sys.exit(1)


def read_complex(path, count):
    if not os.path.isfile(path):
        fail(f"missing data file {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        fail(f"garbled data file {path}: {error}")
    if data.size == 0:
        fail(f"empty data file {path}")
    if data.shape[1] != 3 * count or not np.all(np.isfinite(data)):
        fail(f"garbled data file {path}: {data.shape[1]} columns, {3 * count} expected")
    freq = data[:, 0]
    if len(freq) < 2 or np.any(np.diff(freq) <= 0):
        fail(f"garbled data file {path}: frequency not increasing")
    vectors = [data[:, 3 * k + 1] + 1j * data[:, 3 * k + 2] for k in range(count)]
    return freq, vectors


def tian_loop_gain(v_drive, v_feed, i_probe):
    # Voltage run: the probe source lifts BDRIVE above BFEED by 1.
    # Current run: 1 A is pushed into BFEED and i_probe flows from BDRIVE into BFEED.
    t_voltage = -v_drive / v_feed
    t_current = -i_probe / (1 + i_probe)
    return (t_voltage * t_current - 1) / (t_voltage + t_current + 2)


def phase_margin(freq, gain):
    magnitude = np.abs(gain)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if magnitude[0] < 1 or len(below) == 0:
        return None, None
    k = below[0]
    phase = np.unwrap(np.angle(gain))
    # phase at DC is 0 for negative feedback in this sign convention
    phase -= 2 * np.pi * np.round(phase[0] / (2 * np.pi))
    weight = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    log_f = np.log(freq[k]) + weight * (np.log(freq[k + 1]) - np.log(freq[k]))
    crossing_phase = phase[k] + weight * (phase[k + 1] - phase[k])
    return 180 + np.degrees(crossing_phase), np.exp(log_f)


def main():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    freq_v, (v_drive, v_feed) = read_complex(os.path.join(folder, "bias_loop_v.txt"), 2)
    freq_i, (i_probe,) = read_complex(os.path.join(folder, "bias_loop_i.txt"), 1)
    if len(freq_v) != len(freq_i) or not np.allclose(freq_v, freq_i, rtol=1e-9):
        fail("the two injection runs have different frequency points")
    gain = tian_loop_gain(v_drive, v_feed, i_probe)
    margin, crossover = phase_margin(freq_v, gain)
    if margin is None:
        fail(f"loop gain never crosses unity (|T| from {abs(gain[0]):.3g} to {abs(gain[-1]):.3g})")
    print(f"loop_gain_dc_db = {20 * np.log10(abs(gain[0])):.2f}")
    print(f"crossover_mhz = {crossover / 1e6:.1f}")
    print(f"phase_margin_deg = {margin:.1f}")


if __name__ == "__main__":
    main()
