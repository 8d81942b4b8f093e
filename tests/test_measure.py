import math
import os
import shutil
import subprocess
import sys

import numpy as np
import pytest

import skrf

from pa.measure import (MeasureError, available_power, dbm, load_power, network, p1db, phasor, plateaus,
                        read_vectors, rollett, settle_time, final_means, settle_all)

import post_sparams
import post_stability

CASES = os.path.join(os.path.dirname(__file__), "cases")
F = 5.2e9


def uneven_time(stop, count=20000, seed=7):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


# Tones

def test_phasor_amplitude_and_phase():
    time = uneven_time(4e-9)
    signal = 0.3 * np.cos(2 * math.pi * F * time + math.radians(40)) + 0.05
    value = phasor(time, signal, F, 2e-9, 4e-9)
    assert abs(value) == pytest.approx(0.3, rel=1e-3)
    assert math.degrees(np.angle(value)) == pytest.approx(40, abs=0.2)


def test_phasor_sign_of_sine():
    time = uneven_time(4e-9)
    plus = phasor(time, np.sin(2 * math.pi * F * time), F, 2e-9, 4e-9)
    minus = phasor(time, -np.sin(2 * math.pi * F * time), F, 2e-9, 4e-9)
    assert math.degrees(np.angle(plus)) == pytest.approx(-90, abs=0.2)
    assert math.degrees(np.angle(minus)) == pytest.approx(90, abs=0.2)


def test_phasor_rejects_wrong_period():
    time = uneven_time(4e-9)
    signal = np.cos(2 * math.pi * F * time)
    assert abs(phasor(time, signal, F / 2, 2e-9, 4e-9)) < 0.01
    assert abs(phasor(time, signal, 2 * F, 2e-9, 4e-9)) < 0.01


def test_power_and_gain():
    # 1 V peak into 50 ohm is 10 mW; a 0.2 V source peak has 0.1 mW available
    assert dbm(load_power(1.0)) == pytest.approx(10.0, abs=1e-9)
    assert dbm(available_power(0.2)) == pytest.approx(-10.0, abs=1e-9)
    time = uneven_time(4e-9)
    source = phasor(time, 0.2 * np.sin(2 * math.pi * F * time), F, 2e-9, 4e-9)
    output = phasor(time, 0.4 * np.sin(2 * math.pi * F * time), F, 2e-9, 4e-9)
    gain = dbm(load_power(output)) - dbm(available_power(source))
    assert gain == pytest.approx(20 * math.log10(4), abs=0.01)


def test_window_outside_run_fails():
    time = uneven_time(4e-9)
    with pytest.raises(MeasureError):
        phasor(time, np.zeros_like(time), F, 3e-9, 5e-9)


# Compression

def rapp(pin_dbm, gain_db=11.0, psat_dbm=16.0, smoothness=2.0):
    """Rapp AM-AM curve, output power in dBm."""
    vin = 10 ** ((pin_dbm + gain_db) / 20)
    vsat = 10 ** (psat_dbm / 20)
    return 20 * np.log10(vin / (1 + (vin / vsat) ** (2 * smoothness)) ** (1 / (2 * smoothness)))


def test_p1db_of_known_curve():
    fine = np.linspace(-20, 15, 35001)
    compression = rapp(fine) - fine - 11.0
    exact = rapp(fine)[np.argmin(np.abs(compression + 1))]
    steps = np.concatenate([np.arange(-16, -3, 3.0), np.arange(-2, 10, 0.5)])
    measured, _ = p1db(steps, rapp(steps))
    assert measured == pytest.approx(exact, abs=0.05)


def test_p1db_not_reached_fails():
    steps = np.arange(-20, -5, 1.0)
    with pytest.raises(MeasureError, match="never fell"):
        p1db(steps, steps + 11)


def test_plateaus_find_steps():
    time = np.linspace(0, 100e-9, 10001)
    level = np.interp(time, [0, 1e-9, 30e-9, 31e-9, 60e-9, 61e-9, 100e-9], [0, 1, 1, 2, 2, 3, 3])
    found = plateaus(time, level, 20e-9)
    assert [round(step[2]) for step in found] == [1, 2, 3]


