"""Figures of the block simulations, read from what the model's decks wrote."""

import math

import numpy as np
import skrf

from model import staircase
from pa.measure import MeasureError, phasor, read_vectors

FREQUENCY = 5.2e9
SPLITTER_Z0 = [50.0, 25.0, 25.0]
COMBINER_Z0 = [18.0, 18.0, 50.0]
STAGE_Z0 = [25.0, 18.0]


def dbm(watts):
    if watts <= 0:
        raise MeasureError(f"power of {watts:.3g} W has no dBm value")
    return 10 * math.log10(watts / 1e-3)


def three_port(data, ports, z0, name):
    s = np.empty((data["x"].size, 3, 3), complex)
    for row, i in enumerate(ports):
        for column, j in enumerate(ports):
            s[:, row, column] = data[f"s_{i}_{j}"]
    return network(data["x"], s, z0, name)


def network(frequency, s, z0, name):
    """A Network with one reference impedance per port (a plain list is ambiguous to skrf when
    there are as many frequencies as ports)."""
    z0 = np.broadcast_to(np.asarray(z0, complex), (len(frequency), len(z0)))
    return skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=s, z0=z0, name=name)


def read_dividers(path):
    """Splitter (IN, OUTA, OUTB) and combiner (INA, INB, OUT) from the divider deck's wrdata."""
    splitter_ports, combiner_ports = (1, 2, 3), (4, 5, 6)
    names = [f"s_{i}_{j}" for ports in (splitter_ports, combiner_ports) for i in ports for j in ports]
    data = read_vectors(path, names)
    for name in names:
        if not np.iscomplexobj(data[name]):
            raise MeasureError(f"{path}: {name} is not complex")
    return (three_port(data, splitter_ports, SPLITTER_Z0, "splitter"),
            three_port(data, combiner_ports, COMBINER_Z0, "combiner"))


def read_two_port(path, z0, name):
    names = ["s_1_1", "s_2_1", "s_1_2", "s_2_2"]
    data = read_vectors(path, names)
    s = np.empty((data["x"].size, 2, 2), complex)
    for name_k in names:
        if not np.iscomplexobj(data[name_k]):
            raise MeasureError(f"{path}: {name_k} is not complex")
    s[:, 0, 0], s[:, 1, 0], s[:, 0, 1], s[:, 1, 1] = (data[k] for k in names)
    return network(data["x"], s, z0, name)


def step_phasors(path, names, steps, measured_ns=staircase.MEASURED_NS):
    """Phasor of every named vector over the measured end of every step."""
    data = read_vectors(path, names)
    time = data["x"]
    stop = sum(length for _, length in steps) * 1e-9
    if time[-1] < stop * (1 - 1e-6):
        raise MeasureError(f"{path}: ends at {time[-1]:.4g} s, before the staircase's {stop:.4g} s")
    table = []
    for start, end in staircase.windows(steps, measured_ns):
        table.append({name: phasor(time, data[name], FREQUENCY, start, end) for name in names})
    return table, data


def step_means(data, name, steps, measured_ns):
    time = data["x"]
    means = []
    for start, end in staircase.windows(steps, measured_ns):
        chosen = (time >= start) & (time <= end)
        if np.count_nonzero(chosen) < 10:
            raise MeasureError(f"{name}: too few points in the window {start:.4g} to {end:.4g} s")
        means.append(float(np.trapezoid(data[name][chosen], time[chosen]) / (time[chosen][-1] - time[chosen][0])))
    return np.array(means)


def read_amplifier(path, steps):
    """Input and output power, phase and detector level at each step of the amplifier staircase."""
    names = ["v(src)", "v(rfout)", "v(vdet)", "v(vref)"]
    table, data = step_phasors(path, names, steps)
    source = np.array([row["v(src)"] for row in table])
    output = np.array([row["v(rfout)"] for row in table])
    # available power of a 50 ohm source, power into the 50 ohm load
    input_dbm = np.array([dbm(abs(v) ** 2 / (8 * 50)) for v in source])
    output_dbm = np.array([dbm(abs(v) ** 2 / (2 * 50)) for v in output])
    data["level"] = data["v(vdet)"] - data["v(vref)"]
    level = step_means(data, "level", steps, staircase.MEASURED_NS)
    return {"input_dbm": input_dbm, "output_dbm": output_dbm,
            "phase_deg": np.degrees(np.angle(output / source)), "level_v": level}


def read_stage(path, steps, ports):
    """Available input, delivered output, phase and input reflection at each step of the stage.

    The source is a Thevenin source of impedance ports.source behind the node 'drive' and the load
    is ports.load. Waves use the stage's frame: the source impedance at the input and the
    conjugate of the load at the output.
    """
    names = ["v(src)", "v(drive)", "v(in)", "v(ina)", "i(vprobe)", "v(vss)"]
    table, _ = step_phasors(path, names, steps)
    source_r = ports.source.real
    load = ports.load
    rows = []
    for row in table:
        # the source and the load return to VSS
        for node in ("v(src)", "v(drive)", "v(in)", "v(ina)"):
            row[node] -= row["v(vss)"]
        current_in = (row["v(src)"] - row["v(drive)"]) / source_r
        incident = row["v(src)"] / (2 * math.sqrt(source_r))
        outgoing = (row["v(ina)"] + np.conj(load) * row["i(vprobe)"]) / (2 * math.sqrt(load.real))
        impedance = row["v(in)"] / current_in
        reflection = (impedance - np.conj(ports.source)) / (impedance + ports.source)
        rows.append((dbm(abs(incident) ** 2 / 2), dbm(abs(outgoing) ** 2 / 2),
                     math.degrees(np.angle(outgoing / incident)), reflection))
    input_dbm, output_dbm, phase_deg, reflection = (np.array(column) for column in zip(*rows))
    return {"input_dbm": input_dbm.astype(float), "output_dbm": output_dbm.astype(float),
            "phase_deg": np.unwrap(np.radians(phase_deg.astype(float))) * 180 / math.pi,
            "reflection": reflection.astype(complex)}


def read_detector(path, steps):
    """Power into the 50 ohm termination and VDET - VREF at each step of the detector staircase."""
    names = ["v(rf)", "v(vdet)", "v(vref)"]
    table, data = step_phasors(path, names, steps, staircase.DETECTOR_MEASURED_NS)
    power = np.array([dbm(abs(row["v(rf)"]) ** 2 / (2 * 50)) for row in table])
    data["level"] = data["v(vdet)"] - data["v(vref)"]
    level = step_means(data, "level", steps, staircase.DETECTOR_MEASURED_NS)
    return {"output_dbm": power, "level_v": level}
