"""Figures from what the benches' ngspice runs wrote with wrdata."""

import math
import os
import re
import sys

import numpy as np
import skrf


class MeasureError(Exception):
    pass


# Reading simulator output

SCALES = ("time", "frequency", "v-sweep", "i-sweep", "temp-sweep", "res-sweep")


def read_vectors(path, names):
    """Vectors of a wrdata file written with wr_singlescale and wr_vecnames, by name.

    names are as ngspice writes them in the header, which is as the deck wrote them in its wrdata
    line (v(rfout), i(vcc), s_2_1, @q.xdut.xcore.xstagea.xq1.qnpn13g2[ic]), matched without case.
    A complex vector has two columns under its name, real then imaginary. The scale comes back
    as 'x'.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file; the simulation did not write it")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty")
    header = [label.lower() for label in lines[0].split()]
    if header[0] not in SCALES:
        raise MeasureError(f"{path}: no scale in the header line (set wr_vecnames and wr_singlescale)")
    if header.count(header[0]) > 1:
        raise MeasureError(f"{path}: the scale {header[0]} comes more than once (set wr_singlescale)")

    rows = []
    for number, line in enumerate(lines[1:], 2):
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: not a row of numbers: {line.strip()[:60]}")
        if len(values) != len(header):
            raise MeasureError(f"{path}:{number}: {len(values)} columns under a header of {len(header)}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: {len(rows)} rows of data, too few to measure")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise MeasureError(f"{path}: holds nan or inf")

    # A transient holds real vectors only, so a name twice there is a vector written twice.
    columns = {"x": table[:, 0]}
    for name in names:
        places = [index for index, label in enumerate(header) if label == name.lower()]
        if len(places) == 1:
            columns[name] = table[:, places[0]]
        elif len(places) == 2 and places[1] == places[0] + 1 and header[0] != "time":
            columns[name] = table[:, places[0]] + 1j * table[:, places[1]]
        elif not places:
            raise MeasureError(f"{path}: no vector {name} in the header")
        else:
            raise MeasureError(f"{path}: {len(places)} columns named {name} in the header")
    return columns


# Tones

def phasor(time, signal, frequency, start, stop):
    """Complex amplitude of the tone at frequency over whole periods in [start, stop].

    The waveform is resampled on a uniform grid and fitted by least squares to
    a cos + b sin + c, so the result is a peak amplitude with its phase
    (signal = Re(result * exp(j w t))).
    """
    period = 1.0 / frequency
    periods = math.floor((stop - start) / period + 1e-9)
    if periods < 1:
        raise MeasureError(f"window of {stop - start:.3g} s holds no whole period of {frequency:.4g} Hz")
    if start < time[0] or start + periods * period > time[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the simulated time")
    count = 64 * periods
    grid = start + np.arange(count) * (periods * period / count)
    values = np.interp(grid, time, signal)
    omega = 2 * math.pi * frequency
    basis = np.column_stack([np.cos(omega * grid), np.sin(omega * grid), np.ones_like(grid)])
    (a, b, _), *_ = np.linalg.lstsq(basis, values, rcond=None)
    return complex(a, -b)


def mean_over(time, signal, start, stop):
    """Time average of a waveform over [start, stop], trapezoidal."""
    if stop <= start or start < time[0] or stop > time[-1] * (1 + 1e-12):
        raise MeasureError(f"window {start:.4g} to {stop:.4g} s lies outside the simulated time")
    grid = np.linspace(start, stop, 2001)
    return float(np.trapezoid(np.interp(grid, time, signal), grid) / (stop - start))


def dbm(watts):
    if watts <= 0:
        raise MeasureError(f"power of {watts:.3g} W has no dBm value")
    return 10 * math.log10(watts / 1e-3)


def load_power(vpeak, resistance=50.0):
    """Power of a tone of complex peak amplitude vpeak into a resistor."""
    return abs(vpeak) ** 2 / (2 * resistance)


def available_power(source_peak, resistance=50.0):
    """Available power of a source of open-circuit peak amplitude source_peak."""
    return abs(source_peak) ** 2 / (8 * resistance)


def delivered_power(v_node, v_source, resistance=50.0):
    """Power into a port fed from v_source through a series resistance."""
    current = (v_source - v_node) / resistance
    return 0.5 * (v_node * current.conjugate()).real


# Compression

def p1db(input_dbm, output_dbm):
    """Output power where the gain has fallen 1 dB below its small-signal value.

    The small-signal gain is that of the lowest drive. Between the two steps
    that bracket the 1 dB point the gain is interpolated linearly in dB.
    """
    input_dbm = np.asarray(input_dbm, float)
    output_dbm = np.asarray(output_dbm, float)
    if input_dbm.size < 3 or input_dbm.size != output_dbm.size:
        raise MeasureError("a compression curve needs at least three steps of input and output")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasureError("the input steps must rise")
    compression = (output_dbm - input_dbm) - (output_dbm[0] - input_dbm[0])
    below = np.nonzero(compression <= -1.0)[0]
    if below.size == 0:
        raise MeasureError(f"gain never fell by 1 dB (least {compression.min():.2f} dB) up to {input_dbm[-1]:.1f} dBm")
    upper = below[0]
    if upper == 0:
        raise MeasureError("compressed by 1 dB at the first step")
    lower = upper - 1
    share = (-1.0 - compression[lower]) / (compression[upper] - compression[lower])
    return float(output_dbm[lower] + share * (output_dbm[upper] - output_dbm[lower])), \
        float(input_dbm[lower] + share * (input_dbm[upper] - input_dbm[lower]))


def plateaus(time, level, least_length):
    """(start, stop, level) of each stretch where level holds still for least_length or more."""
    steps = []
    edges = np.nonzero(np.abs(np.diff(level)) > 1e-9 * max(1.0, np.max(np.abs(level))))[0]
    bounds = [0] + list(edges + 1) + [len(level) - 1]
    for first, last in zip(bounds[:-1], bounds[1:]):
        if time[last] - time[first] >= least_length:
            steps.append((time[first], time[last], float(level[first])))
    return steps


# Two-ports

def network(frequency, s11, s21, s12, s22, z0=50.0):
    s = np.stack([np.stack([s11, s12], -1), np.stack([s21, s22], -1)], -2)
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0)


def rollett(net):
    """Rollett K and |delta| at each frequency of a two-port."""
    s = net.s
    delta = s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]
    k = (1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + np.abs(delta) ** 2) / \
        (2 * np.abs(s[:, 0, 1] * s[:, 1, 0]))
    return k, np.abs(delta)


def band(net, low, high):
    """The part of a network from low to high (Hz), which must hold points."""
    chosen = (net.f >= low * (1 - 1e-9)) & (net.f <= high * (1 + 1e-9))
    if not np.any(chosen):
        raise MeasureError(f"no frequency point from {low:.4g} to {high:.4g} Hz")
    return net[chosen]


def netlists(folder):
    """Extracted and schematic cells of a signoff run, read from the run's cells.spice.

    signoff heads each cell there with a line "* NAME" or "* NAME, extracted by TOOL".
    """
    path = os.path.join(folder, "cells.spice")
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file, so the run's netlists are unknown")
    with open(path) as handle:
        lines = handle.read().splitlines()
    extracted, schematic = [], []
    for line, following in zip(lines, lines[1:]):
        match = re.fullmatch(r"\* (\w+)(, extracted by \w+)?", line.strip())
        if match and following.lower().startswith(".subckt") and match[1] not in extracted + schematic:
            (extracted if match[2] else schematic).append(match[1])
    if not extracted + schematic:
        raise MeasureError(f"{path}: no cell labels found")
    return extracted, schematic


def write_touchstone(net, folder, name, bench):
    """Writes net as folder/name.s2p, with comment lines naming the bench, corner and netlists."""
    corner = os.environ.get("SIGNOFF_CORNER")
    if not corner:
        raise MeasureError("SIGNOFF_CORNER is not set, so the Touchstone file can't name its corner")
    extracted, schematic = netlists(folder)
    net = net.copy()
    net.comments = (f"{name} from the {bench} bench at corner {corner}\n"
                    f"extracted: {', '.join(extracted) or 'none'}; schematic: {', '.join(schematic) or 'none'}")
    net.write_touchstone(os.path.join(folder, f"{name}.s2p"), skrf_comment=False, form="ri")


# Settling

def settle_time(time, signal, final_window, tolerance, after):
    """Time after 'after' from which signal stays within tolerance of its final value."""
    final = mean_over(time, signal, time[-1] - final_window, time[-1])
    outside = np.nonzero((np.abs(signal - final) > tolerance) & (time >= after))[0]
    if outside.size == 0:
        return 0.0
    last = outside[-1]
    if time[last] >= time[-1] - final_window:
        raise MeasureError("the signal has not settled by the end of the run")
    return float(time[last + 1] - after)


def final_means(time, signals, fraction):
    """Mean of each signal over the last fraction of the record, and the time that part starts."""
    time = np.asarray(time)
    start = time[-1] - fraction * (time[-1] - time[0])
    final_part = time >= start
    return {name: float(np.mean(np.asarray(values)[final_part])) for name, values in signals.items()}, start


def settle_all(time, signals, finals, tolerances, final_start, after):
    """Time after 'after' from which every signal stays within its tolerance of its final value."""
    time = np.asarray(time)
    settled = after
    for name, values in signals.items():
        outside = np.nonzero(np.abs(np.asarray(values) - finals[name]) > tolerances[name])[0]
        if outside.size == 0:
            continue
        last = outside[-1]
        if time[last] >= final_start:
            raise MeasureError(f"{name} never settles within {tolerances[name]:.3g} of {finals[name]:.6g}")
        settled = max(settled, time[last + 1])
    return float(settled - after)


# Post scripts

def run_dir():
    folder = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) > 1 else "")
    if not folder or not os.path.isdir(folder):
        raise MeasureError("no run folder: set SIGNOFF_DIR or give it as the argument")
    return folder


def report(figures):
    for name, value in figures:
        if value is None or not math.isfinite(value):
            raise MeasureError(f"{name} has no finite value")
        print(f"{name} = {value:.6g}")


def main(measure):
    """Run a post script's measure(folder) -> [(name, value)] and print its figures."""
    try:
        report(measure(run_dir()))
    except MeasureError as error:
        print(f"measurement failed: {error}", file=sys.stderr)
        sys.exit(1)