# Two-ports

def test_rollett_known_two_port():
    frequency = np.array([1e9, 2e9])
    ones = np.ones(2, complex)
    k, delta = rollett(network(frequency, 0.5 * ones, 2 * ones, 0.1 * ones, 0.4 * ones))
    assert k == pytest.approx([1.475, 1.475])
    assert delta == pytest.approx([0.0, 0.0], abs=1e-12)
    k, delta = rollett(network(frequency, 0.5 * ones, 2 * ones, -0.1 * ones, 0.4 * ones))
    assert delta == pytest.approx([0.4, 0.4])


def write_sparams(path, frequency, s11, s21, s12, s22):
    """An S-parameter file as the sparams and stability benches write it."""
    names = ["s_1_1", "s_2_1", "s_1_2", "s_2_2"]
    columns = [frequency]
    for value in (s11, s21, s12, s22):
        columns += [value.real, value.imag]
    header = " ".join(["frequency"] + [name for name in names for _ in range(2)])
    np.savetxt(path, np.column_stack(columns), fmt="%.9e", header=header, comments="")


@pytest.mark.parametrize("order", [1, -1])
def test_sparams_worst_in_both_orders(tmp_path, order):
    frequency = np.array([5.0e9, 5.15e9, 5.25e9, 5.35e9, 5.5e9])
    s21 = np.array([0.1, 3.0, 4.0, 3.5, 0.1])[::order].astype(complex)
    s11 = np.array([0.9, 0.2, 0.1, 0.3, 0.9])[::order].astype(complex)
    s22 = np.array([0.9, 0.4, 0.2, 0.1, 0.9])[::order].astype(complex)
    write_sparams(tmp_path / "sparams.dat", frequency, s11, s21, 0.01 * np.ones(5, complex), s22)
    figures = dict(post_sparams.measure(str(tmp_path)))
    assert figures["gain_db"] == pytest.approx(20 * math.log10(3.0))
    assert figures["s11_db"] == pytest.approx(20 * math.log10(0.3))
    assert figures["s22_db"] == pytest.approx(20 * math.log10(0.4))


def test_stability_one_value_per_state(tmp_path):
    frequency = np.linspace(1e9, 20e9, 5)
    ones = np.ones(5, complex)
    for state, s12 in [("both", 0.1), ("a_disabled", 0.2), ("b_disabled", 0.05)]:
        write_sparams(tmp_path / f"stability_{state}.dat", frequency, 0.5 * ones, 2 * ones, s12 * ones, 0.4 * ones)
    figures = post_stability.measure(str(tmp_path))
    k_values = [value for name, value in figures if name == "k_min"]
    assert len(k_values) == 3
    assert k_values[1] < k_values[0] < k_values[2]


# Settling

def test_settle_time():
    time = np.linspace(0, 10e-6, 10001)
    signal = 1 - np.exp(-np.clip(time - 1e-6, 0, None) / 0.5e-6)
    assert settle_time(time, signal, 1e-6, 0.02, 1e-6) == pytest.approx(0.5e-6 * math.log(50), rel=0.01)


# Reading vectors by name

def case(name):
    return os.path.join(CASES, name)


def test_vectors_by_name_in_any_order():
    probe = "@q.xdut.xcore.xstagea.xq1.qnpn13g2[ic]"
    data = read_vectors(case("vectors_tran.dat"), ["v(xdut.xcore.xstagea.e1)", "I(VCC)", probe, "v(rfout)"])
    assert data["x"] == pytest.approx([0, 1e-12, 2e-12])
    assert data["v(rfout)"] == pytest.approx([0, 1e-3, 2e-3])
    assert data["I(VCC)"] == pytest.approx([-0.1, -0.101, -0.102])
    assert data[probe] == pytest.approx([6.25e-3, 6.3e-3, 6.35e-3])
    assert data["v(xdut.xcore.xstagea.e1)"] == pytest.approx([0.012, 0.0121, 0.0122])


