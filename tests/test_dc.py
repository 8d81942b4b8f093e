import numpy as np
import pytest

from pa.measure import MeasureError

import post_dc

VCC = 1.2
VDD = 1.2


def write_state(folder, name, icc, idd):
    """A dc .dat with steady supplies; ngspice's source currents are negative when sourcing."""
    time = np.linspace(0.0, 200e-9, 401)
    columns = [time, np.full_like(time, VCC), np.full_like(time, -icc), np.full_like(time, VDD), np.full_like(time, -idd)]
    np.savetxt(folder / name, np.column_stack(columns), header="time v(vcc_src) i(vcc) v(vdd_src) i(vdd)", comments="")


def write_dc(folder, icc_both, icc_a_alone, icc_b_alone, idd=5e-3):
    write_state(folder, "dc_both.dat", icc_both, idd)
    write_state(folder, "dc_a_disabled.dat", icc_b_alone, idd)
    write_state(folder, "dc_b_disabled.dat", icc_a_alone, idd)


def figures(folder):
    return dict(post_dc.measure(str(folder)))


def test_half_ratio_is_a_over_b(tmp_path):
    write_dc(tmp_path, 100e-3, 52e-3, 48e-3)
    result = figures(tmp_path)
    assert result["half_ratio"] == pytest.approx(52 / 48, rel=1e-9)
    assert result["icc_a_alone_ma"] == pytest.approx(52.0, rel=1e-9)
    assert result["icc_b_alone_ma"] == pytest.approx(48.0, rel=1e-9)
    assert result["power_mw"] == pytest.approx(1e3 * (VCC * 100e-3 + VDD * 5e-3), rel=1e-9)


def test_half_ratio_states_not_swapped(tmp_path):
    write_dc(tmp_path, 100e-3, 43e-3, 50e-3)
    assert figures(tmp_path)["half_ratio"] == pytest.approx(0.86, rel=1e-9)


def test_dead_half_fails(tmp_path):
    write_dc(tmp_path, 50e-3, 50e-3, 0.0)
    with pytest.raises(MeasureError, match="no VCC current"):
        post_dc.measure(str(tmp_path))


def test_missing_state_fails(tmp_path):
    write_dc(tmp_path, 100e-3, 50e-3, 50e-3)
    (tmp_path / "dc_a_disabled.dat").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        post_dc.measure(str(tmp_path))


def test_garbled_state_fails(tmp_path):
    write_dc(tmp_path, 100e-3, 50e-3, 50e-3)
    (tmp_path / "dc_b_disabled.dat").write_text("time v(vcc_src) i(vcc) v(vdd_src) i(vdd)\n0 1.2 x 1.2 -5e-3\n")
    with pytest.raises(MeasureError):
        post_dc.measure(str(tmp_path))
