"""Memoryless model of the amplifier: a Rapp stage between the dividers' S-parameters."""

import math
from dataclasses import asdict, dataclass

import numpy as np
import skrf


class ModelError(Exception):
    pass


def watts(dbm):
    return 1e-3 * 10 ** (np.asarray(dbm, float) / 10)


def dbm(power):
    power = np.asarray(power, float)
    if np.any(power <= 0):
        raise ModelError("a power of zero or less has no dBm value")
    return 10 * np.log10(power / 1e-3)


def wave(dbm_value):
    """Real wave amplitude that carries the given power."""
    return np.sqrt(2 * watts(dbm_value))


def wave_dbm(amplitude):
    return dbm(np.abs(amplitude) ** 2 / 2)


# Least squares

def levenberg_marquardt(residual, start, iterations=200, tolerance=1e-12):
    """Parameters that minimize sum(residual(x)^2), from a forward-difference Jacobian."""
    x = np.array(start, float)
    r = residual(x)
    cost = float(r @ r)
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((r.size, x.size))
        for k in range(x.size):
            step = 1e-6 * max(1.0, abs(x[k]))
            shifted = x.copy()
            shifted[k] += step
            jacobian[:, k] = (residual(shifted) - r) / step
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ r
        while True:
            try:
                change = -np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), gradient)
            except np.linalg.LinAlgError:
                damping *= 10
                continue
            trial = x + change
            trial_r = residual(trial)
            trial_cost = float(trial_r @ trial_r) if np.all(np.isfinite(trial_r)) else math.inf
            if trial_cost < cost:
                break
            damping *= 10
            if damping > 1e12:
                return x
        improvement = cost - trial_cost
        x, r, cost = trial, trial_r, trial_cost
        damping = max(damping / 10, 1e-12)
        if improvement <= tolerance * max(cost, 1e-30):
            break
    return x


# Stage

@dataclass
class Stage:
    """Rapp AM-AM and a saturating AM-PM.

    |out| = g |a| / (1 + (g |a| / saturation)^(2 p))^(1 / (2 p))
    phase = phase_small + phase_swing * u^q / (1 + u^q), u = |a| / phase_knee
    """
    gain: float            # small-signal wave gain
    saturation: float      # output wave at saturation, sqrt(W)
    smoothness: float      # Rapp p
    phase_small: float     # rad
    phase_swing: float     # rad, reached at full drive
    phase_knee: float      # input wave at half the swing, sqrt(W)
    phase_order: float     # q

    def magnitude(self, drive):
        drive = np.abs(drive)
        linear = self.gain * drive
        return linear / (1 + (linear / self.saturation) ** (2 * self.smoothness)) ** (1 / (2 * self.smoothness))

    def phase(self, drive):
        u = (np.abs(drive) / self.phase_knee) ** self.phase_order
        return self.phase_small + self.phase_swing * u / (1 + u)

    def __call__(self, drive):
        """Output wave for a complex input wave."""
        drive = np.asarray(drive, complex)
        return self.magnitude(drive) * np.exp(1j * (np.angle(drive) + self.phase(drive)))

    def figures(self):
        return {
            "stage_gain_db": 20 * math.log10(self.gain),
            "stage_psat_dbm": float(wave_dbm(self.saturation)),
            "stage_rapp_p": self.smoothness,
            "stage_phase_deg": math.degrees(self.phase_small),
            "stage_phase_swing_deg": math.degrees(self.phase_swing),
            "stage_phase_knee_dbm": float(wave_dbm(self.phase_knee)),
            "stage_phase_order": self.phase_order,
        }

    def parameters(self):
        return asdict(self)


def bounded(x, low, high):
    """Maps any real x into (low, high), so the fit can't run off to a degenerate shape."""
    return low + (high - low) / (1 + math.exp(-x))


def unbounded(value, low, high):
    return -math.log((high - low) / (value - low) - 1)


SMOOTHNESS = (0.5, 10.0)
PHASE_ORDER = (1.0, 6.0)


