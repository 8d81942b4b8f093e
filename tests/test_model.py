import math
import os

import numpy as np
import pytest
import skrf

from model import behaviour, blocks, ofdm, staircase
from model.behaviour import Amplifier, Ports, Stage, fit_stage, wave, wave_dbm
from model.bench import port_elements
from model.simulate import Run, SimulationError, failure_line
from pa.measure import MeasureError, p1db

CASES = os.path.join(os.path.dirname(__file__), "cases")
F = 5.2e9

KNOWN = Stage(gain=10 ** (15 / 20), saturation=wave(15.0), smoothness=2.0, phase_small=math.radians(130),
              phase_swing=math.radians(-8), phase_knee=wave(3.0), phase_order=3.0)


def rapp_p1db_dbm(stage):
    """Output P1dB of a Rapp stage: (g a / s)^(2p) = 10^(p/10) - 1 at 1 dB of compression."""
    linear = stage.saturation * (10 ** (stage.smoothness / 10) - 1) ** (1 / (2 * stage.smoothness))
    return float(wave_dbm(linear * 10 ** (-1 / 20)))


def ideal_dividers():
    """Lossless matched Wilkinsons with ideal isolation, at the model's reference impedances."""
    frequency = [5.0e9, F, 5.4e9]
    arm = -1j / math.sqrt(2)
    s = np.zeros((3, 3, 3), complex)
    s[:, 0, 1] = s[:, 1, 0] = s[:, 0, 2] = s[:, 2, 0] = arm
    splitter = blocks.network(frequency, s, blocks.SPLITTER_Z0, "splitter")
    s = np.zeros((3, 3, 3), complex)
    s[:, 2, 0] = s[:, 0, 2] = s[:, 2, 1] = s[:, 1, 2] = arm
    combiner = blocks.network(frequency, s, blocks.COMBINER_Z0, "combiner")
    return splitter, combiner


def staircase_of(stage, levels):
    out = stage(wave(levels))
    return wave_dbm(out), np.degrees(np.angle(out) - np.angle(wave(levels)))


# Stage fit and the amplifier's prediction

def test_rapp_p1db_formula_against_the_curve():
    levels = np.linspace(-20, 10, 3001)
    output, _ = staircase_of(KNOWN, levels)
    compression = (output - levels) - 15
    assert float(np.interp(-1.0, compression[::-1], output[::-1])) == pytest.approx(rapp_p1db_dbm(KNOWN), abs=1e-3)


def test_fit_recovers_a_known_stage():
    levels = np.array(staircase.AMPLIFIER_COARSE_DBM + staircase.AMPLIFIER_FINE_DBM + staircase.STAGE_EXTRA_DBM) - 4
    output, phase = staircase_of(KNOWN, levels)
    fitted = fit_stage(levels, output, phase)
    assert 20 * math.log10(fitted.gain) == pytest.approx(15.0, abs=1e-3)
    assert fitted.smoothness == pytest.approx(2.0, rel=1e-3)
    assert float(wave_dbm(fitted.saturation)) == pytest.approx(15.0, abs=1e-3)
    for level in (-10.0, 0.0, 5.0):
        assert math.degrees(fitted.phase(wave(level))) == pytest.approx(math.degrees(KNOWN.phase(wave(level))), abs=0.01)


def test_amplifier_p1db_and_am_pm_of_a_known_stage():
    # Two stages through ideal dividers: 3.01 dB more output P1dB, at twice the input power
    splitter, combiner = ideal_dividers()
    stage_levels = np.linspace(-17, 6, 40)
    output, phase = staircase_of(KNOWN, stage_levels)
    model = Amplifier(fit_stage(stage_levels, output, phase), splitter, combiner, F)
    steps = np.array(staircase.AMPLIFIER_COARSE_DBM + staircase.AMPLIFIER_FINE_DBM) + 3
    model_output, model_phase = model.compression(steps)
    predicted, _ = p1db(steps, model_output)
    assert predicted == pytest.approx(rapp_p1db_dbm(KNOWN) + 10 * math.log10(2), abs=0.03)
    # each branch gets half the input power, and the two dividers turn the phase by -180 degrees
    halved = wave(steps - 10 * math.log10(2))
    expected = np.degrees(KNOWN.phase(halved)) - 180
    assert np.allclose((model_phase - expected + 180) % 360 - 180, 0, atol=0.02)


