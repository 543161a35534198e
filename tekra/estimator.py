"""FIR form of the control-bounded Wiener estimator."""

import numpy as np


def transfer(A, B, omega):
    """G(omega) = (j omega I - A)^-1 B, one column per frequency."""
    return np.linalg.solve(1j * omega * np.eye(A.shape[0]) - A, B[:, 0])


def taps(A, B, Gamma, period, corner_hz, half_length, points=1 << 15):
    """Taps h[k], k = -half_length .. half_length, one row per control.

    The Wiener corner sets eta so that |G| = eta there. The taps are then cut to
    half_length on each side and scaled so that a DC input, run through the model and
    the truncated taps, reads exactly one.
    """
    A, B, Gamma = (np.asarray(item, dtype=float) for item in (A, B, Gamma))
    if A.shape != (2, 2) or B.shape != (2, 1) or Gamma.shape != (2, 2):
        raise ValueError("A must be 2x2, B 2x1 and Gamma 2x2")
    if not (np.all(np.isfinite(A)) and np.all(np.isfinite(B)) and np.all(np.isfinite(Gamma))):
        raise ValueError("the system holds a value that is not finite")
    if period <= 0 or corner_hz <= 0 or corner_hz >= 0.5 / period or half_length < 1 or 2 * half_length + 1 > points:
        raise ValueError("period, corner and length are out of range")
    eta2 = np.linalg.norm(transfer(A, B, 2 * np.pi * corner_hz)) ** 2

    # FREQUENCY RESPONSE
    freq = np.fft.fftfreq(points, d=period)
    response = np.zeros((points, 2), dtype=complex)
    for index, f in enumerate(freq):
        omega = 2 * np.pi * f
        resolvent = np.linalg.inv(1j * omega * np.eye(2) - A)
        g = resolvent @ B[:, 0]
        hold = np.exp(-1j * omega * period / 2) * np.sinc(f * period)
        response[index] = -(g.conj() @ resolvent @ Gamma) / (np.vdot(g, g).real + eta2) * hold
    impulse = np.fft.ifft(response, axis=0).real

    # TRUNCATE AND NORMALISE
    lags = np.arange(-half_length, half_length + 1)
    h = impulse[lags % points]
    gain = -(h.sum(axis=0) @ np.linalg.solve(Gamma, B[:, 0]))
    if not np.isfinite(gain) or abs(gain) < 1e-6:
        raise ValueError("the estimator has no DC gain for this system")
    return h / gain


def estimate(h, controls):
    """u_hat[n] for every n that the taps cover; controls is (N, 2) of +1 and -1."""
    controls = np.asarray(controls, dtype=float)
    if controls.ndim != 2 or controls.shape[1] != 2:
        raise ValueError("controls must be (N, 2)")
    if not np.all(np.isin(controls, (-1.0, 1.0))):
        raise ValueError("controls must be +1 or -1")
    half = (len(h) - 1) // 2
    if controls.shape[0] < len(h):
        raise ValueError(f"the record of {controls.shape[0]} periods is shorter than the {len(h)} taps")
    out = np.zeros(controls.shape[0] - 2 * half)
    for k in range(-half, half + 1):
        out += controls[half - k: controls.shape[0] - half - k] @ h[k + half]
    return out


def signal_gain(A, B, Gamma, h, period, freq_hz):
    """|u_hat / u| for a sine at freq_hz, through the model and the taps."""
    omega = 2 * np.pi * freq_hz
    # Controls that hold the state at zero: Gamma s = -B u in the band
    s = -np.linalg.solve(Gamma, B[:, 0])
    half = (len(h) - 1) // 2
    lags = np.arange(-half, half + 1)
    filt = (h * np.exp(-1j * omega * period * lags)[:, None]).sum(axis=0)
    hold = np.exp(-1j * omega * period / 2) * np.sinc(freq_hz * period)
    return abs(filt @ s / hold)
