#!/usr/bin/env python3
"""Phase margin of the base bias loop from the two injection runs of bias_loop.sp."""
import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import numpy as np

from pa.measure import MeasureError, read_vectors


def fail(message):
    print(f"post_bias_loop: {message}", file=sys.stderr)
    sys.exit(1)


def read_complex(path, names):
    try:
        data = read_vectors(path, names)
    except MeasureError as error:
        fail(str(error))
    freq = data["x"]
    if np.any(np.diff(freq) <= 0):
        fail(f"garbled data file {path}: frequency not increasing")
    if not all(np.iscomplexobj(data[name]) for name in names):
        fail(f"{path}: {', '.join(names)} must be complex")
    return freq, [data[name] for name in names]


def tian_loop_gain(v_drive, v_sense, i_probe):
    # Voltage run: Vprobe lifts BDRIVEA above PROBEA by 1.
    # Current run: 1 A goes into PROBEA, and i_probe flows through Vprobe from BDRIVEA to PROBEA.
    t_voltage = -v_drive / v_sense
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
    freq_v, (v_drive, v_sense) = read_complex(os.path.join(folder, "bias_loop_v.txt"), ["v(bdrivea)", "v(probea)"])
    freq_i, (i_probe,) = read_complex(os.path.join(folder, "bias_loop_i.txt"), ["i(vprobe)"])
    if len(freq_v) != len(freq_i) or not np.allclose(freq_v, freq_i, rtol=1e-9):
        fail("the two injection runs have different frequency points")
    gain = tian_loop_gain(v_drive, v_sense, i_probe)
    margin, crossover = phase_margin(freq_v, gain)
    if margin is None:
        fail(f"loop gain never crosses unity (|T| from {abs(gain[0]):.3g} to {abs(gain[-1]):.3g})")
    print(f"loop_gain_dc_db = {20 * np.log10(abs(gain[0])):.2f}")
    print(f"crossover_mhz = {crossover / 1e6:.1f}")
    print(f"phase_margin_deg = {margin:.1f}")


if __name__ == "__main__":
    main()
