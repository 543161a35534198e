import numpy as np
import pytest

from tekra.sndr import sndr_db

RATE = 4e6
BAND = 20e3
SIZE = 1 << 16


def tone(amplitude, freq=3e3, noise=0.0, third=0.0, seed=1):
    t = np.arange(SIZE) / RATE
    generator = np.random.default_rng(seed)
    return (amplitude * np.sin(2 * np.pi * freq * t) + third * np.sin(2 * np.pi * 3 * freq * t)
            + noise * generator.standard_normal(SIZE))


def expected(amplitude, noise):
    return 10 * np.log10((amplitude ** 2 / 2) / (noise ** 2 * BAND / (RATE / 2)))


def test_known_tone_over_known_spurs():
    # Twelve spurs of 1 mV, spaced wider than the window's main lobe
    t = np.arange(SIZE) / RATE
    record = tone(0.2)
    for index in range(12):
        record += 1e-3 * np.sin(2 * np.pi * (5e3 + index * 1.2e3) * t + index)
    assert sndr_db(record, RATE, 3e3, BAND) == pytest.approx(10 * np.log10(0.2 ** 2 / (12 * 1e-3 ** 2)), abs=0.05)


def test_known_tone_in_white_noise():
    found = [sndr_db(tone(0.2, noise=0.01, seed=seed), RATE, 3e3, BAND) for seed in range(8)]
    assert np.mean(found) == pytest.approx(expected(0.2, 0.01), abs=0.4)


def test_twice_the_amplitude_is_six_db():
    low = sndr_db(tone(0.1, noise=0.01), RATE, 3e3, BAND)
    high = sndr_db(tone(0.2, noise=0.01), RATE, 3e3, BAND)
    assert high - low == pytest.approx(6.02, abs=0.3)


def test_harmonic_counts_as_distortion():
    assert sndr_db(tone(0.2, third=0.002, noise=1e-6), RATE, 3e3, BAND) == pytest.approx(40.0, abs=0.3)


def test_noise_out_of_band_is_ignored():
    t = np.arange(SIZE) / RATE
    record = tone(0.2) + 1e-3 * np.sin(2 * np.pi * 10e3 * t) + 0.05 * np.sin(2 * np.pi * 500e3 * t)
    assert sndr_db(record, RATE, 3e3, BAND) == pytest.approx(46.02, abs=0.05)


@pytest.mark.parametrize("bad", ["nan", "short", "outside", "clean"])
def test_garbled_record_fails(bad):
    record, freq = tone(0.2, noise=0.01), 3e3
    if bad == "nan":
        record[100] = np.nan
    elif bad == "short":
        record = record[:32]
    elif bad == "outside":
        freq = 30e3
    else:
        record = np.zeros(SIZE)
    with pytest.raises(ValueError):
        sndr_db(record, RATE, freq, BAND)
