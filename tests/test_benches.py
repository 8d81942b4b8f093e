"""Every bench feeds the supplies through the stated lead (design review, case S1).

With an ideal source on VCC the decoupling of the collector feed is never exercised, so each bench
must reach the VCC and VDD pins through the ``supply_lead`` of benches/supply.inc, whose values the
pin table states. This reads the bench decks as text; it runs no simulation.
"""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = sorted((ROOT / "benches").glob("*.sp"))


def _instances(text):
    """Instance lines of the deck, with continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [ln.split() for ln in lines]


def test_benches_exist():
    names = {p.stem for p in BENCHES}
    for bench in ("main", "dc", "sparams", "stability", "compression", "testmode", "startup",
                  "bias_loop"):
        assert bench in names, f"bench {bench} is missing"


def test_every_supply_pin_goes_through_the_lead():
    for deck in BENCHES:
        words = _instances(deck.read_text())
        assert any(w[0].lower() == ".include" and w[1].endswith("supply.inc") for w in words), \
            f"{deck.name} does not include the supply lead"
        dut = [w for w in words if w[0].lower().startswith("x") and w[-1] in ("combined_pa", "combined_pa_core")]
        assert len(dut) == 1, f"{deck.name}: expected one instance of the amplifier"
        vcc, vdd = dut[0][3], dut[0][4]
        leads = {w[2] for w in words if w[0].lower().startswith("x") and w[-1] == "supply_lead"}
        for pin in (vcc, vdd):
            assert pin in leads, f"{deck.name}: supply pin {pin} is not fed through supply_lead"
            direct = [w for w in words if w[0].lower().startswith("v") and pin in w[1:3]]
            assert not direct, f"{deck.name}: a source drives {pin} directly"


def test_lead_values_match_the_pin_table():
    text = (ROOT / "benches" / "supply.inc").read_text()
    assert re.search(r"lead_l\s*=\s*0\.5n\b", text), "the lead inductance is not 0.5 nH"
    assert re.search(r"lead_r\s*=\s*0\.1\b", text), "the lead resistance is not 0.1 ohm"
    readme = (ROOT / "README.md").read_text()
    assert "0.5 nH" in readme, "the pin table does not state the lead bound"


def test_staircase_matches_its_generator():
    made = subprocess.run([sys.executable, str(ROOT / "benches" / "staircase.py")], check=True,
                          capture_output=True, text=True).stdout
    assert (ROOT / "benches" / "staircase.inc").read_text() == made, \
        "benches/staircase.inc differs from what benches/staircase.py writes"
