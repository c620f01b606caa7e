"""Coherent spectrum figures of a sampled tone."""

import numpy as np


class SpectrumError(ValueError):
    pass


def _power(samples):
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or samples.size < 8:
        raise SpectrumError("need a one-dimensional record of at least 8 samples")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("record holds non-finite samples")
    spectrum = np.fft.rfft(samples - samples.mean())
    return np.abs(spectrum) ** 2


def tone(samples, cycles):
    """Return (signal bin power, every other bin power) for a coherent record.

    No window: the record must hold exactly `cycles` periods, with cycles and the
    record length coprime, so every spur lands on a bin of its own.
    """
    power = _power(samples)
    n = len(samples)
    if not 0 < cycles < n / 2:
        raise SpectrumError(f"signal bin {cycles} outside 1 to {n // 2 - 1}")
    if np.gcd(int(cycles), n) != 1:
        raise SpectrumError(f"{cycles} cycles in {n} samples is not coherent with distinct spurs")
    signal = power[cycles]
    if signal <= 0:
        raise SpectrumError("no signal in the signal bin")
    largest = int(np.argmax(power[1:])) + 1
    if largest != cycles:
        raise SpectrumError(f"the largest bin is {largest}, not the signal bin {cycles}")
    others = np.delete(power[1:], cycles - 1)
    return signal, others


def _ratio_db(signal, power):
    if power <= 0:
        return float("inf")
    return float(10 * np.log10(signal / power))


def sfdr_db(samples, cycles):
    signal, others = tone(samples, cycles)
    return _ratio_db(signal, others.max())


def sndr_db(samples, cycles):
    signal, others = tone(samples, cycles)
    return _ratio_db(signal, others.sum())


def amplitude(samples, cycles):
    signal, _ = tone(samples, cycles)
    return float(2 * np.sqrt(signal) / len(samples))