def test_complex_and_real_vectors_of_an_ac_file():
    data = read_vectors(case("vectors_ac.dat"), ["gain_db", "v(out)"])
    assert data["v(out)"] == pytest.approx([0.5 - 0.5j, 0.2 - 0.4j])
    assert not np.iscomplexobj(data["gain_db"])
    assert data["gain_db"] == pytest.approx(20 * np.log10(np.abs(data["v(out)"])))


def test_missing_vector_fails():
    with pytest.raises(MeasureError, match="no vector v\\(rfin\\)"):
        read_vectors(case("vectors_tran.dat"), ["v(rfout)", "v(rfin)"])


def test_vector_written_twice_in_a_transient_fails(tmp_path):
    path = tmp_path / "twice.dat"
    path.write_text(" time v(a) v(a)\n 0 1 1\n 1e-9 2 2\n")
    with pytest.raises(MeasureError, match="2 columns named v\\(a\\)"):
        read_vectors(str(path), ["v(a)"])


@pytest.mark.parametrize("name, message", [
    ("vectors_garbled.dat", "not a row of numbers"),
    ("vectors_short_row.dat", "2 columns under a header of 3"),
    ("vectors_no_header.dat", "no scale in the header"),
    ("vectors_scale_per_vector.dat", "set wr_singlescale"),
    ("garbled.dat", "no scale in the header"),
    ("empty.dat", "empty"),
])
def test_bad_file_fails(name, message):
    with pytest.raises(MeasureError, match=message):
        read_vectors(case(name), ["v(rfout)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_vectors(str(tmp_path / "absent.dat"), ["v(rfout)"])


def test_headers_that_ngspice_writes(tmp_path):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    shutil.copy(case("vectors.sp"), tmp_path)
    result = subprocess.run([ngspice, "-b", "vectors.sp"], cwd=tmp_path, capture_output=True, text=True,
                            timeout=120)
    assert result.returncode == 0, result.stdout + result.stderr

    # divider of 1 kohm and 1 kohm on 1.2 V, and the collector current through the same meter
    tran = read_vectors(str(tmp_path / "tran.dat"), ["v(xdut.mid)", "i(vmeter)", "@q.xdut.q1[ic]"])
    assert tran["v(xdut.mid)"] == pytest.approx(0.6, rel=1e-6)
    assert tran["i(vmeter)"] - tran["@q.xdut.q1[ic]"] == pytest.approx(0.6e-3, rel=1e-6)
    assert tran["@q.xdut.q1[ic]"][0] > 1e-6

    # RC low-pass at its corner, 1 / (1 + j)
    ac = read_vectors(str(tmp_path / "ac.dat"), ["v(out)"])
    assert ac["x"][0] == pytest.approx(1e6)
    assert ac["v(out)"][0] == pytest.approx(0.5 - 0.5j, abs=1e-6)

    # -j100 ohm in series between 50 ohm ports at 1 GHz
    sp = read_vectors(str(tmp_path / "sp.dat"), ["s_2_1", "s_1_1"])
    assert sp["s_2_1"][0] == pytest.approx(0.5 + 0.5j, abs=1e-6)
    assert sp["s_1_1"][0] == pytest.approx(0.5 - 0.5j, abs=1e-6)


# Touchstone files

def write_cells(folder, extracted=("pa_stage",), schematic=("coil", "pa_reference")):
    lines = ["* The cells of bench sparams"]
    for cell in extracted:
        lines += [f"* {cell}, extracted by Magic", f".subckt {cell} A B", ".ends"]
    for cell in schematic:
        lines += [f"* {cell}", f".subckt {cell} A B", "* a comment inside the cell", ".ends"]
    (folder / "cells.spice").write_text("\n".join(lines) + "\n")


def band_sparams(frequency):
    s21 = (3.0 + 1.0j) * np.exp(-2j * np.pi * frequency / 1e10)
    return 0.2 + 0.1j * np.ones_like(frequency), s21, 0.01 * np.ones_like(frequency, complex), 0.3 - 0.2j + 0 * frequency


def test_sparams_touchstone(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "slow_hot")
    frequency = np.linspace(5.0e9, 5.5e9, 51)
    s11, s21, s12, s22 = band_sparams(frequency)
    write_sparams(tmp_path / "sparams.dat", frequency, s11, s21, s12, s22)
    write_cells(tmp_path)
    post_sparams.record(str(tmp_path))
    net = skrf.Network(str(tmp_path / "combined_pa.s2p"))
    assert net.f == pytest.approx(frequency)
    assert np.all(net.z0 == 50)
    assert net.s[:, 1, 0] == pytest.approx(s21)
    assert net.s[:, 0, 1] == pytest.approx(s12)
    assert net.s[:, 0, 0] == pytest.approx(s11)
    assert net.s[:, 1, 1] == pytest.approx(s22)
    assert "combined_pa from the sparams bench at corner slow_hot" in net.comments
    assert "extracted: pa_stage; schematic: coil, pa_reference" in net.comments


def test_stability_touchstone_for_each_state(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "fast_cold")
    frequency = np.linspace(1e9, 20e9, 5)
    ones = np.ones(5, complex)
    for state, s12 in [("both", 0.1), ("a_disabled", 0.2), ("b_disabled", 0.05)]:
        write_sparams(tmp_path / f"stability_{state}.dat", frequency, 0.5 * ones, 2 * ones, s12 * ones, 0.4 * ones)
    write_cells(tmp_path, extracted=(), schematic=("pa_stage", "coil"))
    post_stability.record(str(tmp_path))
    for state, s12 in [("both", 0.1), ("a_disabled", 0.2), ("b_disabled", 0.05)]:
        net = skrf.Network(str(tmp_path / f"combined_pa_{state}.s2p"))
        assert net.s[:, 0, 1] == pytest.approx(s12 * ones)
        assert f"combined_pa_{state} from the stability bench at corner fast_cold" in net.comments
        assert "extracted: none; schematic: pa_stage, coil" in net.comments


def test_touchstone_without_corner_fails(tmp_path, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    frequency = np.linspace(5.0e9, 5.5e9, 3)
    write_sparams(tmp_path / "sparams.dat", frequency, *band_sparams(frequency))
    write_cells(tmp_path)
    with pytest.raises(MeasureError, match="SIGNOFF_CORNER"):
        post_sparams.record(str(tmp_path))
    assert not (tmp_path / "combined_pa.s2p").exists()


def test_touchstone_without_cell_list_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    frequency = np.linspace(5.0e9, 5.5e9, 3)
    write_sparams(tmp_path / "sparams.dat", frequency, *band_sparams(frequency))
    with pytest.raises(MeasureError, match="cells.spice"):
        post_sparams.record(str(tmp_path))


@pytest.mark.parametrize("script", ["post_main.py", "post_dc.py", "post_sparams.py", "post_stability.py",
                                    "post_compression.py", "post_testmode.py", "post_detector.py"])
def test_post_script_fails_without_output(tmp_path, script):
    benches = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "benches")
    result = subprocess.run([sys.executable, os.path.join(benches, script)], capture_output=True, text=True,
                            env=dict(os.environ, SIGNOFF_DIR=str(tmp_path)))
    assert result.returncode != 0
    assert "measurement failed" in result.stderr
    assert " = " not in result.stdout


def test_settle_all_takes_the_slowest_signal():
    time = np.linspace(0, 10e-6, 10001)
    fast = 1 - np.exp(-time / 0.2e-6)
    slow = 2 * (1 - np.exp(-time / 0.5e-6))
    signals = {"fast": fast, "slow": slow}
    finals, start = final_means(time, signals, 0.1)
    assert start == pytest.approx(9e-6)
    assert finals["slow"] == pytest.approx(2.0, rel=1e-6)
    tolerances = {name: 0.02 * final for name, final in finals.items()}
    assert settle_all(time, signals, finals, tolerances, start, 0.0) == pytest.approx(0.5e-6 * math.log(50), rel=0.01)


def test_settle_all_refuses_a_signal_still_moving():
    time = np.linspace(0, 10e-6, 10001)
    signals = {"ramp": time / 10e-6}
    finals, start = final_means(time, signals, 0.1)
    with pytest.raises(MeasureError, match="never settles"):
        settle_all(time, signals, finals, {"ramp": 0.001}, start, 0.0)
