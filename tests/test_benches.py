"""Every bench feeds its supplies through the stated leads and returns VSS through the ground lead."""
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
BENCHES = sorted((ROOT / "benches").glob("*.sp"))


def _lines(text):
    """Lines of a deck with continuation lines joined and comments dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if not line or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def _instances(text):
    """Words of each top-level line of the deck, with the project's includes inlined.

    Subcircuit bodies are left out, so the instances inside the top level don't pass for the
    bench's own. Netlists under build/ hold only subcircuits and are not read.
    """
    words = []
    depth = 0
    for line in _lines(text):
        word = line.split()
        keyword = word[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif depth == 0:
            words.append(word)
            if keyword == ".include" and word[1].startswith(("benches/", "spice/")):
                included = ROOT / word[1]
                assert included.is_file(), f"included file {word[1]} is missing"
                words += _instances(included.read_text())
    return words


AMPLIFIERS = ("combined_pa", "combined_pa_core", "loop_amplifier")
# ngspice reads both names as the bench ground
GROUND_NAMES = ("0", "gnd")


def _subckt_instances(words, name):
    """Instances of a subcircuit, each without its parameters."""
    found = []
    for w in words:
        if w[0].lower().startswith("x"):
            nodes = [word for word in w if "=" not in word]
            if nodes[-1] == name:
                found.append(nodes)
    return found


def _device_under_test(deck, words):
    """Supply and ground pins of the one amplifier, stage or detector in the deck."""
    amplifiers = [w for name in AMPLIFIERS for w in _subckt_instances(words, name)]
    stages = _subckt_instances(words, "pa_stage")
    detectors = [] if amplifiers else _subckt_instances(words, "pa_detector")
    if not amplifiers and not stages and not detectors:
        # the reference's own bench: VDD, VSS, IA, IB, IDET
        references = _subckt_instances(words, "pa_reference")
        assert len(references) == 1, f"{deck.name}: expected one amplifier, stage, detector or reference"
        pins = references[0]
        return {"supplies": [pins[1]], "ground": pins[2], "strapped": False}
    assert len(amplifiers) + len(stages) + len(detectors) == 1, \
        f"{deck.name}: expected one amplifier, one stage or one detector"
    if amplifiers:
        pins = amplifiers[0]
        return {"supplies": [pins[3], pins[4]], "ground": pins[5], "strapped": False}
    if detectors:
        pins = detectors[0]
        return {"supplies": [pins[2]], "ground": pins[3], "strapped": False}

    # A stage: VDD on its own pin, VCC through its collector strap and choke, VSS through its strap
    pins = stages[0]
    collector = pins[2]
    straps = [w for w in _subckt_instances(words, "collector_strap") if w[1] == collector]
    if straps:
        collector = straps[0][2]
    chokes = [w for w in _subckt_instances(words, "coil") if collector in w[1:3]]
    assert len(chokes) == 1, f"{deck.name}: the stage's collector has no choke"
    vcc = chokes[0][1] if chokes[0][2] == collector else chokes[0][2]
    return {"supplies": [vcc, pins[3]], "ground": pins[4], "strapped": True}


def test_benches_exist():
    names = {p.stem for p in BENCHES}
    for bench in ("main", "dc", "sparams", "stability", "compression", "testmode", "startup",
                  "bias_loop", "stage", "detector", "reference"):
        assert bench in names, f"bench {bench} is missing"


def test_every_supply_pin_goes_through_the_lead():
    for deck in BENCHES:
        words = _instances(deck.read_text())
        assert any(w[0].lower() == ".include" and w[1].endswith("supply.inc") for w in words), \
            f"{deck.name} does not include the supply lead"
        dut = _device_under_test(deck, words)
        leads = {w[2] for w in _subckt_instances(words, "supply_lead")}
        for pin in dut["supplies"]:
            assert pin in leads, f"{deck.name}: supply pin {pin} is not fed through supply_lead"
            direct = [w for w in words if w[0].lower().startswith("v") and pin in w[1:3]]
            assert not direct, f"{deck.name}: a source drives {pin} directly"


def test_every_ground_pin_goes_through_the_lead():
    for deck in BENCHES:
        words = _instances(deck.read_text())
        assert any(w[0].lower() == ".include" and w[1].endswith("ground_return.spice") for w in words), \
            f"{deck.name} does not include the ground return"
        dut = _device_under_test(deck, words)
        ground = dut["ground"]
        assert ground.lower() not in GROUND_NAMES, f"{deck.name}: the VSS pin is tied to the bench ground directly"
        if dut["strapped"]:
            straps = [w for w in _subckt_instances(words, "emitter_strap") if w[1] == ground]
            assert len(straps) == 1, f"{deck.name}: the stage's VSS pin {ground} has no emitter strap"
            ground = straps[0][2]
            assert ground.lower() not in GROUND_NAMES, \
                f"{deck.name}: the emitter strap ends on the bench ground directly"
        leads = [w for w in _subckt_instances(words, "ground_lead") if w[1] == ground]
        assert len(leads) == 1, f"{deck.name}: VSS node {ground} does not return through ground_lead"
        assert leads[0][2] == "0", f"{deck.name}: the ground lead does not end on the bench ground"
        direct = [w for w in words if w[0][0].lower() in "vrlc" and ground in w[1:3]
                  and "0" in w[1:3]]
        assert not direct, f"{deck.name}: an element ties {ground} to the bench ground"


def test_lead_values_match_the_pin_table():
    text = (ROOT / "benches" / "supply.inc").read_text()
    assert re.search(r"lead_l\s*=\s*0\.5n\b", text), "the lead inductance is not 0.5 nH"
    assert re.search(r"lead_r\s*=\s*0\.1\b", text), "the lead resistance is not 0.1 ohm"
    readme = (ROOT / "README.md").read_text()
    assert "0.5 nH" in readme, "the pin table does not state the lead bound"


def test_ground_return_matches_the_pin_table():
    text = (ROOT / "spice" / "ground_return.spice").read_text()
    assert re.search(r"ground_l\s*=\s*50p\b", text), "the ground lead inductance is not 50 pH"
    assert re.search(r"ground_r\s*=\s*0\.02\b", text), "the ground lead resistance is not 0.02 ohm"
    readme = (ROOT / "README.md").read_text()
    assert "50 pH" in readme, "the pin table does not state the ground lead bound"


def test_staircase_matches_its_generator():
    made = subprocess.run([sys.executable, str(ROOT / "benches" / "staircase.py")], check=True,
                          capture_output=True, text=True).stdout
    assert (ROOT / "benches" / "staircase.inc").read_text() == made, \
        "benches/staircase.inc differs from what benches/staircase.py writes"


def test_emitter_named_gnd_is_the_bench_ground():
    deck = ROOT / "tests" / "cases" / "stage_emitter_on_gnd.sp"
    dut = _device_under_test(deck, _instances(deck.read_text()))
    assert dut["ground"].lower() in GROUND_NAMES


def test_amplifier_benches_start_from_the_operating_point_guess():
    # startup and reference begin at zero supply with uic, and the stage, detector and reference
    # benches have no amplifier around their block
    for deck in BENCHES:
        if deck.stem in ("startup", "stage", "detector", "reference"):
            continue
        words = _instances(deck.read_text())
        assert any(w[0].lower() == ".include" and w[1] == "benches/operating_point.inc" for w in words), \
            f"{deck.name} does not include the starting guess"
        params = " ".join(" ".join(w[1:]) for w in words if w[0].lower() == ".param")
        for name in ("disa", "disb"):
            assert re.search(rf"\b{name}\s*=", params), f"{deck.name} does not set {name}, which the guess reads"
