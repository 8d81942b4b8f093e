import math
import shutil
from pathlib import Path

import numpy as np
import pytest

import post_detector

CASES = Path(__file__).resolve().parent / "cases"
F = 5.2e9


def write_record(path, level, tau=2e-9, vref=0.24, ripple=1.5e-3, stop=60e-9, step=10e-12):
    """VDET charging towards VREF + level with time constant tau, with a 5.2 GHz ripple on it."""
    time = np.arange(0.0, stop + step / 2, step)
    vdet = vref + level * (1 - np.exp(-time / tau)) + ripple * np.sin(2 * math.pi * F * time)
    rf = np.sin(2 * math.pi * F * time)
    lines = ["time v(rf) v(vdet) v(vref)"]
    lines += [f"{t:.6e} {r:.6e} {d:.9e} {vref:.9e}" for t, r, d in zip(time, rf, vdet)]
    path.write_text("\n".join(lines) + "\n")


def write_both(folder, high=0.54, low=0.30, **options):
    write_record(folder / "detector_high.dat", high, **options)
    write_record(folder / "detector_low.dat", low, **options)


def figures(folder):
    return dict(post_detector.measure(folder))


def test_known_drop(tmp_path):
    write_both(tmp_path)
    result = figures(tmp_path)
    assert result["level_high_mv"] == pytest.approx(540, abs=0.5)
    assert result["level_low_mv"] == pytest.approx(300, abs=0.5)
    assert result["drop_pct"] == pytest.approx(100 * (1 - 0.30 / 0.54), abs=0.1)


def test_records_taken_in_their_order(tmp_path):
    # a rise with falling power is a negative drop, not the same drop
    write_both(tmp_path, high=0.30, low=0.54)
    assert figures(tmp_path)["drop_pct"] == pytest.approx(-80, abs=0.2)


def test_printed_figures(tmp_path, capsys, monkeypatch):
    write_both(tmp_path)
    monkeypatch.setattr("sys.argv", ["post_detector", str(tmp_path)])
    post_detector.main(post_detector.measure)
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["drop_pct"]) == pytest.approx(44.44, abs=0.1)


@pytest.mark.parametrize("high, low", [(0.54, -0.02), (0.54, 0.01), (-0.54, -0.30), (0.0, 0.0)])
def test_level_without_meaning_fails(tmp_path, high, low):
    write_both(tmp_path, high=high, low=low)
    with pytest.raises(post_detector.MeasureError):
        post_detector.measure(tmp_path)


def test_unsettled_level_fails(tmp_path):
    write_both(tmp_path, tau=20e-9)
    with pytest.raises(post_detector.MeasureError, match="not settled"):
        post_detector.measure(tmp_path)


def test_missing_record_fails(tmp_path, capsys, monkeypatch):
    write_record(tmp_path / "detector_high.dat", 0.54)
    monkeypatch.setattr("sys.argv", ["post_detector", str(tmp_path)])
    with pytest.raises(SystemExit) as stop:
        post_detector.main(post_detector.measure)
    assert stop.value.code == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("case", ["garbled.dat", "empty.dat"])
def test_garbled_record_fails(tmp_path, case):
    write_both(tmp_path)
    shutil.copy(CASES / case, tmp_path / "detector_low.dat")
    with pytest.raises(post_detector.MeasureError):
        post_detector.measure(tmp_path)


def test_short_record_fails(tmp_path):
    write_both(tmp_path, stop=45e-9)
    with pytest.raises(post_detector.MeasureError):
        post_detector.measure(tmp_path)
