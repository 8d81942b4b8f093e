import math

import numpy as np
import pytest

from pa.measure import MeasureError

import post_main

STEP = 1e-12
STOP = 12e-9


def write_main(folder, array_a, replica_a, array_b, replica_b):
    """A main.dat with a 0.1 V tone in, 0.3 V out and steady collector currents."""
    time = np.arange(0.0, STOP + STEP / 2, STEP)
    tone = np.sin(2 * math.pi * post_main.FREQUENCY * time)
    columns = {"v(src)": 0.2 * tone, "v(rfin)": 0.1 * tone, "v(rfout)": 0.3 * tone,
               "i(vcc)": np.full_like(time, -0.1), "i(vdd)": np.full_like(time, -5e-3)}
    for stage, array, replica in (("a", array_a, replica_a), ("b", array_b, replica_b)):
        for device in range(1, post_main.DEVICES + 1):
            columns[post_main.collector(stage, device)] = np.full_like(time, array / post_main.DEVICES)
        for unit in range(1, post_main.REPLICA_UNITS + 1):
            columns[post_main.collector(stage, f"r{unit}")] = np.full_like(time, replica / post_main.REPLICA_UNITS)
    np.savetxt(folder / "main.dat", np.column_stack([time, *columns.values()]),
               header=" ".join(["time", *columns]), comments="")


def figures(folder):
    return dict(post_main.measure(str(folder)))


def test_mirror_ratio_of_each_stage(tmp_path):
    write_main(tmp_path, 53e-3, 2e-3, 47.5e-3, 2e-3)
    result = figures(tmp_path)
    assert result["mirror_ratio_a"] == pytest.approx(1.06, rel=1e-6)
    assert result["mirror_ratio_b"] == pytest.approx(0.95, rel=1e-6)
    assert result["ic_a_ma"] == pytest.approx(53.0, rel=1e-6)
    assert result["replica_b_ua"] == pytest.approx(2000.0, rel=1e-6)
    assert result["gain_db"] == pytest.approx(20 * math.log10(0.3 / 0.1), abs=0.01)


def test_stages_are_not_swapped(tmp_path):
    write_main(tmp_path, 47.5e-3, 2e-3, 53e-3, 2e-3)
    result = figures(tmp_path)
    assert result["mirror_ratio_a"] == pytest.approx(0.95, rel=1e-6)
    assert result["mirror_ratio_b"] == pytest.approx(1.06, rel=1e-6)


@pytest.mark.parametrize("replica", [0.0, -1e-6])
def test_dead_replica_fails(tmp_path, replica):
    write_main(tmp_path, 50e-3, 2e-3, 50e-3, replica)
    with pytest.raises(MeasureError, match="stage b"):
        post_main.measure(str(tmp_path))
