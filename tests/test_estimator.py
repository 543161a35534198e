import numpy as np
import pytest

from tekra import estimator
from tests.leapfrog import FULL_SCALE, PERIOD, fast_corner, matrices, run

CORNER = 60e3
HALF = 128


@pytest.mark.parametrize("corner", ["typical", "fast"])
@pytest.mark.parametrize("level", [0.45, -0.45, 0.9, -0.9])
def test_dc_input_reads_back(corner, level):
    A, B, Gamma = matrices() if corner == "typical" else fast_corner()
    u = level * FULL_SCALE
    controls, peak = run(A, B, Gamma, np.full(600 * 16, u))
    assert peak < 0.4
    h = estimator.taps(A, B, Gamma, PERIOD, CORNER, HALF)
    reading = estimator.estimate(h, controls).mean()
    assert abs(reading - u) / FULL_SCALE < 0.001


def test_unnormalised_taps_would_read_low_at_fast():
    # The plain Wiener filter with a 20 kHz corner reads a DC input low; the normalisation must remove it.
    A, B, Gamma = fast_corner()
    h = estimator.taps(A, B, Gamma, PERIOD, 20e3, HALF)
    assert estimator.signal_gain(A, B, Gamma, h, PERIOD, 0.0) == pytest.approx(1.0, abs=1e-9)
    raw = np.linalg.norm(estimator.transfer(A, B, 0.0)) ** 2
    eta2 = np.linalg.norm(estimator.transfer(A, B, 2 * np.pi * 20e3)) ** 2
    assert raw / (raw + eta2) < 0.9


@pytest.mark.parametrize("corner", ["typical", "fast"])
def test_gain_is_flat_in_band(corner):
    A, B, Gamma = matrices() if corner == "typical" else fast_corner()
    h = estimator.taps(A, B, Gamma, PERIOD, CORNER, HALF)
    gains = [estimator.signal_gain(A, B, Gamma, h, PERIOD, f) for f in (0.0, 3e3, 12e3, 20e3)]
    assert gains[0] == pytest.approx(1.0, abs=1e-9)
    assert gains[1] == pytest.approx(1.0, abs=0.001)
    assert gains[2] == pytest.approx(1.0, abs=0.005)
    assert gains[3] == pytest.approx(1.0, abs=0.01)


def test_band_corner_would_bend_the_band():
    # Normalised at DC, a 20 kHz Wiener corner reads 20 kHz more than 30 % low at the fast corner.
    A, B, Gamma = fast_corner()
    h = estimator.taps(A, B, Gamma, PERIOD, 20e3, HALF)
    assert estimator.signal_gain(A, B, Gamma, h, PERIOD, 20e3) < 0.7


def test_sign_of_the_reading():
    A, B, Gamma = matrices()
    h = estimator.taps(A, B, Gamma, PERIOD, CORNER, HALF)
    high, _ = run(A, B, Gamma, np.full(400 * 16, 0.2))
    low, _ = run(A, B, Gamma, np.full(400 * 16, -0.1))
    assert estimator.estimate(h, high).mean() == pytest.approx(0.2, abs=0.001)
    assert estimator.estimate(h, low).mean() == pytest.approx(-0.1, abs=0.001)


@pytest.mark.parametrize("bad", ["zero", "nan", "short", "shape"])
def test_garbled_controls_fail(bad):
    A, B, Gamma = matrices()
    h = estimator.taps(A, B, Gamma, PERIOD, CORNER, 16)
    controls = np.ones((100, 2))
    if bad == "zero":
        controls[5, 0] = 0
    elif bad == "nan":
        controls[5, 1] = np.nan
    elif bad == "short":
        controls = controls[:20]
    else:
        controls = controls[:, :1]
    with pytest.raises(ValueError):
        estimator.estimate(h, controls)


def test_garbled_system_fails():
    A, B, Gamma = matrices()
    A[0, 1] = np.nan
    with pytest.raises(ValueError):
        estimator.taps(A, B, Gamma, PERIOD, CORNER, HALF)
    with pytest.raises(ValueError):
        estimator.taps(*matrices(), PERIOD, 3e6, HALF)
