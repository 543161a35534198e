import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "plots"))
import loop  # noqa: E402


def write_sweep(path, frequency, gain_db, phase_deg):
    np.savetxt(path, np.column_stack([frequency, gain_db, frequency, phase_deg]))


def test_margin_of_a_single_pole_loop(tmp_path):
    # 1 MHz crossing with the phase at -120 deg there, so 60 deg of margin
    frequency = np.logspace(3, 9, 241)
    gain_db = -20 * np.log10(frequency / 1e6)
    phase_deg = -90 - 30 * np.log10(frequency / 1e3) / 3
    write_sweep(tmp_path / "loop.txt", frequency, gain_db, phase_deg)
    ugf, pm = loop.margin(*loop.read_loop(tmp_path / "loop.txt"))
    assert ugf == pytest.approx(1e6, rel=1e-3)
    assert pm == pytest.approx(60, abs=0.05)


def test_first_fall_is_taken(tmp_path):
    frequency = np.logspace(3, 9, 241)
    gain_db = np.where(frequency < 1e4, -5.0, 20 - 20 * np.log10(frequency / 1e5))
    phase_deg = np.where(frequency < 1e5, -100.0, -140.0)
    write_sweep(tmp_path / "loop.txt", frequency, gain_db, phase_deg)
    ugf, pm = loop.margin(*loop.read_loop(tmp_path / "loop.txt"))
    assert ugf == pytest.approx(1e6, rel=1e-2)
    assert pm == pytest.approx(40, abs=0.05)


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(ValueError):
        loop.read_loop(tmp_path / "none.txt")
    (tmp_path / "short.txt").write_text("1 2 1 3\n")
    with pytest.raises(ValueError):
        loop.read_loop(tmp_path / "short.txt")
    frequency = np.logspace(3, 9, 20)
    np.savetxt(tmp_path / "skew.txt", np.column_stack([frequency, frequency, frequency * 2, frequency]))
    with pytest.raises(ValueError):
        loop.read_loop(tmp_path / "skew.txt")
    (tmp_path / "text.txt").write_text("frequency gain\n")
    with pytest.raises(ValueError):
        loop.read_loop(tmp_path / "text.txt")


def test_a_loop_that_never_crosses_fails():
    frequency = np.logspace(3, 9, 50)
    with pytest.raises(ValueError):
        loop.margin(frequency, np.full(50, -3.0), np.full(50, -90.0))
