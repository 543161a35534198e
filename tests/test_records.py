import json
from pathlib import Path

import numpy as np
import pytest

from tekra import records
from tekra.__main__ import main
from tests.leapfrog import matrices

CASES = Path(__file__).parent / "cases"
VDD = 1.2
PERIOD = 250e-9
EDGE = 100e-9


def write_run(path, pattern, ready_at=1.0e-6, end_periods=None, delay=3e-9):
    """A wrdata-style run: s1, s2 switch delay after each clock edge, ready rises at ready_at."""
    count = end_periods or len(pattern) + 8
    edges = EDGE + np.arange(count) * PERIOD
    times = np.sort(np.concatenate([np.linspace(0, edges[-1] + PERIOD, 20 * count), edges + delay, edges + delay + 1e-10]))
    first = int(np.ceil((ready_at - EDGE) / PERIOD))
    columns = []
    for column in range(2):
        level = np.zeros_like(times)
        for index, decision in enumerate(pattern):
            start = edges[first + index] + delay
            level[times >= start] = VDD if decision[column] > 0 else 0.0
        columns.append(level)
    ready = np.where(times >= ready_at, VDD, 0.0)
    np.savetxt(path, np.column_stack([times, *columns, ready]))


def test_controls_follow_the_edges(tmp_path):
    pattern = np.array([[1, -1], [-1, -1], [1, 1], [-1, 1], [1, -1]] * 4)
    write_run(tmp_path / "run.txt", pattern)
    found = records.controls(tmp_path / "run.txt", VDD, PERIOD, EDGE, len(pattern))
    assert np.array_equal(found, pattern)


def test_late_ready_moves_the_first_sample(tmp_path):
    pattern = np.array([[1, 1], [-1, -1]] * 6)
    write_run(tmp_path / "run.txt", pattern, ready_at=1.3e-6)
    found = records.controls(tmp_path / "run.txt", VDD, PERIOD, EDGE, len(pattern))
    assert np.array_equal(found, pattern)


def test_run_without_ready_fails(tmp_path):
    data = np.column_stack([np.linspace(0, 1e-5, 50), np.zeros(50), np.zeros(50), np.zeros(50)])
    np.savetxt(tmp_path / "run.txt", data)
    with pytest.raises(ValueError, match="ready"):
        records.controls(tmp_path / "run.txt", VDD, PERIOD, EDGE, 4)


def test_short_run_fails(tmp_path):
    write_run(tmp_path / "run.txt", np.ones((10, 2)), end_periods=14)
    with pytest.raises(ValueError, match="ends"):
        records.controls(tmp_path / "run.txt", VDD, PERIOD, EDGE, 40)


def test_garbled_ac_fails():
    with pytest.raises(ValueError):
        records.ac_states(CASES / "ac_garbled.txt")
    with pytest.raises(ValueError):
        records.ac_states(CASES / "missing.txt")


def test_trim_finds_the_crossing(tmp_path, capsys):
    drive = np.linspace(-0.03, 0.03, 121)
    np.savetxt(tmp_path / "sweep.txt", np.column_stack([drive, 500 * (drive - 0.0042)]))
    assert main(["trim", str(tmp_path / "sweep.txt")]) == 0
    assert float(capsys.readouterr().out) == pytest.approx(0.0042, abs=1e-7)


def test_trim_without_crossing_fails(tmp_path):
    drive = np.linspace(-0.03, 0.03, 121)
    np.savetxt(tmp_path / "sweep.txt", np.column_stack([drive, 0.7 + 0 * drive]))
    assert main(["trim", str(tmp_path / "sweep.txt")]) == 1


def write_fit_runs(path):
    """AC runs of an RC model of the plan: Rin 210 kOhm, Rdac 630 kOhm, C1 3.4 pF, C2 1 pF.

    The dac1 source sits behind 3 kOhm of park gate, so only part of it reaches the Rdac ends.
    """
    A, _, _ = matrices()
    c1, c2, rin, rdac, rpark = 3.4e-12, 1e-12, 210e3, 630e3, 3e3
    columns = {"input": np.array([1 / (rin * c1), 0.0]), "dac1": np.array([-2 / (rdac * c1), 0.0]),
               "dac2": np.array([0.0, 1 / c2])}
    freq = np.logspace(3, 5.3, 24)
    ends = np.full(freq.size, rdac / (rdac + rpark), dtype=complex)
    paths = []
    for name, column in columns.items():
        states = np.array([np.linalg.solve(2j * np.pi * f * np.eye(2) - A, column) for f in freq])
        if name == "dac1":
            states *= ends[:, None]
        paths.append(path / f"ac_{name}.txt")
        np.savetxt(paths[-1], np.column_stack([freq, states[:, 0].real, states[:, 0].imag, states[:, 1].real, states[:, 1].imag]))
    np.savetxt(path / "ends.txt", np.column_stack([freq, ends.real, ends.imag]))
    return [str(item) for item in paths], str(path / "ends.txt"), rin, rdac, c2


