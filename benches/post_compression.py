"""P1dB and PAE from the compression staircase, with the collector headroom at P1dB."""

import os
import sys

sys.path.insert(0, os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
import numpy as np

from pa.measure import (MeasureError, available_power, dbm, delivered_power, load_power, main, mean_over,
                        p1db, phasor, plateaus, read_vectors)

FREQUENCY = 5.2e9
MEASURED = 10e-9
LEAST_STEP = 15e-9  # below the 19 ns plateau of the shortest step that benches/staircase.py writes
DEVICES = 8
UNITS = 10  # emitter units of each array device (Nx = 10)
STAGE = "xdut.xcore.xstage{}"

# short names of the vectors that compression.sp writes
VECTORS = {"env": "v(env)", "src": "v(src)", "rfin": "v(rfin)", "rfout": "v(rfout)", "vcc": "v(vcc_src)",
           "icc": "i(vcc)", "vdd": "v(vdd_src)", "idd": "i(vdd)",
           "outa": "v(xdut.xcore.outa)", "outb": "v(xdut.xcore.outb)"}
VECTORS |= {f"e{stage}{k}": f"v({STAGE.format(stage)}.e{k})" for stage in "ab" for k in range(1, DEVICES + 1)}
VECTORS |= {f"ic{stage}{k}": f"@q.{STAGE.format(stage)}.xq{k}.qnpn13g2[ic]"
            for stage in "ab" for k in range(1, DEVICES + 1)}
VECTORS |= {"det_base": "v(xdut.xcore.xdetector.db)", "vdet": "v(vdet)"}
for stage in "ab":
    VECTORS |= {f"drv{stage}": f"v({STAGE.format(stage)}.drv)", f"bdrive{stage}": f"v(xdut.bdrive{stage})",
                f"wind{stage}": f"v(xdut.xrail{stage}.wind)"}
VECTORS["sense_current"] = "i(vsense)"
COLLECTORS = [f"ic{stage}{k}" for stage in "ab" for k in range(1, DEVICES + 1)]

SENSE_VOLTS = 0.1   # across the bench's copy of the driver's sense resistor
RAIL_CHOKE_OHMS = 3.0  # DC resistance of the 6 nH rail choke in the coil model (0.5 ohm per nH)


def steps(data):
    """Available input, output and delivered input power and DC power of each step."""
    time = data["x"]
    rows = []
    for start, stop, level in plateaus(time, data["env"], LEAST_STEP):
        if level <= 0:
            continue
        window = (stop - MEASURED, stop)
        source = phasor(time, data["src"], FREQUENCY, *window)
        node = phasor(time, data["rfin"], FREQUENCY, *window)
        output = phasor(time, data["rfout"], FREQUENCY, *window)
        supply = -mean_over(time, data["vcc"] * data["icc"] + data["vdd"] * data["idd"], *window)
        rows.append((dbm(available_power(source)), dbm(load_power(output)),
                     delivered_power(node, source), supply, start, stop))
    if len(rows) < 3:
        raise MeasureError(f"{len(rows)} drive steps found in the envelope, too few")
    return np.array(rows)


def period_average(time, signal, start, stop):
    """Waveform averaged over a sliding window of one RF period, on a 10 ps grid inside [start, stop]."""
    period = 1 / FREQUENCY
    grid = np.arange(start + period / 2, stop - period / 2, 10e-12)
    if len(grid) < 2:
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s is shorter than one RF period")
    cumulative = np.concatenate([[0], np.cumsum(np.diff(time) * 0.5 * (signal[1:] + signal[:-1]))])
    later = np.interp(grid + period / 2, time, cumulative)
    earlier = np.interp(grid - period / 2, time, cumulative)
    return (later - earlier) / period


def rail_figures(data, window, prefix):
    """Peak collector-emitter voltage, net base current and least driver current of each stage."""
    time = data["x"]
    chosen = (time >= window[0]) & (time <= window[1])
    sense_ohms = SENSE_VOLTS / abs(float(np.median(data["sense_current"])))
    figures = []
    vce_peak = max(float((data[f"out{stage}"][chosen] - data[f"e{stage}{k}"][chosen]).max())
                   for stage in "ab" for k in range(1, DEVICES + 1))
    figures.append((f"vce_peak_{prefix}_v", vce_peak))
    for stage in "ab":
        base = mean_over(time, (data[f"bdrive{stage}"] - data[f"wind{stage}"]) / RAIL_CHOKE_OHMS, *window)
        driver = period_average(time, (data[f"drv{stage}"] - data[f"bdrive{stage}"]) / sense_ohms, *window)
        figures += [(f"base_current_{prefix}_{stage}_ma", 1e3 * base),
                    (f"driver_least_{prefix}_{stage}_ma", 1e3 * float(driver.min()))]
    return figures


def rail_drift(data, table, name="rail_drift"):
    """Largest change of each base rail across the measured window of a step, over the given steps."""
    figures = []
    for stage in "ab":
        drifts = []
        for stop in table[:, 5]:
            rail = period_average(data["x"], data[f"bdrive{stage}"], stop - MEASURED, stop)
            drifts.append(float(rail[-1] - rail[0]))
        worst = max(drifts, key=abs)
        figures.append((f"{name}_{stage}_mv", 1e3 * worst))
    return figures


def stage_current(data, stage, start, stop):
    return sum(mean_over(data["x"], data[f"ic{stage}{k}"], start, stop) for k in range(1, DEVICES + 1))


def measure(folder):
    columns = read_vectors(os.path.join(folder, "compression.dat"), list(VECTORS.values()))
    data = {"x": columns["x"], **{name: columns[vector] for name, vector in VECTORS.items()}}
    time = data["x"]
    table = steps(data)
    pin, pout, delivered, supply = table[:, 0], table[:, 1], table[:, 2], table[:, 3]
    p1db_out, p1db_in = p1db(pin, pout)

    # PAE interpolated at the 1 dB point
    pae = 100 * (1e-3 * 10 ** (pout / 10) - delivered) / supply
    pae_at_p1db = float(np.interp(p1db_in, pin, pae))

    # Collector headroom in the step nearest P1dB
    nearest = int(np.argmin(np.abs(pin - p1db_in)))
    window = (table[nearest, 5] - MEASURED, table[nearest, 5])
    chosen = (time >= window[0]) & (time <= window[1])
    collector_dc = min(mean_over(time, data["outa"], *window), mean_over(time, data["outb"], *window))
    collector_least = float(min(data["outa"][chosen].min(), data["outb"][chosen].min()))
    vce_least = float(min((data[f"out{stage}"][chosen] - data[f"e{stage}{k}"][chosen]).min()
                          for stage in "ab" for k in range(1, DEVICES + 1)))
    peak_unit = float(max(data[name][chosen].max() for name in COLLECTORS)) / UNITS

    # Detector junction stress at the top step
    top = (time >= table[-1, 5] - MEASURED) & (time <= table[-1, 5])
    detector_vbe_least = float((data["det_base"][top] - data["vdet"][top]).min())

    # Supply and stage current drift over the held overdrive step
    start, stop = table[-1, 4], table[-1, 5]
    first = mean_over(time, data["icc"], start + 5e-9, start + 15e-9)
    last = mean_over(time, data["icc"], stop - 10e-9, stop)
    drift = 100 * (last - first) / first
    stage_drift = []
    for stage in "ab":
        first = stage_current(data, stage, start + 5e-9, start + 15e-9)
        last = stage_current(data, stage, stop - 10e-9, stop)
        stage_drift.append((f"overdrive_stage_{stage}_drift_pct", 100 * (last - first) / first))

    # Base rail at the P1dB step and over the held overdrive step. The staircase's windows set P1dB,
    # so their drift is printed apart from the overdrive step's, which the stage drift above covers.
    rail = (rail_figures(data, window, "p1db") + rail_figures(data, (start, stop), "top")
            + rail_drift(data, table[:-1]) + rail_drift(data, table[-1:], "overdrive_rail_drift"))

    return [
        ("p1db_dbm", p1db_out),
        ("pae_pct", pae_at_p1db),
        ("gain_small_signal_db", float(pout[0] - pin[0])),
        ("p1db_input_dbm", p1db_in),
        ("collector_dc_v", collector_dc),
        ("collector_least_v", collector_least),
        ("vce_least_v", vce_least),
        ("peak_ic_per_unit_ma", 1e3 * peak_unit),
        ("detector_vbe_least_v", detector_vbe_least),
        ("overdrive_icc_drift_pct", drift),
        *stage_drift,
        *rail,
    ]


if __name__ == "__main__":
    main(measure)