def test_disabled_branch_of_ideal_dividers_drops_6_db():
    # A disabled stage that is matched and passes nothing leaves one branch into an ideal combiner.
    splitter, combiner = ideal_dividers()
    disabled = blocks.network(splitter.f, np.zeros((3, 2, 2), complex), blocks.STAGE_Z0, "disabled")
    levels = np.linspace(-30, -20, 8)
    output, phase = staircase_of(KNOWN, levels)
    model = Amplifier(fit_stage(levels, output, phase), splitter, combiner, F, disabled=disabled)
    drive = wave(-25.0)
    both = float(wave_dbm(model.output(drive)))
    for branch in "ab":
        assert both - float(wave_dbm(model.output_disabled(drive, branch))) == pytest.approx(6.02, abs=0.01)


def test_even_impedance_and_renormalization_match_the_branch():
    # A splitter port that sees 30 + 10j ohm in even mode looks matched at the conjugate reference.
    z_even = 30 + 10j
    gamma = (z_even - 25) / (z_even + 25)
    s = np.array([[[0, 0.6, 0.6], [0.6, gamma / 2, gamma / 2], [0.6, gamma / 2, gamma / 2]]], complex)
    net = blocks.network([F], s, blocks.SPLITTER_Z0, "splitter")
    assert behaviour.even_impedance(net.s[0], 25.0, 1, 2) == pytest.approx(z_even)
    renormalized = behaviour.renormalized(net, [50, np.conj(z_even), np.conj(z_even)]).s[0]
    assert abs(renormalized[1, 1] + renormalized[1, 2]) < 1e-12


def test_port_elements_give_the_branch_impedances():
    ports = Ports(source=36.3 + 9.6j, load=16.9 - 9.1j)
    values = {}
    for line in port_elements(ports).splitlines():
        fields = line.split()
        if fields and fields[0][0] in "RLC" and not line.startswith("*"):
            values[fields[0]] = float(fields[3])
    omega = 2 * math.pi * F

    def element(name):
        kind = name[0]
        value = values[name]
        return value if kind == "R" else 1j * omega * value if kind == "L" else 1 / (1j * omega * value)

    source = sum(element(name) for name in values if name.endswith("source") or name == "Cblock_in")
    shunt = [element(name) for name in ("Rload", "Cload", "Lload") if name in values]
    load = element("Cblock_out") + 1 / sum(1 / z for z in shunt)
    assert source == pytest.approx(ports.source, abs=1e-6)
    assert load == pytest.approx(ports.load, abs=1e-6)


def test_read_stage_waves(tmp_path):
    # A linear stage: 0.1 V of EMF behind the source, 0.5 V across the load with its current.
    ports = Ports(source=36.0 + 10.0j, load=17.0 - 9.0j)
    steps = [(-10.0, 16.0), (-5.0, 16.0)]
    time = np.arange(0, 32e-9, 1e-12)
    omega = 2 * math.pi * F
    emf = 0.1 * np.exp(1j * omega * time)
    current_in = emf / (ports.source + 20.0)
    v_in = 20.0 * current_in
    current_out = 0.5 * np.exp(1j * (omega * time + math.radians(30))) / ports.load
    columns = {"v(env)": np.ones_like(time), "v(src)": emf, "v(drive)": emf - ports.source.real * current_in,
               "v(in)": v_in, "v(ina)": current_out * ports.load, "i(vprobe)": current_out,
               "v(vss)": 0.01 * np.exp(1j * omega * time)}
    # every node is written against the board ground, so VSS is added back
    names = list(columns)
    table = [time] + [np.real(columns[name] + (columns["v(vss)"] if name in ("v(src)", "v(drive)", "v(in)", "v(ina)") else 0))
                      for name in names]
    path = tmp_path / "stage.dat"
    np.savetxt(path, np.column_stack(table), header=" ".join(["time"] + names), comments="")
    result = blocks.read_stage(path, steps, ports)
    available = 0.1 ** 2 / (8 * ports.source.real)
    delivered = 0.5 * (0.5 / abs(ports.load)) ** 2 * ports.load.real
    assert result["input_dbm"] == pytest.approx(10 * math.log10(available / 1e-3), abs=1e-3)
    assert result["output_dbm"] == pytest.approx(10 * math.log10(delivered / 1e-3), abs=1e-3)
    expected_phase = math.degrees(np.angle(np.exp(1j * math.radians(30)) / ports.load))
    assert result["phase_deg"] == pytest.approx(expected_phase, abs=0.05)
    expected_reflection = (20.0 - np.conj(ports.source)) / (20.0 + ports.source)
    assert result["reflection"] == pytest.approx(expected_reflection, abs=1e-3)


