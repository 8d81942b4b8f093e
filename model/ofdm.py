"""64-QAM OFDM burst and its EVM through a memoryless envelope model."""

import math
from dataclasses import asdict, dataclass

import numpy as np

# Every run draws the same burst.
OFDM_SEED = 5200


@dataclass(frozen=True)
class Burst:
    fft_size: int = 64
    used_subcarriers: int = 52      # -26 to 26 without DC, all carrying 64-QAM (no pilots)
    bandwidth_hz: float = 20e6
    cyclic_prefix: int = 16
    oversampling: int = 4
    symbols: int = 100
    seed: int = OFDM_SEED

    @property
    def sample_rate_hz(self):
        return self.bandwidth_hz * self.oversampling

    def settings(self):
        return dict(asdict(self), sample_rate_hz=self.sample_rate_hz, modulation="64-QAM")


def subcarriers(burst):
    """FFT bins of the used subcarriers in the oversampled transform."""
    half = burst.used_subcarriers // 2
    indices = np.concatenate([np.arange(-half, 0), np.arange(1, half + 1)])
    return indices % (burst.fft_size * burst.oversampling)


def qam64(count, rng):
    """Random 64-QAM symbols of unit mean power."""
    levels = np.arange(-7, 8, 2)
    return (rng.choice(levels, count) + 1j * rng.choice(levels, count)) / math.sqrt(42)


def modulate(burst):
    """Symbols (symbols x subcarriers) and the time signal with its cyclic prefixes, unit mean power."""
    rng = np.random.default_rng(burst.seed)
    size = burst.fft_size * burst.oversampling
    prefix = burst.cyclic_prefix * burst.oversampling
    symbols = qam64(burst.symbols * burst.used_subcarriers, rng).reshape(burst.symbols, -1)
    spectrum = np.zeros((burst.symbols, size), complex)
    spectrum[:, subcarriers(burst)] = symbols
    body = np.fft.ifft(spectrum, axis=1)
    signal = np.concatenate([body[:, -prefix:], body], axis=1).ravel()
    return symbols, signal / math.sqrt(np.mean(np.abs(signal) ** 2))


def demodulate(burst, signal):
    size = burst.fft_size * burst.oversampling
    prefix = burst.cyclic_prefix * burst.oversampling
    frames = np.asarray(signal).reshape(burst.symbols, prefix + size)[:, prefix:]
    return np.fft.fft(frames, axis=1)[:, subcarriers(burst)]


def evm(reference, received):
    """RMS EVM after the least-squares complex gain that maps the reference onto the received symbols."""
    reference = np.ravel(reference)
    received = np.ravel(received)
    gain = np.vdot(reference, received) / np.vdot(reference, reference)
    error = received - gain * reference
    return math.sqrt(np.mean(np.abs(error) ** 2) / np.mean(np.abs(gain * reference) ** 2))


def drive_for_output(transfer, signal, output_watts, iterations=80):
    """Scale of the unit-power input signal whose mean output power is output_watts (bisection in dB)."""
    def mean_output(scale):
        return float(np.mean(np.abs(transfer(scale * signal)) ** 2) / 2)

    low, high = -80.0, 20.0  # dB of input wave amplitude, sqrt(W)
    if not mean_output(10 ** (low / 20)) < output_watts < mean_output(10 ** (high / 20)):
        raise ValueError(f"the model can't deliver {output_watts:.3g} W of mean output power")
    for _ in range(iterations):
        middle = (low + high) / 2
        if mean_output(10 ** (middle / 20)) < output_watts:
            low = middle
        else:
            high = middle
    return 10 ** ((low + high) / 40)


def burst_evm(transfer, output_watts, burst=Burst()):
    """EVM (fraction) of the burst through transfer at a mean output power of output_watts."""
    symbols, signal = modulate(burst)
    scale = drive_for_output(transfer, signal, output_watts)
    received = demodulate(burst, transfer(scale * signal))
    return evm(symbols, received), scale
