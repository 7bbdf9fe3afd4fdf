"""SNDR of a coherently sampled sine record, and DNL from a code-density ramp."""

import math

import numpy as np


def coherent_bin(samples, rate, frequency):
    """The number of input cycles nearest the wanted frequency that shares no factor with the record length,
    and the frequency it gives."""
    wanted = frequency * samples / rate
    candidates = [n for n in range(max(1, int(wanted) - 20), int(wanted) + 22) if n > 0 and math.gcd(n, samples) == 1]
    cycles = min(candidates, key=lambda n: (abs(n - wanted), n))
    return cycles, cycles * rate / samples


def sndr_db(codes, cycles):
    """SNDR in dB of a record that holds a whole number of input cycles, prime to its length. DC is left out."""
    codes = np.asarray(codes, float)
    if codes.ndim != 1 or len(codes) < 64:
        raise ValueError("a record needs at least 64 codes")
    if not 0 < cycles < len(codes) / 2:
        raise ValueError(f"{cycles} cycles do not fit a record of {len(codes)}")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    signal = power[cycles]
    rest = power[1:].sum() - signal
    if rest <= 0:
        return math.inf
    return 10 * math.log10(signal / rest)


def dbfs(codes, bits=10):
    """Power of each bin in dB against a full-scale sine, the mean left out."""
    codes = np.asarray(codes, float)
    magnitude = np.abs(np.fft.rfft(codes - codes.mean()))
    with np.errstate(divide="ignore"):
        return 20 * np.log10(magnitude / ((1 << (bits - 1)) * len(codes) / 2))


def dnl(codes, bits=10):
    """DNL of each inner code, in LSB, from the code density of a ramp that runs past both ends."""
    counts = np.bincount(np.asarray(codes, int), minlength=1 << bits)[: 1 << bits]
    inner = counts[1:-1]
    if inner.sum() < 10 * len(inner):
        raise ValueError("the ramp gives fewer than 10 hits a code")
    return inner / inner.mean() - 1
