"""Behavioural Leapfrog converter for the unit tests: exact steps between decisions."""

import numpy as np
from scipy.linalg import expm

PERIOD = 250e-9
FULL_SCALE = 0.3


def matrices(beta1=1.4e6, beta2=1.4e6, kappa1=-0.40, kappa2=-0.40, alpha=-2e-3, rho1=0.01, rho2=0.003):
    """A, B, Gamma of the plan's parametrization; rho is a share of beta."""
    A = np.array([[-rho1 * beta1, beta1 * alpha], [beta2, -rho2 * beta2]])
    B = np.array([[beta1], [0.0]])
    Gamma = np.array([[beta1 * kappa1, 0.0], [0.0, beta2 * kappa2]])
    return A, B, Gamma


def fast_corner():
    return matrices(beta1=1.4e6 * 1.22, beta2=1.4e6 * 1.25, kappa1=-0.44, kappa2=-0.36)


def run(A, B, Gamma, inputs, steps=16):
    """Controls (N, 2) for inputs sampled steps times a period, held between samples."""
    inputs = np.asarray(inputs, dtype=float).reshape(-1, steps)
    dt = PERIOD / steps
    # Augmented exponential gives the zero-order-hold response in one product
    size = 2 + 1 + 2
    big = np.zeros((size, size))
    big[:2, :2] = A
    big[:2, 2:3] = B
    big[:2, 3:] = Gamma
    step = expm(big * dt)
    phi, drive_u, drive_s = step[:2, :2], step[:2, 2], step[:2, 3:]
    x = np.zeros(2)
    controls = np.zeros((inputs.shape[0], 2))
    peak = 0.0
    for n, period in enumerate(inputs):
        s = np.where(x >= 0, 1.0, -1.0)
        controls[n] = s
        for u in period:
            x = phi @ x + drive_u * u + drive_s @ s
            peak = max(peak, np.abs(x).max())
    return controls, peak
