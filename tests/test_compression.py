import numpy as np
import pytest

from pa.measure import MeasureError

import post_compression
from post_compression import FREQUENCY, MEASURED, period_average, rail_drift

PERIOD = 1 / FREQUENCY


def uneven_time(stop, count=40000, seed=3):
    steps = np.random.default_rng(seed).uniform(0.5, 1.5, count)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


# One-period average

def test_period_average_removes_the_tone():
    time = uneven_time(20e-9)
    signal = 0.8 + 0.3 * np.sin(2 * np.pi * FREQUENCY * time)
    average = period_average(time, signal, 5e-9, 15e-9)
    assert np.allclose(average, 0.8, atol=1e-4)


def test_period_average_follows_a_ramp():
    time = uneven_time(20e-9)
    signal = 1e6 * time + 0.2 * np.sin(2 * np.pi * FREQUENCY * time)
    average = period_average(time, signal, 5e-9, 15e-9)
    assert average[0] == pytest.approx(1e6 * (5e-9 + PERIOD / 2), abs=2e-4)
    assert average[-1] == pytest.approx(1e6 * 15e-9, abs=2e-3)


def test_period_average_of_too_short_window_fails():
    time = uneven_time(20e-9)
    with pytest.raises(MeasureError):
        period_average(time, np.ones_like(time), 5e-9, 5e-9 + PERIOD / 2)


# Rail drift over each measured window

def rails(time, slopes_a, slopes_b, step_at):
    """Each rail ramps at its first slope in the first step and at its second slope in the second."""
    tone = 5e-3 * np.sin(2 * np.pi * FREQUENCY * time)
    first = np.clip(time, 0, step_at)
    second = np.clip(time - step_at, 0, None)
    return {"x": time,
            "bdrivea": 0.85 + slopes_a[0] * first + slopes_a[1] * second + tone,
            "bdriveb": 0.85 + slopes_b[0] * first + slopes_b[1] * second + tone}


def two_steps():
    table = np.zeros((2, 6))
    table[:, 5] = [30e-9, 60e-9]
    return table


@pytest.mark.parametrize("slopes_a", [(20e3, -50e3), (-50e3, 20e3)])
def test_rail_drift_picks_the_worst_step_in_either_order(slopes_a):
    time = uneven_time(60e-9)
    slopes_b = (4e3, 8e3)  # volts per second
    figures = dict(rail_drift(rails(time, slopes_a, slopes_b, 30e-9), two_steps()))
    span = MEASURED - PERIOD
    assert figures["rail_drift_a_mv"] == pytest.approx(1e3 * -50e3 * span, rel=0.05)
    assert figures["rail_drift_b_mv"] == pytest.approx(1e3 * 8e3 * span, rel=0.05)


def test_flat_rail_has_no_drift():
    time = uneven_time(60e-9)
    figures = dict(rail_drift(rails(time, (0, 0), (0, 0), 30e-9), two_steps()))
    assert abs(figures["rail_drift_a_mv"]) < 1e-3
    assert abs(figures["rail_drift_b_mv"]) < 1e-3


def test_module_names_every_rail_column():
    for stage in "ab":
        for name in ("drv", "bdrive", "wind"):
            assert f"{name}{stage}" in post_compression.VECTORS


def test_rail_drift_takes_its_name():
    time = uneven_time(60e-9)
    figures = dict(rail_drift(rails(time, (0, -50e3), (0, 8e3), 30e-9), two_steps()[1:], "overdrive_rail_drift"))
    span = MEASURED - PERIOD
    assert set(figures) == {"overdrive_rail_drift_a_mv", "overdrive_rail_drift_b_mv"}
    assert figures["overdrive_rail_drift_a_mv"] == pytest.approx(1e3 * -50e3 * span, rel=0.05)
