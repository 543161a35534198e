"""AC least-squares fit of the analog system dx/dt = A x + B u + Gamma s."""

import numpy as np

EXCITATIONS = ("input", "dac1", "dac2")


def fit(freq, responses):
    """Fit A and one drive column per excitation from AC state responses.

    freq is in Hz. responses maps each excitation name to an (N, 2) complex array of
    (x1, x2) for a unit drive at each frequency. Returns (A, columns).
    """
    freq = np.asarray(freq, dtype=float)
    if freq.ndim != 1 or freq.size < 4 or not np.all(np.isfinite(freq)) or np.any(freq <= 0):
        raise ValueError("fit needs at least four positive frequencies")
    names = list(responses)
    if not names:
        raise ValueError("fit needs at least one excitation")
    blocks, targets = [], [[], []]
    for index, name in enumerate(names):
        states = np.asarray(responses[name], dtype=complex)
        if states.shape != (freq.size, 2) or not np.all(np.isfinite(states)):
            raise ValueError(f"response {name} must be {freq.size} finite (x1, x2) pairs")
        omega = 2j * np.pi * freq
        # Equal weight for every frequency, so the low end is not swamped
        weight = 1.0 / np.maximum(np.abs(omega) * np.linalg.norm(states, axis=1), 1e-300)
        drive = np.zeros((freq.size, len(names)), dtype=complex)
        drive[:, index] = 1.0
        blocks.append(weight[:, None] * np.hstack([states, drive]))
        for row in range(2):
            targets[row].append(weight * omega * states[:, row])
    design = np.vstack(blocks)
    design = np.vstack([design.real, design.imag])
    A = np.zeros((2, 2))
    columns = {name: np.zeros(2) for name in names}
    for row in range(2):
        target = np.concatenate(targets[row])
        target = np.concatenate([target.real, target.imag])
        solution, _, rank, _ = np.linalg.lstsq(design, target, rcond=None)
        if rank < design.shape[1]:
            raise ValueError("the AC data do not determine the system (rank deficient)")
        A[row] = solution[:2]
        for index, name in enumerate(names):
            columns[name][row] = solution[2 + index]
    return A, columns


def refer(states, drive):
    """AC state responses per volt of the drive that reached the circuit.

    states is (N, 2) for a unit source, and drive is the (N,) complex voltage that the
    source left across the load it excites.
    """
    states = np.asarray(states, dtype=complex)
    drive = np.asarray(drive, dtype=complex)
    if states.ndim != 2 or states.shape[1] != 2 or drive.shape != (states.shape[0],):
        raise ValueError("the drive must have one value per (x1, x2) pair")
    if not (np.all(np.isfinite(drive)) and np.all(np.isfinite(states))):
        raise ValueError("the drive or the responses hold a value that is not finite")
    if np.any(np.abs(drive) < 0.5) or np.any(np.abs(drive) > 2):
        raise ValueError("the drive at the load is not near the unit source")
    return states / drive[:, None]


def residual(freq, responses, A, columns):
    """Largest relative misfit of the fitted model against the AC data."""
    worst = 0.0
    for name, states in responses.items():
        states = np.asarray(states, dtype=complex)
        for f, x in zip(freq, states):
            model = np.linalg.solve(2j * np.pi * f * np.eye(2) - A, columns[name])
            worst = max(worst, np.linalg.norm(model - x) / np.linalg.norm(x))
    return worst


def system(A, columns, dac1_level, dac2_level):
    """B and Gamma from the fitted columns and the DAC levels at the operating point.

    The dac1 column is per +1 V at the Rdac end dp and -1 V at dn, and a decision of +1 moves each Rdac
    end by half the driver swing, so dac1_level is half of the differential swing (volts).
    The dac2 excitation is 1 A from x2n into x2p, and a decision of +1 moves half of the
    steered current out of x2p and into x2n, so dac2_level is minus half of I_dac2 (amperes).
    """
    for name in EXCITATIONS:
        if name not in columns:
            raise ValueError(f"the fit has no {name} column")
    if not (np.isfinite(dac1_level) and np.isfinite(dac2_level)) or dac1_level <= 0 or dac2_level >= 0:
        raise ValueError("dac1_level must be positive volts and dac2_level negative amperes")
    B = columns["input"].reshape(2, 1)
    Gamma = np.column_stack([columns["dac1"] * dac1_level, columns["dac2"] * dac2_level])
    return np.asarray(A, dtype=float), B, Gamma
