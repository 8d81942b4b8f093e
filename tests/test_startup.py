import math
import shutil
from pathlib import Path

import pytest

import post_startup

CASES = Path(__file__).resolve().parent / "cases"
TAU = 0.2e-6


def write_record(path, ramp_end, tau_a=TAU, tau_b=TAU, current=-0.1, stop=8e-6, step=5e-9):
    """A record whose rails approach 0.9 V exponentially after the ramp and whose current is steady."""
    lines = [" ".join(["time", *post_startup.COLUMNS])]
    count = int(round((ramp_end + stop) / step))
    for k in range(count + 1):
        t = k * step
        after = max(0.0, t - ramp_end)
        rail_a = 0.9 - 0.1 * math.exp(-after / tau_a)
        rail_b = 0.9 - 0.1 * math.exp(-after / tau_b)
        lines.append(f"{t:.6e} {rail_a:.9e} {rail_b:.9e} {current:.9e}")
    path.write_text("\n".join(lines) + "\n")


def write_both(folder, **options):
    for name, ramp_end in post_startup.RAMPS:
        write_record(folder / name, ramp_end, **options)


def test_known_signal(tmp_path):
    write_both(tmp_path)
    results = post_startup.measure(tmp_path)
    assert len(results) == 2
    for seconds, current in results:
        assert seconds == pytest.approx(TAU * math.log(0.1 / post_startup.RAIL_TOL_V), rel=0.02)
        assert current == pytest.approx(0.1)


@pytest.mark.parametrize("slow, fast", [(0.4e-6, 0.1e-6), (0.1e-6, 0.4e-6)])
def test_slower_rail_sets_the_time_in_either_order(tmp_path, slow, fast):
    write_both(tmp_path, tau_a=slow, tau_b=fast)
    for seconds, _ in post_startup.measure(tmp_path):
        assert seconds == pytest.approx(max(slow, fast) * math.log(0.1 / post_startup.RAIL_TOL_V), rel=0.02)


def test_each_ramp_is_printed(tmp_path, capsys):
    write_record(tmp_path / "startup_slow.dat", 1e-6, tau_a=0.4e-6, tau_b=0.4e-6)
    write_record(tmp_path / "startup_fast.dat", 10e-9, tau_a=0.1e-6, tau_b=0.1e-6)
    assert post_startup.main(["post_startup", str(tmp_path)]) == 0
    printed = [line.split(" = ") for line in capsys.readouterr().out.splitlines()]
    settle = [float(value) for name, value in printed if name == "settle_us"]
    assert settle == pytest.approx([0.4 * math.log(50), 0.1 * math.log(50)], rel=0.02)


@pytest.mark.parametrize("current", [-54e-6, -0.05, -0.13, 0.1])
def test_steady_wrong_bias_state_fails(tmp_path, capsys, current):
    write_both(tmp_path, current=current)
    assert post_startup.main(["post_startup", str(tmp_path)]) == 1
    assert "settle_us" not in capsys.readouterr().out


def test_missing_fast_ramp_fails(tmp_path, capsys):
    write_record(tmp_path / "startup_slow.dat", 1e-6)
    assert post_startup.main(["post_startup", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("case", ["garbled.dat", "empty.dat"])
def test_garbled_record_fails(tmp_path, capsys, case):
    write_both(tmp_path)
    shutil.copy(CASES / case, tmp_path / "startup_fast.dat")
    assert post_startup.main(["post_startup", str(tmp_path)]) == 1
    assert capsys.readouterr().out == ""


def test_record_that_never_settles_fails(tmp_path):
    write_both(tmp_path, tau_a=5e-6)
    with pytest.raises(post_startup.MeasureError):
        post_startup.measure(tmp_path)