def fit_stage(input_dbm, output_dbm, phase_deg):
    """Rapp AM-AM fitted in dB and AM-PM fitted in degrees to a stage staircase."""
    input_dbm = np.asarray(input_dbm, float)
    output_dbm = np.asarray(output_dbm, float)
    phase = np.unwrap(np.radians(np.asarray(phase_deg, float)))
    if input_dbm.size < 6 or not (input_dbm.size == output_dbm.size == phase.size):
        raise ModelError("a stage fit needs at least six steps of input, output and phase")
    if np.any(np.diff(input_dbm) <= 0):
        raise ModelError("the stage's input steps must rise")
    drive = wave(input_dbm)

    def amplitude_stage(x):
        return Stage(math.exp(x[0]), math.exp(x[1]), bounded(x[2], *SMOOTHNESS), 0, 0, 1, 1)

    def amplitude_error(x):
        return wave_dbm(amplitude_stage(x).magnitude(drive)) - output_dbm

    gain = 10 ** ((output_dbm[0] - input_dbm[0]) / 20)
    start = [math.log(gain), math.log(1.2 * wave(output_dbm.max())), unbounded(2.0, *SMOOTHNESS)]
    amplitude = amplitude_stage(levenberg_marquardt(amplitude_error, start))

    # The knee may not exceed ten times the top drive, where the data no longer bound the swing.
    knee_range = (math.log(drive[0]), math.log(10 * drive[-1]))

    def phase_stage(x):
        return Stage(1, 1, 1, x[0], x[1], math.exp(bounded(x[2], *knee_range)), bounded(x[3], *PHASE_ORDER))

    def phase_error(x):
        return np.degrees(phase_stage(x).phase(drive) - phase)

    swing = 2 * (phase[-1] - phase[0])
    start = [phase[0], swing if swing != 0 else 1e-3, unbounded(math.log(drive[-1]), *knee_range),
             unbounded(2.0, *PHASE_ORDER)]
    shape = phase_stage(levenberg_marquardt(phase_error, start))
    return Stage(amplitude.gain, amplitude.saturation, amplitude.smoothness, shape.phase_small,
                 shape.phase_swing, shape.phase_knee, shape.phase_order)


# Dividers

def at_frequency(network, frequency):
    """S-matrix of a network at one of its frequency points."""
    index = int(np.argmin(np.abs(network.f - frequency)))
    if abs(network.f[index] - frequency) > 1e-6 * frequency:
        raise ModelError(f"{network.name}: no point at {frequency / 1e9:g} GHz")
    return network[index]


def even_impedance(s, z0, port, other):
    """Impedance looking into port with the other port driven by an equal wave (real z0)."""
    gamma = s[port, port] + s[port, other]
    return z0 * (1 + gamma) / (1 - gamma)


def renormalized(network, z_new):
    copy = network.copy()
    copy.renormalize(np.asarray(z_new, complex), s_def="power")
    return copy


@dataclass
class Ports:
    """Impedances the dividers present to a branch at the design frequency, both branches alike."""
    source: complex   # splitter's output impedance, the stage's source
    load: complex     # combiner's input impedance, the stage's load


def branch_ports(splitter, combiner, frequency):
    """Even-mode impedances of the splitter's outputs and the combiner's inputs."""
    split = at_frequency(splitter, frequency)
    combine = at_frequency(combiner, frequency)
    source = even_impedance(split.s[0], split.z0[0, 1].real, 1, 2)
    load = even_impedance(combine.s[0], combine.z0[0, 0].real, 0, 1)
    return Ports(complex(source), complex(load))


