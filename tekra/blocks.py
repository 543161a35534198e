"""Reduction of the block runs to the parameters of the real-number model."""

import numpy as np

from tekra import records


def first_order(freq, responses):
    """Shared pole a and one gain b per response of H = b / (j w - a).

    freq is in Hz and responses maps names to complex arrays, one value per frequency.
    Returns (a, gains, misfit), where misfit is the largest relative error of the model.
    """
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 4 or not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise ValueError("the first-order fit needs at least four positive frequencies")
    if not responses:
        raise ValueError("the first-order fit needs at least one response")
    omega = 2j * np.pi * freq
    names = list(responses)
    rows, targets = [], []
    for index, name in enumerate(names):
        values = np.asarray(responses[name], dtype=complex)
        if values.shape != freq.shape or not np.all(np.isfinite(values)) or np.any(values == 0):
            raise ValueError(f"response {name} must hold {freq.size} finite, nonzero values")
        # j w H = a H + b, each frequency weighted to unit size
        weight = 1.0 / np.abs(omega * values)
        design = np.zeros((freq.size, 1 + len(names)), dtype=complex)
        design[:, 0] = weight * values
        design[:, 1 + index] = weight
        rows.append(design)
        targets.append(weight * omega * values)
    design = np.vstack(rows)
    target = np.concatenate(targets)
    design = np.vstack([design.real, design.imag])
    target = np.concatenate([target.real, target.imag])
    solution, _, rank, _ = np.linalg.lstsq(design, target, rcond=None)
    if rank < design.shape[1]:
        raise ValueError("the responses do not determine the pole and gains")
    pole = solution[0]
    gains = dict(zip(names, solution[1:]))
    misfit = max(np.max(np.abs(gains[name] / (omega - pole) - responses[name]) / np.abs(responses[name]))
                 for name in names)
    return pole, gains, misfit


def _curve_points(x, current, what):
    """x and current as equal one-dimensional arrays of at least five finite values."""
    x = np.asarray(x, dtype=float)
    current = np.asarray(current, dtype=float)
    if x.ndim != 1 or x.shape != current.shape or x.size < 5:
        raise ValueError(f"{what} needs at least five (x1, current) points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(current))):
        raise ValueError(f"{what} holds a value that is not finite")
    return x, current


def odd_cubic(x, current):
    """g1, c3 and the offset i0 of current = i0 + g1 x (1 + c3 x^2), least squares.

    Returns (g1, c3, i0, misfit), the misfit relative to the largest current.
    """
    x, current = _curve_points(x, current, "the Gm curve")
    if x.min() >= 0 or x.max() <= 0:
        raise ValueError("the Gm sweep must span both signs of x1")
    design = np.column_stack([np.ones_like(x), x, x**3])
    solution, _, rank, _ = np.linalg.lstsq(design, current, rcond=None)
    if rank < 3:
        raise ValueError("the Gm sweep does not determine a cubic")
    i0, g1, g3 = solution
    if g1 == 0:
        raise ValueError("the Gm curve has no linear term")
    misfit = np.max(np.abs(design @ solution - current)) / np.max(np.abs(current))
    return g1, g3 / g1, i0, misfit


def driven_gm_curve(x1, current, span):
    """odd_cubic of the points with |x1| <= span from a sweep of int1's input trim.

    x1 is the state that int1 made at each trim step, so it is monotonic but not evenly spaced.
    The sweep must reach -span and +span.
    """
    x1, current = _curve_points(x1, current, "the driven Gm sweep")
    if not span > 0:
        raise ValueError("the span must be positive")
    steps = np.diff(x1)
    if not (np.all(steps > 0) or np.all(steps < 0)):
        raise ValueError("x1 does not move one way through the sweep")
    if x1.min() > -span or x1.max() < span:
        raise ValueError(f"x1 spans {x1.min():.3g} to {x1.max():.3g} V, short of plus and minus {span:g} V")
    inside = np.abs(x1) <= span
    if np.count_nonzero(inside) < 11:
        raise ValueError("fewer than 11 points of the sweep lie within the span")
    return odd_cubic(x1[inside], current[inside])


def spread(values):
    """Mean and sample standard deviation of the mismatch offsets."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise ValueError("the spread needs at least two finite values")
    return values.mean(), values.std(ddof=1)


def response(path, drive=None):
    """Frequencies and one complex AC vector, divided by a drive vector if one is given."""
    freq, values = records.ac_drive(path)
    if drive is not None:
        found, reached = records.ac_drive(drive)
        if found.shape != freq.shape or not np.allclose(found, freq):
            raise ValueError(f"{drive}: frequencies differ from {path}")
        if np.any(np.abs(reached) < 0.5) or np.any(np.abs(reached) > 2):
            raise ValueError(f"{drive}: the drive at the load is not near the unit source")
        values = values / reached
    return freq, values
