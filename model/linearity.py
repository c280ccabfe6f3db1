# ==============================================================================
# linearity.py    transition levels, DNL, INL and SNDR
# ==============================================================================

import numpy as np

from model import sar
from model.sar import ModelError

SEARCH_STEPS = 32


# ------------------------------------------------------------------------------
# Static transfer
# ------------------------------------------------------------------------------

def transitions(array):
    """Lowest Vd that reaches each code 1 to 1023, every draw, without noise.

    A bisection for each code at once. It takes the converter as monotonic,
    which a unit spread of a fraction of a percent leaves it.
    """
    parameters = array.parameters
    targets = np.arange(1, sar.CODES)
    low = np.full((array.draws, targets.size), -1.5 * parameters.vref)
    high = np.full((array.draws, targets.size), 1.5 * parameters.vref)
    for _ in range(SEARCH_STEPS):
        middle = 0.5 * (low + high)
        vinp, vinn = sar.sampled_inputs(parameters, middle)
        reached = sar.convert(array, vinp, vinn) >= targets
        high = np.where(reached, middle, high)
        low = np.where(reached, low, middle)
    return 0.5 * (low + high)


def dnl_inl(levels):
    """Endpoint DNL and INL in LSB from transition levels (..., 1023)."""
    levels = np.asarray(levels, dtype=float)
    if levels.shape[-1] < 3:
        raise ModelError("DNL and INL need three or more transition levels")
    lsb = (levels[..., -1] - levels[..., 0]) / (levels.shape[-1] - 1)
    if np.any(~(lsb > 0)):
        raise ModelError("transition levels do not rise from end to end")
    lsb = lsb[..., None]
    dnl = np.diff(levels, axis=-1) / lsb - 1
    inl = (levels - levels[..., :1]) / lsb - np.arange(levels.shape[-1])
    return dnl, inl


def missing_codes(codes):
    return sar.CODES - np.unique(np.asarray(codes)).size


# ------------------------------------------------------------------------------
# Dynamic
# ------------------------------------------------------------------------------

def sine_source(samples, cycles, amplitude, rate, phase=0.3):
    """Differential sine of a coherent record as a function of time."""
    omega = 2 * np.pi * cycles * rate / samples
    return lambda time: amplitude * np.sin(omega * np.asarray(time, dtype=float) + phase)


def coherent_sine(samples, cycles, amplitude, rate, phase=0.3):
    """Differential sine at sample instants and its slope there."""
    omega = 2 * np.pi * cycles * rate / samples
    time = np.arange(samples) / rate
    return amplitude * np.sin(omega * time + phase), amplitude * omega * np.cos(omega * time + phase)


def tone(record, cycles, order=1):
    """Complex peak amplitude of a coherent record's harmonic, folded as sampled."""
    record = np.asarray(record, dtype=float)
    samples = record.shape[-1]
    position = (order * cycles) % samples
    if position in (0, samples / 2) or samples < 3:
        raise ModelError(f"harmonic {order} of {cycles} cycles in {samples} samples falls on DC or Nyquist")
    spectrum = np.fft.fft(record, axis=-1)
    if position > samples / 2:
        return 2 * np.conj(spectrum[..., samples - position]) / samples
    return 2 * spectrum[..., position] / samples


def harmonics(record, cycles, orders=(2, 3, 4, 5)):
    """Peak amplitude of each harmonic of a coherent record."""
    return {order: np.abs(tone(record, cycles, order)) for order in orders}


def delay_s(record, reference, cycles, frequency):
    """Delay of the record's fundamental behind the reference's."""
    turn = np.angle(tone(reference, cycles) / tone(record, cycles))
    return turn / (2 * np.pi * frequency)


def sndr_db(codes, cycles):
    """SNDR of a coherent record, signal in bin cycles, DC left out."""
    codes = np.asarray(codes, dtype=float)
    spectrum = np.abs(np.fft.rfft(codes - codes.mean(axis=-1, keepdims=True), axis=-1)) ** 2
    signal = spectrum[..., cycles]
    rest = np.sum(spectrum[..., 1:], axis=-1) - signal
    if np.any(~(rest > 0)):
        raise ModelError("a record has no noise or distortion to measure")
    return 10 * np.log10(signal / rest)


def textbook_sndr_db(amplitude, lsb, noise_v):
    return 10 * np.log10((amplitude ** 2 / 2) / (lsb ** 2 / 12 + noise_v ** 2))
