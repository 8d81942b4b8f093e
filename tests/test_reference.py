import math
import shutil
from pathlib import Path

import pytest

import post_reference

CASES = Path(__file__).resolve().parent / "cases"
TAU = 0.2e-6
FINALS = {"i(vsense_a)": 2e-3, "i(vsense_b)": 2e-3, "i(vsense_det)": 20e-6}


def write_record(path, ramp_end, taus=None, finals=None, stop=8e-6, step=5e-9):
    """A record whose branch currents rise exponentially to their finals after the ramp."""
    taus = taus or {}
    finals = finals or FINALS
    names = list(post_reference.WINDOWS)
    lines = [" ".join(["time", *names])]
    count = int(round((ramp_end + stop) / step))
    for k in range(count + 1):
        t = k * step
        after = max(0.0, t - ramp_end)
        values = [finals[name] * (1 - math.exp(-after / taus.get(name, TAU))) for name in names]
        lines.append(" ".join([f"{t:.6e}"] + [f"{value:.9e}" for value in values]))
    path.write_text("\n".join(lines) + "\n")


def write_both(folder, **options):
    for name, ramp_end in post_reference.RAMPS:
        write_record(folder / name, ramp_end, **options)


def test_known_signal(tmp_path):
    write_both(tmp_path)
    results = post_reference.measure(tmp_path)
    assert len(results) == 2
    for seconds, finals in results:
        assert seconds == pytest.approx(TAU * math.log(1 / post_reference.TOLERANCE), rel=0.02)
        assert finals["i(vsense_a)"] == pytest.approx(2e-3, rel=1e-3)


@pytest.mark.parametrize("slow", ["i(vsense_a)", "i(vsense_b)", "i(vsense_det)"])
def test_slowest_branch_sets_the_time(tmp_path, slow):
    write_both(tmp_path, taus={slow: 0.8e-6})
    for seconds, _ in post_reference.measure(tmp_path):
        assert seconds == pytest.approx(0.8e-6 * math.log(50), rel=0.02)


def test_each_ramp_is_printed(tmp_path, capsys):
    write_record(tmp_path / "reference_slow.dat", 10e-6, taus={name: 0.4e-6 for name in FINALS})
    write_record(tmp_path / "reference_fast.dat", 10e-9, taus={name: 0.1e-6 for name in FINALS})
    assert post_reference.main(["post_reference", str(tmp_path)]) == 0
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    settle = [float(value) for name, value in printed if name == "settle_us"]
    assert settle == pytest.approx([0.4 * math.log(50), 0.1 * math.log(50)], rel=0.02)
    assert [float(value) for name, value in printed if name == "ia_ma"] == pytest.approx([2.0, 2.0], rel=1e-3)


@pytest.mark.parametrize("name, value", [("i(vsense_a)", 54e-6), ("i(vsense_b)", 1e-3),
                                         ("i(vsense_det)", 60e-6), ("i(vsense_a)", -2e-3)])
def test_steady_wrong_state_fails(tmp_path, capsys, name, value):
    write_both(tmp_path, finals={**FINALS, name: value})
    assert post_reference.main(["post_reference", str(tmp_path)]) == 1
    assert "settle_us" not in capsys.readouterr().out


def test_missing_fast_ramp_fails(tmp_path, capsys):
    write_record(tmp_path / "reference_slow.dat", 10e-6)
    assert post_reference.main(["post_reference", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("case", ["garbled.dat", "empty.dat"])
def test_garbled_record_fails(tmp_path, capsys, case):
    write_both(tmp_path)
    shutil.copy(CASES / case, tmp_path / "reference_fast.dat")
    assert post_reference.main(["post_reference", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_record_that_never_settles_fails(tmp_path):
    write_both(tmp_path, taus={"i(vsense_b)": 5e-6})
    with pytest.raises(post_reference.MeasureError):
        post_reference.measure(tmp_path)


def test_short_record_fails(tmp_path):
    write_both(tmp_path, stop=2e-6)
    with pytest.raises(post_reference.MeasureError):
        post_reference.measure(tmp_path)
