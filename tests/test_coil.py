"""The coil model against its stated Q, DC resistance and self-resonance."""
import re
import shutil
import subprocess
from pathlib import Path

import pytest

COIL = Path(__file__).resolve().parent.parent / "spice" / "coil.spice"

DECK = """coil test
.include {coil}
Idrive 0 p dc 1 ac 1
X1 p 0 coil l={value}
.control
set num_threads=1
op
let rdc = v(p)
print rdc
ac lin 3601 1g 37g
let quality = imag(v(p))/real(v(p))
let reactance = imag(v(p))
meas ac q52 find quality at=5.2e9
meas ac fself when reactance=0 cross=1
.endc
.end
"""


def simulate(tmp_path, value):
    ngspice = shutil.which("ngspice")
    assert ngspice, "ngspice is not on PATH"
    deck = tmp_path / "coil.sp"
    deck.write_text(DECK.format(coil=COIL, value=value))
    proc = subprocess.run([ngspice, "-b", deck.name], cwd=tmp_path,
                          capture_output=True, text=True, timeout=120)
    assert proc.returncode == 0, proc.stderr
    figures = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", proc.stdout, re.MULTILINE))
    for name in ("rdc", "q52", "fself"):
        assert name in figures, f"{name} missing from ngspice output:\n{proc.stdout}"
    return {name: float(figures[name]) for name in ("rdc", "q52", "fself")}


@pytest.mark.parametrize("henry", [0.5e-9, 1.1e-9])
def test_coil(tmp_path, henry):
    result = simulate(tmp_path, f"{henry:g}")
    assert result["rdc"] == pytest.approx(0.5e9 * henry, rel=0.02)
    assert 14.0 <= result["q52"] <= 16.0
    assert 25e9 <= result["fself"] <= 35e9