class Amplifier:
    """Splitter, two stages and combiner at one frequency.

    Splitter ports are IN, OUTA, OUTB and combiner ports INA, INB, OUT. Waves are power waves of
    peak amplitude in sqrt(W), so a wave a carries |a|^2 / 2. The stage runs from the available
    power of the splitter's even-mode output impedance to the power it delivers into the combiner's
    even-mode input impedance. The dividers' branch ports are renormalized to the conjugates of
    those impedances, where a branch of the symmetric amplifier sees matched ports, so with both
    branches on the cascade is a plain product. A disabled stage is a two-port from the splitter's
    side to the combiner's side.
    """

    def __init__(self, stage, splitter, combiner, frequency, disabled=None, enabled=None, input_reflection=None):
        self.stage = stage
        self.frequency = frequency
        self.ports = branch_ports(splitter, combiner, frequency)
        source, load = self.ports.source, self.ports.load
        # branch-side references are conjugates, so a branch sees matched ports in this frame
        self.split = renormalized(at_frequency(splitter, frequency),
                                  [splitter.z0[0, 0], np.conj(source), np.conj(source)]).s[0]
        self.combine = renormalized(at_frequency(combiner, frequency),
                                    [np.conj(load), np.conj(load), combiner.z0[0, 2]]).s[0]
        self.disabled = None
        if disabled is not None:
            self.disabled = renormalized(at_frequency(disabled, frequency), [source, load]).s[0]
        # output reflection of a working stage, small-signal
        self.enabled = None
        self.output_reflection = 0j
        if enabled is not None:
            self.enabled = renormalized(at_frequency(enabled, frequency), [source, load]).s[0]
            self.output_reflection = complex(self.enabled[1, 1])
        # input reflection of a working stage against its input wave, in the stage's frame
        self.input_reflection = input_reflection

    def output(self, drive):
        """Output wave into 50 ohm for input waves drive, both branches on."""
        drive = np.asarray(drive, complex)
        branch_a = self.stage(self.split[1, 0] * drive)
        branch_b = self.stage(self.split[2, 0] * drive)
        return self.combine[2, 0] * branch_a + self.combine[2, 1] * branch_b

    def output_disabled(self, drive, branch):
        """Output wave with one branch ('a' or 'b') disabled.

        Both dividers are solved with their branch ports terminated. The disabled stage reflects
        at its input and its output and passes its feedthrough on, and the working stage keeps its
        own input reflection and re-reflects, through its small-signal output reflection, what the
        combiner sends back to it. The disabled stage's reverse transmission (about -52 dB there
        and back) is left out.
        """
        if self.disabled is None:
            raise ModelError("no disabled-stage S-parameters were given")
        on, off = (1, 2) if branch == "b" else (2, 1)
        drive = complex(drive)

        # splitter: b = S (incident + loads b)
        working = 0j if self.input_reflection is None else complex(
            self.input_reflection(abs(self.split[on, 0] * drive)))
        loads = np.zeros(3, complex)
        loads[on], loads[off] = working, self.disabled[0, 0]
        incident = np.zeros(3, complex)
        incident[0] = drive
        waves = np.linalg.solve(np.eye(3) - self.split * loads[None, :], self.split @ incident)

        # combiner: the waves into its branch ports, from a = source + reflection * b
        combine_on, combine_off = on - 1, off - 1
        reflections = np.zeros(2, complex)
        reflections[combine_on], reflections[combine_off] = self.output_reflection, self.disabled[1, 1]
        sources = np.zeros(2, complex)
        sources[combine_on] = self.stage(waves[on])
        sources[combine_off] = self.disabled[1, 0] * waves[off]
        into = np.linalg.solve(np.eye(2) - reflections[:, None] * self.combine[:2, :2], sources)
        return self.combine[2, 0] * into[0] + self.combine[2, 1] * into[1]

    def compression(self, input_dbm):
        """Output power (dBm) and phase (deg) at each input power, both branches on."""
        drive = wave(input_dbm)
        out = self.output(drive)
        return wave_dbm(out), np.degrees(np.angle(out))

    def transfer(self, envelope):
        """Complex envelope at the output for a complex envelope at the input (in wave units)."""
        return self.output(envelope)


# Detector

@dataclass
class DetectorLaw:
    """VDET - VREF against output power: a cubic in dBm fitted to the log of the level."""
    coefficients: list
    low_dbm: float
    high_dbm: float

    def __call__(self, power_dbm):
        power_dbm = np.asarray(power_dbm, float)
        if np.any(power_dbm < self.low_dbm - 0.5) or np.any(power_dbm > self.high_dbm + 0.5):
            raise ModelError(f"detector law asked at {power_dbm} dBm, fitted only from "
                             f"{self.low_dbm:g} to {self.high_dbm:g} dBm")
        return np.exp(np.polyval(self.coefficients, power_dbm))


def fit_detector(power_dbm, level_v):
    power_dbm = np.asarray(power_dbm, float)
    level_v = np.asarray(level_v, float)
    if power_dbm.size < 6 or power_dbm.size != level_v.size:
        raise ModelError("a detector law needs at least six steps")
    if np.any(level_v <= 0):
        raise ModelError("the detector level must be positive at every step")
    coefficients = np.polyfit(power_dbm, np.log(level_v), 3)
    return DetectorLaw([float(c) for c in coefficients], float(power_dbm.min()), float(power_dbm.max()))


def read_touchstone(path):
    return skrf.Network(str(path))
