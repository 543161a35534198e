"""Readers for the text that ngspice's wrdata writes."""

import numpy as np


def table(path, columns):
    """The numeric columns of a wrdata file written with wr_singlescale."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if data.shape[0] < 2 or data.shape[1] != columns or not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: expected {columns} finite columns and more than one row, found {data.shape}")
    return data


def ac_states(path):
    """Frequencies and the complex (x1, x2) of an AC run."""
    data = table(path, 5)
    return data[:, 0], np.column_stack([data[:, 1] + 1j * data[:, 2], data[:, 3] + 1j * data[:, 4]])


def ac_drive(path):
    """Frequencies and the complex value of one AC vector."""
    data = table(path, 3)
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def controls(path, vdd, period, first_edge, periods):
    """The two control decisions of each period after ready, as +1 and -1.

    Each decision is read half a period after its clock edge, when the latch has long settled.
    """
    data = table(path, 4)
    time, levels, ready = data[:, 0], data[:, 1:3], data[:, 3]
    high = np.nonzero(ready > vdd / 2)[0]
    if high.size == 0:
        raise ValueError(f"{path}: ready never rose")
    start = int(np.ceil((time[high[0]] - first_edge) / period))
    samples = first_edge + (start + np.arange(periods)) * period + period / 2
    if samples[-1] > time[-1]:
        raise ValueError(f"{path}: the run ends at {time[-1]:.3e} s, before period {periods} after ready")
    picked = np.column_stack([np.interp(samples, time, levels[:, column]) for column in range(2)])
    if np.any(np.abs(picked - vdd / 2) < 0.2 * vdd):
        raise ValueError(f"{path}: a control output sits between the rails half a period after its edge")
    return np.where(picked > vdd / 2, 1.0, -1.0)


def model_controls(path, periods):
    """The decisions of a model run, one row a period after ready, as +1 and -1."""
    data = table(path, 4)
    if data.shape[0] != periods:
        raise ValueError(f"{path}: {data.shape[0]} periods, expected {periods}")
    controls = data[:, :2]
    if not np.all(np.isin(controls, (-1.0, 1.0))):
        raise ValueError(f"{path}: a decision is not +1 or -1")
    return controls