# Detector law

def test_detector_law_fits_a_smooth_law_and_refuses_outside():
    power = np.arange(-4.0, 19.0)
    level = 0.077 * 10 ** (0.065 * power) * (1 + 0.002 * power ** 2 / 10)
    law = behaviour.fit_detector(power, level)
    assert law(power) == pytest.approx(level, rel=2e-3)
    with pytest.raises(behaviour.ModelError):
        law(25.0)


# OFDM EVM

def test_evm_of_a_linear_amplifier_is_zero():
    assert ofdm.burst_evm(lambda x: (0.3 - 0.4j) * x, 1e-2)[0] < 1e-9


def test_evm_of_a_cubic_distortion():
    # y = x + c x |x|^2 on a nearly Gaussian burst of unit power: the uncorrelated part has
    # 2 |c|^2 of power, and two thirds of a third-order product of a flat band falls in band.
    c = 0.02
    symbols, signal = ofdm.modulate(ofdm.Burst())
    received = ofdm.demodulate(ofdm.Burst(), signal + c * signal * np.abs(signal) ** 2)
    expected = math.sqrt(2 / 3 * 2 * c ** 2) / (1 + 2 * c)
    assert ofdm.evm(symbols, received) == pytest.approx(expected, rel=0.1)


def test_drive_meets_the_mean_output_power():
    transfer = lambda x: 3 * x / (1 + np.abs(x) ** 4) ** 0.25
    _, signal = ofdm.modulate(ofdm.Burst())
    scale = ofdm.drive_for_output(transfer, signal, 2e-3)
    assert np.mean(np.abs(transfer(scale * signal)) ** 2) / 2 == pytest.approx(2e-3, rel=1e-6)


def test_burst_is_seeded():
    first = ofdm.modulate(ofdm.Burst())[1]
    again = ofdm.modulate(ofdm.Burst())[1]
    other = ofdm.modulate(ofdm.Burst(seed=ofdm.OFDM_SEED + 1))[1]
    assert np.array_equal(first, again) and not np.allclose(first, other)
    assert first.size == 100 * (64 + 16) * 4


# Failed or garbled block simulations

def test_log_with_an_error_line_fails():
    assert failure_line(open(os.path.join(CASES, "model_error.log")).read()) is not None


def test_log_of_a_transient_fallback_fails():
    assert failure_line(open(os.path.join(CASES, "model_fallback.log")).read()) is not None


def test_clean_log_passes():
    assert failure_line(open(os.path.join(CASES, "model_clean.log")).read()) is None


def test_deck_with_an_unfilled_part_fails(tmp_path):
    with pytest.raises(SimulationError):
        Run("stage", tmp_path, "header.spice", "cells.spice", {"STAIRCASE": "* none\n"})


def test_missing_divider_output_fails(tmp_path):
    with pytest.raises(MeasureError):
        blocks.read_dividers(tmp_path / "dividers.dat")


def test_divider_output_without_every_vector_fails():
    with pytest.raises(MeasureError):
        blocks.read_dividers(os.path.join(CASES, "model_dividers_short.dat"))


def test_garbled_stage_output_fails():
    ports = Ports(source=36.0 + 10.0j, load=17.0 - 9.0j)
    with pytest.raises(MeasureError):
        blocks.read_stage(os.path.join(CASES, "model_stage_garbled.dat"), staircase.amplifier_steps(), ports)


def test_empty_detector_output_fails():
    with pytest.raises(MeasureError):
        blocks.read_detector(os.path.join(CASES, "empty.dat"), staircase.detector_steps())


def test_stage_output_that_stops_early_fails(tmp_path):
    names = ["v(env)", "v(src)", "v(drive)", "v(in)", "v(ina)", "i(vprobe)", "v(vss)"]
    time = np.arange(0, 20e-9, 5e-12)
    table = np.column_stack([time] + [np.sin(2 * math.pi * F * time)] * len(names))
    path = tmp_path / "stage.dat"
    np.savetxt(path, table, header=" ".join(["time"] + names), comments="")
    with pytest.raises(MeasureError):
        blocks.read_stage(path, staircase.stage_steps(4.6), Ports(36.0 + 10.0j, 17.0 - 9.0j))
