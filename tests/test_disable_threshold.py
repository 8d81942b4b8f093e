import os
import sys

import numpy as np
import pytest

from conftest import ROOT

sys.path.insert(0, os.path.join(ROOT, "design"))
import disable_threshold
from pa.measure import MeasureError


def test_crossing_on_a_falling_current():
    voltage = np.linspace(0, 1.2, 121)
    current = 0.05 * np.clip((0.8 - voltage) / 0.4, 0, 1)
    assert disable_threshold.crossing(voltage, current, 0.025) == pytest.approx(0.6)
    assert disable_threshold.crossing(voltage, current, 0.0005) == pytest.approx(0.796)


def test_crossing_on_a_rising_current():
    voltage = np.linspace(1.2, 0, 121)
    current = 0.05 * np.clip((0.8 - voltage) / 0.4, 0, 1)
    assert disable_threshold.crossing(voltage, current, 0.0495) == pytest.approx(0.404)


def test_crossing_that_never_happens_fails():
    voltage = np.linspace(0, 1.2, 121)
    with pytest.raises(MeasureError, match="never passes"):
        disable_threshold.crossing(voltage, np.full_like(voltage, 0.05), 0.025)
