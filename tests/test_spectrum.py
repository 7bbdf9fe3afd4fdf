import math

import numpy as np
import pytest

from menkap import spectrum


def quantised_sine(amplitude_dbfs, cycles, samples=4096, noise_lsb=0.0, seed=3):
    phase = 2 * np.pi * cycles * np.arange(samples) / samples + 0.3
    rng = np.random.default_rng(seed)
    analog = 512 + 512 * 10 ** (amplitude_dbfs / 20) * np.sin(phase) + noise_lsb * rng.standard_normal(samples)
    return np.clip(np.floor(analog), 0, 1023)


def test_coherent_bin_is_odd_and_near():
    cycles, frequency = spectrum.coherent_bin(4096, 200e3, 1e3)
    assert cycles == 21 and frequency == pytest.approx(1025.4, abs=0.1)
    assert spectrum.coherent_bin(4096, 200e3, 5e3)[0] == 103


def test_ideal_quantiser_gives_the_textbook_sndr():
    # 6.02 N + 1.76 dB less the 0.5 dB back-off
    assert spectrum.sndr_db(quantised_sine(-0.5, 19), 19) == pytest.approx(61.5, abs=0.4)


def test_added_noise_lowers_sndr_as_expected():
    # Quantisation 1/12 LSB^2 plus 1 LSB^2 of noise: 10 log10(13) = 11.1 dB lower
    quiet = spectrum.sndr_db(quantised_sine(-0.5, 19), 19)
    noisy = spectrum.sndr_db(quantised_sine(-0.5, 19, noise_lsb=1.0), 19)
    assert quiet - noisy == pytest.approx(10 * math.log10(13), abs=0.5)


def test_wrong_bin_is_not_the_signal():
    record = quantised_sine(-0.5, 19)
    assert spectrum.sndr_db(record, 23) < 0


def test_short_or_garbled_records_fail():
    with pytest.raises(ValueError):
        spectrum.sndr_db([1, 2, 3], 1)
    with pytest.raises(ValueError):
        spectrum.sndr_db(np.zeros(4096), 3000)


def test_dnl_finds_a_missing_and_a_wide_code():
    ramp = np.floor(np.linspace(-5, 1029, 1034 * 40)).clip(0, 1023).astype(int)
    assert np.max(np.abs(spectrum.dnl(ramp))) < 0.05
    missing = np.where(ramp == 300, 301, ramp)
    found = spectrum.dnl(missing)
    assert found[299] == pytest.approx(-1, abs=0.01) and found[300] == pytest.approx(1, abs=0.05)
    with pytest.raises(ValueError):
        spectrum.dnl(np.arange(1024))


def test_full_scale_sine_is_zero_dbfs():
    phase = 2 * np.pi * 67 * np.arange(4096) / 4096
    assert spectrum.dbfs(512 + 512 * np.sin(phase))[67] == pytest.approx(0.0, abs=1e-9)
    assert spectrum.dbfs(512 + 256 * np.sin(phase))[67] == pytest.approx(-6.0206, abs=1e-3)
    assert spectrum.dbfs(2048 + 2048 * np.sin(phase), bits=12)[67] == pytest.approx(0.0, abs=1e-9)