def test_fit_command_scales_the_controls(tmp_path, capsys):
    paths, ends, rin, rdac, c2 = write_fit_runs(tmp_path)
    idac = 1.12e-6
    assert main(["fit", *paths, "--dac1-ends", ends, "--dac1-level=0.6", f"--dac2-level={-idac / 2}",
                 "--out", str(tmp_path / "s.json")]) == 0
    system = json.loads((tmp_path / "s.json").read_text())
    Gamma, B = np.array(system["Gamma"]), np.array(system["B"])
    assert Gamma[0, 0] / B[0, 0] == pytest.approx(-1.2 * rin / rdac, rel=1e-6)
    assert Gamma[1, 1] == pytest.approx(-idac / 2 / c2, rel=1e-6)
    assert "fit_kappa1_v = -0.4" in capsys.readouterr().out


def test_fit_command_without_the_drive_at_the_ends_fails(tmp_path):
    paths, ends, _, _, _ = write_fit_runs(tmp_path)
    common = ["fit", *paths, "--dac1-level=0.6", "--dac2-level=-5.6e-7", "--out", str(tmp_path / "s.json")]
    assert main([*common, "--dac1-ends", str(tmp_path / "missing.txt")]) == 1
    assert main([*common, "--dac1-ends", str(CASES / "ac_garbled.txt")]) == 1
    data = np.loadtxt(ends)
    np.savetxt(ends, data[:-1])
    assert main([*common, "--dac1-ends", ends]) == 1


def test_garbled_drive_fails():
    with pytest.raises(ValueError):
        records.ac_drive(CASES / "ac_garbled.txt")
    with pytest.raises(ValueError):
        records.ac_drive(CASES / "missing.txt")


def write_wakeup(path, en_at=0.6e-6, ready_at=4.6e-6, sleep_at=5.1e-6):
    """A wakeup-style run: en high from en_at to sleep_at, ready from ready_at, x1 a ramp and x2 its negative."""
    time = np.linspace(0, 11.5e-6, 23001)
    enable = np.clip((time - en_at) / 1e-9, 0, 1) * VDD * (time < sleep_at)
    ready = np.where((time >= ready_at) & (time < sleep_at), VDD, 0.0)
    x1 = 0.1 * (time - en_at) / 1e-6
    np.savetxt(path, np.column_stack([time, enable, ready, x1, -x1]))


def test_wakeup_burst_from_en_to_sleep(tmp_path):
    write_wakeup(tmp_path / "run.txt")
    after, states, ready = records.wakeup_burst(tmp_path / "run.txt")
    assert ready == pytest.approx(4.0e-6, abs=1e-9)
    assert after[0] == pytest.approx(0, abs=1e-9)
    assert after[-1] == pytest.approx(4.5e-6, abs=1e-9)
    assert np.allclose(states[:, 0], 0.1 * after / 1e-6, atol=1e-3)
    assert np.allclose(states[:, 1], -states[:, 0])


def test_wakeup_without_ready_fails(tmp_path):
    write_wakeup(tmp_path / "run.txt", ready_at=6e-6)
    with pytest.raises(ValueError, match="ready"):
        records.wakeup_burst(tmp_path / "run.txt")


def test_wakeup_without_en_fails(tmp_path):
    write_wakeup(tmp_path / "run.txt", en_at=20e-6)
    with pytest.raises(ValueError, match="en"):
        records.wakeup_burst(tmp_path / "run.txt")


def test_garbled_wakeup_fails():
    with pytest.raises(ValueError):
        records.wakeup_burst(CASES / "ac_garbled.txt")
    with pytest.raises(ValueError):
        records.wakeup_burst(CASES / "missing.txt")
