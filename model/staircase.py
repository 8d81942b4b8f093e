"""Input staircases of the model's transient decks, in dBm of available power."""

RAMP_NS = 1.0
MEASURED_NS = 8.0
STEP_LIMIT = "6p"

# Amplifier: 0.5 dB steps from -1 to 5.5 dBm bracket the input P1dB of every corner (3.1 to 3.9 dBm
# in the compression bench). The first step is the small-signal reference.
AMPLIFIER_COARSE_DBM = [-13.0, -9.0, -5.0, -2.0]
AMPLIFIER_FINE_DBM = [-1.0 + 0.5 * k for k in range(14)]
COARSE_NS = 15.0
FINE_NS = 16.0

# The stage staircase goes on past the amplifier's top step, so the fit sees saturation.
STAGE_EXTRA_DBM = [6.5, 7.5, 8.5, 10.0]

# Detector: output power at its pin, 1 dB steps over the amplifier's output range. Steps of 30 ns
# read over 10 to 15 ns agree with their last 10 ns within 0.04% (runs/detector_step_length.txt).
DETECTOR_DBM = [-4.0 + k for k in range(23)]
DETECTOR_NS = 15.0
DETECTOR_MEASURED_NS = 5.0


def amplifier_steps():
    """(level in dBm, length in ns) of the amplifier staircase."""
    return [(level, COARSE_NS) for level in AMPLIFIER_COARSE_DBM] + \
        [(level, FINE_NS) for level in AMPLIFIER_FINE_DBM]


def stage_steps(splitter_loss_db):
    """The amplifier's steps moved down by the splitter's loss to the stage, and the extra steps."""
    steps = [(level - splitter_loss_db, length) for level, length in amplifier_steps()]
    return steps + [(level - splitter_loss_db, FINE_NS) for level in STAGE_EXTRA_DBM]


def detector_steps():
    return [(level, DETECTOR_NS) for level in DETECTOR_DBM]


def deck_text(steps):
    """PWL envelope source 'env' (units of the 0 dBm amplitude) and the .tran line."""
    points, time = [(0.0, 0.0)], 0.0
    for level, length in steps:
        amplitude = 10 ** (level / 20)
        points += [(time + RAMP_NS, amplitude), (time + length, amplitude)]
        time += length
    pairs = [f"{t:g}n {v:.6f}" for t, v in points]
    rows = ["+ " + " ".join(pairs[k:k + 6]) for k in range(0, len(pairs), 6)]
    levels = ", ".join(f"{level:.3f}" for level, _ in steps)
    return "\n".join([
        "* input staircase, written by model/staircase.py",
        f"* steps in dBm available: {levels}",
        "Venv env 0 pwl(",
        *rows,
        "+ )",
        f".tran {STEP_LIMIT} {time:g}n",
        "",
    ])


def windows(steps, measured_ns):
    """(start, stop) in seconds of the measured end of every step."""
    result, time = [], 0.0
    for _, length in steps:
        time += length
        result.append(((time - measured_ns) * 1e-9, time * 1e-9))
    return result
