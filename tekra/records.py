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


def rising(time, signal, level, first):
    """The time at which signal first rises through level at or after index first, by interpolation."""
    above = np.nonzero(signal[first:] > level)[0]
    if above.size == 0:
        return None
    index = first + above[0]
    if index == 0 or signal[index - 1] > level:
        return None
    return float(np.interp(level, signal[index - 1:index + 1], time[index - 1:index + 1]))


def wakeup_burst(path):
    """Time from en, the differential x1 and x2, and the time from en to ready, over the first burst of a wake-up run.

    The run holds time, en, ready, x1 and x2. The burst lasts from the first rising en to its next fall.
    """
    data = table(path, 5)
    time, enable, ready, states = data[:, 0], data[:, 1], data[:, 2], data[:, 3:5]
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    half = enable.max() / 2
    start = rising(time, enable, half, 0)
    if start is None:
        raise ValueError(f"{path}: en never rises from low")
    rise = int(np.searchsorted(time, start))
    fall = np.nonzero(enable[rise:] < half)[0]
    end = rise + fall[0] if fall.size else time.size
    if ready[rise - 1] > half:
        raise ValueError(f"{path}: ready is high before en")
    ready_at = rising(time[:end], ready[:end], half, rise - 1)
    if ready_at is None:
        raise ValueError(f"{path}: ready never rose while en was high")
    return time[rise:end] - start, states[rise:end], ready_at - start
